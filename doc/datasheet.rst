revsd datasheet
===============

revsd is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for the SKY130 process. It converts a 1 kHz accelerometer band at a clock of
256 kHz, an oversampling ratio of 128, and is designed for 78 dB SNDR at -6 dBFS. The
output is a one-bit stream that a decimation filter outside the block turns into samples.
Both integrators sample on the bottom plate of unit MIM capacitors with delayed,
non-overlapping phases. A test mode shorts the inputs or applies a fixed charge from the
reference, so that a tester can read the offset and the path gain from the bitstream, and
a self-test block counts the ones and compares the count with a window.

Block diagram
-------------

::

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

The unit capacitor is a 0.25 pF MIM capacitor. int1 samples on 1 pF and integrates on
2 pF a side, int2 on 0.25 pF and 0.5 pF, so both integrator gains are 0.5. Both OTAs are
current-mirror OTAs whose switched-capacitor CMFB holds their outputs at VDD/2. The
comparator evaluates while P1 is high and its SR latch holds the decision through P2D,
where it selects the DAC reference of both integrators. With the input in units of the
0.9 V differential reference, the ones density of DOUT is (1 + vin/0.9)/2.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - pin
     - type
     - function
   * - VINP, VINN
     - analog in
     - differential input about VCM. Full scale is ±0.9 V differential (0 dBFS is a 0.9 V
       amplitude)
   * - VREFP, VREFN
     - analog in
     - DAC reference, 1.35 V and 0.45 V
   * - VCM
     - analog in
     - common mode of the input and the reference, 0.9 V
   * - CLK
     - digital in
     - modulator clock, 256 kHz, 50 % duty, 0 V to VDD. P1 (sampling) follows CLK high and
       P2 (integrating) CLK low
   * - PD
     - digital in
     - power-down, active high, taken on a rising edge of CLK. Low in normal operation
   * - TEST1, TEST0
     - digital in
     - test mode, see below. Both low in normal operation
   * - IBIAS
     - current in
     - bias current of 5 µA into the pin, returned to VSS through an NMOS diode. It may be
       turned off one CLK period after PD rises and must be back when PD falls
   * - DOUT
     - digital out
     - bitstream, 1 when the loop estimates a positive input. It changes while CLK is high
       and is sampled on CLK falling
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply, VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - temperature
     - -20
     - 27
     - 85
     - °C
   * - clock, CLK
     -
     - 256
     -
     - kHz
   * - reference, VREFP - VREFN, about VCM = 0.9 V
     -
     - 0.9
     -
     - V
   * - bias current into IBIAS
     -
     - 5
     -
     - µA
   * - differential input, VINP - VINN
     - -0.9
     -
     - 0.9
     - V

The clock, the reference and the bias current come from outside the block and are held
fixed against the supply. The characteristics below are simulated at three corners.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD
     - temperature
     - resistors and MIM
   * - tt_1v80_27
     - typical
     - 1.80 V
     - 27 °C
     - typical
   * - ss_1v62_m20
     - slow
     - 1.62 V
     - -20 °C
     - high
   * - ff_1v98_85
     - fast
     - 1.98 V
     - 85 °C
     - low

Rows marked "-20 to 85 °C" are run at -20, 27 and 85 °C at each corner. In every
testbench VINP and VINN are driven through 1 kΩ, VREFP, VREFN and VCM through 100 Ω, and
CLK has 2 ns edges.

Characteristics
---------------

