* first integrator, bottom-plate sampled, gain 0.5

.subckt int1 VINP VINN VREFP VREFN VCM P1 P1D P2 P2D SIN SCM SCM4 SREF SDP SDN IB OUTP OUTN VDD VSS

* sampling caps, p side: units 1 to 3 share a top plate, unit 4 is wired apart for TEST=10
* c0 (capm) faces the driven side, c1 (metal3) faces vcm or the virtual ground
xcsp1 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsp2 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsp3 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsp4 tsp4 bsp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* sampling caps, n side
xcsn1 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn2 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn3 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn4 tsn4 bsn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* integrating caps, 8 units a side, bottom plate on the virtual ground
xcip1 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip2 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip3 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip4 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip5 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip6 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip7 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip8 OUTP vgp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin1 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin2 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin3 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin4 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin5 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin6 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin7 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin8 OUTN vgn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* bottom plates, opened first on P1 and P2
xsbvp bsp VCM P1 VDD VSS sw4
xsbvn bsn VCM P1 VDD VSS sw4
xsbgp bsp vgp P2 VDD VSS sw4
xsbgn bsn vgn P2 VDD VSS sw4

* top plates of units 1 to 3, opened later on the gated P1D and P2D
xstip tsp VINP SIN VDD VSS sw4
xstin tsn VINN SIN VDD VSS sw4
xstcp tsp VCM SCM VDD VSS sw4
xstcn tsn VCM SCM VDD VSS sw4
xstpp tsp VREFP SDP VDD VSS sw4
xstpn tsn VREFN SDP VDD VSS sw4
xstnp tsp VREFN SDN VDD VSS sw4
xstnn tsn VREFP SDN VDD VSS sw4

* top plate of unit 4
xsuip tsp4 VINP SIN VDD VSS sw
xsuin tsn4 VINN SIN VDD VSS sw
xsucp tsp4 VCM SCM4 VDD VSS sw
xsucn tsn4 VCM SCM4 VDD VSS sw
xsurp tsp4 VREFP SREF VDD VSS sw
xsurn tsn4 VREFN SREF VDD VSS sw
xsupp tsp4 VREFP SDP VDD VSS sw
xsupn tsn4 VREFN SDP VDD VSS sw
xsunp tsp4 VREFN SDN VDD VSS sw
xsunn tsn4 VREFP SDN VDD VSS sw

* vgp drives the inverting input, so OUTP follows the p-side charge
xota vgn vgp OUTP OUTN VCM IB P1 P2 VDD VSS ota1

.ends int1
