* int1 and int2 in place with their phases from clkgen and ctrl: one clock from zero with
* +0.9 V sampled and the dac at -vref, which steps int1 by 0.9 V and int2 by 0.45 V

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

* CLK high for the sampling phase, low for the integrating phase, then high again
.param tclk={1/fclk} tstop={1.15*tclk}
vclk sclk 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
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

vptstop ptstop 0 {tstop}

.ic v(x1p)={vdd/2} v(x1n)={vdd/2} v(xint1.vgp)={vcm} v(xint1.vgn)={vcm}
.ic v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.vgp)={1.8 - vdd/2} v(xint2.vgn)={1.8 - vdd/2}
.ic v(@cmfb1@)={@cmfb1_level@} v(@cmfb2@)={@cmfb2_level@}
.ic v(dout)=0 v(doutb)={vdd}
.ic v(xclk.master)=0 v(xclk.pd_sync)=0

.option klu
.tran 5n {tstop}

.control
set noaskquit
save v(x1p) v(x1n) v(x2p) v(x2n) v(p2) v(p2d) v(ptstop)
run
let t_stop = v(ptstop)[0]
let t_end = time[length(time) - 1]
echo "t_stop = $&t_stop"
echo "t_end = $&t_end"
set wr_singlescale
set wr_vecnames
wrdata step.txt v(p2) v(p2d) v(x1p) v(x1n) v(x2p) v(x2n)
rusage tranpoints accept rejected traniter
.endc
.end
