* revsd, second-order single-bit modulator

.subckt revsd VINP VINN VREFP VREFN VCM CLK PD TEST1 TEST0 IBIAS DOUT VDD VSS params: cmfb_start=0 pd_start=0

* power-down taken on a rising CLK edge holds P1 and P1D high; bias turns the
* mirrors off from the synchronised pds, once the phases are held
xclk CLK PD P1 P1D P2 P2D pds VDD VSS clkgen
* the PD flop's start state: with CLK high the operating point leaves its master latch
* at mid-rail, which can hold the first phases in power-down
.ic v(xclk.master)={pd_start} v(xclk.pd_sync)={pd_start}
xctrl P1D P2D DOUT QB TEST1 TEST0 SIN SCM SCM4 SREF SDP SDN VDD VSS ctrl
xbias IBIAS ib1 ib2 pds VDD VSS bias

xint1 VINP VINN VREFP VREFN VCM P1 P1D P2 P2D SIN SCM SCM4 SREF SDP SDN ib1 x1p x1n VDD VSS int1
* cmfb start state, set here so that it follows int1 into its extracted netlist;
* a deck that sets none starts it at 0 V
.ic v(xint1.xota.cmfb)={cmfb_start}

xint2 x1p x1n VREFP VREFN VCM P1 P1D P2 P2D SDP SDN ib2 x2p x2n VDD VSS int2
.ic v(xint2.xota.cmfb)={cmfb_start}

* evaluates in P1 while int2 holds, the latch keeps the bit through P2D
xcomp x2p x2n P1 DOUT QB VDD VSS comp

.ends revsd
