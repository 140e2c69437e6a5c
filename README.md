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
 IBIAS (5 uA) ──► bias ──► IB1 (OTA1), IB2 (OTA2)
                   ▲
                   └── PDS (pd_sync) ◄── clkgen
```

Both integrators sample on the bottom plate of unit MIM capacitors (0.25 pF each), with the
plate facing the virtual ground opened on P1 or P2 before the driven plate opens on P1D or
P2D. Both integrator gains are 0.5 and both OTA outputs sit at VDD/2.

PD (active high) stops the modulator. clkgen takes it only on a rising edge of CLK into its
flop `pd_sync` and then holds P1 and P1D high and P2 and P2D low. bias pulls the gates of
its output mirrors to VSS from clkgen's PDS output (`pd_sync`), not from the pin, so both
OTAs hold the integrators until the phases stop, and every integrating capacitor keeps its
charge. A PD pulse that no rising edge takes changes nothing. The bias current into IBIAS
may be turned off no earlier than one CLK period after PD rises, and must be back when PD
falls: cut at PD's rise, int2's output moved 228.7 mV across the power-down (a hand run of
the entry testbench, `benches/pdentry.sp`, on the drawn leaves at tt_1v80_27). The self-test
block takes `pd` too and ends a count that is running when it rises.

Every block is drawn in Magic by its own script in `layout/` (`int1`, `int2`, `comp`,
`clkgen`, `ctrl`, `bias`), and `layout/revsd.tcl` places and wires the six into the whole
modulator and writes its LEF abstract (`build/layout/revsd.lef`). Each script names the
place of its devices and the order of its tracks and draws its own wires. The scripts share
the drawing helpers of `layout/lib.tcl` (rectangles, vias, devices from the kit's
generators, unit capacitors, pins and a row with the rail order that the script gives).

## Results

The figures below come from one run of `.ci/run` on a clean clone of the commit "Datasheet:
DOUT changes while CLK is high and is sampled on CLK falling ...", with an empty HOME. Every
configuration ended SIGNOFF PASS. The run took 43 min 16 s of wall time on 8 cores and
247.8 CPU-minutes, as `.ci/run` printed; both are over CI's limits of 30 minutes and 160
CPU-minutes, and the pending list says so (see "CPU of a CI run" below). A second run, of
the commit "README, datasheet and notes from the clean-clone run ...", whose benches
differ only by the block loads regenerated from the larger int1, also ended SIGNOFF PASS
everywhere, in 41 min 50 s and 249.6 CPU-minutes; its figures round as below, but for
clkgen's lowest gap in and out of power-down, 13.3 ns. Each figure names its view:

- drawn leaves: int1, int2, comp, clkgen, ctrl and bias each drawn in Magic and extracted
  with capacitance only, joined by the SPICE level `spice/revsd.sp` (`signoff/revsd.toml`,
  and each block's own configuration, whose testbench loads its outputs with the drawn
  top's wire from `benches/loads.inc`);
- drawn whole: the top level `layout/revsd.tcl` extracted flat (`signoff/top.toml`);
- model: `revsd/model.py` with its parameters from block runs at each corner (int1 and int2
  extracted, OTA1 and OTA2 from their schematics) and its noise terms estimated from
  `.noise`;
- schematic: OTA1 and OTA2 from their xschem netlists in the stability and noise testbenches
  of the same run. The last column holds the schematic figures of `make schematic` on a
  fresh clone of the commit "Swing row met at 40.1 dB with the drawn leaves, so it leaves
  the pending list", before clkgen gained PDS, bias its two-finger mirrors and OTA2 its
  split CMFB sinks; it has not been rerun since.

| figure | limit | this run | view, corners | schematic, earlier run |
|---|---|---|---|---|
| SNDR at -6 dBFS in 1 kHz, tone on bin 67 (noise estimates from `.noise`) | ≥ 78 dB | 81.8 to 83.1 dB | model, all three (ff_1v98_85 lowest) | |
| SNDR, stretch | ≥ 84 dB | 81.8 dB, not met | model | |
| model against transistors, density at 0.25 V over 256 clocks | ≤ 1 % of span | 0 % at all three | model and drawn leaves | |
| ones density error at 0.25 V, 256 clocks | ≤ 1.5 % | 0.27 % (164 ones) at tt and ss, 0.34 % (163) at ff | drawn leaves | 0.27 % (164 ones) at all three |
| the same at ss_1v62_m20 and 1.98 V | ≤ 1.5 % | 0.34 % (163 ones) | drawn leaves | 0.27 % |
| the same on the drawn whole, from a supply ramp | ≤ 1.5 % | 0.34 % (163 ones) at all three | drawn whole, all three | |
| transfer error at -0.6, 0 and +0.6 V | ≤ 1 % of span | 0.13 %, 0 %, 0.13 % | drawn leaves, tt_1v80_27 | |
| TEST=10 density error against 5/8 | ≤ 2 % | 0 % at all three | drawn leaves | 0 % (160 ones) at all three |
| TEST=01 density error, -0.6 V on the pins | ≤ 1 % of span | 0 % at all three | drawn leaves | |
| int1 input offset, 3σ about the mean over 30 seeds, reltol 1e-4 | ±6 mV | -3.32 to +3.66 mV (mean 0.17 mV, σ 1.16 mV) | drawn leaves, tt_1v80_27 | -2.54 to +2.79 mV (σ 0.89 mV) |
| int1 input offset, stretch | ±3 mV | -3.32 to +3.66 mV, not met | drawn leaves, tt_1v80_27 | met |
| int1 settling to 0.1 %, `signoff/int1.toml` | ≤ 1.5 µs | 0.39 to 0.66 µs | drawn leaves, all three, -20 to 85 °C | 0.29 to 0.53 µs |
| int1 settling in its place, `signoff/revsd.toml` | ≤ 1.5 µs | 0.39 to 0.66 µs | drawn leaves, all three, -20 to 85 °C | |
| OTA1 DC gain with CMFB, mid-scale | ≥ 46 dB | 51.4 to 52.4 dB | drawn leaves, all three, -20 to 85 °C | 51.4 to 52.4 dB |
| OTA1 lowest gain across ±0.62 V a side | ≥ 40 dB (design target) | 40.5 dB | drawn leaves, ss_1v62_m20 at 85 °C | |
| supply power, bench bias counted | ≤ 150 µW at tt | 44.4 µW (38.8 and 54.8 µW at ss and ff) | drawn leaves, all three | 43.2 µW |
| the same on the drawn whole | | 44.8 µW (39.0 and 55.3 µW at ss and ff) | drawn whole | |
| supply current in power-down, entered from operation, CLK running, IBIAS off from one clock after PD rises | ≤ 0.1 µA at tt | 0.046 µA | drawn leaves, tt_1v80_27 | |
| change of int1's and int2's differential outputs across 16 clocks of power-down, PD raised mid-P1 or mid-P2 | ≤ 5 mV | 0.058 mV and 2.95 mV | drawn leaves, tt_1v80_27 | |
| phase edges or decisions moved by a 0.5 µs PD pulse | 0 | 0 | drawn leaves, tt_1v80_27 | |
| clocks from PD's release (mid-P2) to both CMFB loops within 1 mV | ≤ 32 clocks | 7 to 8 | drawn leaves, all three | |
| the same, PD falling 0.5 µs before a CLK edge | ≤ 32 clocks | 8 | drawn leaves, tt_1v80_27 | |
| accepted time points a clock, density run | ≤ 180 | 127.8 to 134.0 | drawn leaves, all three (drawn whole 136.2 to 149.1) | |
| power-up from 0 V, clocks to 1 mV | ≤ 32 clocks | 5 to 13 | drawn leaves, all three | |
| CMFB start-up from either rail, clocks to 1 mV, outputs starting at the other rail | ≤ 32 clocks | 14 to 18 (18 at ff_1v98_85 from 0 V) | drawn leaves, all three | |
| the same at ss devices, 1.62 V, -20 °C, MIM and resistors low | ≤ 32 clocks | 16 and 18, from `make crossings JOBS=8` outside CI | schematic | |
| OTA1 lowest phase margin | ≥ 45° | 63.7° | schematic, all three, -20 to 85 °C | 64.4° |
| OTA2 lowest phase margin | ≥ 45° | 65.0° | schematic, all three, -20 to 85 °C | 65.6° |
| OTA1 noise, 15.6 Hz to 1 kHz, input referred (estimate from `.noise`) | ≤ 12 µV | 8.3 to 9.8 µV | schematic, all three | 8.3 to 9.8 µV |
| int2 settling to 0.1 %, `signoff/int2.toml` | ≤ 1.5 µs | 0.83 to 1.09 µs | drawn int2, all three, -20 to 85 °C | |
| comparator decision with ±1 mV, `signoff/comp.toml` | ≤ 50 ns | 16.2 to 43.4 ns | drawn comp, all three | |
| clkgen lowest non-overlap, `signoff/clkgen.toml` | ≥ 5 ns | 13.3 to 19.2 ns | drawn clkgen, all three | |
| clkgen in and out of power-down: wrong levels, shortest P2D and P1, lowest gap, wrong starts | 0, ≥ 1.90 µs, ≥ 5 ns, 0 | 0, 1.915 and 1.912 µs, 13.4 ns, 0 | drawn clkgen, all three | |
| ctrl enables against the truth table, `signoff/ctrl.toml` | 0 wrong | 0 | drawn ctrl, all three | |
| IB1 and IB2 against 1 µA, `signoff/bias.toml` | ≤ 10 % | 0.42 to 2.16 % | drawn bias, all three | |
| capacitor centroids of int1 and int2 | ≤ 0.5 µm | 0.000 µm in both | drawn int1 and int2 | |
| self-test testbench, failed checks | 0 | 0 | RTL in Icarus | |
| self-test reset test, unknown outputs | 0 | 0 | RTL in Icarus | |
| self-test flow on sky130hd, violations | 0 | 0 | routed, OpenROAD flow | |
| self-test slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.838 ns and 0.262 ns (hold) | routed, ss_100C_1v60 and ff_n40C_1v95 | |

Every configuration in `signoff/` ends SIGNOFF PASS: int1, int2, comp, clkgen, ctrl, bias
and top with zero DRC errors in the KLayout deck and in Magic's full rules and an LVS
match, top within its area goal, and revsd with every row met at every corner. The six
planted faults fail their checks: an OTA1 sizing slip (noise row), a decode slip drawn in
ctrl's schematic and layout (model against transistors at typical), a window compare slip
in the self-test (logic testbench), the dummy straps left out of int1 and one Cint unit of
int2 drawn with its plates swapped (LVS of int1 and int2), and int2's inputs crossed in the
top level's wiring (LVS of the top). The stretch rows for SNDR and offset are printed and
missed. The pending list, which CI prints, holds clkgen's current at the fast corner
(2.14 µA against the plan's 1 µA), CI's wall time and CPU, and three rows where sign-off
itself does not serve the design (their reasons start with `tool:`).

| block | area | extracted wiring |
|---|---|---|
| int1 | 43,645 µm² | 2,514 fF |
| int2 | 20,448 µm² | 1,167 fF |
| comp | 7,037 µm² | 462 fF |
| clkgen | 6,755 µm² | 445 fF |
| ctrl | 3,153 µm² | 248 fF |
| bias | 1,607 µm² | 132 fF |
| revsd, the whole | 108,830 µm² (288.9 × 376.7 µm) | 5,653 fF |

The whole is pictured in `doc/revsd_layout.png` (drawn whole) and int1 in
`doc/int1_layout.png`. The blocks take 82,645 µm², and the whole is 1.32 times their sum
against the goal in `signoff/top.toml` of at most 115,506 µm², 1.398 times their sum.

### CPU of a CI run

`make test` runs `signoff/revsd.toml` on all cores but two and the other configurations one
after another on the two that are left, so that no more ngspice runs start than there are
cores: an offset seed took 263 to 326 CPU-seconds with 23 runs started on 8 cores, and
about 125 with 8 runs. In the run of the commit "make test in two lanes that start no more
runs than there are cores" (38 min 46 s and 215.3 CPU-minutes) the side lane ended 14
minutes after the start, revsd's rows after about 32 minutes and its faults at 38.8
minutes, the model fault last and alone for its last 6.7 minutes, while 2 cores stood idle
from the 14th minute on; its long decks printed 148 CPU-minutes. In the run above they
printed their own CPU as: the 30 offset seeds 4,660 CPU-seconds (about 155 a seed),
density's five runs 1,392, the top's three 1,145, testmode's three 810, shorted's three
784, transfer's three 756 and the entry testbench's two 256, 163 CPU-minutes in all; the
model testbench's four runs took one core each besides. The start-up deck, at reltol 1e-4
since the commit "OTA1 CMFB sense capacitors 14 x 14 um ...", prints no CPU; its six runs
took 254 to 297 s of wall time each in this run. The run before the two lanes, on the commit "Project
rows ordered longest run first", took 55 min 44 s and 378.5 CPU-minutes with 23 runs
started at once. The tolerances that were tried in the offset and density decks and
rejected are in the design notes, section "CPU of a CI run". A second clean-clone run, of the commit "Review of
the CI-CPU change" (the same testbenches, with only documents changed), also passed, in
42 min 59 s and 251.9 CPU-minutes: the same work varied by 17 % in CPU between the two runs
on this machine.

## Use

Set up and run the main job, the whole modulator on transistors at typical:

    make typ

Run the tests, pytest and then `signoff run` on every configuration in `signoff/`: revsd on
all cores but two, and the others one after another on those two, the drawn top first, so
that no more ngspice runs start than there are cores (`CORES=n` sets the count):

    make test

`.ci/run` makes a virtual environment in `build/venv` with numpy, scipy and pytest (`make
venv`), and calls `make test`. The Makefile, the decks and the post commands of sign-off run
Python from that environment. Every target that simulates builds the netlists and every
block's GDS first.

| target | runs | wall time on a fresh clone |
|---|---|---|
| `make typ` | density, transfer and TEST=10 at tt_1v80_27, side by side | 11 min 1 s |
| `make testmode` | TEST=01 and TEST=10 at the three corners | 6 min 57 s |
| `make layout` | every layout, then `signoff run signoff/int1.toml` | 1 min 1 s |
| `make model CORNER=ss_1v62_m20` | the model testbench at one corner | 5 min 16 s |
| `make schematic` | density, TEST=10, the 30-seed offset, A0, power and int1 settling on the schematics at the three corners | 23 min 36 s (JOBS=5) |
| `make selftest COUNT=4` | the transistor self-test set-up on four clocks | 43 s, exits 2 (see below) |
| `make corners` | `signoff run signoff/revsd.toml` | not tried alone; its configuration is part of `make test` |
| `make window` | the model testbench at the three corners, then the self-test window | not tried in this change |
| `make crossings` | each block's shortest bench at the crossings of the ranges, and the start-up bench at slow devices with the MIM low | 5 min 24 s (JOBS=8), in the working tree of the commit "OTA1 CMFB sense capacitors 14 x 14 um ...", not a fresh clone |
| `make loads` | extracts the drawn top and every block and rewrites `benches/loads.inc`, the top-level wire that the block testbenches load their outputs with | not tried on a fresh clone in this change |

The wall times are those of one fresh clone (`git clone`, an empty HOME, then each target in
turn) of the commit "Swing row met at 40.1 dB with the drawn leaves, so it leaves the
pending list", on 8 cores that other runs shared. Each target built what it needed and
ended with exit 0, except `make selftest COUNT=4`. There both testbenches ran, the RTL's
count equalled the ones of DOUT in the trace (count_error = 0), and make exited non-zero
because the pass rows of `benches/selftest.toml` cannot be met in four clocks, as intended
for a set-up try. `make corners`, `make window` and `make crossings` were not run on a
fresh clone, for their CPU time: `make corners` is the revsd part of `make
test`, and `make window` runs the model testbench three times, as `make model` does once.

The behavioural model is `revsd/model.py`. Its testbench simulates the blocks at one
corner, then a 256-clock transistor run at 0.25 V, then the model:

    make model CORNER=ss_1v62_m20
    build/venv/bin/python -m revsd.model --ideal

`make window` runs the model testbench at the three corners and then writes the self-test
window, `rtl/selftest_window.svh`, and the self-test bitstreams in `tests/cases/selftest/`
from the model (`python -m revsd.window`).

`make selftest` runs TEST=10 and TEST=01 on transistors at tt_1v80_27 for 1024 clocks,
with the RTL of `rtl/selftest.sv` counting DOUT in ngspice through d_cosim and Icarus. It
takes about an hour on two cores and is not part of CI (`make selftest COUNT=4` tries
the set-up on four clocks). Run as `taskset -c 6,7 make selftest JOBS=2` at the commit
"Window tests hold modes 00 and 11 to no pass", with int1 extracted and the other blocks
schematics, it counted 640 ones in TEST=10 and 512 in TEST=01, the RTL raised pass in both
modes, and its counts equalled the ones of DOUT sampled from the trace. It has not been run
on the drawn blocks. The self-test block's own testbench and its OpenROAD flow on sky130hd
(`flow/run.sh`) are the `logic` and `flow` testbenches of `signoff/revsd.toml`.

The layouts are drawn by `make gds`, one Magic script a block in `layout/`, and pictured by
`$PYTHON_EXE layout/plot.py GDS PNG` (`doc/revsd_layout.png` is the whole, drawn).

The datasheet is `doc/datasheet.rst`. Its curves are drawn by `doc/plots.py`, which needs
matplotlib (`build/venv/bin/python -m pip install matplotlib`, not installed by CI), from the
run folders of a settle run of `signoff/int1.toml`, of a run of `signoff/revsd.toml` that
holds the transfer and density testbenches, and from the model's parameter files:

    signoff sim signoff/int1.toml settle --corner ss_1v62_m20
    PYTHONPATH=. build/venv/bin/python doc/plots.py settle build/signoff/int1.sim.settle doc/int1_settle.png
    PYTHONPATH=. build/venv/bin/python doc/plots.py transfer build/signoff/revsd doc/transfer.png --model PARAMETERS
    PYTHONPATH=. build/venv/bin/python doc/plots.py spectrum PARAMETERS doc/spectrum.png
    PYTHONPATH=. build/venv/bin/python doc/plots.py level doc/sndr_level.png PARAMETERS...

where PARAMETERS is a `parameters.json` that the model testbench leaves in its run folder.
The curves in the datasheet were drawn before the blocks other than int1 were drawn.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's rows. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.
