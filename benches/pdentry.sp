* revsd entering power-down from operation at 0.25 V, against a twin that runs on
.param vin=0.25 test1=0 test0=0 warmup=0 count=0 cmfb_start=0.65 pd_clocks=0 pd_lead=0
.param pd_enter=9.75 pd_phase=0.25
.include benches/modulator.inc
.include benches/start.inc

* the changes read are below a millivolt on nodes near 0.9 V. reltol 1e-4 reads int2's
* within 0.06 mV of reltol 1e-5, where 1e-3 with chgtol 1e-16 reads it 0.4 mV low.
.option reltol=1e-4 vntol=1e-9

* xdut, placed by the include, is the reference. It runs until PD rises mid-P2 of clock 9
* and then stays in power-down, which keeps the deck cheap.

* xpd shares the reference's input, references and clock, and has its own supply, bias
* current and PD. Rising CLK edges fall at k tclk. PD pulses for 0.5 us in the middle of P2
* of clock 2, rises pd_phase into clock 8 (0.25 is mid-P1, 0.75 mid-P2), is taken on edge
* 9, and falls a quarter clock before edge 25, after 16 held clocks.
.param t_glitch={2.75*tclk - 0.25u} t_pd={(8 + pd_phase)*tclk} t_leave={24.75*tclk}

* as in the include, the bias current stays on until clkgen has taken PD
.param t_pd_bias_off={t_pd + tclk}

vddpd vddpd 0 {vdd}
iibpd vddpd ibiaspd pwl(0 {ibias} {t_pd_bias_off} {ibias} {t_pd_bias_off + 2n} 0 {t_leave} 0 {t_leave + 2n} {ibias})
vpdpd spdpd 0 pwl(0 0 {t_glitch} 0 {t_glitch + 2n} {vdd} {t_glitch + 0.5u} {vdd} {t_glitch + 0.5u + 2n} 0
+ {t_pd} 0 {t_pd + 2n} {vdd} {t_leave} {vdd} {t_leave + 2n} 0)
rpdpd spdpd pdpd 100

xpd vinp vinn vrefp vrefn vcm clk pdpd test1 test0 ibiaspd doutpd vddpd vss revsd cmfb_start={cmfb_start} pd_start=0
cdoutpd doutpd 0 50f

.ic v(xpd.x1p)={vdd/2} v(xpd.x1n)={vdd/2} v(xpd.x2p)={vdd/2} v(xpd.x2n)={vdd/2}
.ic v(xpd.xint1.vgp)={vcm} v(xpd.xint1.vgn)={vcm}
.ic v(xpd.xint2.vgp)={1.8 - vdd/2} v(xpd.xint2.vgn)={1.8 - vdd/2}
.ic v(doutpd)=0 v(xpd.qb)={vdd}

vpphase pphase 0 {pd_phase}

.tran 200n {25.5*tclk + 20n}

.control
set num_threads=1
save v(clk) v(vdd) v(ptclk) v(pphase) i(vddpd) v(dout) v(doutpd)
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xpd.x1p) v(xpd.x1n) v(xpd.x2p) v(xpd.x2n)
save v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2d) v(xpd.p1) v(xpd.p1d) v(xpd.p2) v(xpd.p2d)
run
let tclk = v(ptclk)[0]
let half = v(vdd)[0]/2
let pd_phase = v(pphase)[0]
echo "pd_phase = $&pd_phase"
let t_end = time[length(time) - 1]
let run_end_us = 1e6*t_end
echo "run_end_us = $&run_end_us"

* glitch: every phase edge from a quarter clock before edge 3 to edge 9, and every decision
* up to the entry, as the twin's; a missing edge or bit leaves its sentinel, which mismatches
let glitch_edges = 0
let k = 3
while k < 9
  let td = (k - 0.25)*tclk
  foreach net p1 p1d p2 p2d
    foreach edge rise fall
      let edge_pd = -1
      let edge_ref = 1
      meas tran edge_pd when v(xpd.$net)=$&half $edge=1 td=$&td
      meas tran edge_ref when v(xdut.$net)=$&half $edge=1 td=$&td
      if abs(edge_pd - edge_ref) > 1n
        let glitch_edges = glitch_edges + 1
      end
    end
  end
  let k = k + 1
end
let glitch_bits = 0
let k = 3
while k < 9
  let ts = (k + 0.5)*tclk
  let bit_pd = -1e3
  let bit_ref = 1e3
  meas tran bit_pd find v(doutpd) at=$&ts
  meas tran bit_ref find v(dout) at=$&ts
  if (bit_pd > half) ne (bit_ref > half)
    let glitch_bits = glitch_bits + 1
  end
  let k = k + 1
end
let glitch_mismatches = glitch_edges + glitch_bits

* hold: both integrators at the end of the P1 that follows edge 25, the release, against the
* twin at the end of the P1 that follows edge 9, the entry; both carry the state that the
* last P2 before edge 9 left
let t_ref = 9.5*tclk - 5n
let t_back = 25.5*tclk - 5n
let x1pd = v(xpd.x1p) - v(xpd.x1n)
let x2pd = v(xpd.x2p) - v(xpd.x2n)
let x1ref = v(xdut.x1p) - v(xdut.x1n)
let x2ref = v(xdut.x2p) - v(xdut.x2n)
let x1_back = 1e3
let x2_back = 1e3
let x1_ref = -1e3
let x2_ref = -1e3
meas tran x1_back find x1pd at=$&t_back
meas tran x2_back find x2pd at=$&t_back
meas tran x1_ref find x1ref at=$&t_ref
meas tran x2_ref find x2ref at=$&t_ref
let x1_ref_mv = 1e3*x1_ref
let x2_ref_mv = 1e3*x2_ref
let x1_change_mv = 1e3*abs(x1_back - x1_ref)
let x2_change_mv = 1e3*abs(x2_back - x2_ref)

* supply current over the last two clocks of power-down, with the bench bias off
let t_from = 22.75*tclk
let t_to = 24.75*tclk - 10n
let idd_pd = -1
meas tran idd_pd avg i(vddpd) from=$&t_from to=$&t_to
let pd_ua = -1e6*idd_pd

if t_end < (25.5*tclk + 20n)*(1 - 1e-6)
  echo "note: the transient ended at $&run_end_us us, short of its stop time"
  let x1_change_mv = 1e3
  let x2_change_mv = 1e3
  let glitch_mismatches = 1e3
  let pd_ua = 1e3
end
echo "glitch_edges = $&glitch_edges"
echo "glitch_bits = $&glitch_bits"
echo "glitch_mismatches = $&glitch_mismatches"
echo "x1_ref_mv = $&x1_ref_mv"
echo "x2_ref_mv = $&x2_ref_mv"
echo "x1_change_mv = $&x1_change_mv"
echo "x2_change_mv = $&x2_change_mv"
echo "pd_ua = $&pd_ua"

shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu
rusage tranpoints accept rejected traniter
.endc
.end
