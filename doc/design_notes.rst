Design notes
============

Failures met while building revsd, each with its cause and the fix that was made.

Circuits
--------

Comparator decided against its input
   In the first whole-modulator runs x1 walked out to ±1.47 V differential with the
   input shorted, where the loop should idle between -0.45 and +0.45 V. The StrongARM
   latch flipped late in P1 with 0.2 to 0.45 V at its input, so DOUT and the DAC
   disagreed for that clock. The comparator alone behind a resistive source decided
   correctly. About 100 fF of MIM load on each latch node and a tail device of W/L
   0.5/1 made the shorted-input run follow the ideal idle pattern, but the CI run still
   counted 160 ones at ss_1v62_m20 and 1.98 V, 2.2 % low. A rerun of that deck showed
   DOUT low at the falling clock edge and the latch set 16 ns later, as P1 fell.

   The cause was the reset edge. The tail and the four reset devices shared P1, so
   while P1 fell the reset pulled the latch nodes up with the tail still conducting,
   and int2's P1 switches kicked the comparator inputs at the same moment. The
   comparator re-evaluated on the kicked inputs and set the SR latch. The tail now
   turns on only after the reset has let go and turns off about 1 ns before the reset
   engages, through a local delayed copy of the clock. Over 256 clocks at tt_1v80_27,
   ss_1v62_m20, ff_1v98_85 and ss_1v62_m20 at 1.98 V, every DOUT sample now equals the
   DAC step that int1 took, and each run counts 162 or 163 ones.

Clock phase delays twice the design value
   The first clock generator used slow inverters of L = 8 µm and gave 20 ns from P1 to
   P1D and 28 ns of non-overlap at typical. L = 4 µm gives 9.3 ns and 14.4 ns, inside the
   design ranges, with P2D high for 1.93 µs.

CMFB start-up read as unsettled
   With the wrong comparator decisions above, the output common mode moved by several
   mV with the large differential swing, and the start-up bench counted 40 clocks from
   the low rail. With the comparator fixed it counts 15 clocks from the low rail and 12
   from the high rail at typical.

OTA2 input common mode at the top of the supply
   int2's inputs settle at 1.8 V - VDD/2, 0.81 V at 1.98 V. At ss_1v62_m20 and 1.98 V
   the stab2 bench, with its virtual grounds held there, shows a loop gain of 50 dB and
   a lowest margin of 62°, and the whole-modulator run shows OTA2's tail node at 0.19 V
   and its inputs at 0.811 V. The density miss first seen in that case came from the
   comparator's reset edge above, not from OTA2's headroom.

OTA1 settling depended on the CMFB start state
   The settle bench starts the CMFB node at 0.65 V and runs one P1 before the step. With
   the sense capacitors small next to the sink gates, a start error Δ at the CMFB node
   moves the output common mode by (1 + C_gate/2C_sense)·Δ. With 8/16 sinks at 2 µA the
   working point was 0.742 V at ss_1v62_m20, the outputs sat 0.2 to 0.3 V high at -20 °C
   and the step took 2.49 µs. The sinks are now 18/7 at 3 µA, which puts the working
   point at 0.57 to 0.66 V, and the sense capacitors were made 9 × 9 µm (now 14 × 14 µm,
   see "int1's common mode held near the top rail at slow devices and low MIM").

Mirror pole set the offset floor of OTA1
   At a fixed current density the mirrors' share of the input-referred offset and
   flicker falls only as their pole moves toward the P1 crossover. Mirrors of 12/2.4 at
   2 µA gave σ = 1.22 mV by Pelgrom and a lowest margin of 60.3°. A larger input pair
   lowers the feedback factor and the P1 crossover, so 15/2 mirrors at 3 µA keep 64.5°.

Power-up judged on a rippling working point
   With the resized OTA1 and the drawn int1, int1's output common mode moves by about
   7 mV peak to peak with the idle pattern, whose period was 6 clocks at tt_1v80_27. The
   power-up bench, which judged four-phase means, counted 36 clocks on a loop that had
   settled. It now judges 12-clock means, which span whole idle periods of 2, 3, 4 and 6 clocks,
   and prints the ripple apart (25 clocks at tt_1v80_27).

