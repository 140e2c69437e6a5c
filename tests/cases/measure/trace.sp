* dout trace for the measure tests
.param vdd=1.62 period=3.90625u
vclk clk 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
vdout dout 0 pwl(0 0 7.892500e-06 {0*vdd} 7.897500e-06 {1*vdd} 1.179875e-05 {1*vdd}
+ 1.180375e-05 {0*vdd} 1.570500e-05 {0*vdd} 1.571000e-05 {1*vdd} 2.351750e-05 {1*vdd}
+ 2.352250e-05 {0*vdd} 2.742375e-05 {0*vdd} 2.742875e-05 {1*vdd} 3.133000e-05 {1*vdd}
+ 3.133500e-05 {0*vdd} 3.523625e-05 {0*vdd} 3.524125e-05 {1*vdd})
.control
* six digits keep the trace under 20 kB
set numdgt=6
tran 50n 38.0859375u 0 1u
echo "warmup_clocks = 2"
echo "t_window = 7.8125e-06"
echo "vdd = 1.62"
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(clk) v(dout)
rusage time
.endc
.end
