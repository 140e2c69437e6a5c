* comparator decision time with 1 mV at its inputs, both signs, from either latch state

.options reltol=1e-4 vntol=1e-9

vdd vdd 0 {vdd}
vss vss 0 0

* int2's output network in P1. OTA2 closes its loop through Cint alone, so its output
* looks like 1/(beta gm), with gm 12 uS for the 8/1 pair at 0.5 uA a side (kit model at
* tt_1v80_27) and beta about 0.9, which gives 90 kOhm. Each output carries its two Cint
* units, int2's own wiring and the top level's wire to the comparator (benches/loads.inc).
.include benches/loads.inc
.param period={1/fclk} t0=1u
.param tm={t0 - period/4} half={vdd/2}
vinp sinp 0 pwl(0 {half + 0.5m} {tm + 1*period} {half + 0.5m} {tm + 1*period + 2n} {half - 0.5m}
+ {tm + 3*period} {half - 0.5m} {tm + 3*period + 2n} {half + 0.5m}
+ {tm + 5*period} {half + 0.5m} {tm + 5*period + 2n} {half - 0.5m})
vinn sinn 0 pwl(0 {half - 0.5m} {tm + 1*period} {half - 0.5m} {tm + 1*period + 2n} {half + 0.5m}
+ {tm + 3*period} {half + 0.5m} {tm + 3*period + 2n} {half - 0.5m}
+ {tm + 5*period} {half - 0.5m} {tm + 5*period + 2n} {half + 0.5m})
rop sinp inp 90k
ron sinn inn 90k
xcp1 inp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcp2 inp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcn1 inn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcn2 inn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
cwp inp vss {int2_outp + wire_x2p}
cwn inn vss {int2_outn + wire_x2n}

* P1 from the bench, and ctrl's phase inputs, each through 100 Ohm with 2 ns edges
vclk sclk 0 pulse(0 {vdd} {t0} 2n 2n {period/2 - 2n} {period})
rclk sclk clk 100
vp1d sp1d 0 pulse(0 {vdd} {t0 + 10n} 2n 2n {period/2 - 2n} {period})
rp1d sp1d p1d 100
vp2d sp2d 0 pulse({vdd} 0 {t0 - 20n} 2n 2n {period/2 + 38n} {period})
rp2d sp2d p2d 100
vtest stest 0 0
rtest1 stest test1 100
rtest0 stest test0 100

xdut inp inn clk q qb vdd vss comp

* next stage: ctrl's gates, its own wiring and the top level's wire on both outputs, and
* on Q the DOUT pin's 50 fF of the modulator testbenches
xctrl p1d p2d q qb test1 test0 sin scm scm4 sref sdp sdn vdd vss ctrl
cq q vss {ctrl_q + wire_dout + 50f}
cqb qb vss {ctrl_qb + wire_qb}

* bench times for .control, which cannot read parameters
vpt0 pt0 0 {t0}
vpp pp 0 {period}

* signs +, -, -, +, +, -: from Q low, clocks 1, 2, 4 and 6 flip the latch both ways and
* clocks 3 and 5 hold it both ways
.ic v(q)=0 v(qb)={vdd}
.tran 1n {t0 + 5.6*period}

.control
set num_threads=1
save v(clk) v(q) v(qb) v(vdd) v(pt0) v(pp)
run
rusage all
let t0 = v(pt0)[0]
let period = v(pp)[0]
let half = v(vdd)[0]/2
let signs = vector(6)
let signs[0] = 1
let signs[1] = -1
let signs[2] = -1
let signs[3] = 1
let signs[4] = 1
let signs[5] = -1

* a decision that is missing, late or wrong counts as 1 ms; every measure starts at a
* value that fails, since a failed one keeps it
let td_worst = 0
let k = 0
let prev = -1
while k lt 6
  let sign = signs[k]
  let tclk = -1
  let kk = k + 1
  meas tran tclk when v(clk)=$&half rise=$&kk
  let tend = tclk + period/2 - 20e-9
  let qend = half
  meas tran qend find v(q) at=$&tend
  let right = tclk gt 0 and ((sign gt 0 and qend gt half) or (sign lt 0 and qend lt half))
  let td = 1e-3
  if sign eq prev
    * held state: neither output may cross during P1
    let qlo = half
    let qhi = half
    meas tran qlo min v(q) from=$&tclk to=$&tend
    meas tran qhi max v(q) from=$&tclk to=$&tend
    if right and (qlo gt half or qhi lt half)
      let td = 0
    end
  else
    let tq = 1
    let tqb = 1
    meas tran tq when v(q)=$&half cross=1 td=$&tclk
    meas tran tqb when v(qb)=$&half cross=1 td=$&tclk
    let tfirst = min(tq, tqb)
    if right and tfirst lt tend
      let td = tfirst - tclk
    end
  end
  let td_k_ns = 1e9*td
  echo "td_clock$&kk = $&td_k_ns"
  if td gt td_worst
    let td_worst = td
  end
  let prev = sign
  let k = k + 1
end
let td_ns = 1e9*td_worst
echo "td_ns = $&td_ns"
.endc
.end
