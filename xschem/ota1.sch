v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {opin.sym} -600 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=VCM}
C {iopin.sym} -600 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -600 240 0 0 {name=p7 lab=P1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=P2}
C {iopin.sym} -600 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 360 0 0 {name=p10 lab=VSS}
T {vcm is not used inside} -620 -80 0 0 0.25 0.25 {}
T {bias} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPB W=5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sim_pininfo=none lab=IB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sim_pininfo=none lab=IB}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sim_pininfo=none lab=VDD}
T {w/l 5/2: same unit as the mirrors} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPM W=5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -170 0 0 {name=l5 sim_pininfo=none lab=vbn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sim_pininfo=none lab=IB}
C {lab_pin.sym} 20 -230 0 0 {name=l7 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sim_pininfo=none lab=VDD}
T {w/l 5/2: copies ib into mnb} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNB W=6 L=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l9 sim_pininfo=none lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=l10 sim_pininfo=none lab=vbn}
C {lab_pin.sym} 20 130 0 0 {name=l11 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 sim_pininfo=none lab=VSS}
T {w/l 6/7: 1 ua sets vbn for the tail, sinks and cmfb} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNT W=36 L=7 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l13 sim_pininfo=none lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l14 sim_pininfo=none lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l15 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 sim_pininfo=none lab=VSS}
T {w/l 36/7, 4 fingers: six mnb units, 6 ua} 60 290 0 0 0.2 0.2 {}
T {input pair and mirrors} 660 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPDP W=15 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -370 0 0 {name=l17 sim_pininfo=none lab=mirp}
C {lab_pin.sym} 680 -400 0 0 {name=l18 sim_pininfo=none lab=mirp}
C {lab_pin.sym} 720 -430 0 0 {name=l19 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 720 -400 0 0 {name=l20 sim_pininfo=none lab=VDD}
T {w/l 15/2, 2 fingers: area for offset and flicker, mirror pole near 3x the p1 crossover} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPOP W=15 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -170 0 0 {name=l21 sim_pininfo=none lab=OUTP}
C {lab_pin.sym} 680 -200 0 0 {name=l22 sim_pininfo=none lab=mirp}
C {lab_pin.sym} 720 -230 0 0 {name=l23 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 720 -200 0 0 {name=l24 sim_pininfo=none lab=VDD}
T {w/l 15/2, 2 fingers: 1:1 with the diode} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNIP W=120 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 70 0 0 {name=l25 sim_pininfo=none lab=mirp}
C {lab_pin.sym} 680 100 0 0 {name=l26 sim_pininfo=none lab=INP}
C {lab_pin.sym} 720 130 0 0 {name=l27 sim_pininfo=none lab=tail}
C {lab_pin.sym} 720 100 0 0 {name=l28 sim_pininfo=none lab=VSS}
T {w/l 120/2, 4 fingers: weak inversion, area for flicker} 760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNOP W=18 L=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 270 0 0 {name=l29 sim_pininfo=none lab=OUTP}
C {lab_pin.sym} 680 300 0 0 {name=l30 sim_pininfo=none lab=cmfb}
C {lab_pin.sym} 720 330 0 0 {name=l31 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l32 sim_pininfo=none lab=VSS}
T {w/l 18/7, 2 fingers: three mnb units, low vdsat for the output swing} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPDN W=15 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -370 0 0 {name=l33 sim_pininfo=none lab=mirn}
C {lab_pin.sym} 1380 -400 0 0 {name=l34 sim_pininfo=none lab=mirn}
C {lab_pin.sym} 1420 -430 0 0 {name=l35 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l36 sim_pininfo=none lab=VDD}
T {as MPDP} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPON W=15 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -170 0 0 {name=l37 sim_pininfo=none lab=OUTN}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 sim_pininfo=none lab=mirn}
C {lab_pin.sym} 1420 -230 0 0 {name=l39 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l40 sim_pininfo=none lab=VDD}
T {as MPOP} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNIN W=120 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 70 0 0 {name=l41 sim_pininfo=none lab=mirn}
C {lab_pin.sym} 1380 100 0 0 {name=l42 sim_pininfo=none lab=INN}
C {lab_pin.sym} 1420 130 0 0 {name=l43 sim_pininfo=none lab=tail}
C {lab_pin.sym} 1420 100 0 0 {name=l44 sim_pininfo=none lab=VSS}
T {as MNIP} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MNON W=18 L=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 0 {name=l45 sim_pininfo=none lab=OUTN}
C {lab_pin.sym} 1380 300 0 0 {name=l46 sim_pininfo=none lab=cmfb}
C {lab_pin.sym} 1420 330 0 0 {name=l47 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l48 sim_pininfo=none lab=VSS}
T {as MNOP} 1460 290 0 0 0.2 0.2 {}
T {phase inverters} 2060 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -370 0 0 {name=l49 sim_pininfo=none lab=p1b}
C {lab_pin.sym} 2080 -400 0 0 {name=l50 sim_pininfo=none lab=P1}
C {lab_pin.sym} 2120 -430 0 0 {name=l51 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 2120 -400 0 0 {name=l52 sim_pininfo=none lab=VDD}
T {w 0.84: drives four switch gates} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -280 0 0 {name=l53 sim_pininfo=none lab=p1b}
C {lab_pin.sym} 2080 -250 0 0 {name=l54 sim_pininfo=none lab=P1}
C {lab_pin.sym} 2120 -220 0 0 {name=l55 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 2120 -250 0 0 {name=l56 sim_pininfo=none lab=VSS}
T {w 0.42: minimum} 2160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -50 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -20 0 0 {name=l57 sim_pininfo=none lab=p2b}
C {lab_pin.sym} 2080 -50 0 0 {name=l58 sim_pininfo=none lab=P2}
C {lab_pin.sym} 2120 -80 0 0 {name=l59 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 2120 -50 0 0 {name=l60 sim_pininfo=none lab=VDD}
T {w 0.84: drives two switch gates} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 70 0 0 {name=l61 sim_pininfo=none lab=p2b}
C {lab_pin.sym} 2080 100 0 0 {name=l62 sim_pininfo=none lab=P2}
C {lab_pin.sym} 2120 130 0 0 {name=l63 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l64 sim_pininfo=none lab=VSS}
T {w 0.42: minimum} 2160 90 0 0 0.2 0.2 {}
T {cmfb caps} 2760 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=CCP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 0 {name=l65 sim_pininfo=none lab=cmfb}
C {lab_pin.sym} 2800 -370 0 0 {name=l66 sim_pininfo=none lab=OUTP}
T {14x14: against about 2 pF of sink gate on cmfb it passes 0.37 of an output common-mode step (ss, MIM low), so that P2 lifts cmfb to its working point before the outputs reach the rail} 2840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -250 0 0 {name=CCN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -280 0 0 {name=l67 sim_pininfo=none lab=cmfb}
C {lab_pin.sym} 2800 -220 0 0 {name=l68 sim_pininfo=none lab=OUTN}
T {as CCP} 2840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -100 0 0 {name=CRHP W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=l69 sim_pininfo=none lab=cmfb_top}
C {lab_pin.sym} 2800 -70 0 0 {name=l70 sim_pininfo=none lab=refresh_hp}
T {12x12: half of the reference, refreshed from vdd; four of them move a third of a cmfb error each clock against the 2 pF of sink gate} 2840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 50 0 0 {name=CRLP W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 20 0 0 {name=l71 sim_pininfo=none lab=cmfb_top}
C {lab_pin.sym} 2800 80 0 0 {name=l72 sim_pininfo=none lab=refresh_lp}
T {as CRHP, refreshed from vss} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CRHN W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=l73 sim_pininfo=none lab=cmfb_top}
C {lab_pin.sym} 2800 230 0 0 {name=l74 sim_pininfo=none lab=refresh_hn}
T {as CRHP} 2840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 350 0 0 {name=CRLN W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 320 0 0 {name=l75 sim_pininfo=none lab=cmfb_top}
C {lab_pin.sym} 2800 380 0 0 {name=l76 sim_pininfo=none lab=refresh_ln}
T {as CRLP} 2840 340 0 0 0.2 0.2 {}
T {cmfb refresh on p2} 3460 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -400 0 0 {name=MSHP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -370 0 0 {name=l77 sim_pininfo=none lab=refresh_hp}
C {lab_pin.sym} 3480 -400 0 0 {name=l78 sim_pininfo=none lab=p2b}
C {lab_pin.sym} 3520 -430 0 0 {name=l79 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 3520 -400 0 0 {name=l80 sim_pininfo=none lab=VDD}
T {w/l 0.42/0.15: small charge injection} 3560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -250 0 0 {name=MSHN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -220 0 0 {name=l81 sim_pininfo=none lab=refresh_hn}
C {lab_pin.sym} 3480 -250 0 0 {name=l82 sim_pininfo=none lab=p2b}
C {lab_pin.sym} 3520 -280 0 0 {name=l83 sim_pininfo=none lab=VDD}
C {lab_pin.sym} 3520 -250 0 0 {name=l84 sim_pininfo=none lab=VDD}
T {w/l 0.42/0.15: small charge injection} 3560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -50 0 0 {name=MSLP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -80 0 0 {name=l85 sim_pininfo=none lab=refresh_lp}
C {lab_pin.sym} 3480 -50 0 0 {name=l86 sim_pininfo=none lab=P2}
C {lab_pin.sym} 3520 -20 0 0 {name=l87 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 3520 -50 0 0 {name=l88 sim_pininfo=none lab=VSS}
T {w/l 0.42/0.15: small charge injection} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MSLN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 70 0 0 {name=l89 sim_pininfo=none lab=refresh_ln}
C {lab_pin.sym} 3480 100 0 0 {name=l90 sim_pininfo=none lab=P2}
C {lab_pin.sym} 3520 130 0 0 {name=l91 sim_pininfo=none lab=VSS}
C {lab_pin.sym} 3520 100 0 0 {name=l92 sim_pininfo=none lab=VSS}
T {w/l 0.42/0.15: small charge injection} 3560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 250 0 0 {name=MSB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 220 0 0 {name=l93 sim_pininfo=none lab=cmfb_top}
C {lab_pin.sym} 3480 250 0 0 {name=l94 sim_pininfo=none lab=P2}
C {lab_pin.sym} 3520 280 0 0 {name=l95 sim_pininfo=none lab=vbn}
C {lab_pin.sym} 3520 250 0 0 {name=l96 sim_pininfo=none lab=VSS}
T {w/l 0.42/0.15: small charge injection} 3560 240 0 0 0.2 0.2 {}
T {cmfb transfer on p1} 4160 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -400 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -430 0 0 {name=l97 sim_pininfo=none lab=refresh_hp}
C {lab_pin.sym} 4180 -400 0 0 {name=l98 sim_pininfo=none lab=P1}
C {lab_pin.sym} 4220 -370 0 0 {name=l99 sim_pininfo=none lab=OUTP}
C {lab_pin.sym} 4220 -400 0 0 {name=l100 sim_pininfo=none lab=VSS}
T {transmission gate, output swings rail to rail} 4260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4550 -400 0 0 {name=MTP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4570 -370 0 0 {name=l101 sim_pininfo=none lab=refresh_hp}
C {lab_pin.sym} 4530 -400 0 0 {name=l102 sim_pininfo=none lab=p1b}
C {lab_pin.sym} 4570 -430 0 0 {name=l103 sim_pininfo=none lab=OUTP}
C {lab_pin.sym} 4570 -400 0 0 {name=l104 sim_pininfo=none lab=VDD}
T {w 0.42: matches MTN1} 4610 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -250 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -280 0 0 {name=l105 sim_pininfo=none lab=refresh_lp}
C {lab_pin.sym} 4180 -250 0 0 {name=l106 sim_pininfo=none lab=P1}
C {lab_pin.sym} 4220 -220 0 0 {name=l107 sim_pininfo=none lab=OUTP}
C {lab_pin.sym} 4220 -250 0 0 {name=l108 sim_pininfo=none lab=VSS}
T {as MTN1} 4260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4550 -250 0 0 {name=MTP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4570 -220 0 0 {name=l109 sim_pininfo=none lab=refresh_lp}
C {lab_pin.sym} 4530 -250 0 0 {name=l110 sim_pininfo=none lab=p1b}
C {lab_pin.sym} 4570 -280 0 0 {name=l111 sim_pininfo=none lab=OUTP}
C {lab_pin.sym} 4570 -250 0 0 {name=l112 sim_pininfo=none lab=VDD}
T {as MTN1} 4610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=MTN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -130 0 0 {name=l113 sim_pininfo=none lab=refresh_hn}
C {lab_pin.sym} 4180 -100 0 0 {name=l114 sim_pininfo=none lab=P1}
C {lab_pin.sym} 4220 -70 0 0 {name=l115 sim_pininfo=none lab=OUTN}
C {lab_pin.sym} 4220 -100 0 0 {name=l116 sim_pininfo=none lab=VSS}
T {as MTN1} 4260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4550 -100 0 0 {name=MTP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4570 -70 0 0 {name=l117 sim_pininfo=none lab=refresh_hn}
C {lab_pin.sym} 4530 -100 0 0 {name=l118 sim_pininfo=none lab=p1b}
C {lab_pin.sym} 4570 -130 0 0 {name=l119 sim_pininfo=none lab=OUTN}
C {lab_pin.sym} 4570 -100 0 0 {name=l120 sim_pininfo=none lab=VDD}
T {as MTN1} 4610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 50 0 0 {name=MTN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 20 0 0 {name=l121 sim_pininfo=none lab=refresh_ln}
C {lab_pin.sym} 4180 50 0 0 {name=l122 sim_pininfo=none lab=P1}
C {lab_pin.sym} 4220 80 0 0 {name=l123 sim_pininfo=none lab=OUTN}
C {lab_pin.sym} 4220 50 0 0 {name=l124 sim_pininfo=none lab=VSS}
T {as MTN1} 4260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4550 50 0 0 {name=MTP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4570 80 0 0 {name=l125 sim_pininfo=none lab=refresh_ln}
C {lab_pin.sym} 4530 50 0 0 {name=l126 sim_pininfo=none lab=p1b}
C {lab_pin.sym} 4570 20 0 0 {name=l127 sim_pininfo=none lab=OUTN}
C {lab_pin.sym} 4570 50 0 0 {name=l128 sim_pininfo=none lab=VDD}
T {as MTN1} 4610 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 170 0 0 {name=l129 sim_pininfo=none lab=cmfb_top}
C {lab_pin.sym} 4180 200 0 0 {name=l130 sim_pininfo=none lab=P1}
C {lab_pin.sym} 4220 230 0 0 {name=l131 sim_pininfo=none lab=cmfb}
C {lab_pin.sym} 4220 200 0 0 {name=l132 sim_pininfo=none lab=VSS}
T {w/l 0.42/0.15: small charge injection} 4260 190 0 0 0.2 0.2 {}
