* revsd ones density at 0.25 V differential, 256 clocks from 32 clocks after power-down ends
* PD falls mid-P2, a quarter clock before the rising CLK edge that takes it, so that no race
* between the two decides the count
.param vin=0.25 test1=0 test0=0 warmup=32 count=256 cmfb_start=0.65 pd_clocks=8 pd_lead={tclk/4} pd_enter=0
.include benches/modulator.inc
.include benches/start.inc

* the release ahead of its CLK edge, for .control
vplead plead 0 {pd_lead}

.tran 200n {tstop}

.control
set num_threads=1
save v(clk) v(dout) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
save v(ptclk) v(ptw) v(ptstop) v(pwarm) v(pvin) v(ppd) v(plead)
run
.include benches/report.inc
let pd_clocks = v(ppd)[0]
let pd_lead_us = 1e6*v(plead)[0]
echo "pd_lead_us = $&pd_lead_us"
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"

* supply power over the window, bench bias current included
meas tran idd avg i(vdd) from=$&t_window to=$&t_stop
let p_uw = -1e6*vdd_v*idd
echo "p_uw = $&p_uw"
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu

* output common modes at the end of each sampling phase from the CLK edge that takes the
* release on; 1 kV marks a failed measure. At the end of P1 the loops have refreshed and
* the common modes ripple by about 2 mV with the signal, against about 10 mV at the end of P2
let t_wake = pd_clocks*tclk
let half = vdd_v/2
let cmx1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cmx2 = (v(xdut.x2p) + v(xdut.x2n))/2
let clocks = floor((t_stop - t_wake)/tclk)
let cm1 = vector(clocks)
let cm2 = vector(clocks)
let missing = 0
let k = 0
while k < clocks
  let ts = t_wake + (k + 0.5)*tclk - 5n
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

* a run of 16 clocks within 1 mV of the band of the last 128; a rare long run of one
* decision later moves int2's common mode by a few mV more than the band holds
let span = 128
let run = 16
.include benches/cmband.inc

* clocks from that edge to the end of the first settled sampling phase; a loop that
* drifts over the reference span or sits away from VDD/2 counts as never settled
let wake_clocks = settled + 1
let cm1_offset_mv = 1e3*(wp1 - half)
let cm2_offset_mv = 1e3*(wp2 - half)
if drift_uv > 1000
  let wake_clocks = clocks
end
if abs(cm1_offset_mv) > 50
  let wake_clocks = clocks
end
if abs(cm2_offset_mv) > 50
  let wake_clocks = clocks
end
if t_end < t_stop*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
  let wake_clocks = clocks
end
if missing > 0
  let wake_clocks = clocks
end
echo "cm1_offset_mv = $&cm1_offset_mv"
echo "cm2_offset_mv = $&cm2_offset_mv"
echo "drift_uv = $&drift_uv"
echo "wake_clocks = $&wake_clocks"

* counts for the post-script's points and iterations a clock
let run_clocks = t_stop/tclk
echo "run_clocks = $&run_clocks"
rusage tranpoints accept rejected traniter
.endc
.end
