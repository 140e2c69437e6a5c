* common-mode settling of both loops, judged against the band that the signal moves them through
* in: cm1 and cm2, one entry a clock, clocks, span and run; out: settled, wp1, wp2, band_mv
* and drift_uv

* The last span clocks give each loop's working point and its band. The loops have settled
* at the first clock that starts run clocks within 1 mV of that band, because a rare change
* of the decision pattern moves a common mode by a few mV more than the band holds. The
* band's two halves must agree within 1 mV.
let ref_lo = clocks - span
let ref_mid = clocks - span/2
let wp1 = mean(cm1[ref_lo, clocks - 1])
let wp2 = mean(cm2[ref_lo, clocks - 1])
let band1 = maximum(abs(cm1[ref_lo, clocks - 1] - wp1))
let band2 = maximum(abs(cm2[ref_lo, clocks - 1] - wp2))
let drift1 = abs(mean(cm1[ref_lo, ref_mid - 1]) - mean(cm1[ref_mid, clocks - 1]))
let drift2 = abs(mean(cm2[ref_lo, ref_mid - 1]) - mean(cm2[ref_mid, clocks - 1]))
let drift_uv = 1e6*drift1
if drift2 > drift1
  let drift_uv = 1e6*drift2
end
let band_mv = 1e3*band1
if band2 > band1
  let band_mv = 1e3*band2
end
echo "band_mv = $&band_mv"
let settled = clocks
let inside = 0
let k = 0
while k < ref_lo
  let inside = inside + 1
  if abs(cm1[k] - wp1) > band1 + 1m
    let inside = 0
  end
  if abs(cm2[k] - wp2) > band2 + 1m
    let inside = 0
  end
  if inside >= run
    let settled = k - run + 1
    break
  end
  let k = k + 1
end
