* clkgen entering and leaving power-down at several phases of clk

vdd vdd 0 {vdd}
vss vss 0 0

* clk rises at (k + 0.5) tclk. PD is high from the start, falls just after rising edge 2,
* rises a quarter period after rising edge 5, falls and rises in the middle of P2 before
* rising edges 8 and 10, and falls and rises 0.5 us before rising edges 12 and 14
.param tclk={1/fclk}
vclk sclk 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk})
rclk sclk clk 100
vpd spd 0 pwl(0 {vdd}
+ {2.5*tclk + 5n} {vdd} {2.5*tclk + 7n} 0
+ {5.75*tclk} 0 {5.75*tclk + 2n} {vdd}
+ {8.25*tclk} {vdd} {8.25*tclk + 2n} 0
+ {10.25*tclk} 0 {10.25*tclk + 2n} {vdd}
+ {12.5*tclk - 0.5u} {vdd} {12.5*tclk - 0.5u + 2n} 0
+ {14.5*tclk - 0.5u} 0 {14.5*tclk - 0.5u + 2n} {vdd})
rpd spd pd 100

xdut clk pd p1 p1d p2 p2d pds vdd vss clkgen

.include benches/phaseloads.inc

vptclk ptclk 0 {tclk}

.tran 20n {17*tclk}

.control
set num_threads=1
save v(clk) v(pd) v(p1) v(p1d) v(p2) v(p2d) v(xdut.pd_sync) v(vdd) v(ptclk) i(vdd)
run
let vdd = v(vdd)[0]
let tclk_us = 1e6*v(ptclk)[0]
echo "vdd = $&vdd"
echo "tclk_us = $&tclk_us"

* supply current in power-down with clk running, over the two clocks held from rising edge 6
let t_from = 6.75*v(ptclk)[0]
let t_to = 8.25*v(ptclk)[0]
let i_pd = 1
meas tran i_pd avg i(vdd) from=$&t_from to=$&t_to
let i_pd_na = -1e9*i_pd
echo "i_pd_na = $&i_pd_na"

set wr_singlescale
wrdata phases.txt v(clk) v(pd) v(p1) v(p1d) v(p2) v(p2d) v(xdut.pd_sync)
rusage tranpoints accept rejected traniter
.endc
.end
