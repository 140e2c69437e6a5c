* ota1 input-referred noise, open loop in its integrating-phase network

* KLU gives wrong .noise results, so this deck uses the sparse solver
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
xbias ibias ib1 ib2 vss vdd vss bias

* differential input about vcm from a single source
vvcm vcm 0 {vcm}
vin vind 0 dc 0 ac 1
einp inp vcm vind 0 0.5
einn inn vcm vind 0 -0.5

* phases frozen in the integrating phase
vp1 p1 0 0
vp2 p2 0 {vdd}

xota inp inn outp outn vcm ib1 p1 p2 vdd vss ota1

* cmfb held at the level that puts the output common mode at vdd/2, found in .control
vhold xota.cmfb 0 dc 0.6

* integrating-phase load on each output: cint in series with cs and the virtual-ground
* wiring, plus the output wiring; the noiseless resistor only gives the far node a dc level
.subckt load out vcm vss
xci1 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci2 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci3 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci4 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci5 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci6 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci7 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci8 out vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs1 vcm vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs2 vcm vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs3 vcm vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs4 vcm vgl sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
cwire_vg vgl vss 30f
cwire_out out vss 30f
rdc vgl vcm 1e12 noisy=0
.ends load
xloadp outp vcm vss load
xloadn outn vcm vss load

.control
set num_threads=1
set noaskquit

* bisect the held cmfb level, which the output common mode falls against; the state
* lives in the const plot because every op makes a plot of its own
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

* densities from 1 Hz to 100 kHz, read at grid points that fall on the decades
noise v(outp, outn) vin dec 40 1 100k
setplot noise1
let sn = inoise_spectrum
let f = frequency
let decades = vector(3)
let decades[0] = 1
let decades[1] = 1e3
let decades[2] = 1e5
let found = 0*vector(3) - 1
let j = 0
while j < 3
  let i = 0
  while i < length(f)
    if abs(f[i]/decades[j] - 1) < 1e-6
      let found[j] = 1e9*sn[i]
    end
    let i = i + 1
  end
  let j = j + 1
end
if found[0] < 0 or found[1] < 0 or found[2] < 0
  echo "error: a noise density was not found"
  quit 1
end
let dens_1hz_nv = found[0]
let dens_1khz_nv = found[1]
let dens_100khz_nv = found[2]
echo "density_1hz_nv = $&dens_1hz_nv"
echo "density_1khz_nv = $&dens_1khz_nv"
echo "density_100khz_nv = $&dens_100khz_nv"

* integrated over the band from fs/16384 to 1 kHz, six octaves; noise3 holds the spectra of this run,
* each device's among them, and noise4 the integral
noise v(outp, outn) vin oct 50 15.625 1k 1
setplot noise4
let vn_uv = 1e6*inoise_total
let fband = noise3.frequency
let ftop = fband[length(fband) - 1]
if vn_uv <= 0 or abs(ftop/1e3 - 1) > 1e-6
  echo "error: no integrated noise up to 1 kHz"
  quit 1
end
echo "vn_uv = $&vn_uv"

* split by device group, each group's share of the output noise power applied to vn_uv
setplot noise3
set nfet = ".msky130_fd_pr__nfet_01v8"
set pfet = ".msky130_fd_pr__pfet_01v8"
let f = frequency
let total = onoise_spectrum^2
let pair = 0*total
let mirrors = 0*total
let sinks = 0*total
foreach dev xmnip xmnin
  let pair = pair + onoise.m.xota.$dev$nfet^2
end
foreach dev xmpdp xmpop xmpdn xmpon
  let mirrors = mirrors + onoise.m.xota.$dev$pfet^2
end
foreach dev xmnop xmnon
  let sinks = sinks + onoise.m.xota.$dev$nfet^2
end
let rest = total - pair - mirrors - sinks
let power = 0*vector(5)
let i = 1
while i < length(f)
  let df = (f[i] - f[i-1])/2
  let power[0] = power[0] + (total[i] + total[i-1])*df
  let power[1] = power[1] + (pair[i] + pair[i-1])*df
  let power[2] = power[2] + (mirrors[i] + mirrors[i-1])*df
  let power[3] = power[3] + (sinks[i] + sinks[i-1])*df
  let power[4] = power[4] + (rest[i] + rest[i-1])*df
  let i = i + 1
end
if power[0] <= 0 or power[1] <= 0 or power[2] <= 0 or power[3] <= 0
  echo "error: a device group shows no noise"
  quit 1
end
let noise_pair_uv = noise4.vn_uv*sqrt(power[1]/power[0])
let noise_mirrors_uv = noise4.vn_uv*sqrt(power[2]/power[0])
let noise_sinks_uv = noise4.vn_uv*sqrt(power[3]/power[0])
let noise_rest_uv = noise4.vn_uv*sqrt(abs(power[4])/power[0])
echo "noise_pair_uv = $&noise_pair_uv"
echo "noise_mirrors_uv = $&noise_mirrors_uv"
echo "noise_sinks_uv = $&noise_sinks_uv"
echo "noise_rest_uv = $&noise_rest_uv"
.endc
.end
