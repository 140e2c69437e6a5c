* int1 settling after a full-scale step, then its P1 recovery
.include spice/int1.sp
.include spice/int2.sp

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 pds vdd vss bias

vinp sinp 0 {vcm + 0.45}
vinn sinn 0 {vcm - 0.45}
rinp sinp vinp 1k
rinn sinn vinn 1k
vrfp srfp 0 {vrefp}
vrfn srfn 0 {vrefn}
vvcm svcm 0 {vcm}
rrfp srfp vrefp 100
rrfn srfn vrefn 100
rvcm svcm vcm 100
crfp vrefp 0 10p
crfn vrefn 0 10p
cvcm vcm 0 10p

* CLK high samples +0.9 V, then held low for a 5 us P2 with the dac at -vref (Q = 0),
* then high again for 5 us of P1 with int2's cs arriving from its own dac reference
.param cmfb_start=0.65
.param t1=2u t3={t1 + 5u} t5={t3 + 5u}
vclk sclk 0 pwl(0 {vdd} {t1} {vdd} {t1 + 2n} 0 {t3} 0 {t3 + 2n} {vdd})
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

* int1 in its place in the modulator, with int2 and the comparator as its load
xclk clk pd p1 p1d p2 p2d pds vdd vss clkgen
xctrl p1d p2d q qb test1 test0 sin scm scm4 sref sdp sdn vdd vss ctrl
xint1 vinp vinn vrefp vrefn vcm p1 p1d p2 p2d sin scm scm4 sref sdp sdn ib1 x1p x1n vdd vss int1
xint2 x1p x1n vrefp vrefn vcm p1 p1d p2 p2d sdp sdn ib2 x2p x2n vdd vss int2
xcomp x2p x2n p1 dout doutb vdd vss comp

* Wire on int1's outputs: int2's own wiring and the top level's (benches/loads.inc). int2's
* own counts its input switch's 5 fF once more, since this configuration's sw is drawn too.
* int2's outputs and DOUT are loaded as in benches/settle2.sp.
.include benches/loads.inc
cwx1p x1p vss {int2_inp + wire_x1p}
cwx1n x1n vss {int2_inn + wire_x1n}
cwx2p x2p vss {comp_inp + wire_x2p}
cwx2n x2n vss {comp_inn + wire_x2n}
cdout dout 0 {2.2f + ctrl_q + wire_dout + 50f}
cdoutb doutb 0 {2.3f + ctrl_qb + wire_qb}

* bench times for .control, which cannot read parameters
vpt1 pt1 0 {t1}
vpt3 pt3 0 {t3}
vpt5 pt5 0 {t5}

.ic v(x1p)={vdd/2} v(x1n)={vdd/2} v(xint1.vgp)={vcm} v(xint1.vgn)={vcm}
.ic v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(xint1.xota.cmfb)={cmfb_start} v(xint2.xota.cmfb)={cmfb_start}
.ic v(dout)=0 v(doutb)={vdd}
.ic v(xclk.master)=0 v(xclk.pd_sync)=0

.option klu
.tran 2n {t5}

.control
set num_threads=1
save v(x1p) v(x1n) v(p2d) v(p1d) v(vdd) v(pt1) v(pt3) v(pt5)
run
let t1 = v(pt1)[0]
let t3 = v(pt3)[0]
let t5 = v(pt5)[0]
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"
let x = v(x1p) - v(x1n)

* phase edges from clkgen; 1 s marks an edge that was not found
let tp2d = 1
let tp1d = 1
meas tran tp2d when v(p2d)=$&half rise=1
meas tran tp1d when v(p1d)=$&half rise=1
let p2d_delay_ns = 1e9*(tp2d - t1)
let p1d_delay_ns = 1e9*(tp1d - t3)
echo "p2d_delay_ns = $&p2d_delay_ns"
echo "p1d_delay_ns = $&p1d_delay_ns"
let edges = 1
if tp2d <= t1
  let edges = 0
end
if tp2d > t1 + 200n
  let edges = 0
end
if tp1d <= t3
  let edges = 0
end
if tp1d > t3 + 200n
  let edges = 0
end
let tend2 = t3 - 5n
let tend1 = t5 - 5n
if edges = 0
  echo "note: P2D or P1D did not rise within 200 ns of its CLK edge"
  let tp2d = t1
  let tp1d = t3
end

* integrating phase: band of 0.1 % of the step about the value at the end of P2. The step
* starts from the value held at the end of P1, because the dac's kick through cs reaches
* the output within a nanosecond of the P2D edge.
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

* sampling phase: same band about the value at the end of P1
let xhold = 1e3
meas tran xhold find x at=$&tend1
let last = tend1
let i = length(time) - 1
while i > 0
  if time[i] < tend1
    if time[i] <= tp1d
      break
    end
    if abs(x[i] - xhold) > band
      let last = time[i]
      break
    end
  end
  let i = i - 1
end
let ts_p1_us = (last - tp1d)*1e6

* a run cut short, a missing edge or a failed measure reads as never settled
let complete = 1
if t_end < t5*(1 - 1e-6)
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
if abs(xhold) > 10
  let complete = 0
end
if abs(step_mv - 900) > 90
  echo "note: the step is not within 10 % of 900 mV"
  let complete = 0
end
if complete = 0
  let ts_us = 1e3
  let ts_p1_us = 1e3
end
echo "ts_us = $&ts_us"
echo "ts_p1_us = $&ts_p1_us"

* step waveform for doc/plots.py, 400 points from 0.1 us before P2D, time from P2D
let npoints = 400
let wave_t = vector(npoints)
let wave_x = vector(npoints)
let n_end = length(time) - 1
let i = 1
let k = 0
while k < npoints
  let tk = tp2d - 0.1u + k*5n
  while i < n_end
    if time[i] >= tk
      break
    end
    let i = i + 1
  end
  let f = (tk - time[i-1])/(time[i] - time[i-1])
  if f > 1
    let f = 1
  end
  let wave_t[k] = tk - tp2d
  let wave_x[k] = x[i-1] + f*(x[i] - x[i-1])
  let k = k + 1
end
set simplot = $curplot
setplot new
let t_us = 1e6*{$simplot}.wave_t
let x_diff = {$simplot}.wave_x
setscale t_us x_diff
set wr_vecnames
set wr_singlescale
wrdata settle_wave.dat x_diff
setplot $simplot

* solver counts, to judge the deck's cost
rusage tranpoints accept rejected traniter
.endc
.end
