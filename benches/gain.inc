.include spice/int1.sp
.include spice/int2.sp

* each packet moves the output 62 mV a side, so the walk spans packets*31 mV about zero
.param tclk={1/fclk}
.param packet=0.248 cmfb_start=0.65
.param top={packets*0.031} clocks={warmup + packets + 1} tstop={clocks*tclk}

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 pds vdd vss bias

* the reference sits at vcm so that only the input packets move the integrator
vvcm svcm 0 {vcm}
rvcm svcm vcm 100
rrfp svcm vrefp 100
rrfn svcm vrefn 100
cvcm vcm 0 10p

* clock low first, so that P2 comes first; Q = 1 sends the dac to a reference held at vcm
vclk sclk 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100
vq sq 0 {vdd}
rq sq q 100
vqb sqb 0 0
rqb sqb qb 100
vtest1 stest1 0 0
rtest1 stest1 test1 100
vtest0 stest0 0 0
rtest0 stest0 test0 100
vpd spd 0 0
rpd spd pd 100

* int1 starts at +top a side and holds it through the warm-up with the input at vcm,
* then the packets walk it down to -top; the input moves mid-P2
vinp sinp 0 pwl(0 {vcm} {(warmup + 0.25)*tclk} {vcm} {(warmup + 0.25)*tclk + 10n} {vcm - packet/2})
vinn sinn 0 pwl(0 {vcm} {(warmup + 0.25)*tclk} {vcm} {(warmup + 0.25)*tclk + 10n} {vcm + packet/2})
rinp sinp vinp 1k
rinn sinn vinn 1k

* int1 in its place in the modulator, with int2 and the comparator as its load
xclk clk pd p1 p1d p2 p2d pds vdd vss clkgen
xctrl p1d p2d q qb test1 test0 sin scm scm4 sref sdp sdn vdd vss ctrl
xint1 vinp vinn vrefp vrefn vcm p1 p1d p2 p2d sin scm scm4 sref sdp sdn ib1 x1p x1n vdd vss int1
xint2 x1p x1n vrefp vrefn vcm p1 p1d p2 p2d sdp sdn ib2 x2p x2n vdd vss int2
xcomp x2p x2n p1 dout doutb vdd vss comp
cwx1p x1p vss 20f
cwx1n x1n vss 20f
cwx2p x2p vss 10f
cwx2n x2n vss 10f
cdout dout 0 50f

vptclk ptclk 0 {tclk}
vptstop ptstop 0 {tstop}
vpwarm pwarm 0 {warmup}
vppk ppk 0 {packets}

.ic v(x1p)={vdd/2 + top} v(x1n)={vdd/2 - top} v(xint1.vgp)={vcm} v(xint1.vgn)={vcm}
.ic v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(xint1.xota.cmfb)={cmfb_start} v(xint2.xota.cmfb)={cmfb_start}
.ic v(dout)=0 v(doutb)={vdd}
.ic v(xclk.master)=0 v(xclk.pd_sync)=0

.tran 20n {tstop}

.control
set num_threads=1
save v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn) v(ptclk) v(ptstop) v(pwarm) v(ppk)
run
let tclk = v(ptclk)[0]
let t_stop = v(ptstop)[0]
let warm = v(pwarm)[0]
let packets = v(ppk)[0]
let half = packets/2
let points = warm + packets + 1
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"

* end of each integrating phase, just before CLK rises; 1 kV marks a measure that failed
let outd = v(x1p) - v(x1n)
let vgd = v(xint1.vgp) - v(xint1.vgn)
let out = vector(points)
let vg = vector(points)
let missing = 0
let j = 0
while j < points
  let ts = (j + 0.5)*tclk - 5n
  let mo = 1e3
  let mg = 1e3
  meas tran mo find outd at=$&ts
  meas tran mg find vgd at=$&ts
  if abs(mo) > 10
    let missing = missing + 1
  end
  if abs(mg) > 10
    let missing = missing + 1
  end
  let out[j] = mo
  let vg[j] = mg
  let j = j + 1
end
echo "missing_measures = $&missing"

* gain of each downward packet, at the level it straddles; a failed measure leaves a0_db
* at 0 dB, so the row fails
let a0db = 0
let dvgmin_uv = 0
let gmin = 0
if missing = 0
  let k = warm
  let dvgmin = 1
  let gmin = 1e3
  while k < warm + packets
    let step_out = out[k+1] - out[k]
    let dvg = vg[k+1] - vg[k]
    let gdb = 20*log10(abs(step_out/dvg))
    let level = (out[k+1] + out[k])/4
    let n = k - warm
    echo "gain_db_$&n = $&gdb"
    echo "level_v_$&n = $&level"
    if abs(dvg) < dvgmin
      let dvgmin = abs(dvg)
    end
    if gdb < gmin
      let gmin = gdb
    end
    let k = k + 1
  end

  * mid-scale: the packets either side of zero
  let a0 = -(out[warm + half + 1] - out[warm + half - 1])/(vg[warm + half + 1] - vg[warm + half - 1])
  let a0db = 20*log10(abs(a0))
  let dvgmin_uv = dvgmin*1e6
  if a0 < 0
    echo "note: the output moved with its input, not against it"
    let a0db = 0
  end
end
echo "dvg_min_uv = $&dvgmin_uv"

* a run cut short or a packet inside the solver's tolerance fails the row too
if t_end < t_stop*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
  let a0db = 0
end
if dvgmin_uv < 20
  echo "note: a packet moved vg by less than 20 uV"
  let a0db = 0
end
if a0db = 0
  let gmin = 0
end
echo "a0_db = $&a0db"
echo "min_gain_db = $&gmin"

* solver counts, to judge the deck's cost
rusage tranpoints accept rejected traniter
.endc