The transistor figures come from one run of ``.ci/run`` on a clean clone of the commit
"OTA1 CMFB refresh capacitors 12 x 12 um, redrawn in int1; start-up and power-up benches
match clocks by their last four decisions". In that run int1 is drawn in Magic and
extracted with capacitance only, and every testbench that holds int1 simulates the
extracted netlist. The other blocks are schematics with estimated wire loads. The start-up
and power-up rows come instead from the clean-clone run that the README names, with every
block drawn and extracted and OTA1's CMFB sense capacitors at 14 × 14 µm, where the
start-up bench starts the integrator outputs at the rail that the cmfb nodes' start
implies. The model figures come from ``make window JOBS=3`` at the commit
"Merge branch 'wip-model'; window generator adds modes 00 and 11 as cases that must not
pass", which runs the model testbench at the three corners with the same circuit. Where a
figure is given as a range over the corners, the typical column is left empty.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 12 23

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - SNDR at -6 dBFS, 1 kHz band, tone on bin 67
     - 82.1
     - 82.8
     - 83.5
     - dB
     - ≥ 78
     - model with noise estimates, three corners (ff_1v98_85 lowest)
   * - SNDR at -6 dBFS without noise
     - 85.0
     - 85.3
     - 85.7
     - dB
     -
     - model, three corners
   * - ones density error at 0.25 V over 256 clocks, against 0.639
     - 0.27
     -
     - 0.34
     - %
     - ≤ 1.5
     - extracted int1, three corners and ss_1v62_m20 at 1.98 V (163 or 164 ones)
   * - transfer error at -0.6 V, 0 V and +0.6 V, 256 clocks
     - 0
     -
     - 0.52
     - % of span
     - ≤ 1
     - extracted int1, tt_1v80_27 (0.13, 0 and 0.52)
   * - model against transistors, density at 0.25 V over 256 clocks
     - 0
     - 0
     - 0.39
     - % of span
     - ≤ 1
     - model and extracted int1, three corners (ss_1v62_m20 highest)
   * - int1 input-referred offset, mean ± 3σ over 30 seeds
     - -4.14
     -
     - +4.27
     - mV
     - ±6
     - extracted int1, tt_1v80_27
   * - int1 input-referred offset, σ over 30 seeds
     -
     - 1.40
     -
     - mV
     -
     - extracted int1, tt_1v80_27
   * - int1 settling to 0.1 % after a 0.9 V step
     - 0.35
     -
     - 0.61
     - µs
     - ≤ 1.5
     - extracted int1, three corners, -20 to 85 °C
   * - OTA1 DC gain with CMFB, mid-scale, loaded by int1
     - 51.4
     -
     - 52.4
     - dB
     - ≥ 46
     - extracted int1, three corners, -20 to 85 °C
   * - OTA1 open-loop gain at ±0.62 V a side
     - 42.1
     -
     - 49.3
     - dB
     -
     - schematic OTA1 in the model testbench, three corners (ss_1v62_m20 lowest)
   * - OTA1 lowest phase margin
     - 64.4
     -
     -
     - °
     - ≥ 45
     - schematic, three corners, -20 to 85 °C
   * - OTA2 lowest phase margin
     - 65.8
     -
     -
     - °
     - ≥ 45
     - schematic, three corners, -20 to 85 °C
   * - OTA1 noise, 15.6 Hz to 1 kHz, input referred (estimate from ``.noise``)
     - 8.3
     -
     - 9.8
     - µV
     - ≤ 12
     - schematic, three corners
   * - int1 kT/C a sample, sampling phase (estimate from ``.noise``)
     - 68
     - 85
     - 101
     - µV
     -
     - model testbench, three corners
   * - int1 white noise in the band, kT/C and OTA1 (estimate)
     - 11.6
     - 14.2
     - 16.7
     - µV
     -
     - model testbench, three corners
   * - OTA1 flicker and thermal noise in the band (estimate)
     - 9.3
     - 10.0
     - 11.0
     - µV
     -
     - model testbench, three corners
   * - supply power, bench bias current counted
     -
     - 43.5
     -
     - µW
     - ≤ 150
     - extracted int1, tt_1v80_27
   * - TEST=10 density error against 5/8, 256 clocks
     - 0
     -
     - 0.63
     - %
     - ≤ 2
     - extracted int1, three corners (160 or 159 ones)
   * - TEST=01 density error against 1/2, -0.6 V on the pins, 256 clocks
     - 0
     - 0
     - 0
     - % of span
     - ≤ 1
     - extracted int1, three corners
   * - power-up from 0 V, clocks until the CMFB loops settle to 1 mV
     - 5
     -
     - 13
     - clocks
     - ≤ 32
     - drawn leaves, three corners (ss_1v62_m20 highest)
   * - CMFB start-up from either rail, clocks to 1 mV
     - 14
     -
     - 18
     - clocks
     - ≤ 32
     - drawn leaves, three corners (ff_1v98_85 from 0 V highest)

Errors are magnitudes. A density error in percent of span is 100·\|Δd\|, the span being
the 1.8 V differential input range. The offset misses the stretch target of ±3 mV at 3σ,
and the SNDR misses the stretch target of 84 dB. Every noise figure is an estimate,
because ngspice has no periodic noise analysis and its devices are silent in transient.
The model adds the noise terms to its loop as seeded sequences, so the SNDR with noise is
an estimate too. With the noise seed fixed, a single record moves the SNDR by about
±0.5 dB after small changes of the parameters.

