v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 120 0 0 {name=p4 lab=Q}
C {opin.sym} -300 160 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
T {input pair and tail} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {w/l 2/0.5, two per side drawn abba: area for 20 mv offset at 3 sigma} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MINN1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 2 0 {name=l5 lab=DN}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 20 190 2 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 160 2 0 {name=l8 lab=VSS}
T {matches minp} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MTAIL W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 2 0 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=tail_en}
C {lab_pin.sym} 20 350 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 2 0 {name=l12 lab=VSS}
T {w/l 0.5/1: about 20 ua, so the pair integrates for a few ns} 90 310 0 0 0.2 0.2 {}
T {latch} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MLATNP1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 2 0 {name=l13 lab=LP}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=LN}
C {lab_pin.sym} 440 30 2 0 {name=l15 lab=DP}
C {lab_pin.sym} 440 0 2 0 {name=l16 lab=VSS}
T {w 0.5, two per side drawn abba: regeneration gm} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MLATNN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 130 2 0 {name=l17 lab=LN}
C {lab_pin.sym} 400 160 0 0 {name=l18 lab=LP}
C {lab_pin.sym} 440 190 2 0 {name=l19 lab=DN}
C {lab_pin.sym} 440 160 2 0 {name=l20 lab=VSS}
T {matches mlatnp} 510 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=MLATPP1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 350 2 0 {name=l21 lab=LP}
C {lab_pin.sym} 400 320 0 0 {name=l22 lab=LN}
C {lab_pin.sym} 440 290 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 440 320 2 0 {name=l24 lab=VDD}
T {w 0.5, two per side drawn abba: restores the high side} 510 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MLATPN1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 510 2 0 {name=l25 lab=LN}
C {lab_pin.sym} 400 480 0 0 {name=l26 lab=LP}
C {lab_pin.sym} 440 450 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 440 480 2 0 {name=l28 lab=VDD}
T {matches mlatpp} 510 470 0 0 0.2 0.2 {}
T {reset} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MRSTLP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 2 0 {name=l29 lab=LP}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 860 -30 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 860 0 2 0 {name=l32 lab=VDD}
T {minimum: precharge in p2, once the tail is off} 930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MRSTLN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 190 2 0 {name=l33 lab=LN}
C {lab_pin.sym} 820 160 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 860 130 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 860 160 2 0 {name=l36 lab=VDD}
T {minimum: precharge in p2, once the tail is off} 930 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MRSTDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 350 2 0 {name=l37 lab=DP}
C {lab_pin.sym} 820 320 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 860 290 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 860 320 2 0 {name=l40 lab=VDD}
T {minimum: clears pair drain memory} 930 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MRSTDN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 510 2 0 {name=l41 lab=DN}
C {lab_pin.sym} 820 480 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 860 450 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 860 480 2 0 {name=l44 lab=VDD}
T {minimum: clears pair drain memory} 930 470 0 0 0.2 0.2 {}
T {buffers} 1220 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MBUFPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 30 2 0 {name=l45 lab=BP}
C {lab_pin.sym} 1240 0 0 0 {name=l46 lab=LP}
C {lab_pin.sym} 1280 -30 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1280 0 2 0 {name=l48 lab=VDD}
T {w 1: drives the set inverter and its drawn wire; same on both latch nodes} 1350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MBUFPN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 130 2 0 {name=l49 lab=BP}
C {lab_pin.sym} 1240 160 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 1280 190 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1280 160 2 0 {name=l52 lab=VSS}
T {minimum: only resets bp} 1350 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MBUFNP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 350 2 0 {name=l53 lab=BN}
C {lab_pin.sym} 1240 320 0 0 {name=l54 lab=LN}
C {lab_pin.sym} 1280 290 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 320 2 0 {name=l56 lab=VDD}
T {matches mbufpp} 1350 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MBUFNN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 450 2 0 {name=l57 lab=BN}
C {lab_pin.sym} 1240 480 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 1280 510 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1280 480 2 0 {name=l60 lab=VSS}
T {matches mbufpn} 1350 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MSETP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 670 2 0 {name=l61 lab=SB}
C {lab_pin.sym} 1240 640 0 0 {name=l62 lab=BP}
C {lab_pin.sym} 1280 610 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1280 640 2 0 {name=l64 lab=VDD}
T {w 0.84: drives a nand input} 1350 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MSETN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 770 2 0 {name=l65 lab=SB}
C {lab_pin.sym} 1240 800 0 0 {name=l66 lab=BP}
C {lab_pin.sym} 1280 830 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1280 800 2 0 {name=l68 lab=VSS}
T {w 0.84: pulls sb down, the edge that sets q} 1350 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=MRSTP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 990 2 0 {name=l69 lab=RB}
C {lab_pin.sym} 1240 960 0 0 {name=l70 lab=BN}
C {lab_pin.sym} 1280 930 2 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1280 960 2 0 {name=l72 lab=VDD}
T {matches msetp} 1350 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1120 0 0 {name=MRSTN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1090 2 0 {name=l73 lab=RB}
C {lab_pin.sym} 1240 1120 0 0 {name=l74 lab=BN}
C {lab_pin.sym} 1280 1150 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 1120 2 0 {name=l76 lab=VSS}
T {matches msetn} 1350 1110 0 0 0.2 0.2 {}
T {sr latch} 1640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MSETQPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 30 2 0 {name=l77 lab=Q}
C {lab_pin.sym} 1660 0 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 1700 -30 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1700 0 2 0 {name=l80 lab=VDD}
T {w 0.84: drives dout pin and ctrl} 1770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=MSETQPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 190 2 0 {name=l81 lab=Q}
C {lab_pin.sym} 1660 160 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 1700 130 2 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1700 160 2 0 {name=l84 lab=VDD}
T {same as msetqPA} 1770 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MSETQNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 290 2 0 {name=l85 lab=Q}
C {lab_pin.sym} 1660 320 0 0 {name=l86 lab=SB}
C {lab_pin.sym} 1700 350 2 0 {name=l87 lab=SQ}
C {lab_pin.sym} 1700 320 2 0 {name=l88 lab=VSS}
T {w 0.84: series pair, q edge a few ns into 50 ff} 1770 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MSETQNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 450 2 0 {name=l89 lab=SQ}
C {lab_pin.sym} 1660 480 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1700 510 2 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 480 2 0 {name=l92 lab=VSS}
T {same as msetqNA} 1770 470 0 0 0.2 0.2 {}
T {reset side} 2060 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MRESQBPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 2 0 {name=l93 lab=QB}
C {lab_pin.sym} 2080 0 0 0 {name=l94 lab=RB}
C {lab_pin.sym} 2120 -30 2 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2120 0 2 0 {name=l96 lab=VDD}
T {w 0.84: matches the q side} 2190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MRESQBPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 190 2 0 {name=l97 lab=QB}
C {lab_pin.sym} 2080 160 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 2120 130 2 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2120 160 2 0 {name=l100 lab=VDD}
T {same as mresqbPA} 2190 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MRESQBNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 2 0 {name=l101 lab=QB}
C {lab_pin.sym} 2080 320 0 0 {name=l102 lab=RB}
C {lab_pin.sym} 2120 350 2 0 {name=l103 lab=RQB}
C {lab_pin.sym} 2120 320 2 0 {name=l104 lab=VSS}
T {w 0.84: series pair, q edge a few ns into 50 ff} 2190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MRESQBNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 2 0 {name=l105 lab=RQB}
C {lab_pin.sym} 2080 480 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2120 510 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 480 2 0 {name=l108 lab=VSS}
T {same as mresqbNA} 2190 470 0 0 0.2 0.2 {}
T {latch node load} 2500 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 0 0 0 {name=CLP W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l109 lab=LP}
C {lab_pin.sym} 2540 30 0 0 {name=l110 lab=VSS}
T {4.5x4.5: about 110 ff a node with the drawn wiring of the matched core, the load that 7x7 gave on the schematic, to steady the latch nodes against kickback} 2630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 160 0 0 {name=CLN W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2540 130 0 0 {name=l111 lab=LN}
C {lab_pin.sym} 2540 190 2 0 {name=l112 lab=VSS}
T {matches clp} 2630 150 0 0 0.2 0.2 {}
T {tail and reset never overlap} 2900 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 400 0 0 {name=MCKP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 370 2 0 {name=l201 lab=VDD}
C {lab_pin.sym} 2920 430 2 0 {name=l202 lab=ck_b}
C {lab_pin.sym} 2880 400 0 0 {name=l203 lab=CLK}
C {lab_pin.sym} 2920 400 2 0 {name=l204 lab=VDD}
T {l 1: about 1 ns of delay} 2990 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 400 0 0 {name=MCKN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3340 370 2 0 {name=l205 lab=ck_b}
C {lab_pin.sym} 3340 430 2 0 {name=l206 lab=VSS}
C {lab_pin.sym} 3300 400 0 0 {name=l207 lab=CLK}
C {lab_pin.sym} 3340 400 2 0 {name=l208 lab=VSS}
T {as mckp1} 3410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 400 0 0 {name=MCKP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3760 370 2 0 {name=l209 lab=VDD}
C {lab_pin.sym} 3760 430 2 0 {name=l210 lab=ck_d}
C {lab_pin.sym} 3720 400 0 0 {name=l211 lab=ck_b}
C {lab_pin.sym} 3760 400 2 0 {name=l212 lab=VDD}
T {as mckp1} 3830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 400 0 0 {name=MCKN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 370 2 0 {name=l213 lab=ck_d}
C {lab_pin.sym} 4180 430 2 0 {name=l214 lab=VSS}
C {lab_pin.sym} 4140 400 0 0 {name=l215 lab=ck_b}
C {lab_pin.sym} 4180 400 2 0 {name=l216 lab=VSS}
T {as mckn1} 4250 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 560 0 0 {name=MTNPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 530 2 0 {name=l217 lab=VDD}
C {lab_pin.sym} 2920 590 2 0 {name=l218 lab=ten_b}
C {lab_pin.sym} 2880 560 0 0 {name=l219 lab=CLK}
C {lab_pin.sym} 2920 560 2 0 {name=l220 lab=VDD}
T {minimum} 2990 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 560 0 0 {name=MTNPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3340 530 2 0 {name=l221 lab=VDD}
C {lab_pin.sym} 3340 590 2 0 {name=l222 lab=ten_b}
C {lab_pin.sym} 3300 560 0 0 {name=l223 lab=ck_d}
C {lab_pin.sym} 3340 560 2 0 {name=l224 lab=VDD}
T {minimum} 3410 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 560 0 0 {name=MTNNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3760 530 2 0 {name=l225 lab=ten_b}
C {lab_pin.sym} 3760 590 2 0 {name=l226 lab=tn_m}
C {lab_pin.sym} 3720 560 0 0 {name=l227 lab=CLK}
C {lab_pin.sym} 3760 560 2 0 {name=l228 lab=VSS}
T {series pair twice minimum} 3830 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 560 0 0 {name=MTNNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 530 2 0 {name=l229 lab=tn_m}
C {lab_pin.sym} 4180 590 2 0 {name=l230 lab=VSS}
C {lab_pin.sym} 4140 560 0 0 {name=l231 lab=ck_d}
C {lab_pin.sym} 4180 560 2 0 {name=l232 lab=VSS}
T {as mtnna} 4250 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 720 0 0 {name=MTEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 690 2 0 {name=l233 lab=VDD}
C {lab_pin.sym} 2920 750 2 0 {name=l234 lab=tail_en}
C {lab_pin.sym} 2880 720 0 0 {name=l235 lab=ten_b}
C {lab_pin.sym} 2920 720 2 0 {name=l236 lab=VDD}
T {drives one tail gate} 2990 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 720 0 0 {name=MTEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3340 690 2 0 {name=l237 lab=tail_en}
C {lab_pin.sym} 3340 750 2 0 {name=l238 lab=VSS}
C {lab_pin.sym} 3300 720 0 0 {name=l239 lab=ten_b}
C {lab_pin.sym} 3340 720 2 0 {name=l240 lab=VSS}
T {minimum, turns the tail off first} 3410 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 720 0 0 {name=MRNPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3760 690 2 0 {name=l241 lab=VDD}
C {lab_pin.sym} 3760 750 2 0 {name=l242 lab=rn_s}
C {lab_pin.sym} 3720 720 0 0 {name=l243 lab=CLK}
C {lab_pin.sym} 3760 720 2 0 {name=l244 lab=VDD}
T {series pair twice minimum} 3830 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 720 0 0 {name=MRNPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 690 2 0 {name=l245 lab=rn_s}
C {lab_pin.sym} 4180 750 2 0 {name=l246 lab=rst_n}
C {lab_pin.sym} 4140 720 0 0 {name=l247 lab=ck_d}
C {lab_pin.sym} 4180 720 2 0 {name=l248 lab=VDD}
T {as mrnpa} 4250 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 880 0 0 {name=MRNNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 850 2 0 {name=l249 lab=rst_n}
C {lab_pin.sym} 2920 910 2 0 {name=l250 lab=VSS}
C {lab_pin.sym} 2880 880 0 0 {name=l251 lab=CLK}
C {lab_pin.sym} 2920 880 2 0 {name=l252 lab=VSS}
T {minimum} 2990 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 880 0 0 {name=MRNNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3340 850 2 0 {name=l253 lab=rst_n}
C {lab_pin.sym} 3340 910 2 0 {name=l254 lab=VSS}
C {lab_pin.sym} 3300 880 0 0 {name=l255 lab=ck_d}
C {lab_pin.sym} 3340 880 2 0 {name=l256 lab=VSS}
T {minimum} 3410 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 880 0 0 {name=MRIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3760 850 2 0 {name=l257 lab=VDD}
C {lab_pin.sym} 3760 910 2 0 {name=l258 lab=rst}
C {lab_pin.sym} 3720 880 0 0 {name=l259 lab=rst_n}
C {lab_pin.sym} 3760 880 2 0 {name=l260 lab=VDD}
T {drives four reset gates} 3830 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 880 0 0 {name=MRIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 850 2 0 {name=l261 lab=rst}
C {lab_pin.sym} 4180 910 2 0 {name=l262 lab=VSS}
C {lab_pin.sym} 4140 880 0 0 {name=l263 lab=rst_n}
C {lab_pin.sym} 4180 880 2 0 {name=l264 lab=VSS}
T {minimum} 4250 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1100 0 0 {name=MINP2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 1070 2 0 {name=l904 lab=DP}
C {lab_pin.sym} 4680 1100 0 0 {name=l905 lab=INP}
C {lab_pin.sym} 4720 1130 2 0 {name=l906 lab=TAIL}
C {lab_pin.sym} 4720 1100 2 0 {name=l907 lab=VSS}
T {second finger of minp1} 4790 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5120 1100 0 0 {name=MINN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5140 1070 2 0 {name=l908 lab=DN}
C {lab_pin.sym} 5100 1100 0 0 {name=l909 lab=INN}
C {lab_pin.sym} 5140 1130 2 0 {name=l910 lab=TAIL}
C {lab_pin.sym} 5140 1100 2 0 {name=l911 lab=VSS}
T {second finger of minn1} 5210 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1260 0 0 {name=MLATNP2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 1230 2 0 {name=l912 lab=LP}
C {lab_pin.sym} 4680 1260 0 0 {name=l913 lab=LN}
C {lab_pin.sym} 4720 1290 2 0 {name=l914 lab=DP}
C {lab_pin.sym} 4720 1260 2 0 {name=l915 lab=VSS}
T {second finger of mlatnp1} 4790 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5120 1260 0 0 {name=MLATNN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5140 1230 2 0 {name=l916 lab=LN}
C {lab_pin.sym} 5100 1260 0 0 {name=l917 lab=LP}
C {lab_pin.sym} 5140 1290 2 0 {name=l918 lab=DN}
C {lab_pin.sym} 5140 1260 2 0 {name=l919 lab=VSS}
T {second finger of mlatnn1} 5210 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 1420 0 0 {name=MLATPP2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 1450 2 0 {name=l920 lab=LP}
C {lab_pin.sym} 4680 1420 0 0 {name=l921 lab=LN}
C {lab_pin.sym} 4720 1390 2 0 {name=l922 lab=VDD}
C {lab_pin.sym} 4720 1420 2 0 {name=l923 lab=VDD}
T {second finger of mlatpp1} 4790 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 1420 0 0 {name=MLATPN2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5140 1450 2 0 {name=l924 lab=LN}
C {lab_pin.sym} 5100 1420 0 0 {name=l925 lab=LP}
C {lab_pin.sym} 5140 1390 2 0 {name=l926 lab=VDD}
C {lab_pin.sym} 5140 1420 2 0 {name=l927 lab=VDD}
T {second finger of mlatpn1} 5210 1410 0 0 0.2 0.2 {}
