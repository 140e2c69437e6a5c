Design review
=============

The plan was reviewed against the specification before any design work, and again
later by reading the plan and the specification alone. Each finding below was worked
through as a concrete case. The table keeps the failing case, its severity, the fix, the
test or run that covers it, and where it stands in this tree. A state of "open" means
the covering run exists but its row is not yet met everywhere, and the row is on the
pending list of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - At ss_1v62_m20 with a -6 dBFS tone int1 swings to ±0.61 V a side. With the
       output common mode at 0.9 V one output comes within 0.11 V of VDD and the loop
       clips to 60 dB SNDR, which neither small packets nor the settling step show.
     - blocking
     - Both OTA outputs sit at VDD/2 through their SC CMFB. OTA1 keeps at least 40 dB
       out to ±0.62 V a side, and the gain bench walks its packets across that swing.
     - gain bench levels, sndr row at ss_1v62_m20
     - open, the model is not built. With int1 extracted the gain bench reads 39.6 dB
       at +0.58 V and 40.1 dB at -0.59 V a side at ss_1v62_m20 and 85 °C, and its
       outermost packets do not reach 0.62 V a side
   * - R2
     - In P1 the integrator's feedback factor rises from about 0.6 to 0.87 and its load
       falls, so an OTA designed for 60° in P2 keeps only 26 to 46° in P1.
     - serious
     - stab1 and stab2 break the loop in the P1 and the P2 network and report the lowest
       of the differential and common-mode margins in each. The settle bench also
       reports the recovery in P1 after int2's sampling unit lands from a reference.
     - ota1_stability, ota2_stability rows, ``settle.ts_p1_us``
     - met at every corner
   * - R3
     - The integrators have no reset and the virtual grounds and CMFB nodes have no DC
       path, so an operating point starts them wherever gmin leaves them. A window
       that starts near saturation counts 161 ones at 0.25 V, 1.56 % off.
     - serious
     - Modulator runs start from ``.ic`` with the integrators at zero differential and
       each CMFB node near its working point, then run 16 warm-up clocks. The startup
       bench powers up with the CMFB nodes at either rail and must settle to 1 mV in 32
       clocks. The model starts from the transistor run's integrator state at the
       window's start.
     - cmfb_startup row, density row, model bench (``tr_x1_start_v``, ``tr_x2_start_v``)
     - met at every corner
   * - R4
     - One CI run holds about 6,100 whole-modulator clocks, 25 to 43 minutes on 8 cores
       before layout and flow.
     - serious
     - A 256-clock run at typical is held to 3 CPU-minutes, the transfer sweep has three
       inputs and the second circuit fault aims at a short bench.
     - ``density.cpu_s``, CI wall time in the README
     - closed by the restated R4 below, which judges ngspice's counts in place of
       seconds
   * - R5
     - At 0.25 V the ideal loop counts 163 ones against 163.56, -0.34 %. A signed figure
       under a lone maximum passes any low density.
     - serious
     - ``err_pct``, ``err_fs_pct`` and ``vs_tr_pct`` are magnitudes. Signed copies carry
       other names and no row (``vs_tr_signed_pct`` in the model bench).
     - pytest of ``revsd.measure`` and of the model bench, model_vs_transistors row
     - fixed
   * - R6
     - 212 ones at +0.6 V is 0.52 % of the density span but 1.04 % of a 0.9 V full scale,
       so the second reading fails a perfect loop.
     - serious
     - Percent of full scale is 100·\|Δd\| over the density span.
     - pytest, 212 ones at +0.6 V give 0.52
     - fixed
   * - R7
     - A 60 dB gain target was set for an x1/A0 term of ±2.25 mV, but from a zero start x1
       sits within ±0.07 V at the end of the 32nd integrating phase.
     - correction
     - OTA1 targets 52 dB at mid-scale. The offset bench prints x1 at its sampling
       instant.
     - ``offset.x1_mv``
     - fixed
   * - R8
     - A 50 mV packet at 60 dB moves the virtual ground by 50 µV, inside ngspice's
       default tolerance of about 0.9 mV near 0.9 V.
     - minor
     - The gain deck sets reltol 1e-6 and vntol 1e-9 and sizes its packets for at least
       20 µV at the virtual ground.
     - ``gain.dvg_min_uv``
     - fixed
   * - R9
     - The noise budget was taken at typical, but at ff_1v98_85 the MIM is 11 % low and
       kT is highest, so the margin is 2.2 dB, not 2.9 dB.
     - minor
     - The budget is taken at ff_1v98_85 with the model's tone fixed on bin 67.
     - model bench noise terms, printed as estimates at every corner, and the sndr row
       (82.1 dB at ff_1v98_85, the lowest)
     - met
   * - R10
     - P1 rises 15 to 30 ns after CLK and the comparator takes up to 50 ns more, so DOUT
       is not valid 50 ns after CLK rises.
     - minor
     - DOUT is sampled on CLK falling.
     - density bench sampling, the self-test SDC (captured on CLK falling), flow bench
       slack
     - fixed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R11
     - int2's sampling unit carries int1's output common mode (VDD/2) in P1 and the
       reference common mode (0.9 V) in P2. OTA2's CMFB holds only its output, so the
       charge settles its inputs at 1.8 V - VDD/2, from 0.99 V at 1.62 V to 0.81 V at
       1.98 V. No corner of the table pairs slow devices with the top of the supply.
     - serious
     - OTA2's input common mode is taken as 1.8 V - VDD/2. Its benches start its inputs
       there, and a density run at slow, -20 °C and 1.98 V is a project row.
     - density_slow_high_supply row, stab2 bench
     - met
   * - R12
     - With +0.25 V left on the pins, a dead TEST=10 decode counts about 163.6 ones
       against 160 and passes the 2 % row.
     - serious
     - The testmode bench leaves -0.6 V on the pins, where a dead decode gives a density
       of 0.167.
     - testmode row
     - fixed
   * - R13
     - No row reads the bitstream with TEST=01. A dead decode that keeps sampling the
       pins leaves the offset row unchanged.
     - serious
     - A project row counts TEST=01 ones over 256 clocks with -0.6 V on the pins, within
       1 % of full scale of 1/2 at every corner.
     - testmode_shorted row
     - met at every corner

