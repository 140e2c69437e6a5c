* common-mode settling of both loops, judged against clocks with the same bit history
* in: cm1, cm2 and bits, one entry a clock, clocks and span; out: settled, drift_uv,
* ripple_mv, matches, unjudged, wp1 and wp2

* the idle pattern moves each common mode by up to 13 mV from one clock to the next and
* mixes periods of 4, 6, 8 or 10 clocks, so a mean over any fixed span wanders by about
* 1 mV with the mix, and at tt_1v80_27 the whole pattern repeats only every 22 clocks.
* Each clock is compared instead with the clocks of the last span whose last four
* decisions were the same; a clock with no such partner is judged as below.
let history = vector(clocks)
let k = 0
while k < clocks
  let history[k] = -1
  if k >= 3
    let history[k] = bits[k] + 2*bits[k - 1] + 4*bits[k - 2] + 8*bits[k - 3]
  end
  let k = k + 1
end

* reference span at the end of the run, its halves judged against each other for drift
let ref_lo = clocks - span
let ref_mid = clocks - floor(span/2)
let drift_uv = 0
let matches = 0
let k = ref_lo
while k < ref_mid
  let best = 1e3
  let j = ref_mid
  while j < clocks
    if history[j] = history[k]
      let d = abs(cm1[k] - cm1[j])
      if abs(cm2[k] - cm2[j]) > d
        let d = abs(cm2[k] - cm2[j])
      end
      if d < best
        let best = d
      end
    end
    let j = j + 1
  end
  if best < 1e3
    let matches = matches + 1
    if 1e6*best > drift_uv
      let drift_uv = 1e6*best
    end
  end
  let k = k + 1
end
echo "matches = $&matches"

* each clock before the reference span against its partners there; 1 kV marks a clock
* whose last four decisions never recur in the span
let best_k = vector(ref_lo)
let k = 0
while k < ref_lo
  let best = 1e3
  let j = ref_lo
  while j < clocks
    if history[j] = history[k]
      let d = abs(cm1[k] - cm1[j])
      if abs(cm2[k] - cm2[j]) > d
        let d = abs(cm2[k] - cm2[j])
      end
      if d < best
        let best = d
      end
    end
    let j = j + 1
  end
  let best_k[k] = best
  let k = k + 1
end

* settled after the last clock outside 1 mV of its partners. A clock with no partner has
* no working point to be judged against: as inside the span, it is not judged when the
* clock before it lies within 1 mV, since the loops' error falls from clock to clock, and
* it counts as unsettled otherwise
let settled = ref_lo
let unjudged = 0
let k = ref_lo - 1
while k >= 0
  let inside = 0
  if best_k[k] <= 1m
    let inside = 1
  end
  if best_k[k] > 1
    if k > 0
      if best_k[k - 1] <= 1m
        let inside = 1
        let unjudged = unjudged + 1
      end
    end
  end
  if inside = 0
    let settled = k + 1
    break
  end
  let settled = k
  let k = k - 1
end
echo "unjudged = $&unjudged"

* working point and ripple over the reference span, for the offset check and the log
let wp1 = mean(cm1[ref_lo, clocks - 1])
let wp2 = mean(cm2[ref_lo, clocks - 1])
let ripple_mv = 1e3*maximum(abs(cm1[ref_lo, clocks - 1] - wp1))
if 1e3*maximum(abs(cm2[ref_lo, clocks - 1] - wp2)) > ripple_mv
  let ripple_mv = 1e3*maximum(abs(cm2[ref_lo, clocks - 1] - wp2))
end
echo "ripple_mv = $&ripple_mv"
