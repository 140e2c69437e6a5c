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

Every figure below comes from the schematic (leaf cells from xschem, levels above in
SPICE, estimated wire and bottom-plate loads) in the CI run of `signoff run
signoff/revsd.toml` on commit "Comparator tail and reset no longer overlap". Nothing is
extracted and the model is not built yet, so no figure comes from either.

| figure | limit | result | corners |
|---|---|---|---|
| ones density error at 0.25 V, 256 clocks | ≤ 1.5 % | 0.34 % (163 ones) | all three, and ss_1v62_m20 at 1.98 V |
| transfer error at -0.6, 0 and +0.6 V | ≤ 1 % of full scale | 0.13 %, 0 %, 0.13 % | tt_1v80_27 |
| TEST=10 density error against 5/8 | ≤ 2 % | 0 to 0.63 % | all three |
| TEST=01 density error, -0.6 V on the pins | ≤ 1 % of full scale | 0 % (128 ones) | all three |
| supply power, bench bias counted | ≤ 150 µW | 28.7 µW | tt_1v80_27 |
| OTA1 DC gain with CMFB, mid-scale | ≥ 46 dB | 51.9 to 53.3 dB | all three, -20 to 85 °C |
| OTA1 lowest phase margin | ≥ 45° | 70.9° | all three, -20 to 85 °C |
| OTA2 lowest phase margin | ≥ 45° | 65.8° | all three, -20 to 85 °C |
| int1 settling to 0.1 % (schematic, not extracted) | ≤ 1.5 µs | 0.94 to 1.35 µs | all three, -20 to 85 °C |
| CMFB start-up from either rail | ≤ 32 clocks | 12 to 18 clocks | all three |
| int1 input offset, 3σ over 30 seeds | ±6 mV | ±7.38 mV, not met | tt_1v80_27 |

The sign-off ends SIGNOFF OPEN. The offset row, the model rows, the self-test logic and
its flow, the int1 layout and the planted faults are listed with their reasons in
`signoff/pending`, which CI prints.

The whole CI run took 29 minutes 51 seconds of wall time on 8 cores, and 36 minutes 42
seconds when it was repeated on the same sources. The density bench
prints the CPU time of its own ngspice process as `cpu_s`. A 256-clock run (272 clocks
with the warm-up) at tt_1v80_27 took 578 CPU-seconds in CI, where eight runs share the
cores, and 674 CPU-seconds when the same deck was run again alone on this machine. Both
are well over the 3 CPU-minutes budgeted for it, which is still open.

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