Review of the first cut
-----------------------

The landed first cut was read as at a design review. Each finding below has its own
covering run, and the figures are those of the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R14
     - 30 seeds at tt_1v80_27 gave σ = 2.46 mV, 3σ = 7.38 mV against 6 mV. Runs with the
       mismatch left in one group at a time (the other groups' ``mult`` raised to 1e6 in a
       scratch netlist, 30 seeds each) gave σ of 2.33 mV for the PMOS mirrors, 0.71 mV
       for the input pair, 0.49 mV for the sinks and tail and 0.14 mV for the switches.
       The mirrors carry 88 % of the variance, more than the 60 % of a Pelgrom sum,
       because the kit's nfet models carry no voff mismatch term.
     - blocking
     - Tail at 6 µA, input pair 120/2, mirrors 15/2, sinks 18/7, tail 36/7 from a 6/7
       reference, CMFB sense capacitors 9 × 9 µm (14 × 14 µm since R47). The mirror
       stops at 15/2 because its pole must stay near three times the P1 crossover, and
       the larger pair lowers that crossover. σ = 1.50 mV at tt_1v80_27 on the schematic.
     - offset row (30 seeds)
     - met, stretch row of 3 mV missed
   * - R15
     - OTA1 flicker from 15.6 Hz to 1 kHz was 14.9 to 17.6 µV against 12 µV.
     - serious
     - The area of R14 in the pair, mirrors and sinks. ``benches/noise.sp`` runs OTA1 open
       loop in ``.noise`` with its CMFB node held where the output common mode sits at
       VDD/2, and prints the integral split by device group.
     - ota1_noise row
     - met, 8.3 to 9.8 µV
   * - R16
     - Settling was 0.94 to 1.35 µs on the schematic, slew-limited at ±1 µA an output.
     - serious
     - ±3 µA at each output with the R14 sizes. Lowest phase margin 64.5°, A0 51.4 dB
       or more.
     - settling row on the schematic and on the extracted int1, ota1_stability,
       ota1_gain rows
     - met
   * - R17
     - The gain bench made SIN and SDP with E sources, and the gain and settle benches
       drove the phases from ideal sources with their own timing.
     - serious
     - Both benches take every phase and switch control from the transistor clkgen and
       ctrl, with int2 and the comparator as the load. Only CLK, TEST1, TEST0, Q and QB
       come from the bench, each through 100 Ω with 2 ns edges. The settling window
       starts at the measured P2D edge. Every bench's CLK has a source resistance.
     - ota1_gain, settling rows
     - fixed
   * - R18
     - No bench started from a dead supply.
     - serious
     - ``benches/powerup.sp`` ramps VDD, the references and the bias from 0 V in 10 µs
       with ``uic`` and CLK running, and counts the clocks from VDD at 1.62 V until each
       output common mode stays within 1 mV of the clocks at the end of the run that
       follow the same last four decisions.
     - powerup_clocks row
     - met
   * - R19
     - A start-up run cut short kept the last good ``meas`` value and passed.
     - serious
     - Every measure in a loop starts from a 1 kV sentinel and is counted when it
       survives, and a run whose last point falls short of its stop time prints a failing
       figure. Each bench was shown once to fail on a run cut short (design notes).
     - cmfb_startup, powerup_clocks, ota1_gain rows
     - fixed
   * - R4
     - CPU-seconds of one deck differ about three times between machines.
     - restated
     - The density bench prints accepted and rejected time points a clock and Newton
       iterations a point from ngspice's ``rusage``.
     - density_points row (≤ 180 points a clock)
     - met

