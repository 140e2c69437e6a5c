# revsd

revsd is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for SKY130. It converts a 1 kHz accelerometer band in a wearable patch, clocked
at 256 kHz with an oversampling ratio of 128, and is designed for 78 dB SNDR at -6 dBFS. A
test mode lets a production tester read the modulator's offset (TEST=01, inputs shorted)
and path gain (TEST=10, one sampling unit a side on the reference, density 5/8) from the
bitstream alone.

```
 TEST1,TEST0 ──► ctrl ◄── P1 P1D P2 P2D ◄── clkgen ◄── CLK (256 kHz), PD
                  │ SIN SCM SCM4 SREF SDP SDN
                  ▼
 VINP,VINN ──► int1 ──────────► int2 ──────────► comp ──► DOUT
               Cs 4 units       Cs 1 unit        StrongARM   │
               Cint 8 units     Cint 2 units     + SR latch  │
               OTA1, SC CMFB    OTA2, SC CMFB                │
       VREFP,VREFN (DAC) ◄───────────────────────────────────┘
 IBIAS (5 uA), PD ──► bias ──► IB1 (OTA1), IB2 (OTA2)
```

Both integrators sample on the bottom plate of unit MIM capacitors (0.25 pF each), with the
plate facing the virtual ground opened on P1 or P2 before the driven plate opens on P1D or
P2D. Both integrator gains are 0.5 and both OTA outputs sit at VDD/2.

PD (active high) stops the modulator. clkgen takes it only on a rising edge of CLK and then
holds P1 and P1D high and P2 and P2D low, so every integrating capacitor keeps its charge,
and bias pulls the gates of its output mirrors to VSS, so both OTAs draw no current. The
bias current into IBIAS is turned off with PD. The self-test block takes `pd` too and ends a
count that is running when it rises.

Every block is drawn in Magic by its own script in `layout/` (`int1`, `int2`, `comp`,
`clkgen`, `ctrl`, `bias`), and `layout/revsd.tcl` places and wires the six into the whole
modulator. The scripts share the drawing helpers of `layout/lib.tcl`.

## Results

The figures below come from one run of `.ci/run` on a clean clone of the commit
"Datasheet with the model, logic and flow figures and the model curves; design review
rows R3, R5, R9 and R10 name their runs; README use of the model, window and self-test
targets". int1 is drawn in Magic and extracted with capacitance only, and every bench
that holds int1 simulates that extracted netlist. The other blocks are schematics (leaf cells from xschem, int2 and the top level
in SPICE, with estimated wire loads). stab1, stab2 and noise run OTA1 or OTA2 alone on the
schematic. The model takes its parameters from block runs at each corner, with int1
extracted and OTA1 and OTA2 from their schematics, and its noise terms are estimates from
`.noise`.

| figure | limit | result | source, corners |
|---|---|---|---|
| SNDR at -6 dBFS in 1 kHz, tone on bin 67 (noise estimates from `.noise`) | ≥ 78 dB | 82.1 to 83.5 dB | model, all three (ff_1v98_85 lowest) |
| SNDR, stretch | ≥ 84 dB | 82.1 dB, not met | model, ff_1v98_85 |
| model against transistors, density at 0.25 V over 256 clocks | ≤ 1 % of span | 0 to 0.39 % | model and extracted int1, all three |
| int1 settling to 0.1 %, `signoff/int1.toml` | ≤ 1.5 µs | 0.35 to 0.61 µs | extracted, all three, -20 to 85 °C |
| int1 input offset, 3σ about the mean over 30 seeds | ±6 mV | -4.14 to +4.27 mV (σ 1.40 mV) | extracted int1, tt_1v80_27 |
| int1 input offset, stretch | ±3 mV | -4.14 to +4.27 mV, not met | extracted int1, tt_1v80_27 |
| OTA1 DC gain with CMFB, mid-scale | ≥ 46 dB | 51.4 to 52.4 dB | extracted int1, all three, -20 to 85 °C |
| int1 settling, loaded by int2 and the comparator, in `signoff/revsd.toml` | ≤ 1.5 µs | 0.35 to 0.61 µs | extracted int1, all three, -20 to 85 °C |
| ones density error at 0.25 V, 256 clocks | ≤ 1.5 % | 0.27 to 0.34 % (163 or 164 ones) | extracted int1, all three, and ss_1v62_m20 at 1.98 V |
| transfer error at -0.6, 0 and +0.6 V | ≤ 1 % of full scale | 0.13 %, 0 %, 0.52 % | extracted int1, tt_1v80_27 |
| TEST=10 density error against 5/8 | ≤ 2 % | 0 to 0.63 % (160 or 159 ones) | extracted int1, all three |
| TEST=01 density error, -0.6 V on the pins | ≤ 1 % of full scale | 0 % | extracted int1, all three |
| supply power, bench bias counted | ≤ 150 µW | 43.5 µW | extracted int1, tt_1v80_27 |
| accepted time points a clock, density run | ≤ 180 | 119.8 to 125.8 | extracted int1, all three |
| OTA1 lowest phase margin | ≥ 45° | 64.4° | schematic, all three, -20 to 85 °C |
| OTA2 lowest phase margin | ≥ 45° | 65.8° | schematic, all three, -20 to 85 °C |
| OTA1 noise, 15.6 Hz to 1 kHz, input referred (estimate from `.noise`) | ≤ 12 µV | 8.3 to 9.8 µV | schematic, all three |
| power-up from 0 V, clocks to 1 mV | ≤ 32 clocks | 7 to 8 | extracted int1, all three |
| CMFB start-up from either rail, clocks to 1 mV | ≤ 32 clocks | 13 to 16 | extracted int1, all three |
| self-test testbench, failed checks | 0 | 0 of 28 cases | RTL in Icarus |
| self-test reset test, unknown outputs | 0 | 0 in 12,106 checks | RTL in Icarus |
| self-test flow on sky130hd, violations | 0 | 0 | routed, OpenROAD flow |
| self-test slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.786 ns and 0.231 ns (hold) | routed, ss_100C_1v60 and ff_n40C_1v95 |

