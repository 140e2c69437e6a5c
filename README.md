# revsd

revsd is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for SKY130. It converts a 1 kHz accelerometer band in a wearable patch, clocked
at 256 kHz with an oversampling ratio of 128, and is designed for 78 dB SNDR at -6 dBFS. A
test mode lets a production tester read the modulator's offset (TEST=01, inputs shorted)
and path gain (TEST=10, one sampling unit a side on the reference, density 5/8) from the
bitstream alone.

```
 TEST1,TEST0 ──► ctrl ◄── P1 P1D P2 P2D ◄── clkgen ◄── CLK (256 kHz)
                  │ SIN SCM SCM4 SREF SDP SDN
                  ▼
 VINP,VINN ──► int1 ──────────► int2 ──────────► comp ──► DOUT
               Cs 4 units       Cs 1 unit        StrongARM   │
               Cint 8 units     Cint 2 units     + SR latch  │
               OTA1, SC CMFB    OTA2, SC CMFB                │
       VREFP,VREFN (DAC) ◄───────────────────────────────────┘
 IBIAS (5 uA) ──► bias ──► IB1 (OTA1), IB2 (OTA2)
```

Both integrators sample on the bottom plate of unit MIM capacitors (0.25 pF each), with the
plate facing the virtual ground opened on P1 or P2 before the driven plate opens on P1D or
P2D. Both integrator gains are 0.5 and both OTA outputs sit at VDD/2.

## Results

Every figure below is from the schematic (leaf cells from xschem, levels above in SPICE,
estimated wire and bottom-plate loads), simulated by `signoff run signoff/revsd.toml` in
CI unless the run column says otherwise. Nothing is extracted yet and the model is not
built yet.

| figure | limit | result | corner | run |
|---|---|---|---|---|
| ones density error at 0.25 V, 256 clocks | ≤ 1.5 % | 0.95 % (162 ones) | tt_1v80_27 | `signoff sim ... density` |
| transfer error at -0.6, 0, +0.6 V | ≤ 1 % of full scale | see CI | tt_1v80_27 | CI |
| supply power, bench bias counted | ≤ 150 µW | 29.2 µW | tt_1v80_27 | `signoff sim ... density` |
| OTA1 DC gain with CMFB, mid-scale | ≥ 46 dB | 52.2 to 53.1 dB | tt_1v80_27, -20 to 85 °C | `signoff sim ... gain` |
| OTA1 lowest phase margin | ≥ 45° | 72.6° | tt_1v80_27 | `signoff sim ... stab1` |
| OTA2 lowest phase margin | ≥ 45° | 67.1° | tt_1v80_27 | `signoff sim ... stab2` |
| int1 settling to 0.1 % (schematic) | ≤ 1.5 µs | 1.10 to 1.17 µs | tt_1v80_27 | `signoff sim ... settle` |
| CMFB start-up from either rail | ≤ 32 clocks | 15 clocks | tt_1v80_27 | `signoff sim ... startup` |

Rows that are not met or not built yet are listed with their reasons in
`signoff/pending`, which CI prints.

The CPU time of a 256-clock run of the whole modulator (272 clocks with the warm-up) is
printed by the density bench as `cpu_s`. A 24-clock run at typical took 48.9 CPU-seconds
alone on this machine, about 2 s a clock, so a 256-clock run takes about 9 CPU-minutes
against a budget of 3.

## Use

Set up and run the main job, the whole modulator on transistors at typical:

    make typ

Run the tests, pytest and then `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages (numpy, scipy, pytest) and calls `make test`.
Other targets are `make corners`, `make testmode`, `make layout` and `make model
CORNER=name`. The last two exit with an error until the int1 layout and the model exist.

## Tools

The project needs ngspice, xschem and the SKY130 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which judges every figure against the specification's rows. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.
