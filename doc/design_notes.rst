Design notes
============

Failures met while building revsd, each with its cause and the fix that was made.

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

Comparator decided against its input
   In the first whole-modulator runs x1 walked out to ±1.47 V differential with the
   input shorted, where the loop should idle between -0.45 and +0.45 V. The StrongARM
   latch flipped to the wrong side late in P1, inside a single time step of about 2 ns,
   with 0.2 to 0.45 V at its input. It did so under trapezoidal and Gear integration
   alike, while the comparator alone behind a resistive source decided correctly. The
   latch nodes carried only a few femtofarads, so neither the circuit nor the solver
   held them against disturbances from the clock generator switching nearby. About
   100 fF of MIM load on each latch node and a tail device of W/L 0.5/1 fix it, and the
   shorted-input run now follows the ideal idle pattern exactly over 24 clocks.

Clock phase delays twice the design value
   The first clock generator used slow inverters of L = 8 µm and gave 20 ns from P1 to
   P1D and 28 ns of non-overlap at typical. L = 4 µm gives 9.3 ns and 14.4 ns, inside the
   design ranges, with P2D high for 1.93 µs.

CPU time of the whole modulator
   ngspice reports only wall time, which counts waiting for a shared core. The density
   bench now reads the user and system time of its own ngspice process from ``/proc``
   through ``python3 -m revsd.measure cpu``. A run also used two threads until every
   deck set ``num_threads=1``.

CMFB start-up read as unsettled
   With the wrong comparator decisions above, the output common mode moved by several
   mV with the large differential swing, and the start-up bench counted 40 clocks from
   the low rail. With the comparator fixed it counts 15 clocks from the low rail and 12
   from the high rail at typical.