Review of the built specification
---------------------------------

The design with every row of the specification met was read again, with the drawn int1,
before the remaining blocks were drawn. The covering runs are those of the README's CI
run unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R20
     - The offset deck read v(vgp) - v(vgn) at ngspice's default reltol of 1e-3, which gave
       a symmetric circuit 0.36 mV.
     - serious
     - ``benches/offset.sp`` runs at reltol 1e-4 and vntol 1e-9. Seeds 1 and 2 of the
       current design at tt_1v80_27 read -0.39847 and -1.73050 mV at 1e-4 and -0.39894
       and -1.72954 mV at 1e-6, for 117 to 200 and 495 CPU-seconds a seed. With int1 drawn
       and the other blocks schematics, two seeds read 0.73434, 0.73526 and 0.73530 mV and
       0.67600, 0.67827 and 0.67825 mV at 1e-4, 1e-5 and 1e-6, for 117, 177 to 188 and 344
       to 363 CPU-seconds. The start-up and power-up benches, run once at reltol 1e-4 and
       vntol 1e-9 at tt_1v80_27, read 14 and 17 clocks from the two rails, as at the default
       tolerance, and 5 clocks from 0 V against 8 at the default tolerance, both far inside
       the 32 of their rows
     - offset row and offset_stretch row (30 seeds); the convergence runs below
     - met, 3σ from -3.24 to +3.46 mV (σ 1.12 mV); stretch missed
   * - R21
     - On a fresh clone ``make typ``, ``make corners`` and ``make testmode`` stopped for want
       of int1's GDS, and ``make typ`` ran its benches one after another.
     - serious
     - Every target that simulates a drawn block depends on ``make gds``, which builds every
       block's GDS and the top level's. ``make typ`` and ``make testmode`` run their benches
       side by side.
     - the fresh-clone trials of the README
     - fixed
   * - R22
     - ``.ci/run`` installed numpy, scipy and pytest into whichever python3 came first.
     - minor
     - A virtual environment in ``build/venv`` (``make venv``), used by ``.ci/run``, the
       Makefile, the post commands of sign-off and the decks' ``shell`` lines.
     - ``.ci/run`` on a clean clone
     - fixed
   * - R23
     - About half of CI's CPU time was the gain bench's nine 24-clock runs at reltol 1e-6.
     - serious
     - The ota1_gain row reads A0 at mid-scale from two packets after 5 warm-up clocks
       (``benches/gain.sp``, 8 clocks). The twenty-packet sweep is ``benches/swing.sp`` and
       runs at ss_1v62_m20 and 85 °C alone, for the project row ota1_swing_gain. The
       configurations run side by side in ``make test``.
     - ota1_gain and ota1_swing_gain rows, the CI wall time in the README
     - gain rows met (51.4 to 52.4 dB, and 40.1 dB across the swing); CI time open, see R33
   * - R24
     - TEST1 and TEST0 were driven from 0 Ω. stab1 and stab2 held the output common mode at
       exactly VDD/2, where the clocked runs sit 16 to 27 mV higher.
     - minor
     - 100 Ω on the TEST pins and on PD. The stability benches keep the servo at VDD/2 and
       take ``ocm_shift`` to move it. Run at 0, +16 and +27 mV at the three corners and
       three temperatures (``signoff sim signoff/revsd.toml stab1 stab2 --at
       ocm_shift=0,0.016,0.027``, schematic OTAs), the lowest margins were 64.43°, 64.44°
       and 64.49° for OTA1 and 65.65°, 65.64° and 65.62° for OTA2, so the approximation
       moves the margin by less than 0.1°.
     - testmode, testmode_shorted, ota1_stability and ota2_stability rows
     - fixed
   * - R25
     - int1 put the metal3 plate of its MIM units on the virtual ground.
     - minor
     - int2 is drawn with c0 (capm) on bsp, bsn, vgp and vgn and c1 on the driven side. int1
       keeps its orientation until it is redrawn.
     - LVS of int2; the int2_settling row
     - int2 fixed, int1 open
   * - R26
     - The drawn int1 is not symmetric in its units 4, its Cint edges, the IB and OUT tracks
       and its CMFB capacitors.
     - minor
     - Left for int1's redraw. Its ports now run on to the west edge of the cell, where the
       top level meets them.
     - the centroid figures of R27
     - open
   * - R27
     - Two Cs units swapped moved Cs p and Cs n 3.65 µm apart, and LVS could not see it.
     - minor
     - ``python -m revsd.centroid`` extracts the drawn integrator flat in Magic, groups the
       unit capacitors by their nets, checks the groups against the netlist that sign-off
       simulates, and prints the largest distance from the array's centre of a group of
       more than one unit or of the midpoint of a p and n pair. int1.toml and int2.toml
       hold it at 0.5 µm. The swap of R27 in a scratch copy of int1 read 3.650 µm.
     - centroid rows of int1 and int2
     - met, 0.000 µm in both

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R33
     - A top-level density row and separate power-down runs added about 1,750 clocks, and
       five more configurations ran one after another.
     - serious
     - The density deck starts in power-down and gives the power-down current and the
       wake-up clocks. The configurations run side by side in ``make test``. Each new deck
       prints its accepted time points a clock.
     - density_points row, the CI wall time in the README
     - open: CI took 48 min 49 s on 8 cores, over 30 minutes, and is on the pending list; density_points met, 130 to 131 a clock
   * - R34
     - A count running at PD ended with pass low on a good part, and the logic drew current
       in power-down.
     - serious
     - ``rtl/selftest.sv`` takes ``pd`` on the falling CLK edge, holds its registers, and
       ends a running count with busy low, done high and pass low. A start raised in
       power-down is ignored. The decimator and the flow's power report belong to the
       decimator's work.
     - logic_bench (the power-down case and a whole count after it), logic_reset (a
       reset inside power-down)
     - self-test fixed, decimator open
   * - R35
     - The flat extraction of a drawn top loses a start state set inside revsd.
     - minor
     - revsd.toml keeps revsd as SPICE over the drawn blocks, with its start states inside
       its own netlist. top.toml runs the drawn whole from a supply ramp with ``uic`` and no
       initial condition.
     - top_density row
     - met
   * - R36
     - PD entering mid-P2 or leaving 0.5 µs before CLK rises cut a phase short.
     - minor
     - clkgen samples PD in a flop on CLK rising. Its powerdown bench enters and leaves at
       three phases each, and the density deck releases PD 0.5 µs before a rising edge in
       the pd_wake_worst_phase row.
     - pd_levels, pd_p2d_whole, pd_p1_whole, pd_nonoverlap and pd_start rows of clkgen;
       pd_wake_worst_phase
     - met

