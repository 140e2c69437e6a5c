* second integrator, one sampling unit and two integrating units a side

.subckt int2 INP INN VREFP VREFN VCM P1 P1D P2 P2D SDP SDN IB OUTP OUTN VDD VSS

* c0 (capm) on the bottom plate and the virtual ground, c1 (metal3) on the driven side
xcsp bsp tsp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn bsn tsn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

xcip1 vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcip2 vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin1 vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcin2 vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* bottom plates
xsbvp bsp VCM P1 VDD VSS sw
xsbvn bsn VCM P1 VDD VSS sw
xsbgp bsp vgp P2 VDD VSS sw
xsbgn bsn vgn P2 VDD VSS sw

* top plates, input on the ungated P1D
xstip tsp INP P1D VDD VSS sw
xstin tsn INN P1D VDD VSS sw
xstpp tsp VREFP SDP VDD VSS sw
xstpn tsn VREFN SDP VDD VSS sw
xstnp tsp VREFN SDN VDD VSS sw
xstnn tsn VREFP SDN VDD VSS sw

* the inputs settle at 1.8 V - VDD/2, because Cs moves from the first integrator's
* output common mode to the reference common mode
xota vgn vgp OUTP OUTN VCM IB P1 P2 VDD VSS ota2

.ends int2
