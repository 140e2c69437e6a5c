* int2 settling after a full-scale step
.include spice/int2.sp

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 pds vdd vss bias

* ib1 returns through a diode like the one at OTA1's input
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* int1's output, +0.45 V a side about its VDD/2 common mode, through 1 kOhm for OTA1
vx1p sx1p 0 {vdd/2 + 0.45}
vx1n sx1n 0 {vdd/2 - 0.45}
rx1p sx1p x1p 1k
rx1n sx1n x1n 1k
vrfp srfp 0 {vrefp}
vrfn srfn 0 {vrefn}
vvcm svcm 0 {vcm}
rrfp srfp vrefp 100
rrfn srfn vrefn 100
rvcm svcm vcm 100
crfp vrefp 0 10p
crfn vrefn 0 10p
cvcm vcm 0 10p

* CLK high samples +0.9 V, then held low for a 3 us P2 with the dac at -vref (Q = 0)
.param cmfb_start=0.65
.param t1=2u t3={t1 + 3u}
vclk sclk 0 pwl(0 {vdd} {t1} {vdd} {t1 + 2n} 0)
rclk sclk clk 100
vq sq 0 0
rq sq q 100
vqb sqb 0 {vdd}
rqb sqb qb 100
vtest1 stest1 0 0
rtest1 stest1 test1 100
vtest0 stest0 0 0
rtest0 stest0 test0 100
vpd spd 0 0
rpd spd pd 100

* int2 in its place in the modulator, with the comparator as its load
xclk clk pd p1 p1d p2 p2d pds vdd vss clkgen
xctrl p1d p2d q qb test1 test0 sin scm scm4 sref sdp sdn vdd vss ctrl
xint2 x1p x1n vrefp vrefn vcm p1 p1d p2 p2d sdp sdn ib2 x2p x2n vdd vss int2
xcomp x2p x2n p1 dout doutb vdd vss comp

* The comparator's own wiring and the top level's wire on int2's outputs (benches/loads.inc).
* DOUT carries ctrl's gates (2.2 fF, benches/gates.sp at ff_1v98_85), ctrl's own wiring, the
* top level's wire and the pin's 50 fF of the modulator testbenches, and QB the same less the
* pin.
.include benches/loads.inc
cwx2p x2p vss {comp_inp + wire_x2p}
cwx2n x2n vss {comp_inn + wire_x2n}
cdout dout 0 {2.2f + ctrl_q + wire_dout + 50f}
cdoutb doutb 0 {2.3f + ctrl_qb + wire_qb}

* bench times for .control, which cannot read parameters
vpt1 pt1 0 {t1}
vpt3 pt3 0 {t3}

.ic v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(xint2.xota.cmfb)={cmfb_start}
.ic v(dout)=0 v(doutb)={vdd}
.ic v(xclk.master)=0 v(xclk.pd_sync)=0

* the band is under a millivolt
.option reltol=1e-4 vntol=1e-9 klu
.tran 2n {t3}

.control
set num_threads=1
save v(x2p) v(x2n) v(p2d) v(vdd) v(pt1) v(pt3)
run
let t1 = v(pt1)[0]
let t3 = v(pt3)[0]
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"
let x = v(x2p) - v(x2n)

* P2D edge from clkgen; 1 s marks an edge that was not found
let tp2d = 1
meas tran tp2d when v(p2d)=$&half rise=1
let p2d_delay_ns = 1e9*(tp2d - t1)
echo "p2d_delay_ns = $&p2d_delay_ns"
let edges = 1
if tp2d <= t1
  let edges = 0
end
if tp2d > t1 + 200n
  let edges = 0
end
let tend2 = t3 - 5n
if edges = 0
  echo "note: P2D did not rise within 200 ns of its CLK edge"
  let tp2d = t1
end

* band of 0.1 % of the step about the value at the end of P2, the step taken from the
* value held at the end of P1
let xstart = 1e3
let xfinal = 1e3
meas tran xstart find x at=$&t1
meas tran xfinal find x at=$&tend2
let band = 1e-3*abs(xfinal - xstart)
let last = tend2
let i = length(time) - 1
while i > 0
  if time[i] < tend2
    if time[i] <= tp2d
      break
    end
    if abs(x[i] - xfinal) > band
      let last = time[i]
      break
    end
  end
  let i = i - 1
end
let ts_us = (last - tp2d)*1e6
let step_mv = (xfinal - xstart)*1e3
echo "step_mv = $&step_mv"

* a run cut short, a missing edge or a failed measure reads as never settled
let complete = 1
if t_end < t3*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
  let complete = 0
end
if edges = 0
  let complete = 0
end
if abs(xstart) > 10
  let complete = 0
end
if abs(xfinal) > 10
  let complete = 0
end
if abs(step_mv - 900) > 90
  echo "note: the step is not within 10 % of 900 mV"
  let complete = 0
end
if complete = 0
  let ts_us = 1e3
end
echo "ts_us = $&ts_us"

* solver counts, to judge the deck's cost
rusage tranpoints accept rejected traniter
.endc
.end
