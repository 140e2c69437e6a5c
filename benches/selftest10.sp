* revsd self-test with TEST=10: the RTL counts DOUT through d_cosim over {count} clocks after {warmup}  warm-up clocks
.param vin=0 test1=1 test0=0 cmfb_start=0.65 pd_clocks=0 pd_lead=0 pd_enter=0
.include benches/modulator.inc
.include benches/start.inc
.include benches/selftest.inc
.end
