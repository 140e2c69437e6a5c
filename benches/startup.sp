* cmfb start-up of both integrators, cmfb nodes starting at the rail {rail}*vdd
.param vin=0 test1=0 test0=0 warmup=0 count=64 cmfb_start={rail*vdd}
.include benches/modulator.inc

.tran 20n {tstop}

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ptclk) v(ptstop) v(vdd)
run
let tclk = v(ptclk)[0]
let t_stop = v(ptstop)[0]
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"

* output common modes at the end of each integrating phase; 1 kV marks a failed measure
let cmx1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cmx2 = (v(xdut.x2p) + v(xdut.x2n))/2
let cm1 = vector(64)
let cm2 = vector(64)
let missing = 0
let k = 0
while k < 64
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

* the idle pattern moves each common mode by several millivolts from one clock to the
* next, with a period of 4 or 6 clocks, so settling is judged on 12-clock means, which
* span whole periods of 2, 3, 4 and 6 clocks, against the mean of the last 12 clocks
let wp1 = 0
let wp2 = 0
let before1 = 0
let before2 = 0
let k = 0
while k < 12
  let wp1 = wp1 + cm1[63 - k]/12
  let wp2 = wp2 + cm2[63 - k]/12
  let before1 = before1 + cm1[51 - k]/12
  let before2 = before2 + cm2[51 - k]/12
  let k = k + 1
end
let ripple_mv = 0
let k = 0
while k < 12
  if 1e3*abs(cm1[63 - k] - wp1) > ripple_mv
    let ripple_mv = 1e3*abs(cm1[63 - k] - wp1)
  end
  if 1e3*abs(cm2[63 - k] - wp2) > ripple_mv
    let ripple_mv = 1e3*abs(cm2[63 - k] - wp2)
  end
  let k = k + 1
end
echo "ripple_mv = $&ripple_mv"

* clocks to the end of the first 12-clock mean that stays within 1 mV
let k = 63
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
let settled = settled + 1

* a loop that moved by 1 mV over the last 24 clocks counts as never settled
let drift_uv = 1e6*abs(wp1 - before1)
if 1e6*abs(wp2 - before2) > drift_uv
  let drift_uv = 1e6*abs(wp2 - before2)
end
if drift_uv > 1000
  let settled = 64
end

* a loop stuck away from VDD/2 also sits still, so it counts as never settled
let half = v(vdd)[0]/2
let cm1_offset_mv = 1e3*(wp1 - half)
let cm2_offset_mv = 1e3*(wp2 - half)
if abs(cm1_offset_mv) > 50
  let settled = 64
end
if abs(cm2_offset_mv) > 50
  let settled = 64
end

* a run cut short or a failed measure fails the row
if t_end < t_stop*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
  let settled = 64
end
if missing > 0
  let settled = 64
end
echo "cm1_offset_mv = $&cm1_offset_mv"
echo "cm2_offset_mv = $&cm2_offset_mv"
echo "drift_uv = $&drift_uv"
echo "clocks = $&settled"
.endc
.end
