v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=P1D}
C {ipin.sym} -300 40 0 0 {name=p2 lab=P2D}
C {ipin.sym} -300 80 0 0 {name=p3 lab=Q}
C {ipin.sym} -300 120 0 0 {name=p4 lab=QB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=TEST1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=TEST0}
C {opin.sym} -300 240 0 0 {name=p7 lab=SIN}
C {opin.sym} -300 280 0 0 {name=p8 lab=SCM}
C {opin.sym} -300 320 0 0 {name=p9 lab=SCM4}
C {opin.sym} -300 360 0 0 {name=p10 lab=SREF}
C {opin.sym} -300 400 0 0 {name=p11 lab=SDP}
C {opin.sym} -300 440 0 0 {name=p12 lab=SDN}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 520 0 0 {name=p14 lab=VSS}
T {mode decode} -40 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPT1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 430 2 0 {name=l2 lab=test1_b}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=TEST1}
C {lab_pin.sym} 20 400 2 0 {name=l4 lab=VDD}
T {twice the nmos width} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 370 2 0 {name=l5 lab=test1_b}
C {lab_pin.sym} 440 430 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 400 0 0 {name=l7 lab=TEST1}
C {lab_pin.sym} 440 400 2 0 {name=l8 lab=VSS}
T {minimum, static mode input} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MPNRMA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 370 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 860 430 2 0 {name=l10 lab=normal_s}
C {lab_pin.sym} 820 400 0 0 {name=l11 lab=TEST1}
C {lab_pin.sym} 860 400 2 0 {name=l12 lab=VDD}
T {static decode, speed not needed} 930 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MPNRMB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 370 2 0 {name=l13 lab=normal_s}
C {lab_pin.sym} 1280 430 2 0 {name=l14 lab=normal}
C {lab_pin.sym} 1240 400 0 0 {name=l15 lab=TEST0}
C {lab_pin.sym} 1280 400 2 0 {name=l16 lab=VDD}
T {as the other series pmos} 1350 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNNRMA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 2 0 {name=l17 lab=normal}
C {lab_pin.sym} 20 830 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=TEST1}
C {lab_pin.sym} 20 800 2 0 {name=l20 lab=VSS}
T {minimum} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNNRMB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 2 0 {name=l21 lab=normal}
C {lab_pin.sym} 440 830 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 400 800 0 0 {name=l23 lab=TEST0}
C {lab_pin.sym} 440 800 2 0 {name=l24 lab=VSS}
T {minimum} 510 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPTST W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 770 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 860 830 2 0 {name=l26 lab=test}
C {lab_pin.sym} 820 800 0 0 {name=l27 lab=normal}
C {lab_pin.sym} 860 800 2 0 {name=l28 lab=VDD}
T {twice the nmos width} 930 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MNTST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 770 2 0 {name=l29 lab=test}
C {lab_pin.sym} 1280 830 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1240 800 0 0 {name=l31 lab=normal}
C {lab_pin.sym} 1280 800 2 0 {name=l32 lab=VSS}
T {minimum, static mode input} 1350 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPREFA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 1230 2 0 {name=l34 lab=refmode_s}
C {lab_pin.sym} -20 1200 0 0 {name=l35 lab=test1_b}
C {lab_pin.sym} 20 1200 2 0 {name=l36 lab=VDD}
T {static decode, speed not needed} 90 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MPREFB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1170 2 0 {name=l37 lab=refmode_s}
C {lab_pin.sym} 440 1230 2 0 {name=l38 lab=refmode}
C {lab_pin.sym} 400 1200 0 0 {name=l39 lab=TEST0}
C {lab_pin.sym} 440 1200 2 0 {name=l40 lab=VDD}
T {as the other series pmos} 510 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MNREFA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1170 2 0 {name=l41 lab=refmode}
C {lab_pin.sym} 860 1230 2 0 {name=l42 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l43 lab=test1_b}
C {lab_pin.sym} 860 1200 2 0 {name=l44 lab=VSS}
T {minimum} 930 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MNREFB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1170 2 0 {name=l45 lab=refmode}
C {lab_pin.sym} 1280 1230 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1240 1200 0 0 {name=l47 lab=TEST0}
C {lab_pin.sym} 1280 1200 2 0 {name=l48 lab=VSS}
T {minimum} 1350 1190 0 0 0.2 0.2 {}
T {SIN gate} -40 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPINA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 2030 2 0 {name=l50 lab=sin_b}
C {lab_pin.sym} -20 2000 0 0 {name=l51 lab=P1D}
C {lab_pin.sym} 20 2000 2 0 {name=l52 lab=VDD}
T {matches the series nmos} 90 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=MPINB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1970 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 440 2030 2 0 {name=l54 lab=sin_b}
C {lab_pin.sym} 400 2000 0 0 {name=l55 lab=normal}
C {lab_pin.sym} 440 2000 2 0 {name=l56 lab=VDD}
T {as the other pmos} 510 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2000 0 0 {name=MNINA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1970 2 0 {name=l57 lab=sin_b}
C {lab_pin.sym} 860 2030 2 0 {name=l58 lab=sin_m}
C {lab_pin.sym} 820 2000 0 0 {name=l59 lab=P1D}
C {lab_pin.sym} 860 2000 2 0 {name=l60 lab=VSS}
T {series pair twice minimum} 930 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2000 0 0 {name=MNINB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1970 2 0 {name=l61 lab=sin_m}
C {lab_pin.sym} 1280 2030 2 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1240 2000 0 0 {name=l63 lab=normal}
C {lab_pin.sym} 1280 2000 2 0 {name=l64 lab=VSS}
T {as the other series nmos} 1350 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPINO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 2430 2 0 {name=l66 lab=SIN}
C {lab_pin.sym} -20 2400 0 0 {name=l67 lab=sin_b}
C {lab_pin.sym} 20 2400 2 0 {name=l68 lab=VDD}
T {twice the nmos width} 90 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=MNINO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2370 2 0 {name=l69 lab=SIN}
C {lab_pin.sym} 440 2430 2 0 {name=l70 lab=VSS}
C {lab_pin.sym} 400 2400 0 0 {name=l71 lab=sin_b}
C {lab_pin.sym} 440 2400 2 0 {name=l72 lab=VSS}
T {drives six input switches} 510 2390 0 0 0.2 0.2 {}
T {SCM gate} -40 2680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MPCMA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2770 2 0 {name=l73 lab=VDD}
C {lab_pin.sym} 20 2830 2 0 {name=l74 lab=scm_b}
C {lab_pin.sym} -20 2800 0 0 {name=l75 lab=P1D}
C {lab_pin.sym} 20 2800 2 0 {name=l76 lab=VDD}
T {matches the series nmos} 90 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2800 0 0 {name=MPCMB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2770 2 0 {name=l77 lab=VDD}
C {lab_pin.sym} 440 2830 2 0 {name=l78 lab=scm_b}
C {lab_pin.sym} 400 2800 0 0 {name=l79 lab=test}
C {lab_pin.sym} 440 2800 2 0 {name=l80 lab=VDD}
T {as the other pmos} 510 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2800 0 0 {name=MNCMA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2770 2 0 {name=l81 lab=scm_b}
C {lab_pin.sym} 860 2830 2 0 {name=l82 lab=scm_m}
C {lab_pin.sym} 820 2800 0 0 {name=l83 lab=P1D}
C {lab_pin.sym} 860 2800 2 0 {name=l84 lab=VSS}
T {series pair twice minimum} 930 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2800 0 0 {name=MNCMB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2770 2 0 {name=l85 lab=scm_m}
C {lab_pin.sym} 1280 2830 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1240 2800 0 0 {name=l87 lab=test}
C {lab_pin.sym} 1280 2800 2 0 {name=l88 lab=VSS}
T {as the other series nmos} 1350 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MPCMO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3170 2 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 3230 2 0 {name=l90 lab=SCM}
C {lab_pin.sym} -20 3200 0 0 {name=l91 lab=scm_b}
C {lab_pin.sym} 20 3200 2 0 {name=l92 lab=VDD}
T {twice the nmos width} 90 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3200 0 0 {name=MNCMO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3170 2 0 {name=l93 lab=SCM}
C {lab_pin.sym} 440 3230 2 0 {name=l94 lab=VSS}
C {lab_pin.sym} 400 3200 0 0 {name=l95 lab=scm_b}
C {lab_pin.sym} 440 3200 2 0 {name=l96 lab=VSS}
T {drives four common-mode switches} 510 3190 0 0 0.2 0.2 {}
T {SCM4 gate} -40 3480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MPCM4A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3570 2 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 3630 2 0 {name=l98 lab=scm4_b}
C {lab_pin.sym} -20 3600 0 0 {name=l99 lab=P1D}
C {lab_pin.sym} 20 3600 2 0 {name=l100 lab=VDD}
T {matches the series nmos} 90 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3600 0 0 {name=MPCM4B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3570 2 0 {name=l101 lab=VDD}
C {lab_pin.sym} 440 3630 2 0 {name=l102 lab=scm4_b}
C {lab_pin.sym} 400 3600 0 0 {name=l103 lab=TEST0}
C {lab_pin.sym} 440 3600 2 0 {name=l104 lab=VDD}
T {as the other pmos} 510 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3600 0 0 {name=MNCM4A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 3570 2 0 {name=l105 lab=scm4_b}
C {lab_pin.sym} 860 3630 2 0 {name=l106 lab=scm4_m}
C {lab_pin.sym} 820 3600 0 0 {name=l107 lab=P1D}
C {lab_pin.sym} 860 3600 2 0 {name=l108 lab=VSS}
T {series pair twice minimum} 930 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3600 0 0 {name=MNCM4B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 3570 2 0 {name=l109 lab=scm4_m}
C {lab_pin.sym} 1280 3630 2 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1240 3600 0 0 {name=l111 lab=TEST0}
C {lab_pin.sym} 1280 3600 2 0 {name=l112 lab=VSS}
T {as the other series nmos} 1350 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MPCM4O W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3970 2 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 4030 2 0 {name=l114 lab=SCM4}
C {lab_pin.sym} -20 4000 0 0 {name=l115 lab=scm4_b}
C {lab_pin.sym} 20 4000 2 0 {name=l116 lab=VDD}
T {twice the nmos width} 90 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4000 0 0 {name=MNCM4O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3970 2 0 {name=l117 lab=SCM4}
C {lab_pin.sym} 440 4030 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 400 4000 0 0 {name=l119 lab=scm4_b}
C {lab_pin.sym} 440 4000 2 0 {name=l120 lab=VSS}
T {drives two switch gates} 510 3990 0 0 0.2 0.2 {}
T {SREF gate} -40 4280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=MPRFA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4370 2 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 4430 2 0 {name=l122 lab=sref_b}
C {lab_pin.sym} -20 4400 0 0 {name=l123 lab=P1D}
C {lab_pin.sym} 20 4400 2 0 {name=l124 lab=VDD}
T {matches the series nmos} 90 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4400 0 0 {name=MPRFB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 4370 2 0 {name=l125 lab=VDD}
C {lab_pin.sym} 440 4430 2 0 {name=l126 lab=sref_b}
C {lab_pin.sym} 400 4400 0 0 {name=l127 lab=refmode}
C {lab_pin.sym} 440 4400 2 0 {name=l128 lab=VDD}
T {as the other pmos} 510 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4400 0 0 {name=MNRFA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 4370 2 0 {name=l129 lab=sref_b}
C {lab_pin.sym} 860 4430 2 0 {name=l130 lab=sref_m}
C {lab_pin.sym} 820 4400 0 0 {name=l131 lab=P1D}
C {lab_pin.sym} 860 4400 2 0 {name=l132 lab=VSS}
T {series pair twice minimum} 930 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4400 0 0 {name=MNRFB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 4370 2 0 {name=l133 lab=sref_m}
C {lab_pin.sym} 1280 4430 2 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1240 4400 0 0 {name=l135 lab=refmode}
C {lab_pin.sym} 1280 4400 2 0 {name=l136 lab=VSS}
T {as the other series nmos} 1350 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=MPRFO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4770 2 0 {name=l137 lab=VDD}
C {lab_pin.sym} 20 4830 2 0 {name=l138 lab=SREF}
C {lab_pin.sym} -20 4800 0 0 {name=l139 lab=sref_b}
C {lab_pin.sym} 20 4800 2 0 {name=l140 lab=VDD}
T {twice the nmos width} 90 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4800 0 0 {name=MNRFO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 4770 2 0 {name=l141 lab=SREF}
C {lab_pin.sym} 440 4830 2 0 {name=l142 lab=VSS}
C {lab_pin.sym} 400 4800 0 0 {name=l143 lab=sref_b}
C {lab_pin.sym} 440 4800 2 0 {name=l144 lab=VSS}
T {drives two switch gates} 510 4790 0 0 0.2 0.2 {}
T {SDP gate} -40 5080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=MPDPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5170 2 0 {name=l145 lab=VDD}
C {lab_pin.sym} 20 5230 2 0 {name=l146 lab=sdp_b}
C {lab_pin.sym} -20 5200 0 0 {name=l147 lab=P2D}
C {lab_pin.sym} 20 5200 2 0 {name=l148 lab=VDD}
T {matches the series nmos} 90 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5200 0 0 {name=MPDPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 5170 2 0 {name=l149 lab=VDD}
C {lab_pin.sym} 440 5230 2 0 {name=l150 lab=sdp_b}
C {lab_pin.sym} 400 5200 0 0 {name=l151 lab=Q}
C {lab_pin.sym} 440 5200 2 0 {name=l152 lab=VDD}
T {as the other pmos} 510 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5200 0 0 {name=MNDPA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 5170 2 0 {name=l153 lab=sdp_b}
C {lab_pin.sym} 860 5230 2 0 {name=l154 lab=sdp_m}
C {lab_pin.sym} 820 5200 0 0 {name=l155 lab=P2D}
C {lab_pin.sym} 860 5200 2 0 {name=l156 lab=VSS}
T {series pair twice minimum} 930 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 5200 0 0 {name=MNDPB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 5170 2 0 {name=l157 lab=sdp_m}
C {lab_pin.sym} 1280 5230 2 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1240 5200 0 0 {name=l159 lab=Q}
C {lab_pin.sym} 1280 5200 2 0 {name=l160 lab=VSS}
T {as the other series nmos} 1350 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5600 0 0 {name=MPDPO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5570 2 0 {name=l161 lab=VDD}
C {lab_pin.sym} 20 5630 2 0 {name=l162 lab=SDP}
C {lab_pin.sym} -20 5600 0 0 {name=l163 lab=sdp_b}
C {lab_pin.sym} 20 5600 2 0 {name=l164 lab=VDD}
T {twice the nmos width} 90 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5600 0 0 {name=MNDPO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 5570 2 0 {name=l165 lab=SDP}
C {lab_pin.sym} 440 5630 2 0 {name=l166 lab=VSS}
C {lab_pin.sym} 400 5600 0 0 {name=l167 lab=sdp_b}
C {lab_pin.sym} 440 5600 2 0 {name=l168 lab=VSS}
T {drives int1 and int2 dac switches} 510 5590 0 0 0.2 0.2 {}
T {SDN gate} -40 5880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6000 0 0 {name=MPDNA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5970 2 0 {name=l169 lab=VDD}
C {lab_pin.sym} 20 6030 2 0 {name=l170 lab=sdn_b}
C {lab_pin.sym} -20 6000 0 0 {name=l171 lab=P2D}
C {lab_pin.sym} 20 6000 2 0 {name=l172 lab=VDD}
T {matches the series nmos} 90 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 6000 0 0 {name=MPDNB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 5970 2 0 {name=l173 lab=VDD}
C {lab_pin.sym} 440 6030 2 0 {name=l174 lab=sdn_b}
C {lab_pin.sym} 400 6000 0 0 {name=l175 lab=QB}
C {lab_pin.sym} 440 6000 2 0 {name=l176 lab=VDD}
T {as the other pmos} 510 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6000 0 0 {name=MNDNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 5970 2 0 {name=l177 lab=sdn_b}
C {lab_pin.sym} 860 6030 2 0 {name=l178 lab=sdn_m}
C {lab_pin.sym} 820 6000 0 0 {name=l179 lab=P2D}
C {lab_pin.sym} 860 6000 2 0 {name=l180 lab=VSS}
T {series pair twice minimum} 930 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 6000 0 0 {name=MNDNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 5970 2 0 {name=l181 lab=sdn_m}
C {lab_pin.sym} 1280 6030 2 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1240 6000 0 0 {name=l183 lab=QB}
C {lab_pin.sym} 1280 6000 2 0 {name=l184 lab=VSS}
T {as the other series nmos} 1350 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6400 0 0 {name=MPDNO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6370 2 0 {name=l185 lab=VDD}
C {lab_pin.sym} 20 6430 2 0 {name=l186 lab=SDN}
C {lab_pin.sym} -20 6400 0 0 {name=l187 lab=sdn_b}
C {lab_pin.sym} 20 6400 2 0 {name=l188 lab=VDD}
T {twice the nmos width} 90 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6400 0 0 {name=MNDNO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 6370 2 0 {name=l189 lab=SDN}
C {lab_pin.sym} 440 6430 2 0 {name=l190 lab=VSS}
C {lab_pin.sym} 400 6400 0 0 {name=l191 lab=sdn_b}
C {lab_pin.sym} 440 6400 2 0 {name=l192 lab=VSS}
T {drives int1 and int2 dac switches} 510 6390 0 0 0.2 0.2 {}
