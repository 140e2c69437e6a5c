* int1 settling after a full-scale step, with bench phases, then its P1 recovery
.include spice/int1.sp
.include spice/int2.sp

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 vdd vss bias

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

* bench phases: sample +0.9 V, integrate 5 us with the dac at -vref, then 5 us of P1
* with int2's cs arriving from vrefn; 2 ns edges, 8 ns delays, 15 ns gaps
.param cmfb_start=0.65
.param t1=2u t2={t1 + 25n} t3={t2 + 5u} t4={t3 + 25n} t5={t4 + 5u}
vp1 p1 0 pwl(0 {vdd} {t1} {vdd} {t1 + 2n} 0 {t4} 0 {t4 + 2n} {vdd})
vp1d p1d 0 pwl(0 {vdd} {t1 + 8n} {vdd} {t1 + 10n} 0 {t4 + 8n} 0 {t4 + 10n} {vdd})
vsin sin 0 pwl(0 {vdd} {t1 + 8n} {vdd} {t1 + 10n} 0)
vp2 p2 0 pwl(0 0 {t2} 0 {t2 + 2n} {vdd} {t3} {vdd} {t3 + 2n} 0)
vp2d p2d 0 pwl(0 0 {t2 + 8n} 0 {t2 + 10n} {vdd} {t3 + 8n} {vdd} {t3 + 10n} 0)
vsdn sdn 0 pwl(0 0 {t2 + 8n} 0 {t2 + 10n} {vdd} {t3 + 8n} {vdd} {t3 + 10n} 0)
vsdp sdp 0 0
vscm scm 0 0
vscm4 scm4 0 0
vsref sref 0 0

xint1 vinp vinn vrefp vrefn vcm p1 p1d p2 p2d sin scm scm4 sref sdp sdn ib1 x1p x1n vdd vss int1
xint2 x1p x1n vrefp vrefn vcm p1 p1d p2 p2d sdp sdn ib2 x2p x2n vdd vss int2
ccmp x2p vss 20f
ccmn x2n vss 20f

* event times for .control
vtp2d tp2d 0 {t2 + 9n}
vtend2 tend2 0 {t3 - 5n}
vtp1d tp1d 0 {t4 + 9n}
vtend1 tend1 0 {t5 - 5n}

.ic v(x1p)={vdd/2} v(x1n)={vdd/2} v(xint1.vgp)={vcm} v(xint1.vgn)={vcm}
.ic v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(xint1.xota.cmfb)={cmfb_start} v(xint2.xota.cmfb)={cmfb_start}

.tran 2n {t5}

.control
set num_threads=1
save v(x1p) v(x1n) v(tp2d) v(tend2) v(tp1d) v(tend1)
run
let tp2d = v(tp2d)[0]
let tend2 = v(tend2)[0]
let tp1d = v(tp1d)[0]
let tend1 = v(tend1)[0]
let x = v(x1p) - v(x1n)

* integrating phase: band of 0.1 % of the step about the value at the end of P2
meas tran xstart find x at=$&tp2d
meas tran xfinal find x at=$&tend2
let band = 1e-3*abs(xfinal - xstart)
let last = tp2d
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
echo "ts_us = $&ts_us"

* sampling phase: same band about the value at the end of P1
meas tran xhold find x at=$&tend1
let last = tp1d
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
echo "ts_p1_us = $&ts_p1_us"
.endc
.end
