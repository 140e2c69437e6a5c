* revsd power-up from a dead supply with CLK running, until both cmfb loops settle
.include spice/int1.sp
.include spice/int2.sp
.include spice/revsd.sp

.param tclk={1/fclk}
.param tramp=10u clocks=40 tstop={clocks*tclk}

* the supply, reference, input and bias current rise together from 0 V
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
iib vdd ibias pwl(0 0 {tramp} {ibias})

vinp sinp 0 pwl(0 0 {tramp} {vcm})
vinn sinn 0 pwl(0 0 {tramp} {vcm})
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

xdut vinp vinn vrefp vrefn vcm clk test1 test0 ibias dout vdd vss revsd
cdout dout 0 50f

vptclk ptclk 0 {tclk}
vptramp ptramp 0 {tramp}
vptstop ptstop 0 {tstop}

* every node starts at 0 V
.tran 200n {tstop} uic

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd) v(ptclk) v(ptramp) v(ptstop)
run
let tclk = v(ptclk)[0]
let t_ramp = v(ptramp)[0]
let t_stop = v(ptstop)[0]
let clocks = floor(t_stop/tclk + 0.5)
let vdd_final = v(vdd)[length(time) - 1]
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"

* the ramp is a straight line, so VDD crosses 1.62 V at a known time
let t_low = t_ramp*1.62/vdd_final
if t_low > t_ramp
  let t_low = t_ramp
end

* output common modes at the end of each integrating phase; 1 kV marks a failed measure
let cmx1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cmx2 = (v(xdut.x2p) + v(xdut.x2n))/2
let cm1 = vector(clocks)
let cm2 = vector(clocks)
let missing = 0
let k = 0
while k < clocks
  let ts = (k + 1)*tclk - 5n
  let c1 = 1e3
  let c2 = 1e3
  meas tran c1 find cmx1 at=$&ts
  meas tran c2 find cmx2 at=$&ts
  if abs(c1) > 10
    let missing = missing + 1
  end
  if abs(c2) > 10
    let missing = missing + 1
  end
  let cm1[k] = c1
  let cm2[k] = c2
  let k = k + 1
end
echo "missing_measures = $&missing"

* working point: mean of the last 12 integrating phases
let last = clocks - 1
let wp1 = 0
let wp2 = 0
let before1 = 0
let before2 = 0
let k = 0
while k < 12
  let wp1 = wp1 + cm1[last - k]/12
  let wp2 = wp2 + cm2[last - k]/12
  let before1 = before1 + cm1[last - 12 - k]/12
  let before2 = before2 + cm2[last - 12 - k]/12
  let k = k + 1
end
let drift_uv = 1e6*abs(wp1 - before1)
if 1e6*abs(wp2 - before2) > drift_uv
  let drift_uv = 1e6*abs(wp2 - before2)
end

* the idle pattern moves each common mode by several millivolts from one clock to the
* next, with a period of 4 or 6 clocks, so settling is judged on 12-clock means, which
* span whole periods of 2, 3, 4 and 6 clocks, and the ripple is printed apart
let ripple_mv = 0
let k = 0
while k < 12
  if 1e3*abs(cm1[last - k] - wp1) > ripple_mv
    let ripple_mv = 1e3*abs(cm1[last - k] - wp1)
  end
  if 1e3*abs(cm2[last - k] - wp2) > ripple_mv
    let ripple_mv = 1e3*abs(cm2[last - k] - wp2)
  end
  let k = k + 1
end
echo "ripple_mv = $&ripple_mv"

* last 12-clock mean that is more than 1 mV from the working point
let k = last
let settled = 11
while k >= 11
  let mean1 = 0
  let mean2 = 0
  let j = 0
  while j < 12
    let mean1 = mean1 + cm1[k - j]/12
    let mean2 = mean2 + cm2[k - j]/12
    let j = j + 1
  end
  if abs(mean1 - wp1) > 1m
    let settled = k + 1
    break
  end
  if abs(mean2 - wp2) > 1m
    let settled = k + 1
    break
  end
  let k = k - 1
end

* clocks from VDD at 1.62 V to the end of the first 12-clock mean that stays within 1 mV
let t_settled = (settled + 1)*tclk - 5n
let counted = ceil((t_settled - t_low)/tclk)
if counted < 0
  let counted = 0
end

* a loop that moved by 1 mV over the last 24 clocks, or stuck away from VDD/2, counts as
* never settled
let half = vdd_final/2
let cm1_offset_mv = 1e3*(wp1 - half)
let cm2_offset_mv = 1e3*(wp2 - half)
if drift_uv > 1000
  let counted = clocks
end
if abs(cm1_offset_mv) > 50
  let counted = clocks
end
if abs(cm2_offset_mv) > 50
  let counted = clocks
end

* a run cut short or a failed measure fails the row
if t_end < t_stop*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
  let counted = clocks
end
if missing > 0
  let counted = clocks
end
echo "cm1_offset_mv = $&cm1_offset_mv"
echo "cm2_offset_mv = $&cm2_offset_mv"
echo "drift_uv = $&drift_uv"
echo "clocks = $&counted"

* solver counts, to judge the deck's cost
rusage tranpoints accept rejected traniter
.endc
.end
