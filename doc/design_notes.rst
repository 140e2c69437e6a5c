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

Benches
-------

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
