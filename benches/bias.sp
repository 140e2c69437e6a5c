* bias output currents into OTA1 and OTA2, on and in power-down

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
vpd spd 0 0
rpd spd pd 100
xdut ibias ib1 ib2 pd vdd vss bias

* each output loaded by its own ota, whose input diode sets the voltage at the pin;
* zero-volt sources read the currents
vm1 ib1o ib1 0
vm2 ib2o ib2 0
vvcm svcm 0 {vcm}
rvcm svcm vcm 100
rinp1 vcm inp1 1k
rinn1 vcm inn1 1k
rinp2 vcm inp2 1k
rinn2 vcm inn2 1k
vp1 sp1 0 {vdd}
rp1 sp1 p1 100
vp2 sp2 0 0
rp2 sp2 p2 100
xota1 inp1 inn1 outp1 outn1 vcm ib1o p1 p2 vdd vss ota1
xota2 inp2 inn2 outp2 outn2 vcm ib2o p1 p2 vdd vss ota2

* wire on the outputs and on PDS: each neighbour's own wiring and the top level's
* (benches/loads.inc), with clkgen's on PDS. The operating points do not see them.
.include benches/loads.inc
cwib1 ib1 vss {int1_ib + wire_ib1}
cwib2 ib2 vss {int2_ib + wire_ib2}
cwpd pd vss {clkgen_pds + wire_pds}

.control
set num_threads=1
op
let design = 1e-6
let i1 = i(vm1)
let i2 = i(vm2)
let ib1_ua = 1e6 * i1
let ib2_ua = 1e6 * i2
let v_ib1 = v(ib1)
let v_ib2 = v(ib2)
let ib1_err_signed_pct = 100 * (i1 / design - 1)
let ib2_err_signed_pct = 100 * (i2 / design - 1)
let ib1_err_pct = abs(ib1_err_signed_pct)
let ib2_err_pct = abs(ib2_err_signed_pct)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "v_ib1 = $&v_ib1"
echo "v_ib2 = $&v_ib2"
echo "ib1_err_signed_pct = $&ib1_err_signed_pct"
echo "ib2_err_signed_pct = $&ib2_err_signed_pct"
echo "ib1_err_pct = $&ib1_err_pct"
echo "ib2_err_pct = $&ib2_err_pct"

* power-down: pd high and the bench current off
alter vpd dc = $&v(vdd)
alter iib dc = 0
op
let ib1_pd_na = 1e9 * i(vm1)
let ib2_pd_na = 1e9 * i(vm2)
let ib_pd_na = max(abs(ib1_pd_na), abs(ib2_pd_na))
echo "ib1_pd_na = $&ib1_pd_na"
echo "ib2_pd_na = $&ib2_pd_na"
echo "ib_pd_na = $&ib_pd_na"
.endc
.end
