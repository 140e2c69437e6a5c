* ota1 loop gain in the sampling and integrating networks

* The switched-capacitor cmfb leaves cmfb and the virtual grounds with no dc path, so
* each instance gets its operating point from a bench servo: a 1 tera-ohm resistor holds
* each virtual ground at vcm and feeds cmfb from an ideal amplifier that puts the output
* common mode at vdd/2. The resistors are open from 1 kHz up. This departs from the real
* circuit only in the output common mode, which the clocked cmfb puts within a few mV of
* vdd/2, and in the clock edges, which are frozen in the phase of each network.

* The differential loop is broken at the ota inputs with Middlebrook's voltage and
* current injection. The common-mode loop runs through cmfb inside the cell, so it is cut
* at that node instead: one copy has cmfb driven and gives the forward gain to the output
* common mode, a second has both outputs driven and gives the return to cmfb.

.subckt network_p2 vg out ref vss
xcs1 ref vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs2 ref vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs3 ref vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs4 ref vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci1 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci2 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci3 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci4 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci5 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci6 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci7 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci8 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
cwire_vg vg vss 30f
cwire_out out vss 30f
.ends network_p2

* in the sampling phase cs is switched away and int2 samples the output
.subckt network_p1 vg out ref vss
xci1 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci2 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci3 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci4 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci5 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci6 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci7 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci8 out vg sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs_next out ref sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
cwire_vg vg vss 30f
cwire_out out vss 30f
.ends network_p1

* one ota in a phase network with its own bias cell and servo
.subckt stage vgp vgn outp outn inp inn p1 p2 vcm vdd vss ocm_target
ibench vdd ibias {ibias}
xbias ibias ib ib_spare vss vdd vss bias
xota inp inn outp outn vcm ib p1 p2 vdd vss ota1
rvgp vgp vcm 1e12
rvgn vgn vcm 1e12
bservo servo 0 v = 0.6 + 1e3 * ((v(outp) + v(outn)) / 2 - v(ocm_target))
rservo servo xota.cmfb 1e12
.ends stage

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
* the clocked runs put the output common mode 16 to 27 mV above vdd/2; ocm_shift moves
* the servo's target to try that level
.param ocm_shift=0
vtarget ocm_target 0 {vdd / 2 + ocm_shift}

* integrating phase, differential
xdm2 xp2 xn2 op2 on2 yn2 yp2 vss vdd vcm vdd vss ocm_target stage
xnp2 xp2 op2 vcm vss network_p2
xnn2 xn2 on2 vcm vss network_p2
vzp2 jp2 xp2 dc 0 ac 0
vzn2 jn2 xn2 dc 0 ac 0
izp2 0 jp2 dc 0 ac 0
izn2 0 jn2 dc 0 ac 0
vmp2 jp2 yp2 0
vmn2 jn2 yn2 0

* sampling phase, differential
xdm1 xp1 xn1 op1 on1 yn1 yp1 vdd vss vcm vdd vss ocm_target stage
xnp1 xp1 op1 vcm vss network_p1
xnn1 xn1 on1 vcm vss network_p1
vzp1 jp1 xp1 dc 0 ac 0
vzn1 jn1 xn1 dc 0 ac 0
izp1 0 jp1 dc 0 ac 0
izn1 0 jn1 dc 0 ac 0
vmp1 jp1 yp1 0
vmn1 jn1 yn1 0

* integrating phase, common mode: cmfb driven, then outputs driven
xcf2 gpf2 gnf2 opf2 onf2 gnf2 gpf2 vss vdd vcm vdd vss ocm_target stage
xnpf2 gpf2 opf2 vcm vss network_p2
xnnf2 gnf2 onf2 vcm vss network_p2
vdrf2 drf2 0 dc 0 ac 0
cdrf2 drf2 xcf2.xota.cmfb 1
xco2 gpo2 gno2 opo2 ono2 gno2 gpo2 vss vdd vcm vdd vss ocm_target stage
xnpo2 gpo2 opo2 vcm vss network_p2
xnno2 gno2 ono2 vcm vss network_p2
vdro2 dro2 0 dc 0 ac 0
cdrop2 dro2 opo2 1
cdron2 dro2 ono2 1

* sampling phase, common mode
xcf1 gpf1 gnf1 opf1 onf1 gnf1 gpf1 vdd vss vcm vdd vss ocm_target stage
xnpf1 gpf1 opf1 vcm vss network_p1
xnnf1 gnf1 onf1 vcm vss network_p1
vdrf1 drf1 0 dc 0 ac 0
cdrf1 drf1 xcf1.xota.cmfb 1
xco1 gpo1 gno1 opo1 ono1 gno1 gpo1 vdd vss vcm vdd vss ocm_target stage
xnpo1 gpo1 opo1 vcm vss network_p1
xnno1 gno1 ono1 vcm vss network_p1
vdro1 dro1 0 dc 0 ac 0
cdrop1 dro1 opo1 1
cdron1 dro1 ono1 1