CMFB start-up from the VDD rail after the OTA1 resize
   With the resized OTA1 and int1 extracted, the start-up bench counted 62 to 63 clocks
   in CI at every corner, and 61 clocks at tt_1v80_27 from the cmfb nodes at VDD once it
   judged 12-clock means. The 18/7 sinks put about 2 pF of gate on the CMFB node against
   refresh capacitors of 5 × 5 µm, which left a slow tail of 0.86 mV over the last 24
   clocks. The refresh capacitors are now 12 × 12 µm, and int1's output common mode
   reaches its idle ripple within about 6 clocks from either rail.

   With the faster loop the 12-clock means still read 64 clocks, never settled, at
   ss_1v62_m20 from 0 V and at ff_1v98_85 from both rails. The common mode follows the
   idle pattern by up to 13 mV from clock to clock, and the pattern mixes periods of 8
   and 10 clocks at ff_1v98_85 and repeats only every 22 clocks at tt_1v80_27. The means
   over 12 clocks therefore wandered by 0.7 to 1.2 mV with the mix of periods they held,
   on a loop that had settled. The start-up and power-up benches now compare each clock
   with the clocks of a reference span at the end of the run (32 clocks for start-up, 24
   for power-up) that follow the same last four comparator decisions, and a clock
   counts as settled when one of them lies within 1 mV on both loops. The first half of
   the span is held to its second half in the same way for drift, and a clock with no
   such partner counted as unsettled (see "Start-up bench started from a state that a
   cmfb node at the rail does not give" for how it is judged now). With both changes, ``signoff sim
   signoff/revsd.toml startup`` reads 13 to 16 clocks and the power-up bench 7 to 8
   clocks at the three corners (int1 extracted).

int1's common mode held near the top rail at slow devices and low MIM
   At ss devices, 1.62 V and -20 °C with the MIM and resistors low, the start-up bench
   from the cmfb nodes at 0 V, with the integrator outputs at the top rail where such a
   cmfb node drives them, read 64 clocks, never settled, and int1's common mode stayed
   at 1.34 to 1.59 V (schematic, the crossings configuration). A run from the operating
   point with the cmfb nodes held at 0 V shows the state: at the end of each P2 OTA1's
   output common mode was 1.34 to 1.43 V with cmfb at 0.63 V, 25 mV under its working
   point; in P1 the refresh capacitors pulled the outputs down, the integrating
   capacitors took OTA1's inputs down to 0.3 V with them, the tail starved, and cmfb
   followed the outputs to 0.49 V. Against about 2 pF of sink gate, the 9 × 9 µm sense
   capacitors passed 0.20 of the next P2's rise onto cmfb, so the outputs reached the
   rail before cmfb reached its working point, and the integrating capacitors kept the
   charge that brought the state back. The sense capacitors are now 14 × 14 µm and pass
   0.37 of a step; in the same run P2 ends at 1.33 V and lower from the third clock
   on, and the start-up bench reads 16 and 18 clocks from the two rails at that
   crossing. 12 × 12 µm also brought the case to 15 clocks on the drawn leaves, at the
   default tolerance; 14 × 14 is the largest that fits the row of CMFB capacitors
   without moving it, and was kept for margin. On the drawn whole at the same corner,
   two starts read 64 clocks with 9 × 9 µm (the cmfb nodes held at 0 V with TEST=00, and
   an operating point with no initial condition and TEST=01); with 14 × 14 µm these two
   and the cmfb nodes at 0 V with TEST=01 and -0.6 V on the pins are within 50 mV of
   VDD/2 by clock 10 and within 1 mV after 16 clocks. The 30-seed offset on the drawn
   leaves then read σ 1.16 mV against 1.02 mV (3σ about the mean -3.32 to +3.66 mV
   against -2.97 to +3.15 mV, the offset stretch row). The redrawn int1's extracted
   netlist lists 77 of its 197 devices in another order, so the same seeds give its
   devices other mismatch. On the schematics, whose order the change keeps, the 30 seeds
   read mean -0.248 mV and σ 1.196 mV with either size of sense capacitor, and 3σ bounds
   within 1 µV of each other (``signoff sim signoff/revsd.toml offset --schematic``).

Benches
-------

Start-up bench started from a state that a cmfb node at the rail does not give
   The start-up bench set the cmfb nodes at a rail but kept the whole-modulator start
   state, the integrator outputs at VDD/2 and OTA1's inputs at VCM, so it read 18 clocks
   at ss devices with the MIM low where the loop stuck (above). It now starts the outputs
   at the other rail, where a cmfb node at this rail drives them, at zero differential
   and with the OTA inputs at their working points; the other whole-modulator decks take
   their start state from ``benches/start.inc``. From that start ff_1v98_85 read 64
   clocks on a loop that had settled: at the default reltol of 1e-3 the settled common
   modes stepped by 1 to 2.5 mV on single clocks, as much as the band. The bench runs at
   reltol 1e-4, where the same run drifts 47 µV and reads 18 clocks, for 2.6 times the
   Newton iterations; 3e-4 drifted 187 and 285 µV from the two rails. With the drawn int1
   of this tree, 1e-4 and 1e-5 both read 18 clocks from 0 V at ff_1v98_85, with the end
   offsets of the common modes 7 µV apart, and 1e-5 took 1.7 times the iterations of
   1e-4. One run at ss_1v62_m20 from VDD then read 33 clocks, because clock 31 followed
   the run's only three ones in a row, a history that never recurs in the reference span.
   Such a clock has no working point to be judged against: as the drift check already
   does inside the span, it is left out when the clock before it lies within 1 mV, since
   the loops' error falls from clock to clock, and it counts as unsettled otherwise. The
   bench prints how many clocks it left out (``unjudged``).

Transient run twice
   A deck with ``.meas`` cards and a ``.control`` block that calls ``run`` made
   ``ngspice -b`` repeat the whole transient after the control block, doubling the CPU
   time of every modulator run. Every measurement now sits in the ``.control`` block and
   the decks carry no ``.meas`` cards.

Measures on expressions failed
   ``meas ... find par('...')`` creates internal nodes that a restrictive ``save`` drops,
   so the measure failed. The difference is now formed with ``let`` and measured as a
   vector.

Offset read at the wrong point of the idle pattern
   With the bench clock starting low, the first integrating phase was absorbed by the
   operating point, so the 32nd counted phase was really the 31st and x1 sat at 0.45 V
   differential instead of near zero. The bench clock now starts high, so the first phase
   samples and every integrating phase moves charge.

Integrators started with the outputs at the rail
   The settle and gain benches set the integrator outputs and virtual grounds with
   ``.ic`` but left the CMFB control node at zero. Both OTAs' output sinks were off, the
   outputs ran to VDD and the floating virtual grounds followed them to 1.67 V, so the
   settle bench saw a step of 0.15 V that never settled. Every bench that starts from
   ``.ic`` now also starts each CMFB node near its working point (0.65 V, the OTA's own
   sink bias at typical).

CPU time of the whole modulator
   ngspice reports only wall time, which counts waiting for a shared core. The density
   bench now reads the user and system time of its own ngspice process from ``/proc``
   through ``python3 -m revsd.measure cpu``. A run also used two threads until every
   deck set ``num_threads=1``.

Phase margin read a turn too high
   At ss_1v62_m20 and 1.98 V the stab2 bench printed a common-mode margin of 442°,
   because ``cph`` unwraps the phase from its first point at 1 kHz, which lay a turn
   away. The benches now bring the phase at crossover into (-360°, 0°] before taking
   the margin, which reads 62° there.

Start-up bench could not fail on a stuck loop
   The start-up bench counted the clocks until each output common mode stayed within
   1 mV of its own last value. A CMFB loop stuck at a rail also stays still, so it would
   have read as settled at once. The bench now also prints each common mode's offset
   from VDD/2 at the end, and a loop that ends more than 50 mV away counts as never
   settled (64 clocks). At tt_1v80_27 the offsets are 5 mV for int1 and 8 mV for int2.

Settling step taken after the DAC kick
   With the phases from clkgen and ctrl, the DAC charge reaches int1's outputs through
   Cs and Cint within about 1 ns of the P2D edge, before the OTA answers. x1 read
   -0.40 V at the measured P2D crossing, the step came out as 1.29 V and the 0.1 % band
   widened by 44 %. The step is now taken from the value held at CLK falling, and the
   window still starts at P2D.

Gain bench cost
   clkgen, ctrl and comp at reltol 1e-6 take about 2,280 accepted points a clock, and
   a 31-clock run took 11.2 CPU-minutes at tt_1v80_27. The bench now starts at +0.62 V
   a side from ``.ic`` with 3 warm-up clocks, 24 clocks in all and 8.0 CPU-minutes,
   with the same A0 (52.789 dB at 27 °C on the first-cut OTA1).

Runs cut short
   Each bench with measures in a loop was run once, outside CI, from a scratch copy
   with its stop time halved (``build/cut/cut.toml``, tt_1v80_27). The start-up bench
   ended at 125.977 µs, printed 64 missing measures and 64 clocks, and sign-off named
   the measure that found nothing. The gain bench printed 24 missing measures and
   ``a0_db = 0``. The power-up bench printed 40 missing measures and 40 clocks. A
   power-up run stopped 2 ns short, so that every measure still found its point, fired
   only the end-time check and printed 40 clocks, a miss of its row. These runs used
   the first-cut OTA1 and the power-up deck before its 12-clock means. The sentinel and
   end-time code is unchanged since.

ngspice measures do not run on noise
   ``meas`` refuses a ``.noise`` result, so the noise bench reads the densities at sweep
   points that fall on the decades and fails if a point is missing. The integral is
   read from named plots, because the default plot held the 1 Hz to 100 kHz integral
   and printed 36.5 µV where the band held 16.0 µV.

ngspice vector(n) holds 0 to n-1
   A sentinel built as ``vector(3) - 1`` would have let a missing density pass. The
   noise bench builds zeros as ``0*vector(n)``.

Wake-up after power-down read on the decision history
   The density deck first judged the two CMFB loops after PD with the start-up benches'
   method, which compares each clock with clocks of the last 24 that follow the same four
   decisions. With 0.25 V at the input the decisions do not fix the loop's state, the
   halves of the reference span disagreed by 2.2 mV at tt_1v80_27, and every corner read
   as never settled. Longer histories and nearest states in x1 and x2 did no better. The
   common modes at the end of P2 ripple by up to 10 mV with the state, at the end of P1 by
   up to 2.4 mV. The deck now samples at the end of P1, takes the working point and the
   band of the last 128 clocks, and counts the clocks until both loops start a run of 16
   clocks within 1 mV of that band. A rare long run of one decision later moves int2's
   common mode by up to 6 mV for a few clocks, which is why a run is asked for rather than
   every later clock. In a scratch run (int1 extracted, the other blocks schematics) this
   read 6, 9 and 9 clocks at tt_1v80_27, ss_1v62_m20 and ff_1v98_85.

Power-up bench too short for its row, and its pattern broke at the slow corner
   The power-up bench ran 40 clocks and took its reference from the last 24, so it could
   report at most 16 clocks against a row of 32. With the drawn blocks at ss_1v62_m20 the
   idle pattern of period four breaks about every 26 clocks, clocks with the same last four
   decisions then lay 2.4 mV apart, and the run read as never settled although both loops
   had settled in 7 clocks. The bench now runs 96 clocks and judges the loops, like the
   density deck, against the band of the last 48 clocks (``benches/cmband.inc``). It reads
   7 or 8 clocks at the three corners, with the halves of the band within 0.45 mV.

Offset deck's cost at the tight tolerance
   At reltol 1e-4 and vntol 1e-9 the 32-clock offset deck accepts about 38,000 time points,
   1,200 a clock against 125 in the density run, and took 117 to 200 CPU-seconds a seed.
   Two cheaper forms were tried on seeds 1 and 2 at tt_1v80_27 against the whole deck at
   reltol 1e-6 (-0.39894 and -1.72954 mV). trtol raised to 70 read 0.0400 and -1.0252 mV, off
   by 0.44 and 0.70 mV, and was dropped. Switching to the tight tolerance for the last two
   clocks with ``stop`` and ``resume`` failed to converge after the stop. The deck keeps
   reltol 1e-4 on the whole run, which read -0.39847 and -1.73050 mV.

Power-down cut the OTA bias before the phases stopped
   bias took the raw PD pin while clkgen waited for the next rising CLK edge, so a PD
   rising mid-P1 left both OTAs unbiased for the rest of P1 and a whole P2. bias now takes
   clkgen's synchronised PDS. The entry bench (``benches/pdentry.sp``) raises PD mid-P1
   and mid-P2 of a running loop at tt_1v80_27 beside a twin that runs on, and int1 and
   int2 moved 0.057 and 2.89 mV across 16 held clocks in the clean-clone CI run of the
   commit "make test in two lanes that start no more runs than there are cores". The
   bench bias current must stay on until clkgen has taken PD: cut at PD's rise in a hand run, int2 moved 228.7 mV and int1
   1.39 mV, so the decks keep it on for one clock after PD rises.

Power-down current by block
   ``benches/pdsplit.toml`` (by hand) powers every block from its own supply and enters
   power-down from operation. The current after 16 held clocks, in nA:

   .. list-table::
      :header-rows: 1

      * - corner
        - total
        - ctrl
        - clkgen
        - int1
        - comp
        - int2
        - bias
      * - ff_1v98_85
        - 1,897
        - 605
        - 566
        - 339
        - 196
        - 191
        - 0
      * - tt_1v80_27
        - 41.5
        - 3.0
        - 21.9
        - 13.3
        - 1.3
        - 2.1
        - 0
      * - ss_1v62_m20
        - 27.9
        - 0.04
        - 16.9
        - 10.1
        - 0.04
        - 0.8
        - 0

Wake-up counted across a race
   The density deck released PD on a rising CLK edge, so the edge that took the release
   was decided by the solver. PD now falls mid-P2, a quarter clock before the edge.

Block rows on estimated loads
   The block benches carried top-level loads estimated before the top was drawn. They now
   include ``benches/loads.inc``, written by ``make loads`` from the extraction of the
   drawn top less each block's own, with the next stage's own wiring and its gates (from
   ``benches/gates.toml``, by hand). Every block row still holds. With the first top's
   load (162 fF on Q) the comparator decided in 44.3 ns at ss_1v62_m20; with the compact
   top's it decides in 43.4 ns, and int2 settles in 1.09 µs (``signoff run`` of comp and
   int2 on this tree).

