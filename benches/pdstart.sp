* clkgen power-down flop from a supply ramp, PD held high or low

* VDD from 0 V in 1 us; one clk starts low and rises first at tclk/2, the other starts high
* and rises first at tclk, both after the ramp
.param tclk={1/fclk}
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vclka sclka 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
vclkb sclkb 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclka sclka clka 100
rclkb sclkb clkb 100
vhigh shigh 0 {vdd}
rhigh shigh high 100
rlow vss low 100

xhigha clka high p1ha p1dha p2ha p2dha pdsha vdd vss clkgen
xlowa clka low p1la p1dla p2la p2dla pdsla vdd vss clkgen
xhighb clkb high p1hb p1dhb p2hb p2dhb pdshb vdd vss clkgen
xlowb clkb low p1lb p1dlb p2lb p2dlb pdslb vdd vss clkgen

vptclk ptclk 0 {tclk}

.tran 20n {2.5*tclk} uic

.control
set num_threads=1
save v(xhigha.pd_sync) v(xlowa.pd_sync) v(xhighb.pd_sync) v(xlowb.pd_sync) v(p1ha) v(p2ha) v(p1hb) v(p2hb) v(ptclk) v(vdd)
save v(p1la) v(p2la) v(p1lb) v(p2lb) v(clka) v(clkb)
run
let tclk = v(ptclk)[0]
let vdd = v(vdd)[length(v(vdd)) - 1]

* each flop read 50 ns after its first rising clk edge and at the end; a failed measure
* counts as wrong
let wrong_starts = 0
let ta = tclk/2 + 50n
let tb = tclk + 50n
let t_end = 2.5*tclk - 10n
let value = -1e3
meas tran value find v(xhigha.pd_sync) at=$&ta
if value < 0.9*vdd
  echo "note: xhigha.pd_sync is not high at ta"
  let wrong_starts = wrong_starts + 1
end
let value = -1e3
meas tran value find v(xhigha.pd_sync) at=$&t_end
if value < 0.9*vdd
  echo "note: xhigha.pd_sync is not high at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = -1e3
meas tran value find v(xhighb.pd_sync) at=$&tb
if value < 0.9*vdd
  echo "note: xhighb.pd_sync is not high at tb"
  let wrong_starts = wrong_starts + 1
end
let value = -1e3
meas tran value find v(xhighb.pd_sync) at=$&t_end
if value < 0.9*vdd
  echo "note: xhighb.pd_sync is not high at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = -1e3
meas tran value find v(p1ha) at=$&t_end
if value < 0.9*vdd
  echo "note: p1ha is not high at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = -1e3
meas tran value find v(p1hb) at=$&t_end
if value < 0.9*vdd
  echo "note: p1hb is not high at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = 1e3
meas tran value find v(xlowa.pd_sync) at=$&ta
if value > 0.1*vdd
  echo "note: xlowa.pd_sync is not low at ta"
  let wrong_starts = wrong_starts + 1
end
let value = 1e3
meas tran value find v(xlowa.pd_sync) at=$&t_end
if value > 0.1*vdd
  echo "note: xlowa.pd_sync is not low at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = 1e3
meas tran value find v(xlowb.pd_sync) at=$&tb
if value > 0.1*vdd
  echo "note: xlowb.pd_sync is not low at tb"
  let wrong_starts = wrong_starts + 1
end
let value = 1e3
meas tran value find v(xlowb.pd_sync) at=$&t_end
if value > 0.1*vdd
  echo "note: xlowb.pd_sync is not low at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = 1e3
meas tran value find v(p2ha) at=$&t_end
if value > 0.1*vdd
  echo "note: p2ha is not low at t_end"
  let wrong_starts = wrong_starts + 1
end
let value = 1e3
meas tran value find v(p2hb) at=$&t_end
if value > 0.1*vdd
  echo "note: p2hb is not low at t_end"
  let wrong_starts = wrong_starts + 1
end

* with PD low, P1 high and P2 low a quarter clock into every high clk after both first
* rising edges, and the reverse in every low clk; a phase stuck at either level counts
foreach flop a b
  let tq = 1.25*tclk
  while tq < t_end
    let clk_level = -1e3
    let p1_level = -1e3
    let p2_level = -1e3
    meas tran clk_level find v(clk$flop) at=$&tq
    meas tran p1_level find v(p1l$flop) at=$&tq
    meas tran p2_level find v(p2l$flop) at=$&tq
    if clk_level > 0.9*vdd
      if p1_level < 0.9*vdd
        echo "note: p1l$flop is not high at $&tq"
        let wrong_starts = wrong_starts + 1
      end
      if p2_level > 0.1*vdd
        echo "note: p2l$flop is not low at $&tq"
        let wrong_starts = wrong_starts + 1
      end
    else
      if clk_level > 0.1*vdd
        echo "note: clk$flop is neither high nor low at $&tq"
        let wrong_starts = wrong_starts + 1
      end
      if p1_level > 0.1*vdd
        echo "note: p1l$flop is not low at $&tq"
        let wrong_starts = wrong_starts + 1
      end
      if p2_level < 0.9*vdd
        echo "note: p2l$flop is not high at $&tq"
        let wrong_starts = wrong_starts + 1
      end
    end
    let tq = tq + tclk/2
  end
end
echo "wrong_starts = $&wrong_starts"
rusage tranpoints accept rejected traniter
.endc
.end
