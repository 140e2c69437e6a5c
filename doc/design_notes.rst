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