CPU of a CI run
   The clean-clone run before this work used 244.6 CPU-minutes. The levers were measured
   one bench at one corner on this machine, which other runs shared, so CPU-seconds are
   paired within a table.

   Offset deck, three seeds at tt_1v80_27 (``signoff sim --samples 3``), against reltol
   1e-5 (-0.360366, 2.25126 and 0.616514 mV, 36,900 accepted points a seed):

   .. list-table::
      :header-rows: 1

      * - options
        - largest error
        - accepted points
        - CPU-s
      * - reltol 1e-4, vntol 1e-9 (before)
        - 1.1 µV
        - 17,300
        - 159 to 194
      * - the same with KLU (kept)
        - 1.1 µV
        - 17,300
        - 114 to 158
      * - node 0 at VCM, reltol 1e-4, KLU
        - 0.6 µV
        - 17,800
        - 131 to 134
      * - reltol 1e-3, chgtol 1e-16, KLU
        - 17 µV
        - 11,000 to 12,300
        - 94 to 110
      * - node 0 at VCM, reltol 1e-3, chgtol 1e-16, KLU
        - 24 µV
        - 11,000 to 12,300
        - 66 to 79
      * - node 0 at VCM, reltol 3e-4, chgtol 1e-16, KLU
        - 0.2 µV
        - 32,600 to 33,000
        - 164 to 169

   Only KLU at reltol 1e-4 both agrees within 5 µV and costs less. The density deck with
   KLU gave the same 163 ones, wake-up and power at tt_1v80_27 in 282 CPU-s against 364
   with the default solver, run side by side. The gain bench at reltol 1e-5 with KLU reads
   52.187, 52.028 and 51.692 dB at tt_1v80_27 and -20, 27 and 85 °C, as at 1e-6, in 9,388
   points and 42 CPU-s against 17,947 and 100. int2's settling with KLU read the same
   1.074, 1.062 and 1.087 µs at ss_1v62_m20. abstol 1e-10 in the density deck left the
   ones, wake-up and power the same at the three corners but saved no Newton iterations
   over 296 clocks, so it was not kept. The start-up deck at a 200 ns largest step in
   place of 20 ns read the cmfb loops 3 mV off and never settled at ss_1v62_m20 and at
   ff_1v98_85 from rail 0, so it keeps 20 ns. The model fault now aims at
   model_vs_transistors at typical alone, where it reads 14.8 % against 1 %.


   Where the CPU of a CI run goes. The clean-clone run of the commit "Project rows ordered
   longest run first" (378.5 CPU-minutes) printed each long deck's own CPU (``cpu_s``):
   the 30 offset seeds 7,890 CPU-s (263 to 326 a seed), the drawn top's three runs 2,274, density's five 2,203,
   transfer's three 1,234, testmode's three 1,193, shorted's three 1,100 and the entry
   bench's two 389, together 271 CPU-minutes. The rest (the model bench at three corners
   and its fault, gain, settle, start-up, swing, power-up, the block benches, the flow,
   DRC, LVS and extraction) print no CPU, and took about 107 CPU-minutes by difference.
   The counts set the floor: 18 whole-modulator runs of 256 clocks (density, transfer,
   testmode, shorted, and the model bench at three corners and under its fault; the
   density and model runs counted 212,000 to 250,000 Newton iterations), the top's three
   flat runs (240,000 to 261,000 iterations), the entry bench's two runs of two modulators
   and the 30 offset seeds (about 17,100 accepted points each). In the two-lane run below
   these came to about 168 CPU-minutes
   before any other bench, so 160 CPU-minutes cannot be met with every row, corner, seed
   and fault that stands. It stays on the pending list.

   Shared cores cost CPU. The 6-clock offset deck (18,004 iterations) took 29.8 CPU-s
   alone, and 31.3 to 47.9 CPU-s in four runs of the same counts beside other runs on
   7 of the 8 cores; an offset seed took 193 to 209 CPU-s with eight seeds on the 8 cores,
   and 263 to 326 in CI, where the configurations started 23 runs at once. ``make test``
   now runs revsd with all cores but two and the other configurations one after another
   on those two. The clean-clone run of
   the commit "make test in two lanes that start no more runs than there are cores" then
   took 215.3 CPU-minutes and 38 min 46 s, against 378.5 and 55 min 44 s. Its long decks
   printed 148 CPU-minutes (offset seeds 3,742 CPU-s, about 125 a seed beside the other
   decks; density 1,506;
   top 876; testmode 868; shorted 862; transfer 712; entry bench 332), and the model
   bench's three runs and its fault's took 1,206 s of wall time between them (261 to 395
   s each), one core each. The side lane ended after 14 minutes, so 2 cores stood idle
   for the last 25, and the model fault ran alone for the last 6.7.

   Offset deck options, seeds 1 to 3 at tt_1v80_27, against reltol 1e-5 (-0.0484687,
   1.02703 and -0.525016 mV, 36,600 to 36,900 accepted points), each run with the
   ``.spiceinit`` that sign-off writes:

   .. list-table::
      :header-rows: 1

      * - options
        - largest error
        - accepted points
      * - reltol 1e-4, vntol 1e-9, KLU (kept)
        - 0.65 µV
        - 17,065 to 17,155
      * - the same with trtol 30 (seeds 1 and 2)
        - 141 µV
        - 7,662 to 7,712
      * - default tolerance for 30 clocks, then reltol 1e-4, vntol 1e-9
        - 5.4 µV
        - 5,070 to 5,110
      * - the same, switched after 28 clocks
        - 4.8 µV
        - 5,866 to 5,914
      * - reltol 3e-4, vntol 1e-9 for 30 clocks, then reltol 1e-4
        - 3.6 µV
        - 9,885 to 10,280

   The tolerance is switched in ``.control`` (``stop when``, ``option``, ``resume``). A
   looser start leaves int1's output 1.2 to 1.9 mV off at the 32nd clock, against 0.03 to
   0.06 mV at reltol 1e-4 throughout, and that error reaches the OTA1 input through A0;
   no tail at reltol 1e-4 brings it back. The start at reltol 3e-4 agreed within 3.6 µV
   and the switch after 28 clocks within 4.8 µV on these three seeds, five to seven times
   the error of reltol 1e-4 throughout, and no more than three seeds were tried. Either
   would save about 25 to 40 of the 62 CPU-minutes of the seeds (two-lane run below),
   which leaves CI over 160 CPU-minutes, so the deck stays at reltol 1e-4 throughout, as
   R20 set it. On 6 clocks of seed 1 at reltol 1e-4, itl4 at 5, 30 and 100 left the
   counts unchanged (18,004 iterations, 1,218 rejected points), ``method=gear`` took
   22,622 iterations, and xmu 0.3 took 18,545.

   Where the points go. On those 6 clocks, 2,506 of the 2,695 points after the first
   clock (93 %) fall in the 195 ns after a CLK edge, where the phases change (P2 falls
   22 ns after CLK rises, P2D 32 ns, P1 rises 49 ns, P1D 59 ns). With clkgen replaced by ideal phase sources of 1 ns edges, the same
   6 clocks took 29 % fewer iterations at reltol 1e-4 but 31 % more at the default
   tolerance, so a clkgen redrawn for CPU would help the offset deck and not the long
   runs. At the default tolerance, chgtol 1e-13 saved 18 % of the iterations but moved
   the OTA1 input from -1.20 to 2.21 mV, chgtol 1e-12 turned a decision over, and a 1 µs
   largest step saved nothing; none is kept.


