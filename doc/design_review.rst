Design review
=============

The plan had an independent review before any design work, kept apart from its drafting. It
worked concrete cases through the plan at the worst corner and reported only faults it could
show. The table keeps each finding with its failing case, how serious it is, what the plan does about it, and the
test or run in this project that covers it. A second round read the revised plan and added S1 and
S2. Where the covering test is not built yet, the row says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the varactor gates at the tank's common mode, both states sit on the slopes of the
       PMOS C-V curve. The high state loses 10 to 15 % at 1.08 V and -40 C and the low state
       gains up to a third at the fast amplitude, leaving 1.4 % margin at code 255.
     - Coverage at risk
     - The bank is AC-coupled through one MIM per side and biased at VB. The orientation and VB
       come from the unit-cell C-V bench, and the frequency plan from its worst pair of states.
     - ``benches/cv_unit.sp`` (figures in ``doc/notes/varactor.md``); core bench at three
       corners; coverage rows.
   * - R2
     - The start-up margin was counted on raw gm. With a gate coupling ratio, gds, the bias
       resistors and the control nodes' 2f loss, the pair's negative conductance at slow and
       code 0 barely exceeds the tank loss and growth takes 23 to 77 ns or never ends.
     - Blocks start-up
     - Gates tied straight to the opposite drains. The pair is sized for gm/2 - gds/2 of at
       least 1.5 times every loss at slow, code 0, at the top source's start-up current.
     - Core bench at slow, code 0 (``startup`` row, printed margin).
   * - R3
     - A supply-fed replica gave 9.5 to 13 mA of core current at typical, 13 to 18 mW in test
       mode.
     - Power at risk
     - Pair current set by the top source under amplitude control. gm_bias biases the loop and
       has its own start-up row.
     - ``power`` row; ``bias_startup`` row at every corner.
   * - R4
     - With the centre tap at VDD the drains peak near 1.9 V at fast, above the 1.5 V rating of
       lv devices.
     - Reliability
     - Centre tap fed by a PMOS source, so the tank's common mode is the pair's Vgs. Swing
       regulated to 0.8 V differential.
     - Core bench prints ``stress_v`` from t = 0 and holds it to the project's row ``stress``.
   * - R5
     - The planned CI took about 280 CPU-minutes, over the 30-minute aim on 8 cores.
     - CI time
     - Sweep by superposition, testmode stops at DONE, few nodes saved, honest per-run budgets.
     - CI wall time in each closing note.
   * - R6
     - The offset between test mode and normal operation (mode pull) was measured nowhere.
     - Test accuracy
     - The divider's input capacitance is kept equal in both modes. The core bench toggles
       TEST_EN and prints the change.
     - Core bench figure ``mode_pull_mhz``; ``benches/div_cin.sp``.
   * - R7
     - A 2.3 ns DIVCLK constraint is below 7.0 GHz / 16.
     - Timing
     - 2.2 ns.
     - Flow rows (flow not built yet).
   * - R8
     - The shared control node of a unit cell carries the varactors' 2f current, up to 0.2 mA
       at 10 GHz, dissipating up to 1.7 mW over the array and spoiling the LSB ratios.
     - Start-up and steps at risk
     - About 100 fF of MOS decoupling on each control node, with its loss counted in the start-up
       budget.
     - Unit-cell bench (loss in both states); core bench start-up; sweep steps (not built yet).
   * - R9
     - The tail-less pair's swing is set by the supply, about 2 V differential. The varactor
       ratio collapses and code 255 misses 5.85 GHz at typical and fast.
     - Blocks coverage
     - Amplitude loop: peak detector and OTA set the top source's current, so the swing is held
       near 0.8 V differential.
     - Core bench ``loop_settle_ns`` and swing at both codes.
   * - R10
     - The counter's sequence was open: a second START adds to the count, a clear on DIVCLK
       loses a count or hangs on a dead oscillator, and DONE waits for DIVCLK.
     - Test count at risk
     - START synchronised and edge-detected with an asynchronous clear released before the
       window. DONE a fixed two REFCLK cycles after the window. SDO moves after falling SCK.
     - Counter bench (two windows, dead DIVCLK, START during a window, SCK at its limit).
   * - R11
     - The 1 mV start-up stimulus had three readings, giving start-up times from 11.7 to 21.5 ns
       for one circuit.
     - Start-up figure ambiguous
     - One form in every deck: ``.ic`` of 1 mV across P and N with ``uic``, a 1 ns supply ramp,
       time from the ramp's end.
     - Core and testmode decks.
   * - R12
     - With TEST_EN low and the TSPC clock held, dynamic nodes float to mid-rail and draw 10 to
       66 uA.
     - Idle current
     - Dynamic nodes forced to fixed levels while TEST_EN is low. Idle current taken after a
       long transient.
     - ``benches/testpath_idle.sp`` at fast.
   * - R13
     - A sweep at one fixed drive amplitude misstates the steps by up to 2x and the absolute
       capacitance moves with the time step and method.
     - Steps and model at risk
     - Each cell driven at the regulated swing, one fixed step and method, checked against whole
       transients at codes 0, 128 and 255.
     - ``sweep`` bench (``step_min`` and ``step_max``, 5 samples a corner) and
       ``model_agreement``, in the CI run of 69d8fa6.
   * - R14
     - A step from code 0 to 255 raises the envelope by f255/f0 at once, so a bound on overshoot
       cannot be met by any loop.
     - Row unmeetable
     - The row bounds settling to 5 % within 30 ns. Frequency windows start 40 ns after a step.
     - Core bench ``loop_settle_ns``.
   * - R15
     - A class-C pair under a loop with only lags has a growing envelope pole and squegs.
     - Blocks loop stability
     - The loop sets a PMOS current source at the centre tap, so the envelope pole is in the
       left half-plane and the loop only trims.
     - Core bench ``loop_settle_ns`` and swing.
   * - R16
     - With the varactor gate on the bank node no VB keeps both states clear of the threshold at
       1.08 V.
     - Coverage at risk
     - VB from a PMOS threshold replica, swing regulated, and the well-on-bank orientation
       measured as well.
     - Unit-cell C-V bench, both orientations and both supply ends.
   * - R17
     - The 1 mV seed decays while the pair waits for its bias. With 10 ns for gm_bias start-up
       takes about 54 ns.
     - Start-up at risk
     - The top source's gate is pulled to VSS by a resistor until the OTA takes over, so the pair
       has its current within 2 ns.
     - Core bench ``t_on_ns`` beside ``t_start_ns``.
   * - R18
     - The bank's DC bias settles through the VB resistors with tau of 45 to 50 ns, so early
       frequency windows read wrong. Faster resistors add loss budgeted nowhere.
     - Coverage and start-up at risk
     - VB from a buffer through about 1 kohm, its loss in the budgets. Windows start 40 ns after
       power-up or a step.
     - Core bench window timing.
   * - S1
     - Coverage, start-up and step rows are judged on the schematic core with estimated wire
       loads. An array, coupling MIMs and tank lines that add 90 fF per side beyond the estimate
       would move code 255 below 5.85 GHz while ``coverage_high`` still passes.
     - Coverage at risk
     - Those rows stay in ``signoff/pending`` until the core and sweep benches simulate the
       extracted core.
     - Pending rows ``extracted:*``; the core layout (not drawn yet).
   * - S2
     - At every power-up the pair has its full current within 2 ns while the amplitude loop
       waits for gm_bias, so at fast and code 255 the swing is unregulated for several ns.
     - Reliability
     - A limiter that needs no bias (two NMOS from the tank to the top source's gate) turns the
       source down once a drain rises well above the set point. The case as found (fast, code
       255) now peaks at 1.48 V. Power-up at code 0 (1.52 V at fast) and the varactors just after
       a step to code 255 (1.64 V) still exceed the rating, so the row is open.
     - Core bench ``stress_v`` from t = 0, held to 1.5 V by the project's row ``stress``.

Review of the first cut
-----------------------

A second review read the landed netlists, benches and notes and reran the project's own benches.
Its cases and the ones that the repairs and the crossing runs turned up are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The test path stopped at slow between 6.33 and 6.93 GHz while the row sampled only 4.4 and
       7.0 GHz. The converter's output was high for 32.5 % of its 303 ps period at 6.6 GHz, and
       the first TSPC stage, which works while its clock is high, brought QB only to 0.72 V.
     - Blocks the main row under mismatch and extraction
     - A second CML divide-by-2 ahead of the converter and two TSPC stages, so the converter runs
       at no more than 1.75 GHz. The chain divides by 16 up to 8.1 GHz at slow.
     - Project row ``divider_sweep``: an input chirped from 4.4 to 7.0 GHz at 0.25 and 0.55 V a
       side, 5 mismatch samples at every corner; test-path crossings in
       ``doc/notes/testpath-crossings.md``.
   * - V2
     - The amplitude loop settled in 32.5 ns at slow after the step from code 255 to 0, because
       the NMOS-input OTA had no headroom at -40 C and 1.08 V. The PMOS-input OTA that met it had
       been taken back when the test path stopped at its smaller swing.
     - Locked row missed
     - PMOS-input OTA back once the test path divides from 0.25 V a side. Settling 9.5, 7.0 and
       5.6 ns at slow, tt and fast from code 255 (schematic).
     - ``amp_loop_stability`` at every corner, steps both ways.
   * - V3
     - Frequency figures read 0.7 to 1.0 % low at the core bench's 5 ps maximum step, so coverage
       at code 0 read optimistic and model agreement could not be judged.
     - Model agreement unjudgeable
     - A PWL with a corner every 4 ps in each frequency window forces a step of about 1 ps there
       only. At tt the bench reads 0.044 % (code 0) and 0.052 % (code 255) below a 1 ps-corner
       reference, against 0.74 and 1.04 % at 5 ps. The testmode bench no longer prints a
       frequency.
     - ``make converge``, figures in ``doc/notes/core-frequency-step.md``.
   * - V4
     - After a step from code 0 to 255 the cells still at high capacitance see VDD - BP up to
       1.64 V: BP's mean falls 0.16 V as the control nodes fall and the swing jumps by
       f255/f0. The pair's drain overshot to 1.52 V at fast power-up.
     - Reliability
     - Three attempts, none enough: the bias-free limiter (kept), a VB raised 0.18 V (coverage at
       fast), and VB lifted 0.1 V with 330 ohm feeds (1.505 to 1.55 V, but code 255 fell to
       5.888 GHz at the ff/wcs crossing). Open, with its best figure.
     - Project row ``stress``; attempts in ``doc/notes/core-stress.md``.
   * - V5
     - gm_bias reached 90 % in 9.1 to 9.4 ns at slow against 10 ns, because its start-up device
       ran from PB into NB and lost its gate drive as NB rose at -40 C.
     - Locked row at risk
     - The start-up device pulls PB to VSS. 1.48 ns alone and 1.9 ns in the core at slow, 1.6 ns
       at worst over the crossings.
     - ``bias_startup``, ``bias_alone``; planted fault ``gm_bias_no_startup``.
   * - V6
     - ``benches/cv_unit.sp`` repeated one measuring block 28 times by hand.
     - Maintenance
     - One measuring subcircuit and two case subcircuits, one instance line a case. The figures
       agree with the old deck within 0.7 %.
     - ``cv_unit`` bench.
   * - X1
     - At the crossings the regulated swing was 0.68 V at ss, -40 C, 1.08 V and 0.87 V at
       1.32 V. The set-point mirror fed CT + Vset, about 1.1 V at slow, and had no headroom.
     - Start-up and coverage at risk
     - Vset added on the reference follower's source, so the mirror keeps about 0.5 V. 0.72 to
       0.84 V over the three corners under mismatch.
     - Project row ``setpoint`` (5 samples a corner); ``make crossings``.
   * - X2
     - gm_bias's current rises 15 % from 1.08 to 1.32 V, so the set point follows the supply: 0.69
       to 0.94 V over the crossings under mismatch, and 0.65 V at ss with bcs passives. With the
       start-up fix of W3 the rise at ss and -40 C is 15.9 to 19.0 uA and the set point 0.649 to
       0.900 V over the crossings.
     - Quality
     - None kept. Longer PMOS mirrors, longer NMOS devices, both, and a four times wider
       multiplier on half the resistor left 14.2 to 21.5 % between 1.08 and 1.32 V at ss and
       -40 C, and the longer devices lowered the current and slowed the start-up.
     - Listed in ``signoff/pending``; ``make crossings``; ``gm_bias`` bench at ss_cold_low and
       ss_cold_high in ``doc/notes/crossings.md``.
   * - X3
     - At the crossing of ff transistors with wcs passives, 1.32 V and 85 C, code 255 reads
       5.888 GHz with VB lifted (plan: at least 6.03 GHz), and the swing there is 1.04 V.
     - Coverage at risk
     - VB lift taken back.
     - ``make crossings``, core at ff_wcs.

Review of the repairs and the drawn core
----------------------------------------

The repairs that changed the architecture (the second CML divider, the PMOS-input OTA with its
set point on the reference follower's source, and gm_bias's start-up device) had a review of
their own, kept apart from their design. It worked the worst cases through schematic runs of its
own and reported W1 to W6. L1 to L5 came from drawing and extracting the core and from the sweep.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - No test-path cell carried a wire load. With 5 fF on every latch node of both dividers the
       chain divided by 16 only up to 7.03 GHz at slow, and with 10 fF on either divider it
       stopped under 7.0 GHz. Above its limit it reads 23 to 26 input cycles a period, a
       plausible but wrong count.
     - Blocks the main row after layout
     - Estimated wire loads in every test-path cell (5 fF on the first divider's latch nodes,
       4 fF on the second's, 2 to 3 fF in the converter, the TSPC stages and the buffer). With
       them the chain stopped at 6.53 GHz at slow with 0.25 V a side, in the second divider.
       That divider now runs at twice the current with half the load and twice the device
       widths and clock coupling, so its swing is kept and the wires' share halved. The chain
       then divides by 16 up to 7.40 GHz with 0.25 V a side and 8.39 GHz with 0.55 V a side at
       slow (schematic, no mismatch, input chirped to 8.8 GHz). Twice the current with half the
       load but the old device widths did not divide at all.
     - ``divider_sweep`` (4.4 to 7.0 GHz, 0.25 and 0.55 V a side, 5 samples at every corner);
       the chirp to 8.8 GHz is a development run of ``testpath_sweep`` with its upper frequency
       raised, recorded in ``doc/notes/testpath-wire-loads.md``.
   * - W2
     - The ``setpoint`` bench centres the top source's drive law at VG = 0.45 V at every corner,
       but the macro runs VG at 0.15 to 0.31 V at slow and 0.60 to 0.76 V at fast, where the
       OTA's gain of 8 to 14 lets the swing follow. Centred at each corner's own VG the loop
       gives 0.70 V at slow, 0.92 V at fast and up to 1.03 V at the ff/wcs crossing.
     - Quality (varactor ratio at fast)
     - Not mended. Three attempts on the OTA (longer inputs and loads, a longer power-up
       pull-down, wider loads) against the driven tank: the best halves the swing's slope above
       VG = 0.45 V, but none lets VG go under about 0.19 V, where slow code 0 needs it, so the
       swing there stays at 0.70 V or just under. The fix is a wider top source in the core.
       The swing in the whole macro is judged directly.
     - Project rows ``swing_code0`` and ``swing_code255`` (0.7 to 0.9 V) on the core bench,
       listed in ``signoff/pending`` where missed; attempts in ``doc/notes/core-swing-loop.md``.
   * - W3
     - At -40 C and 1.32 V gm_bias's start-up node SU sat at 0.42 V (ss) and 0.30 V (ff), so
       XmStart leaked 0.4 to 0.5 uA from PB and the reference rose 4.3 to 5.5 %.
     - Quality (set point follows the supply)
     - XmSense widened from 0.3 um to 1 um. SU now sits at 0.02 to 0.03 V at slow, typical,
       fast and ss, -40 C, 1.32 V, where the reference is 19.01 uA against 19.83 uA before.
       Start-up at slow went from 1.48 to 1.64 ns.
     - ``gm_bias`` bench, which now prints ``su_v``; ``bias_alone``; ``make crossings``.
   * - W4
     - While TEST_EN = 0 the IBIAS pin has no path to a rail, so the core bench's ideal source
       drove it to 1.87 to 2.00 V, over the devices' rating.
     - Integration
     - The datasheet asks for a source compliance-limited to VDD or switched with TEST_EN. The
       core bench feeds the pin through the same compliance-limited host source as the other
       benches.
     - Datasheet, section Operating conditions; ``benches/core.sp``.
   * - W5
     - The pending list, the design review and the README still described the first cut.
     - Records
     - Rewritten from the last full ``signoff run``.
     - ``signoff/pending``, README results table.
   * - W6
     - The loop's 60 degree phase margin is never shown. Only large steps are measured, and
       revision E rang to about 13 % overshoot at slow, which suggests a margin near 50 degrees.
     - Quality
     - Measured with a 4 uA step into VG, the margin of the equivalent second-order loop from
       the overshoot of PK - PR: 38 to 52 degrees on the extracted core with XcComp alone (worst
       slow, code 255). A 35 um XcComp gave 64 degrees but raised the pair's power-up peak at
       fast to 1.698 V, and was replaced by a 1.1 pF MIM through 2.9 kohm beside the 22 um one.
       With it no case overshoots by more than 0.17 %, at least 73.4 degrees, and stress_v at
       fast, first_code 0 is 1.610 V.
     - ``make loop-margin`` (``signoff/dev/loop.toml``, six cases); core bench at fast,
       first_code 0; figures in ``doc/notes/amp-loop-margin.md``.
   * - L1
     - Extraction put 353 fF (BP) and 333 fF (BN) of wiring on the bank nodes against the 80 fF
       estimated. With the fixed MIMs at 14.7 um, code 255 at fast read 5.840 GHz on the
       extracted core (5 ps bench), under the 5.85 GHz limit.
     - Locked row missed
     - Fixed MIMs at 10 um. On the extracted core code 255 reads 6.237 GHz at fast and
       6.042 GHz at ff with wcs passives, and code 0 reads 4.777 GHz at slow and 4.904 GHz at ss
       with bcs passives. Runs at 11 and 12 um gave 5.967 and 5.888 GHz at ff/wcs.
     - ``coverage_low`` and ``coverage_high`` on the extracted core; ``make crossings`` (core at
       ss_bcs and ff_wcs), figures in ``doc/notes/core-results.md``.
   * - L2
     - Magic writes every finger as a transistor (1504 in the core against 660 in the
       schematic), so a core bench run on the extracted core took 18 to 21 minutes with a CPU of
       its own in the full run, against the 12 minutes allowed.
     - Run time
     - KLU in both configurations (17 % less CPU, same iterations). Merging the fingers into one
       device each was tried and dropped, because the kit's model then gives 2.8 to 5.7 % less
       tank capacitance. The budget is still missed.
     - ``doc/notes/core-extracted-runtime.md``.
   * - L3
     - Once the benches simulate the extracted core, a column-line fault planted in the
       schematic alone no longer changes what the sweep simulates.
     - Fault not caught
     - The patch ties unit 10 to the wrong column line in both ``cells/core.spice`` and the
       layout script, and the fault rebuilds the layout. Units 10 and 11 are then
       interchangeable and the extraction names neither K net, so the sweep finds unnamed
       control nets by the row line that gates their decoder. The patched copy reads step_min
       -13.43 MHz at tt on the bank cells of two 2.7 um fingers. The fault now fails its own short DC bench of the decoders, where unit
       10 reads VDD at code 47 at every corner.
     - Planted fault ``core_column_line`` (fails ``bank_states``).
   * - L4
     - A tank-line via left out of the layout must not pass.
     - Fault not caught
     - LVS of the core compares the extraction with the schematic.
     - Planted fault ``core_tank_via`` in ``signoff/core.toml`` (fails ``lvs``).
   * - L5
     - The sweep takes each cell's capacitance from its schematic and the extracted bank wiring
       as one capacitance fitted at codes 0 and 255 (223 to 238 fF a side). Its band reads about
       1 % low at code 0 and 1.4 to 1.8 % high at code 255 against the core bench on the
       extracted core, and 100 to 116 MHz above its own driven core at code 255.
     - Accuracy of the steps
     - None. The span is about 2.5 % wider than the core bench's, so the largest step reads a
       little high and the smallest a little high too; both keep their margin.
     - ``sweep`` bench, ``check*_mhz`` figures; ``doc/notes/sweep.md``.
   * - M1
     - The model needs the pair's conductance at the current that the loop settles to, and the
       tank's capacitance at the regulated swing, or its frequency and amplitude mean nothing.
     - Model agreement
     - The model bench runs the free-running extracted core at codes 0, 128 and 255 first, then
       drives the same circuit at each code's own swing with VG held at the loop's level, and a
       replica of the pair and top source at 0.8 to 1.2 times that swing for g1 and g3.
     - ``model_agreement`` (0.29 % worst, code 128) and ``phase_noise`` (-116.9 dBc/Hz) in the
       ``model`` bench, CI run of 69d8fa6.
   * - M2
     - KLU is in the configuration's options, and ngspice gives no .noise with KLU. A .noise
       that follows transient ``save`` lines records nothing either.
     - Estimate not made
     - The noise decks switch to Sparse, and each .noise comes before any ``save``. The kit's
       rppd and rhigh are checked to give 4kTR in .noise first.
     - ``model`` bench (``resistors.sp``, ``driven_*.sp``, ``replica.sp``).
   * - F1
     - The platform's track script has the Metal1 to Metal5 pitches the wrong way round, so
       detailed routing of the counter took 146 s, and without a margin the hold slack at the
       fast library was 0.068 ns.
     - Run time, timing margin
     - Tracks at 0.48 um in x and 0.42 um in y, a FastRoute layer adjustment of 0.3, and a hold
       margin of 0.1 ns. ABC is given DIVCLK's 2.2 ns, since the platform took REFCLK's 20 ns.
     - ``flow`` bench (``flow_*`` rows: setup and hold slack 0.255 and 0.386 ns at the slow
       library, 1.338 and 0.134 ns at the fast one, no violation, CI run of 69d8fa6),
       ``doc/notes/counter-flow.md``.
   * - T1
     - At WSEL 8 a count is 0.78125 MHz and a step read from two counts can be two counts off,
       so a single sweep cannot hold the design's 3.40 MHz smallest step to 2 MHz.
     - Production test
     - A step inside the specification but within the guard is retested with 13 readings of
       each code, every START a whole number of half windows after the first, judged on the means.
     - ``tests/test_tester.py`` on ideal counts and ``tests/test_retest_rtl.py`` on the counter
       RTL with a behavioural DIVCLK; not run with the analog divider and tank (listed in
       ``signoff/pending``).

Review of the sign-off time
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y11
     - ``.ci/run`` took 82 and 91 minutes on clean clones and 468 CPU-minutes, against CI's hard
       limit of 120. Fifteen long transients of the extracted core (1504 transistors, 528 of
       them decoupling fingers and 518 varactor fingers) were about 375 CPU-minutes, and the
       column-line fault reran the sweep's 15 samples.
     - Blocks every later addition
     - Decoupling as a 91 fF MIM over each bank cell and the varactors as 2.7 um fingers (718
       transistors; core bench at tt 1006 to 628 CPU-s), DONE one REFCLK cycle after the window
       with the clear one cycle after the latch (testmode 1022 to 914 CPU-s), the column-line
       fault on the ``bank_states`` DC bench (faults 1104 to 18 s), the sweep's decoder pass
       without the varactor and decoupling devices (40 to 47 s down to 13 to 15 s a sample),
       both configurations run side by side, and the chirped divider and encoder benches at the
       time steps they resolve (7 ps and 40 ps). The clean-clone run of 69d8fa6 took 35.5
       minutes and 274 CPU-minutes (2268700, before the last two: 43.6 and 329, with a
       ``make main`` beside it). The top step at slow rose to 14.30 MHz (0.70 MHz under
       the limit), because the bank lines carry 90 fF less.
     - CI wall time and CPU-minutes; ``budget:ci`` in ``signoff/pending``;
       ``doc/notes/core-extracted-runtime.md``.

Review of the phase noise
-------------------------

The figures below are at typical from the model bench on the extracted core
(``signoff sim signoff/anavarlc.toml model --corner tt``), with run folders under ``/work/runs``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Leeson's estimate counts the pair's white noise only. VB reaches every varactor with
       36.1 nV/sqrt(Hz) at 1 MHz, and the loop copies its reference's noise onto the swing,
       which moves the frequency through the varactors. With every term the sum at code 137 was
       -105.8 dBc/Hz (``pn-model2``: Leeson -116.0, VB -111.9, loop -107.7, top source -124.3
       as an open-loop bound).
     - Binding figure missed
     - The model bench prints every term and the total (-105.8 dBc/Hz at code 137). A
       vb_buf filtered at the follower's gate read 3.4 to 3.7 nV/sqrt(Hz) at 1 MHz and took the
       VB term to -131.5 dBc/Hz, but it took ``swing_code0`` at slow to 0.686 V, so it is not in
       the design yet (``doc/notes/vb-buffer.md``). Two filtered set points met the loop
       reference's noise target and broke ``setpoint`` at slow under mismatch and
       ``bias_alone`` at fast (``doc/notes/amp-loop-reference-noise.md``).
     - ``phase_noise_total`` (open, in ``signoff/pending``); ``doc/notes/phase-noise.md``.
   * - Y8
     - Leeson's signal power came from the model's amplitude after free-running runs of 14 and
       8 ns that had not settled (0.946 V implied against about 0.84 V settled), about 1 dB
       optimistic.
     - Estimate optimistic
     - The code nearest 5.5 GHz gets a 20 ns closed-loop run of its own, and P_sig comes from
       the transistors' swing over its last 2 ns (0.843 V, drift -0.08 %/ns). Leeson's term
       moved from -116.9 to -116.0 dBc/Hz.
     - ``phase_noise``, ``model.swing_drift_5g5_pct_ns`` (figures printed as bounds above
       0.1 %/ns).
   * - Y9
     - ``make main`` stopped on a fresh clone, because it did not build the layout, and the
       README did not say how long it runs.
     - First use fails
     - ``main`` depends on ``setup``, ``cosim`` and ``layout``, and the README gives its run
       time and run folder.
     - ``make -n main`` on a fresh clone with an empty HOME names Magic; ``make main`` ran
       there (count_err -0.056).
   * - Z1
     - A set point filtered at PR no longer follows CT through the reference follower, and
       every move of CT becomes a swing error of 2 dCT / 0.74.
     - Breaks settling
     - PR is left as it is. The filter of the set point belongs at its mirror's gate; the two
       variants that did so are not kept (Y1).
     - ``amp_loop_stability`` and the swing rows, unchanged in the CI run.
   * - Z2
     - A decoupling capacitance on VB behind a filter would take the bank's 3.2 pC at a band
       jump and leave VB tens of millivolts off for microseconds.
     - Frequency error after a jump
     - The filter belongs at the follower's gate, with the follower driving VB at low
       impedance. With the buffer tried, the frequency on the extracted core at tt, first code
       0, was within 0.12 % of its final value from 20 ns after the step (5 ps windows,
       /work/runs/vb-core-tt0).
     - The core bench, once the filtered VB is in the design; ``doc/notes/vb-buffer.md``.
   * - V3
     - At ss, bcs passives, 1.08 V and 40 uA the second CML divider stayed balanced, and test
       mode latched 0.
     - Test mode dead
     - 8 um pairs, clock devices 2.75 times the diode, 16 fF coupling.
     - ``divider_sweep_low_gain``, ``test_count_ss_bcs`` (``make crossings``).
