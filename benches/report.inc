* .control lines shared by the bitstream decks: window, supply and the trace for the post-script
let tclk = v(ptclk)[0]
let t_window = v(ptw)[0]
let t_stop = v(ptstop)[0]
let warmup_clocks = v(pwarm)[0]
let vin_v = v(pvin)[0]
let vdd_v = v(vdd)[0]
echo "t_window = $&t_window"
echo "warmup_clocks = $&warmup_clocks"
echo "vin_v = $&vin_v"
echo "vdd = $&vdd_v"
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(clk) v(dout)