Model and logic
---------------

Model noise decks read the OTA1 noise low at ff_1v98_85
   The model bench's ``.noise`` decks held each virtual ground through 1 TΩ. At 85 °C the
   junction leakage pulled it to 0.26 V at ff_1v98_85, where OTA1 left its working point
   and its integrating-phase estimate read 41 µV a sample. The virtual grounds are now held
   through 1 GΩ, and the estimate reads 143 µV a sample there.

OTA slips left the SNDR row met at one corner
   A mis-sized OTA1 mirror diode (W = 1.5 µm) lowered the model's SNDR to 76.2 dB at
   tt_1v80_27 but left 83.0 dB at ff_1v98_85, and stopped the model bench on its DC sweep
   check at ss_1v62_m20. A planted fault must fail its row at every corner, so the model
   fault is a decode slip in ctrl that the model against transistors row catches. The DC
   sweep check now keeps a short swing and the model clips at its ends.

Unknown outputs read from every check in Icarus
   In Icarus 13, ``$isunknown`` flagged the self-test outputs as unknown in every check
   while they printed as known values. The reset test reduces the outputs with an XOR and
   compares the result with ``1'bx`` (``===``) instead.

Layout
------

via4 on the MIM contact
   Magic refuses via4 over the contact of capm, so each top plate reaches its metal5
   track through a metal4 stub in the gap above the unit, with a row pitch of 14.5 µm.

