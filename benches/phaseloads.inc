* clkgen's phase loads: the gates of the blocks that each phase drives, their own wiring and
* the top level's wire, every coupling taken to ground. The gates are the charge that the
* schematics draw on an edge, the largest of the three corners of `signoff sim
* benches/gates.toml gates`: P1 36 fF (int1 17.0, int2 10.0, comp 8.8), P1D 14 fF (int2 6.4,
* ctrl 7.3), P2 26 fF (int1 16.7, int2 9.3), P2D 4 fF (ctrl 4.0) and PDS 3 fF (bias 2.9).
.include benches/loads.inc
cp1 p1 vss {36f + int1_p1 + int2_p1 + comp_clk + wire_p1}
cp1d p1d vss {14f + int1_p1d + int2_p1d + ctrl_p1d + wire_p1d}
cp2 p2 vss {26f + int1_p2 + int2_p2 + wire_p2}
cp2d p2d vss {4f + int1_p2d + int2_p2d + ctrl_p2d + wire_p2d}
cpds pds vss {3f + bias_pd + wire_pds}
