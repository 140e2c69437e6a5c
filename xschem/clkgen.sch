v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 40 0 0 {name=p8 lab=PD}
C {opin.sym} -300 80 0 0 {name=p2 lab=P1}
C {opin.sym} -300 120 0 0 {name=p3 lab=P1D}
C {opin.sym} -300 160 0 0 {name=p4 lab=P2}
C {opin.sym} -300 200 0 0 {name=p5 lab=P2D}
C {opin.sym} -300 320 0 0 {name=p9 lab=PDS}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VSS}
T {clock input} -40 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPIN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 430 2 0 {name=l2 lab=clkb}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 400 2 0 {name=l4 lab=VDD}
T {twice the nmos width for equal edges} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MNIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 370 2 0 {name=l5 lab=clkb}
C {lab_pin.sym} 440 430 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 400 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 440 400 2 0 {name=l8 lab=VSS}
T {minimum, clocks the pd flop} 510 390 0 0 0.2 0.2 {}
T {phase 1: gate and gap delay} -40 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPG1A W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 830 2 0 {name=l10 lab=g1_s}
C {lab_pin.sym} -20 800 0 0 {name=l11 lab=clock1_b}
C {lab_pin.sym} 20 800 2 0 {name=l12 lab=VDD}
T {series pmos twice as wide} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPG1B W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 2 0 {name=l13 lab=g1_s}
C {lab_pin.sym} 440 830 2 0 {name=l14 lab=g1}
C {lab_pin.sym} 400 800 0 0 {name=l15 lab=P2D}
C {lab_pin.sym} 440 800 2 0 {name=l16 lab=VDD}
T {as the other series pmos} 510 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MNG1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 770 2 0 {name=l17 lab=g1}
C {lab_pin.sym} 860 830 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l19 lab=clock1_b}
C {lab_pin.sym} 860 800 2 0 {name=l20 lab=VSS}
T {minimum} 930 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MNG1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 770 2 0 {name=l21 lab=g1}
C {lab_pin.sym} 1280 830 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1240 800 0 0 {name=l23 lab=P2D}
C {lab_pin.sym} 1280 800 2 0 {name=l24 lab=VSS}
T {minimum} 1350 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPS1 W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 1230 2 0 {name=l26 lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=g1}
C {lab_pin.sym} 20 1200 2 0 {name=l28 lab=VDD}
T {l 1.5 matches the nmos edge} 90 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MNS1 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1170 2 0 {name=l29 lab=s1}
C {lab_pin.sym} 440 1230 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 400 1200 0 0 {name=l31 lab=g1}
C {lab_pin.sym} 440 1200 2 0 {name=l32 lab=VSS}
T {l 4: slow edge that sets the gap} 510 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MC1 W=4 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1170 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 860 1230 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 860 1200 2 0 {name=l36 lab=VSS}
T {gate load, about 200 ff} 930 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MPF1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1170 2 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 1230 2 0 {name=l38 lab=f1}
C {lab_pin.sym} 1240 1200 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 1280 1200 2 0 {name=l40 lab=VDD}
T {twice the nmos width for equal edges} 1350 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 2 0 {name=l41 lab=f1}
C {lab_pin.sym} 20 1630 2 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 20 1600 2 0 {name=l44 lab=VSS}
T {squares the slow edge} 90 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MPB1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1570 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 440 1630 2 0 {name=l46 lab=b1}
C {lab_pin.sym} 400 1600 0 0 {name=l47 lab=f1}
C {lab_pin.sym} 440 1600 2 0 {name=l48 lab=VDD}
T {twice the nmos width for equal edges} 510 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1570 2 0 {name=l49 lab=b1}
C {lab_pin.sym} 860 1630 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l51 lab=f1}
C {lab_pin.sym} 860 1600 2 0 {name=l52 lab=VSS}
T {taper of two to the driver} 930 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=MPO1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1570 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 1630 2 0 {name=l54 lab=P1}
C {lab_pin.sym} 1240 1600 0 0 {name=l55 lab=b1}
C {lab_pin.sym} 1280 1600 2 0 {name=l56 lab=VDD}
T {twice the nmos width for equal edges} 1350 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNO1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 2 0 {name=l57 lab=P1}
C {lab_pin.sym} 20 2030 2 0 {name=l58 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l59 lab=b1}
C {lab_pin.sym} 20 2000 2 0 {name=l60 lab=VSS}
T {drives every bottom-plate switch} 90 1990 0 0 0.2 0.2 {}
T {phase 1: delayed copy} -40 2280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPSD1 W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 2430 2 0 {name=l62 lab=sd1}
C {lab_pin.sym} -20 2400 0 0 {name=l63 lab=P1}
C {lab_pin.sym} 20 2400 2 0 {name=l64 lab=VDD}
T {l 1.5 matches the nmos edge} 90 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=MNSD1 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2370 2 0 {name=l65 lab=sd1}
C {lab_pin.sym} 440 2430 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 400 2400 0 0 {name=l67 lab=P1}
C {lab_pin.sym} 440 2400 2 0 {name=l68 lab=VSS}
T {l 4: slow edge that sets the delay} 510 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MCD1 W=4 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2370 2 0 {name=l69 lab=VSS}
C {lab_pin.sym} 860 2430 2 0 {name=l70 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l71 lab=sd1}
C {lab_pin.sym} 860 2400 2 0 {name=l72 lab=VSS}
T {gate load, about 100 ff} 930 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2400 0 0 {name=MPFD1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2370 2 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1280 2430 2 0 {name=l74 lab=fd1}
C {lab_pin.sym} 1240 2400 0 0 {name=l75 lab=sd1}
C {lab_pin.sym} 1280 2400 2 0 {name=l76 lab=VDD}
T {twice the nmos width for equal edges} 1350 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNFD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2770 2 0 {name=l77 lab=fd1}
C {lab_pin.sym} 20 2830 2 0 {name=l78 lab=VSS}
C {lab_pin.sym} -20 2800 0 0 {name=l79 lab=sd1}
C {lab_pin.sym} 20 2800 2 0 {name=l80 lab=VSS}
T {squares the slow edge} 90 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2800 0 0 {name=MPBD1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2770 2 0 {name=l81 lab=VDD}
C {lab_pin.sym} 440 2830 2 0 {name=l82 lab=bd1}
C {lab_pin.sym} 400 2800 0 0 {name=l83 lab=fd1}
C {lab_pin.sym} 440 2800 2 0 {name=l84 lab=VDD}
T {twice the nmos width for equal edges} 510 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2800 0 0 {name=MNBD1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2770 2 0 {name=l85 lab=bd1}
C {lab_pin.sym} 860 2830 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} 820 2800 0 0 {name=l87 lab=fd1}
C {lab_pin.sym} 860 2800 2 0 {name=l88 lab=VSS}
T {taper to the driver} 930 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2800 0 0 {name=MPOD1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2770 2 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1280 2830 2 0 {name=l90 lab=P1D}
C {lab_pin.sym} 1240 2800 0 0 {name=l91 lab=bd1}
C {lab_pin.sym} 1280 2800 2 0 {name=l92 lab=VDD}
T {twice the nmos width for equal edges} 1350 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MNOD1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3170 2 0 {name=l93 lab=P1D}
C {lab_pin.sym} 20 3230 2 0 {name=l94 lab=VSS}
C {lab_pin.sym} -20 3200 0 0 {name=l95 lab=bd1}
C {lab_pin.sym} 20 3200 2 0 {name=l96 lab=VSS}
T {drives the gating logic} 90 3190 0 0 0.2 0.2 {}
T {phase 2: gate and gap delay} -40 3480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MPG2A W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3570 2 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 3630 2 0 {name=l98 lab=g2_s}
C {lab_pin.sym} -20 3600 0 0 {name=l99 lab=clock2}
C {lab_pin.sym} 20 3600 2 0 {name=l100 lab=VDD}
T {series pmos twice as wide} 90 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3600 0 0 {name=MPG2B W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3570 2 0 {name=l101 lab=g2_s}
C {lab_pin.sym} 440 3630 2 0 {name=l102 lab=g2}
C {lab_pin.sym} 400 3600 0 0 {name=l103 lab=P1D}
C {lab_pin.sym} 440 3600 2 0 {name=l104 lab=VDD}
T {as the other series pmos} 510 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3600 0 0 {name=MNG2A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 3570 2 0 {name=l105 lab=g2}
C {lab_pin.sym} 860 3630 2 0 {name=l106 lab=VSS}
C {lab_pin.sym} 820 3600 0 0 {name=l107 lab=clock2}
C {lab_pin.sym} 860 3600 2 0 {name=l108 lab=VSS}
T {minimum} 930 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3600 0 0 {name=MNG2B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 3570 2 0 {name=l109 lab=g2}
C {lab_pin.sym} 1280 3630 2 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1240 3600 0 0 {name=l111 lab=P1D}
C {lab_pin.sym} 1280 3600 2 0 {name=l112 lab=VSS}
T {minimum} 1350 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MPS2 W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3970 2 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 4030 2 0 {name=l114 lab=s2}
C {lab_pin.sym} -20 4000 0 0 {name=l115 lab=g2}
C {lab_pin.sym} 20 4000 2 0 {name=l116 lab=VDD}
T {l 1.5 matches the nmos edge} 90 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4000 0 0 {name=MNS2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3970 2 0 {name=l117 lab=s2}
C {lab_pin.sym} 440 4030 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 400 4000 0 0 {name=l119 lab=g2}
C {lab_pin.sym} 440 4000 2 0 {name=l120 lab=VSS}
T {l 4: slow edge that sets the gap} 510 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4000 0 0 {name=MC2 W=4 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 3970 2 0 {name=l121 lab=VSS}
C {lab_pin.sym} 860 4030 2 0 {name=l122 lab=VSS}
C {lab_pin.sym} 820 4000 0 0 {name=l123 lab=s2}
C {lab_pin.sym} 860 4000 2 0 {name=l124 lab=VSS}
T {gate load, about 200 ff} 930 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4000 0 0 {name=MPF2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 3970 2 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1280 4030 2 0 {name=l126 lab=f2}
C {lab_pin.sym} 1240 4000 0 0 {name=l127 lab=s2}
C {lab_pin.sym} 1280 4000 2 0 {name=l128 lab=VDD}
T {twice the nmos width for equal edges} 1350 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4400 0 0 {name=MNF2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4370 2 0 {name=l129 lab=f2}
C {lab_pin.sym} 20 4430 2 0 {name=l130 lab=VSS}
C {lab_pin.sym} -20 4400 0 0 {name=l131 lab=s2}
C {lab_pin.sym} 20 4400 2 0 {name=l132 lab=VSS}
T {squares the slow edge} 90 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4400 0 0 {name=MPB2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 4370 2 0 {name=l133 lab=VDD}
C {lab_pin.sym} 440 4430 2 0 {name=l134 lab=b2}
C {lab_pin.sym} 400 4400 0 0 {name=l135 lab=f2}
C {lab_pin.sym} 440 4400 2 0 {name=l136 lab=VDD}
T {twice the nmos width for equal edges} 510 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4400 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 4370 2 0 {name=l137 lab=b2}
C {lab_pin.sym} 860 4430 2 0 {name=l138 lab=VSS}
C {lab_pin.sym} 820 4400 0 0 {name=l139 lab=f2}
C {lab_pin.sym} 860 4400 2 0 {name=l140 lab=VSS}
T {taper of two to the driver} 930 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4400 0 0 {name=MPO2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 4370 2 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1280 4430 2 0 {name=l142 lab=P2}
C {lab_pin.sym} 1240 4400 0 0 {name=l143 lab=b2}
C {lab_pin.sym} 1280 4400 2 0 {name=l144 lab=VDD}
T {twice the nmos width for equal edges} 1350 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=MNO2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4770 2 0 {name=l145 lab=P2}
C {lab_pin.sym} 20 4830 2 0 {name=l146 lab=VSS}
C {lab_pin.sym} -20 4800 0 0 {name=l147 lab=b2}
C {lab_pin.sym} 20 4800 2 0 {name=l148 lab=VSS}
T {drives every bottom-plate switch} 90 4790 0 0 0.2 0.2 {}
T {phase 2: delayed copy} -40 5080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=MPSD2 W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5170 2 0 {name=l149 lab=VDD}
C {lab_pin.sym} 20 5230 2 0 {name=l150 lab=sd2}
C {lab_pin.sym} -20 5200 0 0 {name=l151 lab=P2}
C {lab_pin.sym} 20 5200 2 0 {name=l152 lab=VDD}
T {l 1.5 matches the nmos edge} 90 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5200 0 0 {name=MNSD2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 5170 2 0 {name=l153 lab=sd2}
C {lab_pin.sym} 440 5230 2 0 {name=l154 lab=VSS}
C {lab_pin.sym} 400 5200 0 0 {name=l155 lab=P2}
C {lab_pin.sym} 440 5200 2 0 {name=l156 lab=VSS}
T {l 4: slow edge that sets the delay} 510 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5200 0 0 {name=MCD2 W=4 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 5170 2 0 {name=l157 lab=VSS}
C {lab_pin.sym} 860 5230 2 0 {name=l158 lab=VSS}
C {lab_pin.sym} 820 5200 0 0 {name=l159 lab=sd2}
C {lab_pin.sym} 860 5200 2 0 {name=l160 lab=VSS}
T {gate load, about 100 ff} 930 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 5200 0 0 {name=MPFD2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 5170 2 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1280 5230 2 0 {name=l162 lab=fd2}
C {lab_pin.sym} 1240 5200 0 0 {name=l163 lab=sd2}
C {lab_pin.sym} 1280 5200 2 0 {name=l164 lab=VDD}
T {twice the nmos width for equal edges} 1350 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=MNFD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5570 2 0 {name=l165 lab=fd2}
C {lab_pin.sym} 20 5630 2 0 {name=l166 lab=VSS}
C {lab_pin.sym} -20 5600 0 0 {name=l167 lab=sd2}
C {lab_pin.sym} 20 5600 2 0 {name=l168 lab=VSS}
T {squares the slow edge} 90 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5600 0 0 {name=MPBD2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 5570 2 0 {name=l169 lab=VDD}
C {lab_pin.sym} 440 5630 2 0 {name=l170 lab=bd2}
C {lab_pin.sym} 400 5600 0 0 {name=l171 lab=fd2}
C {lab_pin.sym} 440 5600 2 0 {name=l172 lab=VDD}
T {twice the nmos width for equal edges} 510 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5600 0 0 {name=MNBD2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 5570 2 0 {name=l173 lab=bd2}
C {lab_pin.sym} 860 5630 2 0 {name=l174 lab=VSS}
C {lab_pin.sym} 820 5600 0 0 {name=l175 lab=fd2}
C {lab_pin.sym} 860 5600 2 0 {name=l176 lab=VSS}
T {taper to the driver} 930 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 5600 0 0 {name=MPOD2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 5570 2 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1280 5630 2 0 {name=l178 lab=P2D}
C {lab_pin.sym} 1240 5600 0 0 {name=l179 lab=bd2}
C {lab_pin.sym} 1280 5600 2 0 {name=l180 lab=VDD}
T {twice the nmos width for equal edges} 1350 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6000 0 0 {name=MNOD2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5970 2 0 {name=l181 lab=P2D}
C {lab_pin.sym} 20 6030 2 0 {name=l182 lab=VSS}
C {lab_pin.sym} -20 6000 0 0 {name=l183 lab=bd2}
C {lab_pin.sym} 20 6000 2 0 {name=l184 lab=VSS}
T {drives the gating logic} 90 5990 0 0 0.2 0.2 {}
T {power-down flop, taken on clk rising} -40 6280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6400 0 0 {name=MNMI W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6370 2 0 {name=l185 lab=master}
C {lab_pin.sym} 20 6430 2 0 {name=l186 lab=PD}
C {lab_pin.sym} -20 6400 0 0 {name=l187 lab=clkb}
C {lab_pin.sym} 20 6400 2 0 {name=l188 lab=VSS}
T {open while clk is low; l 0.5 against leakage} 90 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 6400 0 0 {name=MPMI W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 6370 2 0 {name=l189 lab=PD}
C {lab_pin.sym} 440 6430 2 0 {name=l190 lab=master}
C {lab_pin.sym} 400 6400 0 0 {name=l191 lab=CLK}
C {lab_pin.sym} 440 6400 2 0 {name=l192 lab=VDD}
T {as the nmos} 510 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 6400 0 0 {name=MPMA W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 6370 2 0 {name=l193 lab=VDD}
C {lab_pin.sym} 860 6430 2 0 {name=l194 lab=master_b}
C {lab_pin.sym} 820 6400 0 0 {name=l195 lab=master}
C {lab_pin.sym} 860 6400 2 0 {name=l196 lab=VDD}
T {twice the nmos width} 930 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 6400 0 0 {name=MNMA W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 6370 2 0 {name=l197 lab=master_b}
C {lab_pin.sym} 1280 6430 2 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1240 6400 0 0 {name=l199 lab=master}
C {lab_pin.sym} 1280 6400 2 0 {name=l200 lab=VSS}
T {l 0.5 against leakage} 1350 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6800 0 0 {name=MPMK W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6770 2 0 {name=l201 lab=VDD}
C {lab_pin.sym} 20 6830 2 0 {name=l202 lab=master_fb}
C {lab_pin.sym} -20 6800 0 0 {name=l203 lab=master_b}
C {lab_pin.sym} 20 6800 2 0 {name=l204 lab=VDD}
T {keeper} 90 6790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6800 0 0 {name=MNMK W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 6770 2 0 {name=l205 lab=master_fb}
C {lab_pin.sym} 440 6830 2 0 {name=l206 lab=VSS}
C {lab_pin.sym} 400 6800 0 0 {name=l207 lab=master_b}
C {lab_pin.sym} 440 6800 2 0 {name=l208 lab=VSS}
T {keeper} 510 6790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6800 0 0 {name=MNMF W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 6770 2 0 {name=l209 lab=master}
C {lab_pin.sym} 860 6830 2 0 {name=l210 lab=master_fb}
C {lab_pin.sym} 820 6800 0 0 {name=l211 lab=CLK}
C {lab_pin.sym} 860 6800 2 0 {name=l212 lab=VSS}
T {closes the master while clk is high} 930 6790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 6800 0 0 {name=MPMF W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 6770 2 0 {name=l213 lab=master_fb}
C {lab_pin.sym} 1280 6830 2 0 {name=l214 lab=master}
C {lab_pin.sym} 1240 6800 0 0 {name=l215 lab=clkb}
C {lab_pin.sym} 1280 6800 2 0 {name=l216 lab=VDD}
T {as the nmos} 1350 6790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7200 0 0 {name=MNSI W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 7170 2 0 {name=l217 lab=slave}
C {lab_pin.sym} 20 7230 2 0 {name=l218 lab=master_b}
C {lab_pin.sym} -20 7200 0 0 {name=l219 lab=CLK}
C {lab_pin.sym} 20 7200 2 0 {name=l220 lab=VSS}
T {open while clk is high} 90 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 7200 0 0 {name=MPSI W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 7170 2 0 {name=l221 lab=master_b}
C {lab_pin.sym} 440 7230 2 0 {name=l222 lab=slave}
C {lab_pin.sym} 400 7200 0 0 {name=l223 lab=clkb}
C {lab_pin.sym} 440 7200 2 0 {name=l224 lab=VDD}
T {as the nmos} 510 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 7200 0 0 {name=MPSA W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 7170 2 0 {name=l225 lab=VDD}
C {lab_pin.sym} 860 7230 2 0 {name=l226 lab=pd_sync}
C {lab_pin.sym} 820 7200 0 0 {name=l227 lab=slave}
C {lab_pin.sym} 860 7200 2 0 {name=l228 lab=VDD}
T {twice the nmos width} 930 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 7200 0 0 {name=MNSA W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 7170 2 0 {name=l229 lab=pd_sync}
C {lab_pin.sym} 1280 7230 2 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1240 7200 0 0 {name=l231 lab=slave}
C {lab_pin.sym} 1280 7200 2 0 {name=l232 lab=VSS}
T {l 0.5 against leakage} 1350 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7600 0 0 {name=MPSK W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 7570 2 0 {name=l233 lab=VDD}
C {lab_pin.sym} 20 7630 2 0 {name=l234 lab=slave_fb}
C {lab_pin.sym} -20 7600 0 0 {name=l235 lab=pd_sync}
C {lab_pin.sym} 20 7600 2 0 {name=l236 lab=VDD}
T {keeper} 90 7590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 7600 0 0 {name=MNSK W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 7570 2 0 {name=l237 lab=slave_fb}
C {lab_pin.sym} 440 7630 2 0 {name=l238 lab=VSS}
C {lab_pin.sym} 400 7600 0 0 {name=l239 lab=pd_sync}
C {lab_pin.sym} 440 7600 2 0 {name=l240 lab=VSS}
T {keeper} 510 7590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7600 0 0 {name=MNSF W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 7570 2 0 {name=l241 lab=slave}
C {lab_pin.sym} 860 7630 2 0 {name=l242 lab=slave_fb}
C {lab_pin.sym} 820 7600 0 0 {name=l243 lab=clkb}
C {lab_pin.sym} 860 7600 2 0 {name=l244 lab=VSS}
T {closes the slave while clk is low} 930 7590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 7600 0 0 {name=MPSF W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 7570 2 0 {name=l245 lab=slave_fb}
C {lab_pin.sym} 1280 7630 2 0 {name=l246 lab=slave}
C {lab_pin.sym} 1240 7600 0 0 {name=l247 lab=CLK}
C {lab_pin.sym} 1280 7600 2 0 {name=l248 lab=VDD}
T {as the nmos} 1350 7590 0 0 0.2 0.2 {}
T {power-down gating, clk or pd_sync to the phases} -40 8160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8280 0 0 {name=MPK1A W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 8250 2 0 {name=l249 lab=VDD}
C {lab_pin.sym} 20 8310 2 0 {name=l250 lab=clock1_s}
C {lab_pin.sym} -20 8280 0 0 {name=l251 lab=CLK}
C {lab_pin.sym} 20 8280 2 0 {name=l252 lab=VDD}
T {series pmos twice as wide} 90 8270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 8280 0 0 {name=MPK1B W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 8250 2 0 {name=l253 lab=clock1_s}
C {lab_pin.sym} 440 8310 2 0 {name=l254 lab=clock1_b}
C {lab_pin.sym} 400 8280 0 0 {name=l255 lab=pd_sync}
C {lab_pin.sym} 440 8280 2 0 {name=l256 lab=VDD}
T {as the other series pmos} 510 8270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 8280 0 0 {name=MNK1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 8250 2 0 {name=l257 lab=clock1_b}
C {lab_pin.sym} 860 8310 2 0 {name=l258 lab=VSS}
C {lab_pin.sym} 820 8280 0 0 {name=l259 lab=CLK}
C {lab_pin.sym} 860 8280 2 0 {name=l260 lab=VSS}
T {minimum, as the inverter it replaced} 930 8270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 8280 0 0 {name=MNK1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 8250 2 0 {name=l261 lab=clock1_b}
C {lab_pin.sym} 1280 8310 2 0 {name=l262 lab=VSS}
C {lab_pin.sym} 1240 8280 0 0 {name=l263 lab=pd_sync}
C {lab_pin.sym} 1280 8280 2 0 {name=l264 lab=VSS}
T {minimum} 1350 8270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8680 0 0 {name=MPK2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 8650 2 0 {name=l265 lab=VDD}
C {lab_pin.sym} 20 8710 2 0 {name=l266 lab=clock2}
C {lab_pin.sym} -20 8680 0 0 {name=l267 lab=clock1_b}
C {lab_pin.sym} 20 8680 2 0 {name=l268 lab=VDD}
T {twice the nmos width for equal edges} 90 8670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 8680 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 8650 2 0 {name=l269 lab=clock2}
C {lab_pin.sym} 440 8710 2 0 {name=l270 lab=VSS}
C {lab_pin.sym} 400 8680 0 0 {name=l271 lab=clock1_b}
C {lab_pin.sym} 440 8680 2 0 {name=l272 lab=VSS}
T {minimum, drives one nor input} 510 8670 0 0 0.2 0.2 {}
T {pd_sync buffered for the bias block} -40 8800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8900 0 0 {name=MPPDS W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 8870 2 0 {name=l300 lab=VDD}
C {lab_pin.sym} 20 8930 2 0 {name=l301 lab=PDS}
C {lab_pin.sym} -20 8900 0 0 {name=l302 lab=slave}
C {lab_pin.sym} 20 8900 2 0 {name=l303 lab=VDD}
T {drives bias's pull-down gate and the top-level wire} 90 8890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 8900 0 0 {name=MNPDS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 8870 2 0 {name=l304 lab=PDS}
C {lab_pin.sym} 440 8930 2 0 {name=l305 lab=VSS}
C {lab_pin.sym} 400 8900 0 0 {name=l306 lab=slave}
C {lab_pin.sym} 440 8900 2 0 {name=l307 lab=VSS}
