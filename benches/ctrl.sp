* ctrl switch enables against the truth table

vdd vdd 0 {vdd}
vss vss 0 0

* Slots of 100 ns: P1D high in even slots, P2D in odd ones. Q is 1 for the first two slots
* of every four, and TEST1 TEST0 step through 00, 01, 10 and 11 every 400 ns. Inputs change
* only while both phases are low.
vp1d sp1d 0 pulse(0 {vdd} 10n 2n 2n 78n 200n)
vp2d sp2d 0 pulse(0 {vdd} 110n 2n 2n 78n 200n)
vq sq 0 pulse(0 {vdd} 0 2n 2n 196n 400n)
vqb sqb 0 pulse({vdd} 0 0 2n 2n 196n 400n)
vtest0 stest0 0 pulse(0 {vdd} 399n 2n 2n 398n 800n)
vtest1 stest1 0 pwl(0 0 799n 0 801n {vdd})
rp1d sp1d p1d 100
rp2d sp2d p2d 100
rq sq q 100
rqb sqb qb 100
rtest0 stest0 test0 100
rtest1 stest1 test1 100

xdut p1d p2d q qb test1 test0 sin scm scm4 sref sdp sdn vdd vss ctrl

* the switches each enable drives in int1 and int2, their channels held at vcm
vvcm svcm 0 {vcm}
rvcm svcm vcm 100
xsin1 vcm vcm sin vdd vss sw4
xsin2 vcm vcm sin vdd vss sw4
xsin3 vcm vcm sin vdd vss sw
xsin4 vcm vcm sin vdd vss sw
xscm1 vcm vcm scm vdd vss sw4
xscm2 vcm vcm scm vdd vss sw4
xscm41 vcm vcm scm4 vdd vss sw
xscm42 vcm vcm scm4 vdd vss sw
xsref1 vcm vcm sref vdd vss sw
xsref2 vcm vcm sref vdd vss sw
xsdp1 vcm vcm sdp vdd vss sw4
xsdp2 vcm vcm sdp vdd vss sw4
xsdp3 vcm vcm sdp vdd vss sw
xsdp4 vcm vcm sdp vdd vss sw
xsdp5 vcm vcm sdp vdd vss sw
xsdp6 vcm vcm sdp vdd vss sw
xsdn1 vcm vcm sdn vdd vss sw4
xsdn2 vcm vcm sdn vdd vss sw4
xsdn3 vcm vcm sdn vdd vss sw
xsdn4 vcm vcm sdn vdd vss sw
xsdn5 vcm vcm sdn vdd vss sw
xsdn6 vcm vcm sdn vdd vss sw

* wiring of each enable: int1's and int2's own and the top level's (benches/loads.inc),
* every coupling taken to ground
.include benches/loads.inc
cwsin sin vss {int1_sin + wire_sin}
cwscm scm vss {int1_scm + wire_scm}
cwscm4 scm4 vss {int1_scm4 + wire_scm4}
cwsref sref vss {int1_sref + wire_sref}
cwsdp sdp vss {int1_sdp + int2_sdp + wire_sdp}
cwsdn sdn vss {int1_sdn + int2_sdn + wire_sdn}

.tran 5n 1.6u

.control
set num_threads=1
save v(sin) v(scm) v(scm4) v(sref) v(sdp) v(sdn) v(vdd)
run
let vdd = v(vdd)[0]
let high = 0.9*vdd
let low = 0.1*vdd

* each slot read 75 ns in, with the phase settled; a failed measure counts as wrong
let wrong_enables = 0
let checks = 0
let slot = 0
while slot < 16
  let code = 0
  while code < 3
    if slot >= 4*(code + 1)
      let code = code + 1
    else
      break
    end
  end
  let test1 = 0
  if code >= 2
    let test1 = 1
  end
  let test0 = code - 2*test1
  let q = 1
  if slot - 4*code >= 2
    let q = 0
  end
  let phase1 = 1
  if slot - 4*code - 2*(1 - q) = 1
    let phase1 = 0
  end
  let normal = 0
  if code = 0
    let normal = 1
  end
  let want_sin = phase1*normal
  let want_scm = phase1*(1 - normal)
  let want_scm4 = phase1*test0
  let want_sref = phase1*test1*(1 - test0)
  let want_sdp = (1 - phase1)*q
  let want_sdn = (1 - phase1)*(1 - q)
  let t_read = slot*100n + 75n
  foreach out sin scm scm4 sref sdp sdn
    let value = -1e3
    meas tran value find v($out) at=$&t_read
    let ok = 0
    if want_$out = 1
      if value > high
        let ok = 1
      end
    else
      if value < low
        if value > -0.5
          let ok = 1
        end
      end
    end
    if ok = 0
      echo "note: $out wrong in slot $&slot"
      let wrong_enables = wrong_enables + 1
    end
    let checks = checks + 1
  end
  let slot = slot + 1
end
echo "checks = $&checks"
echo "wrong_enables = $&wrong_enables"

* solver counts, to judge the deck's cost
rusage tranpoints accept rejected traniter
.endc
.end
