* self-test RTL on the DOUT of the modulator through d_cosim, shared by the selftest decks

* start seen on the falling edge before the window, reset released well ahead
vrst rst_n 0 pwl(0 0 {2*tclk} 0 {2*tclk + 2n} {vdd})
vstart start 0 pwl(0 0 {(warmup - 1)*tclk + 200n} 0 {(warmup - 1)*tclk + 202n} {vdd}
+ {warmup*tclk + 200n} {vdd} {warmup*tclk + 202n} 0)

* count for .control, which cannot read parameters
vpcount pcount 0 {count}

atologic [clk rst_n start test1 test0 dout] [lclk lrst lstart ltest1 ltest0 ldout] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
artl [lclk lrst lstart ltest1 ltest0 ldout]
+ [lbusy ldone lpass lc10 lc9 lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0] selftest_rtl
.model selftest_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest/selftest_cosim.vvp"]
atoanalog [lbusy ldone lpass lc10 lc9 lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0]
+ [busy done pass c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] toanalog
.model toanalog dac_bridge out_low=0 out_high=1

.tran 200n {tstop}

.control
set num_threads=1
save v(clk) v(dout) v(vdd) v(ptclk) v(ptw) v(ptstop) v(pwarm) v(pvin) v(pcount) v(busy) v(done) v(pass)
save v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
run
.include benches/report.inc

* outputs at the end of the run
let last = length(v(busy)) - 1
let rtl_busy = v(busy)[last]
let rtl_done = v(done)[last]
let rtl_pass = v(pass)[last]
let rtl_high = 1024*v(c10)[last] + 512*v(c9)[last] + 256*v(c8)[last] + 128*v(c7)[last]
let rtl_middle = 64*v(c6)[last] + 32*v(c5)[last] + 16*v(c4)[last] + 8*v(c3)[last]
let rtl_low = 4*v(c2)[last] + 2*v(c1)[last] + v(c0)[last]
let rtl_count = rtl_high + rtl_middle + rtl_low
let count_clocks = v(pcount)[0]
echo "count_clocks = $&count_clocks"
echo "rtl_busy = $&rtl_busy"
echo "rtl_done = $&rtl_done"
echo "rtl_pass = $&rtl_pass"
echo "rtl_count = $&rtl_count"
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu
.endc
