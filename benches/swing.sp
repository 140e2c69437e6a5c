* int1 dc gain across its output swing, twenty packets from +0.62 V to -0.62 V a side
.param packets=20 warmup=3
.option reltol=1e-6 vntol=1e-9 klu
.include benches/gain.inc
.end
