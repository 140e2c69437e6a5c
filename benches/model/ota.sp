* @cell@ open loop with its cmfb node held: dc transfer and input-referred noise

* KLU gives wrong .noise results
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 vss vdd vss bias

* differential input about the common mode that the integrator holds at vg
vcmin cmin 0 {@input_cm@}
vin vind 0 dc 0 ac 1
einp inp cmin vind 0 0.5
einn inn cmin vind 0 -0.5
vvcm vcm 0 {vcm}

* phases frozen in the integrating phase
vp1 p1 0 0
vp2 p2 0 {vdd}

xota inp inn outp outn vcm @bias@ p1 p2 vdd vss @cell@
vhold xota.cmfb 0 dc 0.6

.control
set noaskquit

* bisect the held cmfb level, which the output common mode falls against
op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all
setplot const
let target = $supply_text/2
let lo = 0
let hi = 1.2
let mid = 0.6
let k = 0
while k < 40
  let mid = (lo + hi)/2
  alter vhold dc = $&mid
  op
  let ocm = (v(outp) + v(outn))/2
  set ocm_text = "$&ocm"
  destroy all
  if $ocm_text > target
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
alter vhold dc = $&mid
op
let ocm_err_mv = 1e3*((v(outp) + v(outn))/2 - const.target)
let cmfb_v = const.mid
echo "cmfb_v = $&cmfb_v"
echo "ocm_err_mv = $&ocm_err_mv"
if abs(ocm_err_mv) > 1
  echo "error: the held cmfb level leaves the output common mode off vdd/2"
  quit 1
end

* transfer across the whole output swing
dc vin -@span@ @span@ @step@
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(outp) v(outn)

* input-referred density up to half the clock
noise v(outp, outn) vin dec 20 1 200k
setplot noise1
wrdata noise.txt inoise_spectrum
echo "noise_done = 1"
.endc
.end
