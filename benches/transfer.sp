* revsd transfer at the dc input {vin}, 256 clocks after 16 warm-up clocks
.param test1=0 test0=0 warmup=16 count=256 cmfb_start=0.65 pd_clocks=0 pd_lead=0 pd_enter=0
.include benches/modulator.inc
.include benches/start.inc

.tran 200n {tstop}

.control
set num_threads=1
save v(clk) v(dout) v(vdd) i(vdd) v(ptclk) v(ptw) v(ptstop) v(pwarm) v(pvin)
run
.include benches/report.inc

* supply power over the window, bench bias current included
meas tran idd avg i(vdd) from=$&t_window to=$&t_stop
let p_uw = -1e6*vdd_v*idd
echo "p_uw = $&p_uw"
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu
.endc
.end
