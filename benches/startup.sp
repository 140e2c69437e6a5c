* cmfb start-up of both integrators, cmfb nodes starting at the rail {rail}*vdd
.param vin=0 test1=0 test0=0 warmup=0 count=64 cmfb_start={rail*vdd} pd_clocks=0 pd_lead=0 pd_enter=0
.include benches/modulator.inc

* start state: the integrator outputs at the other rail, where a cmfb node at this rail
* drives them, at zero differential; the OTA inputs at their working points
.ic v(xdut.x1p)={(1 - rail)*vdd} v(xdut.x1n)={(1 - rail)*vdd}
.ic v(xdut.x2p)={(1 - rail)*vdd} v(xdut.x2n)={(1 - rail)*vdd}
.ic v(xdut.xint1.vgp)={vcm} v(xdut.xint1.vgn)={vcm}
.ic v(xdut.xint2.vgp)={1.8 - vdd/2} v(xdut.xint2.vgn)={1.8 - vdd/2}

* the default reltol of 1e-3 left steps of 1 to 2.5 mV in the settled common modes at
* ff_1v98_85, as large as the 1 mV band; 1e-4 leaves under 0.1 mV
.option reltol=1e-4
.tran 20n {tstop}

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout) v(ptclk) v(ptstop) v(vdd)
run
let tclk = v(ptclk)[0]
let t_stop = v(ptstop)[0]
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"

* output common modes at the end of each integrating phase and the decision before it;
* 1 kV marks a failed measure
let clocks = 64
let half = v(vdd)[0]/2
let cmx1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cmx2 = (v(xdut.x2p) + v(xdut.x2n))/2
let cm1 = vector(clocks)
let cm2 = vector(clocks)
let bits = vector(clocks)
let missing = 0
let k = 0
while k < clocks
  let ts = (k + 1)*tclk - 5n
  let tb = (k + 0.5)*tclk
  let c1 = 1e3
  let c2 = 1e3
  let b = 1e3
  meas tran c1 find cmx1 at=$&ts
  meas tran c2 find cmx2 at=$&ts
  meas tran b find v(dout) at=$&tb
  if abs(c1) > 10
    let missing = missing + 1
  end
  if abs(c2) > 10
    let missing = missing + 1
  end
  if abs(b) > 10
    let missing = missing + 1
  end
  let cm1[k] = c1
  let cm2[k] = c2
  let bits[k] = b gt half
  let k = k + 1
end
echo "missing_measures = $&missing"

let span = 32
.include benches/cmsettle.inc
let settled = settled + 1

* a loop that moved by 1 mV over the reference span counts as never settled
if drift_uv > 1000
  let settled = 64
end
if matches < 4
  let settled = 64
end

* a loop stuck away from VDD/2 also sits still, so it counts as never settled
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
