* integrating-phase networks of both integrators for .noise: each Cs between its dac
* reference and the virtual ground, each OTA in its loop

.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 vss vdd vss bias

* reference and phases from the bench, the dac at +vref
vrfp srfp 0 {vrefp}
vrfn srfn 0 {vrefn}
vvcm svcm 0 {vcm}
rrfp srfp vrefp 100
rrfn srfn vrefn 100
rvcm svcm vcm 100
von on 0 {vdd}
voff off 0 0

.subckt transfer1 ref top top4 bottom vg on vdd vss
xs top ref on vdd vss sw4
xs4 top4 ref on vdd vss sw
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc4 top4 bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xb bottom vg on vdd vss sw4
.ends transfer1

* Cint, with a noiseless resistor that gives vg its dc level where the loop is open at dc; it
* is 1 GOhm because junction leakage at 85 C pulls a 1 TOhm vg down by half a volt
.subckt feedback out vg bias vss
xc1 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc2 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc3 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc4 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc5 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc6 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc7 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc8 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
cwire vg vss 30f
rdc vg bias 1e9 noisy=0
.ends feedback

.subckt feedback2 out vg bias vss
xc1 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc2 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
cwire vg vss 15f
rdc vg bias 1e9 noisy=0
.ends feedback2

* first integrator
xt1p vrefp tsp tsp4 bsp vgp on vdd vss transfer1
xt1n vrefn tsn tsn4 bsn vgn on vdd vss transfer1
vvg1 vg1bias 0 {vcm}
xf1p x1p vgp vg1bias vss feedback
xf1n x1n vgn vg1bias vss feedback
xota1 vgn vgp x1p x1n vcm ib1 off on vdd vss ota1
vhold1 xota1.cmfb 0 dc @cmfb1@
cwx1p x1p vss 20f
cwx1n x1n vss 20f

* second integrator, its vg at 1.8 V - vdd/2, loaded by the comparator in reset
.subckt transfer2 ref top bottom vg on vdd vss
xs top ref on vdd vss sw
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xb bottom vg on vdd vss sw
cwt top vss 5f
cwb bottom vss 10f
.ends transfer2
xt2p vrefp t2p b2p vg2p on vdd vss transfer2
xt2n vrefn t2n b2n vg2n on vdd vss transfer2
vvg2 vg2bias 0 {1.8 - vdd/2}
xf2p x2p vg2p vg2bias vss feedback2
xf2n x2n vg2n vg2bias vss feedback2
xota2 vg2n vg2p x2p x2n vcm ib2 off on vdd vss ota2
vhold2 xota2.cmfb 0 dc @cmfb2@
cwx2p x2p vss 10f
cwx2n x2n vss 10f
xcomp x2p x2n off q qb vdd vss comp

* noiseless probes of the charge on each side's sampling capacitors
e1p d1p d1p4 bsp tsp 0.75
e1p4 d1p4 0 bsp tsp4 0.25
e1n d1n d1n4 bsn tsn 0.75
e1n4 d1n4 0 bsn tsn4 0.25
e2p d2p 0 b2p t2p 1
e2n d2n 0 b2n t2n 1
vac ac 0 dc 0 ac 1
rac ac 0 1k noisy=0

.control
set noaskquit
set filetype=ascii
op
let x1_mv = 1e3*(v(x1p) - v(x1n))
let x2_mv = 1e3*(v(x2p) - v(x2n))
let vg1_cm = (v(vgp) + v(vgn))/2
let vg2_cm = (v(vg2p) + v(vg2n))/2
echo "p2_x1_mv = $&x1_mv"
echo "p2_x2_mv = $&x2_mv"
echo "p2_vg1_cm = $&vg1_cm"
echo "p2_vg2_cm = $&vg2_cm"
noise v(d1p, d1n) vac dec 20 1 10g 1
setplot noise1
write int1_p2.raw
noise v(d2p, d2n) vac dec 20 1 10g 1
setplot noise3
write int2_p2.raw
echo "noise_done = 1"
.endc
.end
