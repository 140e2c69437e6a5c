* int1 dc gain at mid-scale with its clocks and cmfb running, from settled charge packets
.param packets=2 warmup=5
* reltol 1e-5 reads the same A0 as 1e-6 in half the points
.option reltol=1e-5 vntol=1e-9 klu
.include benches/gain.inc
.end
