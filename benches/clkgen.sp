* clkgen phase non-overlap with the load of its phase nets

vdd vdd 0 {vdd}
vss vss 0 0

* clk low for half a period, so rising edges fall at (k + 0.5) tclk and falling ones at k tclk
.param tclk={1/fclk}
vclk sclk 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100
vpd spd 0 0
rpd spd pd 100

xdut clk pd p1 p1d p2 p2d pds vdd vss clkgen

.include benches/phaseloads.inc

* bench time for .control, which cannot read parameters
vptclk ptclk 0 {tclk}

.tran 20n {4.5*tclk}

.control
set num_threads=1
save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(vdd) v(ptclk) i(vdd)
run
let tclk = v(ptclk)[0]
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]

* each gap is read in its own clock, and its edges must lie within 200 ns of the clk edge
* that starts it; a missing edge leaves the sentinel and reads as no gap
let edges = 1
let gap = 1e3
let p2d_high_us = 1e3
let k = 1
while k < 4
  let t_fall = k*tclk
  let t_rise = (k + 0.5)*tclk
  let t1d_fall = -1
  let t2_rise = -1
  let t2d_fall = -1
  let t1_rise = -1
  let t2d_rise = -1
  meas tran t1d_fall when v(p1d)=$&half fall=1 td=$&t_fall
  meas tran t2_rise when v(p2)=$&half rise=1 td=$&t_fall
  meas tran t2d_rise when v(p2d)=$&half rise=1 td=$&t_fall
  meas tran t2d_fall when v(p2d)=$&half fall=1 td=$&t_rise
  meas tran t1_rise when v(p1)=$&half rise=1 td=$&t_rise
  foreach edge $&t1d_fall $&t2_rise $&t2d_rise
    if $edge < t_fall
      let edges = 0
    end
    if $edge > t_fall + 200n
      let edges = 0
    end
  end
  foreach edge $&t2d_fall $&t1_rise
    if $edge < t_rise
      let edges = 0
    end
    if $edge > t_rise + 200n
      let edges = 0
    end
  end
  if t2_rise - t1d_fall < gap
    let gap = t2_rise - t1d_fall
  end
  if t1_rise - t2d_fall < gap
    let gap = t1_rise - t2d_fall
  end
  if 1e6*(t2d_fall - t2d_rise) < p2d_high_us
    let p2d_high_us = 1e6*(t2d_fall - t2d_rise)
  end
  let k = k + 1
end
let nonoverlap_ns = 1e9*gap
if edges = 0
  echo "note: a phase edge is missing or lies over 200 ns from its clk edge"
  let nonoverlap_ns = 0
  let p2d_high_us = 0
end
if t_end < 4.5*tclk*(1 - 1e-6)
  echo "note: the transient ended short of its stop time"
  let nonoverlap_ns = 0
end
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p2d_high_us = $&p2d_high_us"

* supply current over the last three whole clocks, loads included
let t_from = 1.5*tclk
let t_to = 4.5*tclk - 1n
let i_avg = 0
meas tran i_avg avg i(vdd) from=$&t_from to=$&t_to
let i_avg_ua = -1e6*i_avg
echo "i_avg_ua = $&i_avg_ua"

* solver counts, to judge the deck's cost
rusage tranpoints accept rejected traniter
.endc
.end
