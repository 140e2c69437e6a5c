* revsd power-up from a dead supply with CLK running, until both cmfb loops settle
.include spice/int1.sp
.include spice/int2.sp
.include spice/revsd.sp

.param tclk={1/fclk}
* the band of the last 48 clocks, and a run of 16 settled clocks, must fit after the 32
* clocks of the row
.param tramp=10u clocks=96 tstop={clocks*tclk}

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
vpd spd 0 0
rpd spd pd 100

xdut vinp vinn vrefp vrefn vcm clk pd test1 test0 ibias dout vdd vss revsd
cdout dout 0 50f

vptclk ptclk 0 {tclk}
vptramp ptramp 0 {tramp}
vptstop ptstop 0 {tstop}

* every node starts at 0 V
.option klu
.tran 200n {tstop} uic

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout) v(vdd) v(ptclk) v(ptramp) v(ptstop)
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

* output common modes at the end of each integrating phase and the decision before it;
* 1 kV marks a failed measure
let half = vdd_final/2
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

* at the slow corner a rare break in the idle pattern leaves clocks with the same last four
* decisions 2.4 mV apart, so the loops are judged against the band of the last 48 clocks
let span = 48
let run = 16
.include benches/cmband.inc

* clocks from VDD at 1.62 V to the end of the first settled clock
let t_settled = (settled + 1)*tclk - 5n
let counted = ceil((t_settled - t_low)/tclk)
if counted < 0
  let counted = 0
end

* a loop that moved by 1 mV over the reference span, or stuck away from VDD/2, counts as
* never settled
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
