* revsd ones density at 0.25 V differential over 256 clocks after 16 warm-up clocks, with
* the integrator outputs at the window's start for the model
.param vin=0.25 test1=0 test0=0 warmup=16 count=256 cmfb_start=0.65 pd_clocks=0 pd_lead=0 pd_enter=0

@modulator@

.tran 200n {tstop}

.control
set noaskquit
save v(clk) v(dout) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ptclk) v(ptw) v(ptstop) v(pwarm) v(pvin)
run
.include @report@
let t_end = time[length(time) - 1]
echo "t_stop = $&t_stop"
echo "t_end = $&t_end"

* integrator outputs at the window's start, in the sampling phase where both hold
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
let x1_start_v = 1e3
let x2_start_v = 1e3
meas tran x1_start_v find x1d at=$&t_window
meas tran x2_start_v find x2d at=$&t_window
echo "x1_start_v = $&x1_start_v"
echo "x2_start_v = $&x2_start_v"

let run_clocks = t_stop/tclk
echo "run_clocks = $&run_clocks"
rusage tranpoints accept rejected traniter
.endc
.end
