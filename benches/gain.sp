* int1 dc gain with its clocks and cmfb running, from settled charge packets
.include spice/int1.sp
.include spice/int2.sp

.param tclk={1/fclk}
.param packet=0.248 cmfb_start=0.65
.option reltol=1e-6 vntol=1e-9

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 vdd vss bias

* the reference sits at vcm so that only the input packets move the integrator
vvcm svcm 0 {vcm}
rvcm svcm vcm 100
rrfp svcm vrefp 100
rrfn svcm vrefn 100
cvcm vcm 0 10p

* bench phases with 2 ns edges, 9 ns delays and 15 ns gaps; P2 comes first and the dac
* follows Q = 1 into a reference held at vcm
.param dl=9n gap=15n
vp1 p1 0 pulse(0 {vdd} {tclk/2 + dl + gap} 2n 2n {tclk/2 - dl - gap - 2n} {tclk})
vp1d p1d 0 pulse(0 {vdd} {tclk/2 + 2*dl + gap} 2n 2n {tclk/2 - dl - gap - 2n} {tclk})
vp2 p2 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2 + dl + gap - 2n} {tclk})
vp2d p2d 0 pulse({vdd} 0 {tclk/2 + dl} 2n 2n {tclk/2 + dl + gap - 2n} {tclk})
esin sin 0 p1d 0 1
esdp sdp 0 p2d 0 1
vscm scm 0 0
vscm4 scm4 0 0
vsref sref 0 0
vsdn sdn 0 0

* ten packets up to +0.62 V a side, twenty down to -0.62 V; the input moves mid-P2
vinp sinp 0 pwl(0 {vcm + packet/2} {10.25*tclk} {vcm + packet/2} {10.25*tclk + 10n} {vcm - packet/2})
vinn sinn 0 pwl(0 {vcm - packet/2} {10.25*tclk} {vcm - packet/2} {10.25*tclk + 10n} {vcm + packet/2})
rinp sinp vinp 1k
rinn sinn vinn 1k

xint1 vinp vinn vrefp vrefn vcm p1 p1d p2 p2d sin scm scm4 sref sdp sdn ib1 x1p x1n vdd vss int1
xint2 x1p x1n vrefp vrefn vcm p1 p1d p2 p2d sdp sdn ib2 x2p x2n vdd vss int2
ccmp x2p vss 20f
ccmn x2n vss 20f

vptclk ptclk 0 {tclk}

.ic v(x1p)={vdd/2} v(x1n)={vdd/2} v(xint1.vgp)={vcm} v(xint1.vgn)={vcm}
.ic v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(xint1.xota.cmfb)={cmfb_start} v(xint2.xota.cmfb)={cmfb_start}

.tran 20n {31*tclk}

.control
set num_threads=1
save v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn) v(ptclk)
run
let tclk = v(ptclk)[0]

* end of each integrating phase, just before P2 falls
let outd = v(x1p) - v(x1n)
let vgd = v(xint1.vgp) - v(xint1.vgn)
let out = vector(31)
let vg = vector(31)
let j = 0
while j < 31
  let ts = (j + 0.5)*tclk - 5n
  meas tran mo find outd at=$&ts
  meas tran mg find vgd at=$&ts
  let out[j] = mo
  let vg[j] = mg
  let j = j + 1
end

* gain of each downward packet, at the level it straddles
let k = 10
let dvgmin = 1
while k < 30
  let dout = out[k+1] - out[k]
  let dvg = vg[k+1] - vg[k]
  let gdb = 20*log10(abs(dout/dvg))
  let level = (out[k+1] + out[k])/4
  let n = k - 10
  echo "gain_db_$&n = $&gdb"
  echo "level_v_$&n = $&level"
  if abs(dvg) < dvgmin
    let dvgmin = abs(dvg)
  end
  let k = k + 1
end

* mid-scale: the two packets around zero
let a0 = -(out[21] - out[19])/(vg[21] - vg[19])
let a0db = 20*log10(a0)
let dvgmin_uv = dvgmin*1e6
echo "dvg_min_uv = $&dvgmin_uv"
if dvgmin_uv < 20
  echo "error: a packet moved vg by less than 20 uV"
  let a0db = undefined_vector
end
echo "a0_db = $&a0db"
.endc
.end