The table above was measured with int1 alone drawn. Every block has been drawn since, each
signs off alone, and the whole modulator is drawn too; the README gives the figures of that
design, with the schematic figure beside the drawn one, and the areas below.

.. list-table::
   :header-rows: 1

   * - block
     - area
     - extracted wiring
   * - int1
     - 43,504 µm²
     - 2,449 fF
   * - int2
     - 20,551 µm²
     - 1,158 fF
   * - comp
     - 7,037 µm²
     - 462 fF
   * - clkgen
     - 4,948 µm²
     - 429 fF
   * - ctrl
     - 3,553 µm²
     - 316 fF
   * - bias
     - 1,068 µm²
     - 79 fF
   * - revsd, the whole
     - 176,187 µm²
     - 5,988 fF

Power-down
----------

PD stops the modulator without losing its state. clkgen samples PD in a flip-flop on the
rising edge of CLK, so a phase is never cut short. While the sampled PD is high, P1 and P1D
stay high and P2 and P2D low whatever CLK does: the sampling capacitors sit on the input and
VCM, and every integrating capacitor keeps its charge. The bias block pulls the gates of its
output mirrors to VSS from the sampled PD (clkgen's PDS), so both OTAs hold the integrators
until the phases stop and then draw no current. A PD pulse that no rising edge of CLK takes
changes nothing. The comparator draws no static current and ctrl is static CMOS.

The bias current into IBIAS may be turned off no earlier than one CLK period after PD rises,
and must be back when PD falls. If it is cut as PD rises, the OTAs lose their bias before
the phases stop, and int2's output moved by 228.7 mV across the power-down in a testbench
run at tt_1v80_27.

On release the integrators start from the state they held, and both CMFB loops settle
within a few clocks. The first 32 clocks after the CLK edge that takes PD's fall should be
discarded.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
   * - supply current in power-down, entered from operation, CLK running, IBIAS off
     - 0.028
     - 0.046
     - 1.90
     - µA
     - ≤ 0.1 at tt_1v80_27
   * - change of int1's differential output across 16 clocks of power-down, PD raised
       mid-P1 or mid-P2
     -
     - 0.057
     -
     - mV
     - ≤ 5 at tt_1v80_27
   * - the same for int2
     -
     - 2.89
     -
     - mV
     - ≤ 5 at tt_1v80_27
   * - phase edges or decisions moved by a 0.5 µs PD pulse between two rising CLK edges
     -
     - 0
     -
     -
     - 0 at tt_1v80_27
   * - clocks from the CLK edge that takes PD's fall (mid-P2) until both CMFB loops hold
       their working point
     - 7
     -
     - 8
     - clocks
     - ≤ 32
   * - the same, PD falling 0.5 µs before a rising CLK edge
     -
     - 8
     -
     - clocks
     - ≤ 32
   * - shortest P2D high time around entry into and exit from power-down
     - 1.915
     -
     -
     - µs
     - ≥ 1.90

The typical figures, the wake-up figures and the P2D time come from the clean-clone CI run
of the commit "make test in two lanes that start no more runs than there are cores" that
the README names, on the drawn leaves. The power-down figures are from the entry
testbench, which runs the loop at
0.25 V, raises PD mid-P1 or mid-P2, holds it for 16 clocks and compares each integrator's
output at the same phase with a twin modulator that does not power down. The minimum and
maximum current (ss_1v62_m20 and ff_1v98_85, the latter leakage at 85 °C) are from the
pdsplit testbench run by hand on the same tree. The wake-up figures are from the density
testbench, which starts in power-down for 8 clocks, releases PD mid-P2 and counts its 256
clocks from 32 clocks after the release. A loop counts as settled at the first clock that
starts 16 clocks inside the band that its common mode spans over the last 128 clocks,
widened by 1 mV. The P2D time is from clkgen's powerdown testbench on the extracted clkgen,
which takes PD in and out at three phases of CLK each.

Test mode
---------

The TEST pins replace the input with a known one, so that a tester can read the loop from
DOUT alone without an analog stimulus.

.. list-table::
   :header-rows: 1
   :widths: 14 50 16

   * - TEST1, TEST0
     - function
     - ideal density
   * - 00
     - normal operation
     - (1 + vin/0.9)/2
   * - 01
     - every Cs unit samples VCM, so the input is shorted
     - 1/2
   * - 10
     - as 01, but unit 4 of each side's Cs samples the reference, an input of a quarter of
       the reference
     - 5/8
   * - 11
     - as 01
     - 1/2

The pins of VINP and VINN are ignored in test mode. The TEST=01 and TEST=10 rows above are
read with -0.6 V left on them.

Self-test block
~~~~~~~~~~~~~~~

The self-test block counts the ones of DOUT over 1024 clocks and raises ``pass`` when the
count lies inside the window of the current mode.

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - port
     - dir
     - function
   * - clk
     - in
     - the modulator clock. DOUT is sampled on its falling edge
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a count of 1024 clocks
   * - test[1:0]
     - in
     - the mode, as TEST1 and TEST0
   * - dout
     - in
     - the bitstream
   * - busy
     - out
     - a count is running
   * - done
     - out
     - the count has finished
   * - pass
     - out
     - with done, the count lies inside the window of the mode
   * - count[10:0]
     - out
     - ones counted

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - value
     - source
   * - window of ``pass`` for TEST=01, counts of 1024
     - 505 to 519
     - model, three corners with 200 mismatch draws each and a guard band of 3 counts
   * - window of ``pass`` for TEST=10, counts of 1024
     - 633 to 646
     - model, as above
   * - self-checking testbench, failed checks
     - 0 of 28 cases
     - RTL in Icarus
   * - reset test, outputs unknown after reset
     - 0 in 12,106 checks
     - RTL in Icarus
   * - OpenROAD flow on sky130hd, routing, DRC and antenna violations
     - 0
     - routed self-test block
   * - worst slack at the slow corner (ss_100C_1v60), 5 % derate
     - 0.786 ns (hold), 1750.9 ns (setup)
     - routed self-test block
   * - worst slack at the fast corner (ff_n40C_1v95), 5 % derate
     - 0.231 ns (hold), 1752.3 ns (setup)
     - routed self-test block

The windows are generated by ``make window`` into ``rtl/selftest_window.svh``. In-specification
parts counted 508 to 516 in TEST=01 and 636 to 643 in TEST=10 over the draws. Parts with
20 mV of offset (523 and 501 ones), an open Cs unit (657 or 584 ones) and a stuck
bitstream fall outside. A count starts on a rising edge of ``start`` and takes the mode
at that edge, a ``start`` during a count is ignored, and modes 00 and 11 never raise
``pass``. The logic and flow figures come from ``signoff sim signoff/revsd.toml logic``
and ``signoff sim signoff/revsd.toml flow`` at the commit "Model spectrum at the worst
corner, SNDR against level and the model's DC transfer in the plot script". Every
register is clocked on the falling edge of ``clk``, where DOUT has been valid for 1.85 µs,
so the timing holds at the product clock with a large margin.

On transistors at tt_1v80_27 with int1 extracted, ``make selftest`` ran the block in
ngspice through d_cosim and Icarus for 1024 clocks in each mode. It counted 640 ones in
TEST=10 and 512 in TEST=01 and raised ``pass`` in both, and each count equalled the ones
of DOUT sampled from the trace. The run was made at the commit "Window tests hold modes
00 and 11 to no pass".

Reading offset and gain
~~~~~~~~~~~~~~~~~~~~~~~

The ones density is (1 + u)/2, with u the input in units of the 0.9 V reference. A count
N01 over 1024 clocks in TEST=01 therefore gives the input-referred offset

    Vos = 0.9 V × (2·N01/1024 - 1) = (N01 - 512) × 1.758 mV

as a differential voltage at the input. A count above 512 means that the loop sees a
positive input.

In TEST=10 the reference unit adds u = 1/4 to the same offset, so a count N10 is ideally
640. The path gain, the charge of one Cs unit from the reference against the full DAC
charge, relative to its design value, is

    G = (N10 - N01) / 128

which removes the offset when both counts are taken on the same part. G is 1 for a
perfect part, and a missing Cs unit or a ratio error in the capacitor array moves it. The
self-test block judges each count alone against its own window, so its TEST=10 window
covers the offset too.

One count is 1.758 mV of differential input for the offset and 1/128 of the path gain.
Because the count is taken over a finite number of clocks, it also holds the change of
int1's output over the count. From the loop's state equation x1' = x1 + 0.5·(u - v), a
count over N clocks is exactly

    N·(1 + u)/2 - Δx1

with Δx1 the change of int1's differential output between the first and the last clock,
in units of 0.9 V. The error of a count is thus at most int1's peak-to-peak swing in those
units. With the input shorted and no offset, the ideal loop idles between -0.45 V and
+0.45 V with a period of four clocks, so the count is exactly 512. A small offset
lengthens the idle pattern and widens the swing, and the count then moves by one or two
counts with the clock at which it starts. A tester that needs a finer offset than a few millivolts must count longer or
average counts started at different clocks. The modulator's noise does not limit the
reading, because the OTA1 noise estimate above is below a hundredth of a count.

The count must start after the loop has settled from power-up or from a change of mode.
The power-up figures above show the CMFB loops settled within 13 clocks from a dead
supply.

Curves
------

The PNG files are made by ``doc/plots.py`` (matplotlib) from the run folders that
``signoff`` leaves under ``build/signoff/`` and from the model's parameter files. Each file
names the command that drew it in a PNG comment. The script needs the project root on the
Python path (``PYTHONPATH=.``).

Output spectrum
~~~~~~~~~~~~~~~

.. image:: spectrum.png

The model at ff_1v98_85, the corner with the lowest SNDR, with a -6 dBFS tone on bin 67
(261.7 Hz), 65,536 samples and a four-term Blackman-Harris window. The noise terms are the
estimates of the table above. The second-order shaping rises at 40 dB a decade above the
band. The parameters come from the ``make window`` run named above::

    PYTHONPATH=. python3 doc/plots.py spectrum build/signoff/revsd.sim.model/spec/model/ff_1v98_85/parameters.json doc/spectrum.png

SNDR against input level
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: sndr_level.png

The model at the three corners, from -90 to 0 dBFS in 6 dB steps, on the same record. A
second-order single-bit loop overloads near full scale, and at 0 dBFS the SNDR falls to
about 50 dB::

    PYTHONPATH=. python3 doc/plots.py level doc/sndr_level.png build/signoff/revsd.sim.model/spec/model/{tt_1v80_27,ss_1v62_m20,ff_1v98_85}/parameters.json

int1 settling
~~~~~~~~~~~~~

.. image:: int1_settle.png

int1 extracted, in its place in the modulator with int2 and the comparator as its load, at
ss_1v62_m20 and -20, 27 and 85 °C. The step of 0.9 V differential starts at the measured
P2D edge, and the DAC charge kicks the output to about -0.8 V before the OTA answers. The
lower plot shows the error against the value at the end of the 5 µs P2, in percent of the
step, with the ±0.1 % band. The runs read 0.61, 0.55 and 0.50 µs at -20, 27 and 85 °C,
with the circuit of the commit with the 12 × 12 µm CMFB refresh capacitors::

    signoff sim signoff/int1.toml settle --corner ss_1v62_m20 -j 1
    PYTHONPATH=. python3 doc/plots.py settle build/signoff/int1.sim.settle doc/int1_settle.png

DC transfer
~~~~~~~~~~~

.. image:: transfer.png

Ones density over 256 clocks against DC input on transistors with int1 extracted, at
tt_1v80_27, at the points that the transfer and density testbenches measure (-0.6, 0,
+0.25 and +0.6 V), with the ideal line (1 + vin/0.9)/2 and the model at tt_1v80_27 over
4096 clocks from a zero start. The lower plot shows the error in percent of span against
the ±1 % row. The transistor points come from the ``build/signoff/revsd`` folder of the
CI run named above, and the plot checks each density against the error in
``spec/values.csv`` of that run::

    PYTHONPATH=. python3 doc/plots.py transfer build/signoff/revsd doc/transfer.png --model build/signoff/revsd.sim.model/spec/model/tt_1v80_27/parameters.json

That run counts 43, 128, 163 and 212 ones. The errors of 0.22 and 0.52 % of span at +0.25
and +0.6 V are the quantization of a 256-clock count, which the model over 4096 clocks
averages away.

Layout
~~~~~~

.. image:: int1_layout.png

int1 as drawn, metals and MIM only. The picture is made by ``layout/plot.py`` from
``build/layout/int1.gds``.
