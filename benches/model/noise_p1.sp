* sampling-phase networks of both integrators for .noise: int1 samples its input, OTA1 holds
* its output on Cint while int2 samples it

.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 vss vdd vss bias

* input at its common mode, reference common mode and phases, each from the bench
vinp sinp 0 {vcm}
vinn sinn 0 {vcm}
rinp sinp vinp 1k
rinn sinn vinn 1k
vvcm svcm 0 {vcm}
rvcm svcm vcm 100
von on 0 {vdd}
voff off 0 0

* int1 sampling capacitors, units 1 to 3 and unit 4 on their own switches
.subckt sample1 in top top4 bottom vcm on vdd vss
xs top in on vdd vss sw4
xs4 top4 in on vdd vss sw
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc4 top4 bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xb bottom vcm on vdd vss sw4
.ends sample1
xs1p vinp tsp tsp4 bsp vcm on vdd vss sample1
xs1n vinn tsn tsn4 bsn vcm on vdd vss sample1

* OTA1 holds with Cint alone, and a noiseless resistor gives vg its dc level at vcm. It is
* 1 GOhm because junction leakage at 85 C pulls a 1 TOhm vg down by half a volt.
.subckt hold1 out vg bias vss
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
.ends hold1
vvg1 vg1bias 0 {vcm}
xh1p x1p vgp vg1bias vss hold1
xh1n x1n vgn vg1bias vss hold1
xota1 vgn vgp x1p x1n vcm ib1 on off vdd vss ota1
vhold1 xota1.cmfb 0 dc @cmfb1@
cwx1p x1p vss 20f
cwx1n x1n vss 20f

* int2 samples the first integrator's output on one unit a side
.subckt sample2 in top bottom vcm on vdd vss
xs top in on vdd vss sw
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xb bottom vcm on vdd vss sw
cwt top vss 5f
cwb bottom vss 10f
.ends sample2
xs2p x1p t2p b2p vcm on vdd vss sample2
xs2n x1n t2n b2n vcm on vdd vss sample2

* noiseless probes of the charge on each side's sampling capacitors over their whole
* capacitance, and a source that .noise needs as its input
vac ac 0 dc 0 ac 1
rac ac 0 1k noisy=0
e1p d1p d1p4 bsp tsp 0.75
e1p4 d1p4 0 bsp tsp4 0.25
e1n d1n d1n4 bsn tsn 0.75
e1n4 d1n4 0 bsn tsn4 0.25
e2p d2p 0 b2p t2p 1
e2n d2n 0 b2n t2n 1

.control
set noaskquit
set filetype=ascii
noise v(d1p, d1n) vac dec 20 1 10g 1
setplot noise1
write int1_p1.raw
noise v(d2p, d2n) vac dec 20 1 10g 1
setplot noise3
write int2_p1.raw
echo "noise_done = 1"
.endc
.end
