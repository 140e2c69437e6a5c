* int1 dc gain at mid-scale with its clocks and cmfb running, from settled charge packets
.param packets=2 warmup=5
.include benches/gain.inc
.end
