* drawn revsd: ones density at 0.25 V over 256 clocks, 32 clocks after a supply ramp from 0 V
.param tclk={1/fclk}
.param vin=0.25 tramp=10u ramp_clocks=3 warmup=32 count=256
.param tw={(ramp_clocks + warmup + 0.25)*tclk} tstop={tw + count*tclk + 0.25*tclk}

* the supply, reference, input and bias current rise together from 0 V
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
iib vdd ibias pwl(0 0 {tramp} {ibias})

vinp sinp 0 pwl(0 0 {tramp} {vcm + vin/2})
vinn sinn 0 pwl(0 0 {tramp} {vcm - vin/2})
rinp sinp vinp 1k
rinn sinn vinn 1k
vrfp srfp 0 pwl(0 0 {tramp} {vrefp})
vrfn srfn 0 pwl(0 0 {tramp} {vrefn})
vvcm svcm 0 pwl(0 0 {tramp} {vcm})
rrfp srfp vrefp 100
rrfn srfn vrefn 100
rvcm svcm vcm 100
crfp vrefp 0 10p
crfn vrefn 0 10p
cvcm vcm 0 10p

* the clock runs at full swing from the start, as from a host that is already up
vclk sclk 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100
vtest1 stest1 0 0
rtest1 stest1 test1 100
vtest0 stest0 0 0
rtest0 stest0 test0 100
vpd spd 0 0
rpd spd pd 100

xdut vinp vinn vrefp vrefn vcm clk pd test1 test0 ibias dout vdd vss revsd
cdout dout 0 50f

vptclk ptclk 0 {tclk}
vptw ptw 0 {tw}
vptstop ptstop 0 {tstop}
vpwarm pwarm 0 {ramp_clocks + warmup}
vpvin pvin 0 {vin}

* every node starts at 0 V
.option klu
.tran 200n {tstop} uic

.control
set num_threads=1
save v(clk) v(dout) v(vdd) i(vdd) v(ptclk) v(ptw) v(ptstop) v(pwarm) v(pvin)
run
let tclk = v(ptclk)[0]
let t_window = v(ptw)[0]
let t_stop = v(ptstop)[0]
let warmup_clocks = v(pwarm)[0]
let vin_v = v(pvin)[0]
let vdd_v = v(vdd)[length(time) - 1]
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "t_window = $&t_window"
echo "warmup_clocks = $&warmup_clocks"
echo "vin_v = $&vin_v"
echo "vdd = $&vdd_v"
echo "run_end_us = $&run_end_us"

* a run cut short leaves too few clocks for the post-script, which then fails
if t_end < t_stop*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
end
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(clk) v(dout)

meas tran idd avg i(vdd) from=$&t_window to=$&t_stop
let p_uw = -1e6*vdd_v*idd
echo "p_uw = $&p_uw"
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu

let run_clocks = t_stop/tclk
echo "run_clocks = $&run_clocks"
rusage tranpoints accept rejected traniter
.endc
.end