Review of the drawn modulator
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 17 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R39
     - bias took the raw PD pin while clkgen waited for the next rising CLK edge, so PD
       rising mid-P1 ran the rest of P1 and a whole P2 with both OTAs unbiased. int1's
       output went 22 → -300 → +219 mV and its cmfb node fell from 0.62 to 0.35 V.
     - serious
     - clkgen puts its synchronised power-down out on PDS, and bias turns its mirrors off
       from it, so the OTAs hold the integrators until the phases are held. The entry
       bench raises PD mid-P1 or mid-P2 of a running loop beside a twin that runs on. The
       host must keep IBIAS on for one clock after PD rises: with IBIAS cut at PD's rise
       int2 moved 228.7 mV.
     - pd_hold_int1, pd_hold_int2 and pd_glitch rows (pdentry bench)
     - met, int1 0.057 mV and int2 2.89 mV across 16 held clocks, no edge or bit moved
       by a 0.5 µs pulse (clean-clone CI run of the commit "make test in two lanes that
       start no more runs than there are cores")
   * - R40
     - The block benches were loaded with estimates made before the top level was drawn
       (P1 30 fF of top-level wire where the drawn top put 84 fF, DOUT 50 fF against
       112 fF, x2p 10 fF against 46 fF).
     - serious
     - ``make loads`` (``revsd.loads``) writes ``benches/loads.inc`` from Magic's
       extraction of the drawn top less each block's own, and every block bench loads its
       outputs with that wire, the next stage's own wiring and its gates. The file was
       regenerated from the compact top.
     - the rows of clkgen, comp, int2, ctrl, bias and int1
     - met, no circuit change was needed
   * - R41
     - ``tightrow`` assigned tracks by a left-edge search, ctrl and clkgen were netlists
       handed to it, comp carried its own row generator, and the top level searched for
       the logic column's place.
     - serious
     - ``row`` takes the full rail order from the script, with a free track, a pair's
       taps run on to the partner's rail and inner nets as options. ctrl, clkgen and comp
       name their rows, tracks and spines, and every place in the top script is a number.
     - LVS and DRC of every block and of the top
     - fixed
   * - R42
     - A clean-clone CI run used 244.6 CPU-minutes, more than a 2-core machine can give
       within 120 minutes.
     - serious
     - Attempt 1: KLU in every transient deck (the same bitstreams at about three quarters
       of the CPU), the gain bench at reltol 1e-5, the model fault aimed at a row at
       typical alone, the project rows ordered longest first; ``.ci/run`` prints its
       CPU-minutes. Attempt 2: each long deck's CPU read from the CI run, and the offset
       and density decks' tolerances tried against reltol 1e-5 (trtol, gear, itl4, xmu,
       chgtol, a larger step, a looser start before a tight end); each moved the figures
       or saved no CPU, except a looser start, which agreed within 3.6 to 4.8 µV on three
       seeds, five to seven times reltol 1e-4's error, and would leave CI over 160
       CPU-minutes, so none is kept. Attempt 3: ``make test`` in two lanes that start no
       more runs than there are cores. The runs and figures are in the
       design notes, section "CPU of a CI run".
     - ``.ci/run`` on a clean clone
     - open, out of reach: the clean-clone run of the commit "make test in two lanes that
       start no more runs than there are cores" passed in 38 min 46 s and 215.3
       CPU-minutes (378.5 before attempt 3); the offset seeds and the long runs of the whole
       modulator (density, transfer, testmode, shorted, the drawn top and the entry bench)
       printed 148 CPU-minutes, and with the model bench's four runs of the same modulator
       (1,206 s of wall time, one core each) they come to about 168 before any other
       bench, so 160 cannot be met with every row, corner, seed and fault; a second
       clean-clone run of the same testbenches took 42 min 59 s and 251.9 CPU-minutes; on
       the pending list
   * - R43
     - ``benches/comp.sp`` started qlo and qhi at 0, so a held clock with failed
       measures scored a decision time of 0.
     - minor
     - Every measured value starts where it fails. comp.tcl and revsd.tcl lost their
       opening summaries, and each layout picture names its view and run.
     - decision row of comp
     - fixed
   * - R44
     - The power-down current was read after a start in power-down, PD's release raced a
       CLK edge in the density deck, the wake row's words did not say what its deck
       measured, and pdstart did not check that the phases run with PD low.
     - minor
     - pd_current moves to the entry bench, the density deck releases PD mid-P2, the wake
       row names its band, pdstart checks P1 and P2 in the PD-low cases, and the current
       at ff is split by block in the design notes. clkgen's pending reason is restated.
     - pd_current, pd_wake and pd_start rows
     - met; clkgen's current at ff stays on the pending list
   * - R45
     - The whole was 278.6 × 632.4 µm, the comparator's outputs ran 1 µm from its inputs
       (DOUT–x2p 9.8 fF), DOUT ran beside P1 (33 fF), and logic and integrators shared
       one supply trunk.
     - minor
     - Two columns about one channel, the comparator's outputs beyond a VSS shield, the
       logic's supplies on trunks of their own joined at the pins, a LEF abstract written
       by Magic, and a goal on the whole's area in ``signoff/top.toml``.
     - area goal, lef check and top_density row of the top
     - met, 108,540 µm², 1.32 times the blocks' area; DOUT–x2p 0.16 fF, DOUT–P1 none
   * - R46
     - int1's units 4 sat 7.25 µm below the array's centre and the centroid script could
       not see it; IB1 and IB2 were one unit each; int2's CMFB sinks sat side by side;
       ``layout/int1.tcl.orig`` was a dead copy.
     - minor
     - The centroid script splits each capacitor by the plate that its units do not
       share; units 4 are point-symmetric; IB1 and IB2 are two fingers each mirrored
       about the diodes; int2's sinks are two fingers each drawn p n n p; the copy is
       removed.
     - centroid rows of int1 and int2, LVS of bias and int2
     - fixed, 0.000 µm in both
   * - R47
     - At ss, 1.62 V, -20 °C with MIM low, int1's common mode stuck near 1.4 V from cmfb
       at 0 V.
     - serious
     - Sense capacitors 14 × 14 µm; start-up bench from the outputs at the rail, reltol
       1e-4.
     - cmfb_startup rows
     - met, 16 and 18 clocks
