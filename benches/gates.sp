* charge that the gates of each block draw from clkgen's phase nets and PDS, and ctrl's from
* the comparator's outputs
.include spice/int1.sp
.include spice/int2.sp

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}

* every block on its schematic, its pins held, channels at their working levels
vvcm vcm 0 {vcm}
vrfp vrefp 0 {vrefp}
vrfn vrefn 0 {vrefn}
vhigh high 0 {vdd}
xbias ibias ib1 ib2 b_pd vdd vss bias
xint1 vcm vcm vrefp vrefn vcm i1_p1 i1_p1d i1_p2 i1_p2d 0 high high 0 0 0 ib1 x1p x1n vdd vss int1
xint2 vcm vcm vrefp vrefn vcm i2_p1 i2_p1d i2_p2 i2_p2d 0 0 ib2 x2p x2n vdd vss int2
vinp inp 0 {vcm + 1m}
vinn inn 0 {vcm - 1m}
xcomp inp inn c_clk q qb vdd vss comp
xctrl t_p1d t_p2d t_q t_qb 0 0 sin scm scm4 sref sdp sdn vdd vss ctrl

* one source a block and net, all on the clock of the modulator: P1 rises at 1 us, P1D
* 10 ns later, both fall at 3 us in turn, P2 and P2D rise 20 and 30 ns after that and
* fall at 5 us; PDS rises at 6 us and falls at 7 us, and Q falls and QB rises at 6.5 us
.param e=2n
vint1_p1 i1_p1 0 pwl(0 0 1u 0 {1u + e} {vdd} 3u {vdd} {3u + e} 0)
vint2_p1 i2_p1 0 pwl(0 0 1u 0 {1u + e} {vdd} 3u {vdd} {3u + e} 0)
vcomp_clk c_clk 0 pwl(0 0 1u 0 {1u + e} {vdd} 3u {vdd} {3u + e} 0)
vint1_p1d i1_p1d 0 pwl(0 0 1.01u 0 {1.01u + e} {vdd} 3.01u {vdd} {3.01u + e} 0)
vint2_p1d i2_p1d 0 pwl(0 0 1.01u 0 {1.01u + e} {vdd} 3.01u {vdd} {3.01u + e} 0)
vctrl_p1d t_p1d 0 pwl(0 0 1.01u 0 {1.01u + e} {vdd} 3.01u {vdd} {3.01u + e} 0)
vint1_p2 i1_p2 0 pwl(0 0 3.02u 0 {3.02u + e} {vdd} 5u {vdd} {5u + e} 0)
vint2_p2 i2_p2 0 pwl(0 0 3.02u 0 {3.02u + e} {vdd} 5u {vdd} {5u + e} 0)
vint1_p2d i1_p2d 0 pwl(0 0 3.03u 0 {3.03u + e} {vdd} 5.01u {vdd} {5.01u + e} 0)
vint2_p2d i2_p2d 0 pwl(0 0 3.03u 0 {3.03u + e} {vdd} 5.01u {vdd} {5.01u + e} 0)
vctrl_p2d t_p2d 0 pwl(0 0 3.03u 0 {3.03u + e} {vdd} 5.01u {vdd} {5.01u + e} 0)
vbias_pd b_pd 0 pwl(0 0 6u 0 {6u + e} {vdd} 7u {vdd} {7u + e} 0)
vctrl_q t_q 0 pwl(0 {vdd} 6.5u {vdd} {6.5u + e} 0)
vctrl_qb t_qb 0 pwl(0 0 6.5u 0 {6.5u + e} {vdd})

.ic v(xint1.xota.cmfb)=0.65 v(xint2.xota.cmfb)=0.65 v(q)=0 v(qb)={vdd}
.tran 0.5n 7.5u

.control
set num_threads=1
save v(vdd) i(vint1_p1) i(vint2_p1) i(vcomp_clk) i(vint1_p1d) i(vint2_p1d) i(vctrl_p1d)
+ i(vint1_p2) i(vint2_p2) i(vint1_p2d) i(vint2_p2d) i(vctrl_p2d) i(vbias_pd) i(vctrl_q) i(vctrl_qb)
run
let vdd = v(vdd)[0]

* charge over 10 ns from each edge, the larger of rise and fall, as a capacitance at vdd;
* a failed measure reads as 1 pF; figures in fF
compose rises values 1u 1u 1u 1.01u 1.01u 1.01u 3.02u 3.02u 3.03u 3.03u 3.03u 6u 6.5u 6.5u
compose falls values 3u 3u 3u 3.01u 3.01u 3.01u 5u 5u 5.01u 5.01u 5.01u 7u 6.5u 6.5u
let k = 0
foreach net int1_p1 int2_p1 comp_clk int1_p1d int2_p1d ctrl_p1d int1_p2 int2_p2 int1_p2d int2_p2d ctrl_p2d bias_pd ctrl_q ctrl_qb
  let rise_from = rises[k] - 0.5n
  let rise_to = rises[k] + 9.5n
  let fall_from = falls[k] - 0.5n
  let fall_to = falls[k] + 9.5n
  let q_rise = 1e-12*vdd
  let q_fall = 1e-12*vdd
  meas tran q_rise integ i(v$net) from=$&rise_from to=$&rise_to
  meas tran q_fall integ i(v$net) from=$&fall_from to=$&fall_to
  let c_ff = 1e15*max(abs(q_rise), abs(q_fall))/vdd
  echo "gate_$net = $&c_ff"
  let k = k + 1
end

rusage tranpoints accept rejected traniter
.endc
.end