via2 under capm
   Rule capm.8 forbids via2 under the plate, so a bottom-plate track under a column
   takes a metal3 tab into the gap below the unit.

Gate pads under the metal1 area rule
   The generator's bottom gate pads broke met1.6, so each one gets extra metal1.

Tcl names shadowed Magic's own
   Procedures named ``switch`` and ``join`` replaced the Tcl built-ins and broke
   Magic's code. They were renamed.

bsn shorted to vgn
   After the switch drops moved to the cell ends, one landed on an OTA spine, and a
   KLayout connectivity check found the short. The spines now start right of the switch
   row and keep 1.3 µm clear of the output via stacks, which had also shorted OUTP to
   the supplies.

Finger width moved the simulation
   The device models bin on the width of a finger. With the first-cut OTA1, a W/L 8/8
   tail drawn as two fingers of 4 settled in 1.60 µs at ss_1v62_m20 and 85 °C against
   1.31 µs for the schematic. Every finger is now drawn at the schematic's W/nf.

Clock generator rails slowed the phases
   clkgen was first drawn with ``row``, where every net's rail runs to the row's end.
   Magic extracted 657 fF of wiring, 25 to 40 fF on each inner node of the delay chains,
   and the non-overlap grew from 13.3 ns on the schematic to 22.0 ns at tt_1v80_27. P2D
   stayed high for 1.900 µs at ss_1v62_m20, on the 1.90 µs limit, and the supply current
   at typical rose from 0.61 to 1.13 µA. ``tightrow`` in ``layout/lib.tcl`` ends a rail
   that stays in its row at its last tap, lets rails that do not overlap share a track,
   and the devices are placed in signal order. The wiring fell to 429 fF, the non-overlap
   to 14.6 ns and the current to 0.77 µA at typical, and P2D stays high for at least
   1.924 µs.

   ``tightrow`` has since gone (R41): letting rails share a track is a track assignment,
   and the scripts now name every track. ``row`` keeps only the short rails: a net that
   the script names ``inner`` has rails over its own taps and is joined right after its
   last device. clkgen is three bands of two rows, the east row of each mirrored, about one
   spine column, 6,755 µm² against 4,948 µm² packed. With every rail to the row's end it
   extracted 519 fF and its shortest P1 pulse was 1.902 µs at ss_1v62_m20; with the inner
   rails short it extracts 445 fF, the shortest P1 and P2D pulses are 1.913 and 1.915 µs,
   the non-overlap 13.7 to 19.1 ns and the current 0.77 µA at typical and 1.98 µA at
   ff_1v98_85, as before. ctrl, four rows of at most two gates under one spine column,
   extracts 248 fF against 316 fF packed.

