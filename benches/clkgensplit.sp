* clkgen supply current split into phase loads, delay capacitors, leakage and the rest

vdd vdd 0 {vdd}
vss vss 0 0

* clk and phase loads of benches/clkgen.sp
.param tclk={1/fclk}
vclk sclk 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100
vpd spd 0 0
rpd spd pd 100

xdut clk pd p1 p1d p2 p2d pds vdd vss clkgen

.param load_p1=148f load_p2=137f load_p1d=76f load_p2d=45f
cp1 p1 vss {load_p1}
cp2 p2 vss {load_p2}
cp1d p1d vss {load_p1d}
cp2d p2d vss {load_p2d}

* leakage from two copies with clk held low and high
vddlow vddlow 0 {vdd}
vddhigh vddhigh 0 {vdd}
vhigh high 0 {vdd}
xlow vss pd low_p1 low_p1d low_p2 low_p2d low_pds vddlow vss clkgen
xhigh high pd high_p1 high_p1d high_p2 high_p2d high_pds vddhigh vss clkgen

* copies of the MOS delay capacitors (MC1 and MC2, MCD1 and MCD2) stepped over the full
* swing of their nodes, charged through rcap, whose current shows none of the ringing of a
* source's current
vcap scap 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rcap scap gcap 10k
xmc1 vss gcap vss vss sky130_fd_pr__nfet_01v8 W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 vss gcap vss vss sky130_fd_pr__nfet_01v8 W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd1 vss gcap vss vss sky130_fd_pr__nfet_01v8 W=4 L=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd2 vss gcap vss vss sky130_fd_pr__nfet_01v8 W=4 L=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bench time and load for .control, which cannot read parameters
vptclk ptclk 0 {tclk}
vpload pload 0 {(load_p1 + load_p2 + load_p1d + load_p2d)*1e12}

.tran 20n {4.5*tclk}

.control
set num_threads=1
save v(vdd) v(ptclk) v(pload) v(scap) v(gcap) i(vdd) i(vddlow) i(vddhigh)
run
let tclk = v(ptclk)[0]
let vdd = v(vdd)[0]
let t_end = time[length(time) - 1]

* over the last three whole clocks, as benches/clkgen.sp reads i_avg_ua
let t_from = 1.5*tclk
let t_to = 4.5*tclk - 1n
let i_total = 1
let i_low = 1
let i_high = 1
meas tran i_total avg i(vdd) from=$&t_from to=$&t_to
meas tran i_low avg i(vddlow) from=$&t_from to=$&t_to
meas tran i_high avg i(vddhigh) from=$&t_from to=$&t_to

* charge on the delay capacitors from one rising edge, taken once a clock
let i_cap_charge = (v(scap) - v(gcap))/10k
let t_cap_from = 2.25*tclk
let t_cap_to = 2.75*tclk
let q_caps = -1
meas tran q_caps integ i_cap_charge from=$&t_cap_from to=$&t_cap_to

* the phase loads are charged from the supply once a clock each; the rest is charge on
* clkgen's own nodes and current through its slow edges
let i_total_ua = -1e6*i_total
let i_loads_ua = 1e6*v(pload)[0]*1e-12*vdd/tclk
let i_caps_ua = 1e6*q_caps/tclk
let i_leak_ua = -1e6*(i_low + i_high)/2
let i_rest_ua = i_total_ua - i_loads_ua - i_caps_ua - i_leak_ua
if t_end < 4.5*tclk*(1 - 1e-6)
  echo "note: the transient ended short of its stop time"
  let i_total_ua = 1e3
end
echo "i_total_ua = $&i_total_ua"
echo "i_loads_ua = $&i_loads_ua"
echo "i_caps_ua = $&i_caps_ua"
echo "i_leak_ua = $&i_leak_ua"
echo "i_rest_ua = $&i_rest_ua"
rusage tranpoints accept rejected traniter
.endc
.end
