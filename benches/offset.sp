* int1 input-referred offset with TEST=01, 32 clocks from the start state
.param vin=0 test1=0 test0=1 warmup=0 count=32 cmfb_start=0.65 pd_clocks=0 pd_lead=0 pd_enter=0
.include benches/modulator.inc
.include benches/start.inc

* the offset is a millivolt between two nodes near 0.9 V, which the default tolerance
* blurs by about 0.4 mV
.option reltol=1e-4 vntol=1e-9

.tran 200n {32*tclk + 50n}

.control
set num_threads=1
save v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.x1p) v(xdut.x1n) v(ptclk)
run

* the 32nd integrating phase ends as the clock starts to rise
let tsample = 32*v(ptclk)[0]
let vgd = v(xdut.xint1.vgp) - v(xdut.xint1.vgn)
let x1d = v(xdut.x1p) - v(xdut.x1n)
meas tran vg find vgd at=$&tsample
meas tran x1 find x1d at=$&tsample
let vos_mv = 1e3*vg
let x1_mv = 1e3*x1
echo "vos_mv = $&vos_mv"
echo "x1_mv = $&x1_mv"
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m revsd.measure cpu
.endc
.end
