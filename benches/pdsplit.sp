* revsd's supply current in power-down block by block, entered from operation at 0.25 V
.param vin=0.25 cmfb_start=0.65
.include spice/int1.sp
.include spice/int2.sp

* the blocks of spice/revsd.sp, each on its own supply; PD rises mid-P1 of clock 8, is taken
* on edge 9, and the bench bias current goes off a clock later
.param tclk={1/fclk} t_pd={8.25*tclk} t_bias_off={9.25*tclk} t_stop={24.75*tclk}

vddclk vddclk 0 {vdd}
vddctrl vddctrl 0 {vdd}
vddbias vddbias 0 {vdd}
vddint1 vddint1 0 {vdd}
vddint2 vddint2 0 {vdd}
vddcomp vddcomp 0 {vdd}
vss vss 0 0
vddib vddib 0 {vdd}
iib vddib ibias pwl(0 {ibias} {t_bias_off} {ibias} {t_bias_off + 2n} 0)

vinp sinp 0 {vcm + vin/2}
vinn sinn 0 {vcm - vin/2}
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

vclk sclk 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100
vpd spd 0 pwl(0 0 {t_pd} 0 {t_pd + 2n} {vdd})
rpd spd pd 100
rtest1 vss test1 100
rtest0 vss test0 100

xclk clk pd p1 p1d p2 p2d pds vddclk vss clkgen
xctrl p1d p2d dout qb test1 test0 sin scm scm4 sref sdp sdn vddctrl vss ctrl
xbias ibias ib1 ib2 pds vddbias vss bias
xint1 vinp vinn vrefp vrefn vcm p1 p1d p2 p2d sin scm scm4 sref sdp sdn ib1 x1p x1n vddint1 vss int1
xint2 x1p x1n vrefp vrefn vcm p1 p1d p2 p2d sdp sdn ib2 x2p x2n vddint2 vss int2
xcomp x2p x2n p1 dout qb vddcomp vss comp
cdout dout 0 50f

.ic v(xclk.master)=0 v(xclk.pd_sync)=0
.ic v(xint1.xota.cmfb)={cmfb_start} v(xint2.xota.cmfb)={cmfb_start}
.ic v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}
.ic v(xint1.vgp)={vcm} v(xint1.vgn)={vcm}
.ic v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(dout)=0 v(qb)={vdd}

vptclk ptclk 0 {tclk}

.tran 200n {t_stop}

.control
set num_threads=1
save v(ptclk) i(vddclk) i(vddctrl) i(vddbias) i(vddint1) i(vddint2) i(vddcomp)
run
let tclk = v(ptclk)[0]
let t_end = time[length(time) - 1]
let t_from = 22.75*tclk
let t_to = 24.75*tclk - 10n

* each supply over the last two clocks of power-down; the sentinels read as 1 mA
let i_clkgen = -1e-3
let i_ctrl = -1e-3
let i_bias = -1e-3
let i_int1 = -1e-3
let i_int2 = -1e-3
let i_comp = -1e-3
meas tran i_clkgen avg i(vddclk) from=$&t_from to=$&t_to
meas tran i_ctrl avg i(vddctrl) from=$&t_from to=$&t_to
meas tran i_bias avg i(vddbias) from=$&t_from to=$&t_to
meas tran i_int1 avg i(vddint1) from=$&t_from to=$&t_to
meas tran i_int2 avg i(vddint2) from=$&t_from to=$&t_to
meas tran i_comp avg i(vddcomp) from=$&t_from to=$&t_to
let pd_clkgen_na = -1e9*i_clkgen
let pd_ctrl_na = -1e9*i_ctrl
let pd_bias_na = -1e9*i_bias
let pd_int1_na = -1e9*i_int1
let pd_int2_na = -1e9*i_int2
let pd_comp_na = -1e9*i_comp
let pd_total_na = pd_clkgen_na + pd_ctrl_na + pd_bias_na + pd_int1_na + pd_int2_na + pd_comp_na
if t_end < 24.75*tclk*(1 - 1e-6)
  echo "note: the transient ended short of its stop time"
  let pd_total_na = 1e6
end
echo "pd_clkgen_na = $&pd_clkgen_na"
echo "pd_ctrl_na = $&pd_ctrl_na"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_int1_na = $&pd_int1_na"
echo "pd_int2_na = $&pd_int2_na"
echo "pd_comp_na = $&pd_comp_na"
echo "pd_total_na = $&pd_total_na"
rusage tranpoints accept rejected traniter
.endc
.end
