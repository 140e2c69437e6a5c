v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -600 40 0 0 {name=p2 lab=IB1}
C {iopin.sym} -600 80 0 0 {name=p3 lab=IB2}
C {ipin.sym} -600 120 0 0 {name=p6 lab=PD}
C {iopin.sym} -600 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 200 0 0 {name=p5 lab=VSS}
T {vdd is not used inside} -620 -80 0 0 0.25 0.25 {}
T {bench current diode} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND1 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sim_pininfo=none lab=VSS}
T {w/l 4/4 in two fingers of 2/4: one of five units, 1 ua each} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND2 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l6 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l7 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sim_pininfo=none lab=VSS}
T {as MND1} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND3 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l10 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l11 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sim_pininfo=none lab=VSS}
T {as MND1} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND4 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 880 0 0 0 {name=l14 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 920 30 0 0 {name=l15 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 sim_pininfo=none lab=VSS}
T {as MND1} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MND5 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sim_pininfo=none lab=VSS}
T {as MND1} 1260 -10 0 0 0.2 0.2 {}
T {ota sinks} -40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l21 sim_pininfo=none lab=IB1}
C {lab_pin.sym} -20 400 0 0 {name=l22 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 20 430 0 0 {name=l23 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l24 sim_pininfo=none lab=VSS}
T {one unit: 1 ua to ota1, long for compliance; its two fingers and mn2's in common centroid about the diodes} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN2 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l25 sim_pininfo=none lab=IB2}
C {lab_pin.sym} 580 400 0 0 {name=l26 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 620 430 0 0 {name=l27 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l28 sim_pininfo=none lab=VSS}
T {one unit: 1 ua to ota2} 660 390 0 0 0.2 0.2 {}
T {power-down} 1160 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MPD W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l29 sim_pininfo=none lab=IBIAS}
C {lab_pin.sym} 1180 400 0 0 {name=l30 sim_pininfo=none lab=PD}
C {lab_pin.sym} 1220 430 0 0 {name=l31 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l32 sim_pininfo=none lab=VSS}
T {w/l 0.42/1: pulls the mirror gates to vss in power-down, and takes the whole 5 ua at
under 60 mV should the bench current stay on. Long, so that its off leakage stays in the
tens of pA, far below 0.1 % of the diode current} 1260 390 0 0 0.2 0.2 {}
