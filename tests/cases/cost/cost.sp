* rusage counts for the measure tests
* run.log beside this deck is its output: ngspice -b cost.sp > run.log
.param period=3.90625u
vclk clk 0 pulse(0 1.8 0 2n 2n {period/2-2n} {period})
rclk clk out 10k
cout out 0 1p
.control
set num_threads=1
tran 20n 31.25u
let run_clocks = 8
echo "run_clocks = $&run_clocks"
rusage tranpoints accept rejected traniter
.endc
.end
