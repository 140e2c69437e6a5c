* int1 dc gain with its clocks and cmfb running, from settled charge packets
.include spice/int1.sp
.include spice/int2.sp

.param tclk={1/fclk}
.param packet=0.248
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

vclk clk 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
xclk clk p1 p1d p2 p2d vdd vss clkgen
vq q 0 {vdd}
vqb qb 0 0
vt1 test1 0 0
vt0 test0 0 0
xctrl p1d p2d q qb test1 test0 sin scm scm4 sref sdp sdn vdd vss ctrl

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

.tran 20n {31*tclk}

.control
save v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn) v(ptclk)
run
let tclk = v(ptclk)[0]

* end of each integrating phase, just before P2 falls
let out = vector(31)
let vg = vector(31)
let j = 0
while j < 31
  let ts = (j + 0.5)*tclk - 5n
  meas tran mo find v(x1p,x1n) at=$&ts
  meas tran mg find v(xint1.vgp,xint1.vgn) at=$&ts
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
