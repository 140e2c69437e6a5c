* revsd TEST=01 density with -0.6 V left on the pins, 256 clocks after 16 warm-up clocks
.param vin=-0.6 test1=0 test0=1 warmup=16 count=256 cmfb_start=0.65 pd_clocks=0 pd_lead=0 pd_enter=0
.include benches/modulator.inc
.include benches/start.inc

.tran 200n {tstop}

.control
set num_threads=1
save v(clk) v(dout) v(vdd) v(ptclk) v(ptw) v(ptstop) v(pwarm) v(pvin)
run
.include benches/report.inc
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu
.endc
.end