.control
set num_threads=1
set noaskquit

* voltage injection
alter @vzp2[acmag] = 0.5
alter @vzn2[acmag] = -0.5
alter @vzp1[acmag] = 0.5
alter @vzn1[acmag] = -0.5
alter @vdrf2[acmag] = 1
alter @vdrf1[acmag] = 1
ac dec 40 1e3 1e9
let tv2 = -(v(xp2) - v(xn2)) / (v(yp2) - v(yn2))
let tv1 = -(v(xp1) - v(xn1)) / (v(yp1) - v(yn1))
let fwd2 = (v(opf2) + v(onf2)) / 2 / v(xcf2.xota.cmfb)
let fwd1 = (v(opf1) + v(onf1)) / 2 / v(xcf1.xota.cmfb)

* current injection
alter @vzp2[acmag] = 0
alter @vzn2[acmag] = 0
alter @vzp1[acmag] = 0
alter @vzn1[acmag] = 0
alter @vdrf2[acmag] = 0
alter @vdrf1[acmag] = 0
alter @izp2[acmag] = 0.5
alter @izn2[acmag] = -0.5
alter @izp1[acmag] = 0.5
alter @izn1[acmag] = -0.5
alter @vdro2[acmag] = 1
alter @vdro1[acmag] = 1
ac dec 40 1e3 1e9
let ti2 = (i(vzp2) - i(vzn2)) / (i(vmp2) - i(vmn2))
let ti1 = (i(vzp1) - i(vzn1)) / (i(vmp1) - i(vmn1))
let back2 = v(xco2.xota.cmfb) / ((v(opo2) + v(ono2)) / 2)
let back1 = v(xco1.xota.cmfb) / ((v(opo1) + v(ono1)) / 2)

* combine the two injections
let tv2 = ac1.tv2
let tv1 = ac1.tv1
let loop_p2_dm = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let loop_p1_dm = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let loop_p2_cm = -ac1.fwd2 * back2
let loop_p1_cm = -ac1.fwd1 * back1

* margin at the unity-gain crossing of each loop
foreach name loop_p1_dm loop_p1_cm loop_p2_dm loop_p2_cm
  let gain_mag = mag($name)
  let gain_phase = 180 / pi * cph($name)
  let gain_low = gain_mag[0]
  if gain_low < 1
    echo "error: $name has no gain above one at 1 kHz"
    quit 1
  end
  let fu = -1
  meas ac fu when gain_mag = 1 fall = 1
  if fu < 0
    echo "error: $name never crosses unity gain"
    quit 1
  end
  let phase_u = -1e9
  meas ac phase_u find gain_phase at = fu
  if phase_u < -1e8
    echo "error: no phase found for $name"
    quit 1
  end
  * cph unwraps from the first point, which may sit a turn away
  while phase_u > 0
    let phase_u = phase_u - 360
  end
  while phase_u <= -360
    let phase_u = phase_u + 360
  end
  let pm_{$name} = 180 + phase_u
  let fu_{$name} = fu
  let dc_{$name} = db(gain_low)
end

let pm = pm_loop_p1_dm
if pm_loop_p1_cm < pm
  let pm = pm_loop_p1_cm
end
if pm_loop_p2_dm < pm
  let pm = pm_loop_p2_dm
end
if pm_loop_p2_cm < pm
  let pm = pm_loop_p2_cm
end
let fu_p1_dm_mhz = fu_loop_p1_dm / 1e6
let fu_p1_cm_mhz = fu_loop_p1_cm / 1e6
let fu_p2_dm_mhz = fu_loop_p2_dm / 1e6
let fu_p2_cm_mhz = fu_loop_p2_cm / 1e6
echo "loop_p1_dm_db = $&dc_loop_p1_dm"
echo "loop_p2_dm_db = $&dc_loop_p2_dm"
echo "fu_p1_dm_mhz = $&fu_p1_dm_mhz"
echo "fu_p1_cm_mhz = $&fu_p1_cm_mhz"
echo "fu_p2_dm_mhz = $&fu_p2_dm_mhz"
echo "fu_p2_cm_mhz = $&fu_p2_cm_mhz"
echo "pm_p1_dm_deg = $&pm_loop_p1_dm"
echo "pm_p1_cm_deg = $&pm_loop_p1_cm"
echo "pm_p2_dm_deg = $&pm_loop_p2_dm"
echo "pm_p2_cm_deg = $&pm_loop_p2_cm"
echo "pm_deg = $&pm"
.endc
.end