int1 signs off with SIGNOFF PASS: zero DRC errors in the KLayout deck and in Magic's full
rules, an LVS match, the settling row met on the extracted netlist and the planted layout
fault caught by LVS. Its area is 43,658 µm² and Magic extracts 2,364 fF of wiring
capacitance in it. The layout is pictured in `doc/int1_layout.png`.

`signoff run signoff/revsd.toml` ends SIGNOFF PASS: every row is met at every corner, and
the three planted faults (an OTA1 sizing slip caught by the noise row, a decode slip in
ctrl caught by the model against transistors row, and a window compare slip caught by the
self-test testbench) fail their rows. The stretch rows for SNDR and offset are printed and
missed. The pending list, which CI prints, holds the OTA1 gain target across the full
swing, a design target that the gain testbench misses by 0.4 dB at its outermost packet,
and three rows where sign-off itself does not serve the design (their reasons start with
`tool:`).

The whole CI run took 33 minutes 21 seconds of wall time on 8 cores, while `make selftest`
ran beside it on two of them, and a 256-clock density run at tt_1v80_27 took 262
CPU-seconds in it. A second clean-clone run, of the commit "README and datasheet record
the make selftest run: 640 and 512 ones, pass in both modes", gave the same figures in 28
minutes 24 seconds with the machine to itself (243 CPU-seconds for that density run). The
same deck took 700 CPU-seconds in an earlier run on this machine, so
the counts of time points, not the seconds, judge its cost.

## Use

Set up and run the main job, the whole modulator on transistors at typical:

    make typ

Run the tests, pytest and then `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages (numpy, scipy, pytest) and calls `make test`.
Other targets are `make corners`, `make testmode`, `make layout` (the int1 layout, then
`signoff run signoff/int1.toml`) and `make crossings` (each block's shortest bench at the
crossings of the supply, temperature and passive ranges, outside CI).

The behavioural model is `revsd/model.py`. Its testbench simulates the blocks at one
corner, then a 256-clock transistor run at 0.25 V, then the model:

    make model CORNER=ss_1v62_m20
    python3 -m revsd.model --ideal

`make window` runs the model testbench at the three corners and then writes the self-test
window, `rtl/selftest_window.svh`, and the self-test bitstreams in `tests/cases/selftest/`
from the model (`python3 -m revsd.window`).

`make selftest` runs TEST=10 and TEST=01 on transistors at tt_1v80_27 for 1024 clocks,
with the RTL of `rtl/selftest.sv` counting DOUT in ngspice through d_cosim and Icarus. It
takes about an hour on two cores and is not part of CI (`make selftest COUNT=4` tries
the set-up on four clocks). Run as `taskset -c 6,7 make selftest JOBS=2` at the commit
"Window tests hold modes 00 and 11 to no pass", with int1 extracted, it counted 640 ones
in TEST=10 and 512 in TEST=01, the RTL raised pass in both modes, and its counts equalled
the ones of DOUT sampled from the trace. Each run took about 3,040 CPU-seconds. The self-test block's own testbench and its OpenROAD flow on
sky130hd (`flow/run.sh`) are the `logic` and `flow` testbenches of `signoff/revsd.toml`.

The datasheet is `doc/datasheet.rst`. Its curves are drawn by `doc/plots.py`, which needs
matplotlib (`python3 -m pip install matplotlib`, not installed by CI), from the run folders
of a settle run of `signoff/int1.toml`, of a run of `signoff/revsd.toml` that holds the
transfer and density testbenches, and from the model's parameter files:

    signoff sim signoff/int1.toml settle --corner ss_1v62_m20
    PYTHONPATH=. python3 doc/plots.py settle build/signoff/int1.sim.settle doc/int1_settle.png
    PYTHONPATH=. python3 doc/plots.py transfer build/signoff/revsd doc/transfer.png --model PARAMETERS
    PYTHONPATH=. python3 doc/plots.py spectrum PARAMETERS doc/spectrum.png
    PYTHONPATH=. python3 doc/plots.py level doc/sndr_level.png PARAMETERS...

where PARAMETERS is a `parameters.json` that the model testbench leaves in its run folder.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's rows. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.