Magic exits 0 after a script error
   The Makefile deletes the GDS before the script runs and fails unless it comes back.

int2's switch drops on the plate via stacks
   In the first int2 layout LVS found bsp joined to vgn. The drops from the bottom-plate
   switch row rise on metal4 through the buses, and one passed the metal4 pad of the via
   stack where a lower Cint unit's metal5 track lands. The lower units' tracks now run
   1.5 µm east of the unit centre, which keeps every stack at least 1.15 µm clear of the
   drops.

int2's outputs and virtual grounds coupled through their buses
   The first extraction gave 22.9 fF from OUTP to OUTN and 15.0 fF from vgp to vgn, most of
   it between buses 0.5 µm apart. int2 settled in 0.85 µs at tt_1v80_27 and 1.03 µs at
   ss_1v62_m20, against 0.61 and 0.75 µs on the schematic. Once the buses were parted, IB
   still coupled 2.45 fF to vgp and none to vgn, because OTA2's IB rail lay beside the
   input pair's INN rail. A VSS line now parts each pair of buses, VSS lies between the
   output rails of the CMFB sinks and between the P2 and IB buses, and the IB rail sits
   between the output rails of the mirror row. The couplings read 9.4, 9.6 and 0 fF, and
   int2 settles in 0.80 and 0.99 µs. The rest of the slowdown is the extracted load on the
   outputs, which OTA2's 1 µA tail slews.

