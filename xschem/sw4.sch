v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
T {enable inverter} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {w 1: drives the pass pmos gate in a few ns} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 2 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 190 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 2 0 {name=l8 lab=VSS}
T {w 0.42: minimum} 90 150 0 0 0.2 0.2 {}
T {transmission gate} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPASSP W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 2 0 {name=l9 lab=B}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 440 -30 2 0 {name=l11 lab=A}
C {lab_pin.sym} 440 0 2 0 {name=l12 lab=VDD}
T {w 12 l 0.35 lvt: covers 0.9 to 1.3 v, l minimum for lvt} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 160 0 0 {name=MPASSN W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 130 2 0 {name=l13 lab=A}
C {lab_pin.sym} 400 160 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 440 190 2 0 {name=l15 lab=B}
C {lab_pin.sym} 440 160 2 0 {name=l16 lab=VSS}
T {w 5 lvt: ron under 2k at ss mid-rail, l minimum} 510 150 0 0 0.2 0.2 {}
