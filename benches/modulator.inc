* whole-modulator testbench, shared by the density, transfer, test-mode, offset, start-up and
* power-down entry decks

.include spice/int1.sp
.include spice/int2.sp
.include spice/revsd.sp

.param tclk={1/fclk}

* KLU reads the same bitstreams as the default solver at about three quarters of its CPU
.option klu

* PD rises at pd_enter*tclk, or is high from the start where pd_enter is 0. pd_clocks > 0
* releases it pd_lead before the rising CLK edge at pd_clocks*tclk, and the warm-up counts
* from that edge. With neither, PD stays low.
.param pd_on={pd_clocks > 0 || pd_enter > 0 ? 1 : 0} pd_initial={pd_on*(pd_enter > 0 ? 0 : 1)}
.param t_enter={pd_enter > 0 ? pd_enter*tclk : 1n}
.param t_release={pd_clocks > 0 ? pd_clocks*tclk - pd_lead : 1}
.param tw={(pd_clocks + warmup + 0.25)*tclk}
.param tstop={tw + count*tclk + 0.25*tclk}

* supplies; the bench bias current is drawn from vdd, so i(vdd) holds it. After an entry from
* operation the bias current stays on for a clock, until clkgen has taken PD, because the
* OTAs must hold the integrators until the phases stop.
.param t_bias_off={pd_enter > 0 ? t_enter + tclk : 1n}
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias pwl(0 {ibias*(1 - pd_initial)} {t_bias_off} {ibias*(1 - pd_initial)} {t_bias_off + 2n} {ibias*(1 - pd_on)}
+ {t_release} {ibias*(1 - pd_on)} {t_release + 2n} {ibias})

* input and reference through their source resistances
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

* clock with 2 ns edges, high first so that the first phase samples
vclk sclk 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100

vtest1 stest1 0 {test1*vdd}
vtest0 stest0 0 {test0*vdd}
rtest1 stest1 test1 100
rtest0 stest0 test0 100
vpd spd 0 pwl(0 {vdd*pd_initial} {t_enter} {vdd*pd_initial} {t_enter + 2n} {vdd*pd_on}
+ {t_release} {vdd*pd_on} {t_release + 2n} 0)
rpd spd pd 100

xdut vinp vinn vrefp vrefn vcm clk pd test1 test0 ibias dout vdd vss revsd cmfb_start={cmfb_start} pd_start={vdd*pd_initial}

* next stage: the self-test counter's input and routing
cdout dout 0 50f

* the comparator latch starts from a known state; the integrators' start state is in
* benches/start.inc
.ic v(dout)=0 v(xdut.qb)={vdd}

* timing and input for .control, which cannot read parameters
vptclk ptclk 0 {tclk}
vptw ptw 0 {tw}
vptstop ptstop 0 {tstop}
vpwarm pwarm 0 {warmup}
vpvin pvin 0 {vin}
vppd ppd 0 {pd_clocks}