int2's output common mode moved with the idle pattern
   With the drawn int2 in the whole modulator, its output common mode sat 51 mV above
   VDD/2 at tt_1v80_27 and moved by about ±15 mV with the idle pattern, so the start-up
   and power-up rows counted 64 and 40 clocks. The schematic sat 8 mV above and settled in
   13 clocks. The extraction coupled cmfb 9.4 fF to refresh_lp, whose rail lay beside the
   cmfb rail in OTA2's switch row. refresh_lp swings from OUTP to VSS at every P1 edge,
   so each P2 began with cmfb pulled down by an amount that follows OUTP, and the CMFB
   loop lifted the outputs to make up for it. cmfb_top also lay beside refresh_ln in the
   capacitor rails, with 5.7 fF against 2.4 to 2.6 fF for the other refresh nets.

   In the switch row cmfb now lies between the vbn and VSS rails and cmfb_top between
   VDD and vbn, with the clock inverters' PMOS moved to the start of the row so that those
   rails reach as far as the floating nets' rails. The capacitor rails of cmfb_top and
   cmfb sit below the others between VSS lines, so that no other plate's drop crosses
   them, and every rail runs the row's full width, so that the cmfb and cmfb_top drops
   cross the p and n rails alike. The cmfb and cmfb_top spines sit between the VDD, vbn
   and IB spines. cmfb couples 0.48 to 0.88 fF to each refresh net, cmfb_top 2.69 to
   2.86 fF, and OUTP and OUTN 4.54 and 3.75 fF to cmfb. The part of that last difference
   that remains comes from the capacitors' bottom-plate drops, which lie on the same side
   of every unit. In the whole modulator the output common mode now sits 6 to 10 mV above
   VDD/2 at tt_1v80_27, moving by about 1.5 mV from clock to clock. Start-up from either
   rail takes 14 and 17 clocks and power-up 8, and int2 alone settles in 0.81, 0.94 and
   0.72 µs at tt_1v80_27, ss_1v62_m20 and ff_1v98_85.

Comparator offset from drawn capacitance
   The ±1 mV decision leaves almost no room for unequal wiring on the comparator's
   inner nodes. On the schematic at tt_1v80_27, 0.5 fF added to DP alone turned every
   1 mV decision around, and 2 fF added to LP alone made Q low at both signs. The first
   drawing was one half placed twice, the second copy mirrored, which matched the
   wiring but gave the two devices of each pair opposite orientations and put them far
   apart. The input pair and both cross-coupled pairs are now split in two fingers each
   (MINP1 and MINP2 and so on, at half the width) and drawn ABBA between end dummies,
   every device in one orientation.

   In the first ABBA drawing DN carried 3.2 fF more than DP. Each row gave every net its
   own rail, so DP lay beside the devices while DN lay beside the TAIL rail in one row
   and the VDD rail in another. The two rails of each pair now lie side by side between
   supply rails and run the same length, and every tap of a pair runs on to the farther
   of the two rails. A single TAIL spine east of the core then coupled 0.95 fF to LP and
   0.08 fF to LN, and TAIL falls at the start of every decision. TAIL now rises on two
   spines at mirror positions, and rst comes down the centre line above the core. A VSS
   line parts the output runs from the input runs, which had coupled Q 1.7 fF to INP and
   0.65 fF to INN. The extracted DP and DN read 26.44 and 26.45 fF, LP and LN 56.73 and
   56.69 fF, INP and INN 15.82 and 15.78 fF.

   The bench's input at ±0.2 mV is decided the right way on every clock at the three
   corners. At ±0.1 mV the drawn comparator holds Q low on the positive clocks at
   tt_1v80_27, where the schematic still decides ±0.05 mV. The mirrored drawing failed
   the same check the other way. The residue, between 0.1 and 0.2 mV, is far inside the
   20 mV that the offset budget allows at 3σ. No source of it was found in the pairs'
   extracted capacitances, whose totals agree within 0.1 fF.

Comparator slowed by its drawn wiring
   The first extraction decided in 34 ns at tt_1v80_27 and 69 ns at ss_1v62_m20, against
   16 and 33 ns on the schematic. The delayed clock that holds the tail off until the
   reset lets go came 4 ns after P1 rather than 1 ns, because each delay inverter drove
   about 20 fF of rail. The minimum buffers and set inverters drove rails of similar
   size, several inverters had their input rail beside their output rail, and the LP
   and LN runs across the block lay side by side and coupled 17 fF. The cross runs now
   sit in a channel under the rows, the rails are ordered so that no inverter's input
   runs beside its output, the buffer PMOS is 1 µm wide and the set NMOS 0.84 µm.

   The matched drawing first decided in 46.2 ns at ss_1v62_m20, because its longer pair
   rails and shields gave DP 30 fF and LP 55 fF of wiring. A supply line between the two
   rails of each pair cut the coupling of LP to LN from 14 to 3.5 fF but raised the
   decision to 50.3 ns. Both nodes fall together before they part, so capacitance to
   ground costs far more than capacitance between them, and those lines were taken out
   again. The resets moved to a row of their own, which shortens the pair rows and the
   DP and DN rails, and the latch capacitors are 4.5 × 4.5 µm, which with the drawn
   wiring again loads each latch node with about the 110 fF that 7 × 7 µm gave on the
   schematic. The delay inverters keep
   L = 1 µm, so the drawn tail turns on 2.7 to 6.1 ns after the reset lets go and off
   2.0 to 4.0 ns before it engages, more than the 1 ns of the schematic. The drawn
   comparator decides in 21.2, 43.3 and 16.2 ns at tt_1v80_27, ss_1v62_m20 and
   ff_1v98_85.

Via cuts missing in the top level
   The first LVS of the drawn top found CLK, PD, TEST1 and TEST0 open at the clock
   generator and ctrl. The top script took each pin at the centre of its label, whose box
   is one grid unit wide, so those pins fell half a unit off the grid. A via3 of exactly
   the minimum 0.32 µm there came out 0.315 µm wide and Magic wrote no cut for it. Pins are
   now read at the label's corner, on the grid, and every cut is written.

Top level floorplan
   The first drawn top was 278.6 × 632.4 µm: a 102 µm logic column beside a 540 µm
   integrator column, the logic's place found by a search. The whole is now two columns
   about one channel of 37 metal4 trunks, every place a number in the script: int2 over
   comp over bias over ctrl on the west, int1 over clkgen on the east, int2, bias and
   clkgen mirrored so that every pin faces the channel. With bias's two-finger mirrors it
   is 108,540 µm² (``signoff run signoff/top.toml --only drc,lvs`` on this tree), 1.32 times
   the blocks' 82,504 µm². Where the west column's and the east column's
   pins share a height, the nets that only the west takes have their trunks west of the
   ones that only the east takes, and the script stops if two branches meet. x2n and x2p
   run under comp between grounded tracks to drops at mirror places beside its edges, so
   that the top level puts 56.3 and 56.9 fF on them (x1n and x1p 31.8 and 31.3 fF);
   DOUT–x2p couples 0.16 fF and QB–x2n 0.26 fF, against 9.8 and 8.6 fF, and DOUT–P1 none,
   against 33 fF. The top level's wire on P1, P1D, P2 and P2D is 44, 64, 54 and 52 fF, on
   DOUT 20 fF (each net's capacitance in the extracted whole less its blocks' own).

Clock generator current at the fast corner
   The drawn clkgen draws 2.0 µA on average at ff_1v98_85, against the plan's 1 µA, and
   0.79 and 0.58 µA at tt_1v80_27 and ss_1v62_m20. In power-down with CLK running it draws
   572 nA at ff_1v98_85, so about 0.6 µA is leakage at 85 °C and the rest is the current of
   the slow edges in the delay chains. The clkgen before power-down was added drew about
   2.4 µA at the same corner. This is not mended yet.

Misplaced capacitor units hidden by the centroid check
   The centroid script merged units that share a net, so int1's units 4, whose midpoint
   sat 7.25 µm below the array's centre, read 0.000 µm. It now splits each capacitor by
   the plate that its units do not share and holds each p and n pair of parts about the
   centre. Units 4 were moved to point-symmetric places (tsp4 at (4,2), tsn4 at (3,3)).

int2's common mode moved by the CMFB sink fingers
   Drawn as two fingers of 1/8 for the common centroid, int2's CMFB sinks carried 7 to 18 %
   less current than the single 2/8 device, because of the narrow-width effect, and the
   output common mode rose by about 20 mV. Fingers of 1/7 bring it back within 5 mV at the
   three corners, with the settling unchanged.


Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the supply,
temperature and passive ranges with ``make crossings JOBS=8`` (``benches/crossings.toml``)
on this tree's circuits, with the 14 × 14 µm CMFB sense capacitors of OTA1. Every block
is its schematic there, int1 without wiring estimates, because the estimates now come
from its extracted layout. The offset figures are nominal runs with no mismatch. The
32-clock offset deck and the power-up deck stand for clkgen, ctrl, comp and bias, which
run only inside the whole modulator. The start-up row (from the cmfb nodes at 0 V and at
VDD) runs at slow devices against the low MIM, the case of "int1's common mode held near
the top rail at slow devices and low MIM". Every case meets its row.

.. list-table::
   :header-rows: 1

   * - case
     - stab1 pm (°)
     - stab2 pm (°)
     - settle ts (µs)
     - offset (mV)
     - power-up (clocks)
     - start-up (clocks)
   * - ss devices, -20 °C, 1.98 V
     - 65.9
     - 61.1
     - 0.565
     - 0.001
     - 8
     - not run
   * - ff devices, 85 °C, 1.62 V
     - 65.5
     - 69.3
     - 0.348
     - -0.014
     - 7
     - not run
   * - ff devices, -20 °C, 1.98 V
     - 64.4
     - 67.2
     - 0.415
     - 0.001
     - 3
     - not run
   * - ss devices, -20 °C, 1.62 V, MIM and resistors low
     - 67.5
     - 68.9
     - 0.485
     - not run
     - not run
     - 16 and 18
   * - ff devices, 85 °C, 1.98 V, MIM and resistors high
     - 61.8
     - 63.0
     - 0.363
     - not run
     - not run
     - not run

An earlier run of the same cases on the first-cut OTA1, with the power-up bench's
four-phase means, counted 40 clocks at ff devices, -20 °C and 1.98 V, where int2's output
common mode moved by about 4 mV with the idle pattern. The resized OTA1 and the 12-clock
means of the power-up bench read 24 clocks there.
