Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the requirements and the
plan, and who reported only faults that they could show with a failing case. The first review gave
R1 to R11. A second reading of the plan and the specification gave C1 to C4, which were taken up
with the first loop. Nothing was simulated in either of these reviews. The review of the first
closed loop on transistors then read its runs and gave F1 to F11, the review of the calibrated loop
gave G1 to G11, and the review of the signed-off loop gave H1 to H7. Each case names the test or run
that now covers it, or stands on the pending list (signoff/pending) where its part is not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first filter peaked at 60 degrees, leaving 50.7 degrees at typical after the regulator
       pole and the PFD delay, and the written Ctot formula carried an extra 2 pi.
     - blocker
     - Formula corrected, filter placed for a 70-degree peak (x = 5.67), Icp x Kvco held within
       0.5 to 1.8 of nominal.
     - ``tests/test_loop_math.py`` (20 uA, 3 GHz/V, x = 3.73 gives 22.7 pF and 5.64 kohm, and
       50.7 degrees with a 50 MHz pole and 2 ns delay), and the model bench's
       ``model.phase_margin_deg`` and ``model.bandwidth_mhz`` at every corner.
   * - R2
     - The divider's clock load on buffer 0 alone made phase 0 late by 2.5 to 10 ps.
     - blocker
     - Every buffer drives a mux input and one isolating inverter, and only phase 0's inverter
       drives the divider.
     - Ring, spacing, synth and loop benches all load the eight buffers alike. The spacing bench
       prints the systematic spacing of every phase with the divider in place
       (``spacing.systematic_error_ps``). The mismatch seeds are pending.
   * - R3
     - A four-probe search never counts code 0, and a 4% pass test fails for bands 4.8% apart.
     - blocker
     - Final code and its neighbour counted, the closer count wins, calibration fails only at
       code 0 or 15 and far off.
     - Logic bench cases ``midway`` (target midway between bands 8.8% apart, random FB phase),
       ``band_zero`` and ``calibration_fails_slow`` and ``_fast``. The ring bench prints the
       largest band spacing (``ring.band_spacing_pct``).
   * - R4
     - A new word took two to four output cycles, and a word taken bit by bit could give a
       400 ps period.
     - blocker
     - The pointer takes I and C[3:0] together at LOAD, one output cycle after the launching
       QUARTER edge.
     - Synth bench, hand-off at each of the four positions of a group
       (``synth.switch_cycles``, ``synth.min_period_ps``).
   * - R5
     - Lock detection sampled on REF's rising edge and missed small frequency errors.
     - major
     - Sample on REF's falling edge, lock after two exact windows, loss after a 256-cycle window
       off by more than one count.
     - Logic bench cases ``oscillator_low``, ``oscillator_high``, ``oscillator_high_2p5`` and
       ``fb_offset``.
   * - R6
     - The synthesizer ran off an unlocked ring, with periods down to 408 ps.
     - major
     - SAFE makes the pointer step 16 phases, so CLK_OUT is the ring halved, and holds the synth
       logic in reset.
     - The pointer's SAFE path is in the synth cells bench (``benches/synth_cells.py``), and the
       model bench gives ``model.min_period_ps`` through cold start, relock and a lost reference
       at every corner.
   * - R7
     - Losing the reference stopped the ring and froze the status with locked high.
     - major
     - ref_watch in the FB domain turns the pump off and raises ref_lost, the pins leave the IP,
       and the pointer keeps a binary index.
     - The binary index is in ``spice/pointer.sp``. The logic bench's ``ref_stopped`` case and the
       model bench's lost-reference run (``model.ref_lost_droop_mv``).
   * - R8
     - Temperature drift after lock could overrun the control window.
     - major
     - Starving bias with a compensating temperature coefficient, drift under 3%.
     - The ring bench prints ``ring.drift_pct`` (+13% to +15%, far over the plan, listed as
       ``ring.drift``). The model's ramp from -20 C to 110 C after a cold lock holds lock at every
       corner (``model.temperature_ramp_locked``).
   * - R9
     - At 20 uA the filter resistor alone filled its jitter line.
     - major
     - Icp raised to 40 uA, the resistor on its own line of the noise book.
     - The pump runs at 40 uA (``benches/pump.py``), and the noise book gives the resistor its
       own line (1.61 to 1.68 ps, doc/noise_budget.md).
   * - R10
     - The loop bench did not fit in 30 minutes, and ten cycles from lock never hold the step
       response's peak.
     - blocker
     - The loop bench measures only what it needs, trims VCTRL on its own deck, starts at the lock
       point with a 30 ps phase error as the step, and runs 136 ns, three reference cycles past the
       latest settling plus the 20-cycle lock window. A probe of 20 ns set its first length.
     - ``benches/loop.py --probe`` and the loop bench at every corner, recorded in
       doc/loop_timing.rst.
   * - R11
     - VHOLD could not precharge 22 to 69 pF within 0.2 us from a small bias cell.
     - minor
     - Buffered VHOLD and hold switches on both capacitor nodes.
     - ``spice/filter.sp`` holds both nodes, and the pump bench prints ``precharge_us`` on the
       354 pF filter (see F4 below).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With REF stopped the REF-domain sequencer has no clock, so SAFE stays low and locked stays
       high while VCTRL leaks towards VHOLD and the output period falls to 477 ps.
     - major
     - ref_lost forces SAFE high and locked low without a REF clock, and only the sequencer's
       relock releases them.
     - Logic bench case ``ref_stopped``, which checks the SAFE, LOCKED, PUMP_EN and REF_LOST pins
       while REF is stopped for 2 us and the relock after it.
   * - C2
     - The QUARTER-to-pointer budget counted from QUARTER ignores QUARTER's own delay after the
       mux edge, so a path with zero slack can arrive 100 ps late and load a mixed word.
     - major
     - The flow's budget is 490 ps less the mux-edge-to-QUARTER delay at the slow corner with its
       real load, less the clock tree's insertion delay, less the pointer's setup.
     - The synth cells bench's ``--setup`` mode measures the pointer's setup of I and C against the
       CLK_OUT rise of the LOAD edge: 119.71 ps at slow (C0 rising, late at 117.71 ps), where the
       earlier budget had taken 80 ps (doc/pointer_setup.md). flow/constraint.sdc now budgets I and
       C at 343 ps from the QUARTER pin (490 ps less 27 ps from CLK_OUT to QUARTER at slow and
       120 ps of setup), with the tree counted through propagated clocks (doc/flow.md). On the
       routed layout and its SPEF the path to C[1] has +51.3 ps at slow (the flow bench's run at
       c817f67), and the ``logic_setup_slack`` row holds every path of the logic at both corners.
       The setup mode has not run at fast (``pointer.setup``).
   * - C3
     - SAFE rising asynchronously inside the index register's setup window could capture a
       mixed index and a 450 ps period.
     - major
     - SAFE is sampled by a flip-flop in the pointer on LOAD and acts only at the LOAD edge, in
       both directions, so it never reaches the index register directly.
     - ``spice/pointer.sp``. The synth cells bench launches SAFE from QUARTER, then sweeps an
       asynchronous SAFE edge across the LOAD rise in both directions (``make synth_cells``, runs
       build/safe/chains_CORNER at commit a5dbe73): shortest period 499.98, 499.96 and 500.00 ps
       at typical, slow and fast, no runt and no select fault. At slow an edge 8.8 ps before the
       LOAD rise left the SAFE flop undecided until 10 ps after the LOAD edge, which is listed
       with its fix (``pointer.safe_resolution``, doc/failures/safe-held-late-resolution.md).
   * - C4
     - Bands 6% apart that span only 12% leave no window for a 3% temperature drift.
     - major
     - Each band must reach 11% on each side of VHOLD (half the spacing, the counting error, the
       drift and a 4% reserve), held by a row of the project's own.
     - ``ring.band_reach_pct`` in the ring bench, row ``band_reach`` of signoff/gazfa.toml.

Review of the first loop
------------------------

This review read the runs of the first closed loop on transistors, so its cases carry measured
figures. Figures below come from the schematic unless they are marked as the model's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The first regulator put 7.3 nV/rtHz on VREG, 4.98 ps through the loop at 15 GHz/V on its
       own.
     - blocker
     - The regulator was redesigned (spice/regulator.sp): a 720 uA tail, a wider and longer input
       pair and mirror, 14 pF of compensation.
     - The regulator bench (``benches/regulator.py``, ``make regulator``) and the noise budget in
       the model bench, which prints ``model.jitter_ps`` with its book by source and the VREG
       noise at 1 and 10 MHz. The regulator's line is 1.04 to 1.14 ps and the jitter 2.31 to
       2.70 ps over the corners (doc/noise_budget.md).
   * - F2
     - At the fast-hot end the slowest band counts 13% to 25% fast at VHOLD, past the plan's
       acceptance of a fast end code.
     - major
     - A REACH register (reset 24 counts of 64, 37.5%) accepts a fast end code within REACH, the
       bands are measured at 0.607 x VDD at both supply ends, and the sequencer fails a lock that
       takes more than 2 us after the search.
     - Logic bench cases ``cold_start_fast_hot_low`` and ``_high`` on the ring bench's curves at
       ff, 110 C and both supply ends (the slowest band counts -1.0% and +21.3%, in the ring bench runs
       named in tests/cases/band_curves_fast_hot_low.csv and _high.csv), ``reach_13_percent``,
       ``reach_25_percent``, ``lock_timeout`` and ``calibration_fails_slow`` and ``_fast``. The ring
       bench prints ``ring.slowest_band_error_pct`` and ``ring.band_reach_own_hold_pct``.
   * - F3
     - At slow-cold the ring bench measured a starting ring as a band frequency, and its table
       passed.
     - major
     - A band window counts only a settled oscillation (two whole periods, every half period
       at 80% of VREG or more, periods within 0.5%), or the bench fails naming the band and VCTRL.
       The ring is started by a 2 fC charge pulse in place of an ``.ic``, and its start-up from
       the balanced state is measured on its own (``benches/ring.py startup``).
     - Unit tests ``test_slow_first_period_of_a_start_fails`` and
       ``test_growing_oscillation_in_the_first_window_fails_naming_band_and_control`` in
       tests/test_ring.py. The ring bench at slow-cold (``python3 tools/hand_run.py slow
       build/ring/ring_slow_cold --temp -20 -- python3 benches/ring.py``) settled every window,
       with 43.5% of reach from the bias cell's VHOLD. From the balanced state with no kick the ring
       reaches a settled oscillation at slow-cold in every band within 22.9 ns at 0.35 V, 11.9 ns
       at 0.4037 V, 9.6 ns at 0.425 V, 8.1 ns at 0.4461 V and 4.6 ns at 0.50 V, against the
       bench's 30 ns (``python3 tools/hand_run.py slow build/ring/startup_slow_cold_a --temp -20
       -- python3 benches/ring.py startup 0.35 0.4037``, and ``startup_slow_cold_c`` with
       ``startup 0.425 0.4461 0.50``). The ring bench at all five crossing cases of
       ``make crossings`` (slow-cold, fast-hot at both supplies, passives crossed both ways) again
       settled every window (build/crossings/ring_CASE), in runs made again on the present
       circuits with the buffer's long mirrors and the node shunts.
   * - F4
     - The 354 pF filter could not be precharged in the 0.4 us slot by a buffer and switches
       sized for 69 pF.
     - blocker
     - The VHOLD buffer is class AB (0.9 to 2.6 mA of pull-up), the C1 switch has 1024 fins, and
       the search probes 32 REF cycles.
     - The pump bench's ``precharge_us`` to within 1 mV: 0.19 us at slow and 0.20 us at slow-cold
       (``python3 tools/hand_run.py slow build/bias/pump_slow -- python3 benches/pump.py``, and
       ``build/bias/pump_slowcold`` with ``--temp -20``).
       The model bench's ``model.precharge_us`` and ``model.lock_us`` at every corner
       (``cold_start`` row).
   * - F5
     - The pump had no enable of its own, so ref_watch could not turn it off, and VCTRL fell
       134 mV in 1 us without REF.
     - major
     - A PUMP_EN pin of the IP (spice/gazfa.sp), driven by the sequencer, low through precharge
       and search and forced low by ref_lost, in the transistors, the model and the logic bench.
     - The model bench's lost-reference run (``model.ref_lost_droop_mv`` under 5 mV at every
       corner) and the logic bench's ``ref_stopped`` case.
   * - F6
     - CI with the loop bench at fast taking 45 to 55 minutes of one core was heading past its
       time.
     - major
     - The loop bench runs 136 ns, at 3.5 ps at the fast corner (3 ps for the benches built on its
       deck), sweeps only the bands around its probe's guess, and fits its gain over the whole
       trim (doc/failures/loop-trim-gain.md, doc/loop_timing.rst, ``make loop CORNER=fast`` at
       59e2add). signoff queues its runs in the order of the rows,
       which put the fast loop tenth of eleven behind eight slots, so ``make check`` gives every
       run a slot (``signoff run -j 13``) and all start at once. The crossings, the doubled
       wire loads and the SAFE sweep are make targets outside CI.
     - .ci/run prints its elapsed minutes: 41 in a fresh clone of commit 5cdeb1d with the 30
       spacing seeds, the 10 synth seeds and the power bench in it, on this 8-core machine with
       nothing else running. doc/ci_timing.rst records the wall time of each bench at each corner
       in that run; the synth bench's seeds were the longest at 40.2 minutes, the fast loop 39.2.
       The seeds run at a 3 ps step and a lower priority so that the single runs keep their cores,
       the synth seeds trim on the oscillator with only the mux as its phase load, and the unit
       tests run beside the sign-off. The aim of 30 minutes is not reached: the whole sign-off
       is about 300 CPU-minutes on 8 cores, of which the two seed benches take about 110 (the
       CPU times of the runs at doubled wires in doc/wire_loads.rst).
   * - F7
     - The model's oscillator ran at 5.7 GHz at 0 V, where the ring does not oscillate.
     - blocker
     - The model bench measures the band in use below the window (0.31, 0.27 and 0.24 V) and
       ``gazfa_vco.va`` stops below the lowest running point and is monotonic above it.
     - tests/test_model_vco.py, and ``model.min_period_ps`` through cold start at every corner. The
       transistor run of the same precharge ramp is G7 below.
   * - F8
     - A bound of 2 ns on every QUARTER period fails a healthy loop at FREQ 10.0.
     - major
     - Under 2 ns is checked while SAFE is high, 1.96 ns (4 x 490 ps) in lock.
     - The model bench's ``model.quarter_min_safe_ns``, ``model.quarter_min_locked_ns`` and
       ``model.quarter_violations`` through cold start, relock and a lost reference. The flow times
       QUARTER at 1960 ps with the 5% derate (flow/constraint.sdc); the routed layout meets it with
       +43.2 ps of setup slack at slow (flow bench, ``logic_setup_slack``, sign-off run of 90e011b, and the bench's run at c817f67).
   * - F9
     - A tile that lost lock during a ramp jumped from 800 ps to 500 ps when SAFE fell.
     - minor
     - With ramp_enable the synth leaves reset at the slowest word and ramps to the target.
     - Logic bench case ``ramp_lost_lock``, which checks every step after SAFE falls.
   * - F10
     - Doubling the wire loads barely moves the ring, so it says little about layout.
     - minor
     - A report of each block's wire load as a share of its node capacitance, and the band plan
       with the ring at 0.8 of its speed.
     - doc/wire_loads.rst, written by ``make wire_loads`` (tools/wire_loads.py): every bench with a
       wire load (ring, model and loop at every corner; spacing, synth and power at typical) ran
       at 0.30 fF at commit a5dbe73 and is set beside the sign-off run of ``bash .ci/run`` at
       commit 5cdeb1d. Every binding row still holds; the largest loss is phase_spacing, from
       +1.016 to +0.776 ps of margin (2.984 to 3.224 ps over the 30 seeds, 6.0% of the limit), and
       the synth's shortest period over its 10 seeds moves from 497.12 to 496.43 ps. An 18.6 fF load
       on each phase node slows the ring to 0.8 of its speed, and 2.5 GHz then stays inside two
       adjacent bands at every corner (overlap 43.8%, 16.8% and 50.1% at typical, slow and fast).
       The wire shares are read from each block's own delay at 0.15 and 0.30 fF (G6 below).
   * - F11
     - FB sat 2.6 ps before REF in lock, unexplained.
     - minor
     - The PFD bench measures the static offset with equal and with real input edges. It is under
       1 ps at every corner, and the loop's offset is the tail of its own 30 ps step
       (doc/failures/pfd-static-offset.md). The datasheet states it at the crossings, and the
       loop's phase error in lock at each corner (doc/datasheet.md, Block figures and Crossings).
     - The PFD bench's ``static_offset_ps`` and ``static_offset_real_ps`` (``make pfd``): -0.60
       and +0.64 ps at typical, -0.50 and +0.35 ps at slow, -0.33 and +0.97 ps at fast.

Crossing cases
--------------

Every block's shortest bench ran once at the five crossings of the specification's ranges
(doc/crossings.rst, ``make crossings``). One case failed and was mended; none needed a row of its
own, since the sign-off corners already reach the failing operating point.

.. list-table::
   :header-rows: 1
   :widths: 12 34 30 24

   * - Case
     - What failed
     - Mend
     - Covered by
   * - slow-cold (ss, 0.665 V, -20 C)
     - The regulator bench's load deck found no operating point, and once the phase buffer's
       mirrors were lengthened, ring sweeps at ss and -20 C lost it too, on KLU as well
       (doc/failures/crossing-regulator-slow-cold.md, doc/failures/buffer-operating-point.md).
     - A 1 Gohm shunt on every node of the ring bench's decks, and the sparse solver as a ring
       sweep's last attempt.
     - The ring bench at the slow corner in CI, whose drift sweep at -20 C is the same ss, cold
       operating point (it failed there before the mend and finished after it,
       ``build/hand/ring_slow``), and the model bench's drift sweep at slow. The regulator and
       ring at slow-cold were run again after the mend and finished (build/crossings).
   * - the other four cases
     - Nothing: every bench finished and every row it gives was met, the loop locking at each
       case (locked = 1, reference spur -83.7 to -94.5 dBc, model within 6.4% to 8.9%; at slow-cold it locked too, with -89.4 dBc and 5.8%).
     - none
     - doc/crossings.rst

Review of the calibrated loop
-----------------------------

The calibrated loop (control logic, model with the logic co-simulated, noise budget, mismatch seeds,
crossings, doubled wire loads and power) was read block by block, with broken-loop and start-up runs
of the regulator, held-out spacing and synth seeds, the dither in Icarus and the Yosys netlist from
an unknown state. It gave G1 to G11. The four planted faults of G5 and G11 are in
signoff/gazfa.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The regulator kept about 61 degrees with the running ring's incremental load, but 19 with
       the ring's DC resistance alone, 4 to 6 with a stopped ring's 10 kohm, and no regulation with
       no load, and it rang for about 90 ns at start-up.
     - major
     - 100 ohm in series with the compensation capacitor, which went from 14 pF to 7 pF, and a
       200 uA sink on VREG mirrored from IREG (spice/regulator.sp,
       doc/failures/regulator-light-load-margin.md, doc/failures/regulator-zero-settling.md).
     - The regulator bench (``make regulator``) opens the loop by double injection at no load,
       10 kohm, the ring's DC and incremental loads at 0.35, 0.425 and 0.50 V and band 0 at
       0.50 V, and prints the closed-loop peaking and a start-up transient from a cold filter. It
       runs in the sign-off at every corner under the project row ``regulator_margin`` (45 degrees).
       At commit cbcf8d6 the worst margin was 56.8, 58.4 and 53.1 degrees at typical, slow and fast,
       with 2.2 to 2.4 dB of peaking. The whole bench gave 57.7 degrees at slow-cold and 54.7 at
       fast-hot-low, and the other three crossings 53.9 degrees or more on the resistor loads. A broken-loop transient with the transistor ring on VREG gave 81.5 degrees
       in band 7 and 79.0 in band 0, within 1 degree of the resistor loads. The regulator's line in
       the noise budget is 1.11 ps at typical (model bench at cbcf8d6).
   * - G2
     - CLK_OUT rose with no mux edge when RSTB was released with the mux output high.
     - major
     - The toggle takes RSTB through two flops clocked on the falling mux edge, so the counter
       leaves reset while the mux output is low (spice/toggle.sp,
       doc/failures/toggle-reset-release.md).
     - ``make synth_cells_release`` sweeps the RSTB rise over one mux period, 16 points and 8
       bisections a corner: no fault at typical, slow and fast, shortest high and low 406.1 and
       388.9 ps (commit 6edb4ae circuits). Four of its points run in the sign-off as bench
       ``synth_release`` under the project row ``reset_release``; the old toggle gave two faults
       on the same points. The cold start, with RSTB high before the ring runs, is counted by
       ``make precharge``: no fault at typical, slow-cold and fast (doc/precharge_ramp.rst).
   * - G3
     - One SAFE flop was still deciding 10 ps past the LOAD edge at slow.
     - minor
     - A second SAFE flop on LOAD in the pointer, both set at reset, so SAFE acts one group later
       on both edges. The sequencer's SAFE_WAIT lasts 8 REF cycles, and the model's synthesizer and
       the logic bench's loop model take both flops.
     - The SAFE sweep at slow over edges within 20 ps of the LOAD rise (24 points, commit
       d6bf12c): no held fault, the first flop decided 334.5 ps after its LOAD rise at worst.
       tests/test_model_synthesizer.py, the logic bench's ``safe_entry`` case, and the model bench's
       ``model.min_period_ps`` at every corner. The whole sweep at typical and fast is not rerun
       (``pointer.safe_sweep``).
   * - G4
     - The paired dither left the ten-cycle carry pattern of FREQ 10.1 and a -20 dBc spur.
     - stretch
     - An independent uniform offset every cycle from a 64-bit LFSR, with the paired mode kept as
       CONTROL.dither_paired (rtl/synth.sv, doc/logic.md).
     - The logic bench's dither cases at 10.02, 15.98 and 10.1 in both modes, every group checked
       against a bit-exact replay, the mean held to four times b / sqrt(3N) (1e-4 and a per-group
       carry count in the paired mode). ``model.frac_spur_dbc`` is -47.55 dBc at every corner on the
       independent mode, with its method in doc/noise_budget.md and both attempts in
       doc/attempts/fractional_spur.md.
   * - G5
     - Faults on long benches would break CI's time.
     - major
     - The faults go on short runs.
     - Three faults are planted (doc/planted_faults.md). ring_band_bit wires the bit-2 band
       switch to B1 and is caught by the new ``band_weights`` row (a deck of 31 to 57 s a corner,
       220% against 20%, clean 8.2% to 10.3%). band_search_sign inverts the band search's probe
       decision and is caught by the logic bench (14 failures, 515 s). pump_bias_diode draws the
       pump's bias diode with 2 fins in place of 4, which doubles the pump current, and is caught by
       ``bandwidth_typical`` in the model bench at typical (9.31 MHz against 4 to 6 MHz, 24 minutes
       on one worker, about 12 on three). The sign-off run of e19d3b4 caught all three (faults 3 of
       3, 12 minutes after the benches), timed in doc/ci_timing.rst. The fourth, router_pass_limit,
       is the layout fault of G11. The sign-off run of 90e011b caught all four (faults 4 of 4, 22.6
       minutes after the benches, the router fault's flow rerun the longest at 22.5).
   * - G6
     - The wire shares of F10 found no operating point.
     - minor
     - Each block's share is read from its own delay at 0.15 and 0.30 fF.
     - doc/wire_loads.rst (``python3 tools/wire_loads.py shares``): at typical the ring period moves
       0.40%, the phase buffer 7.5%, the divider 24.7%, the PFD reset pulse 44.1%, the pump's
       turn-off 13.1%, mux to CLK_OUT 28.2% and the pointer's select 21.5%.
   * - G7
     - The model's ring below the window had no transistor run beside it.
     - minor
     - ``make precharge`` runs the IP on transistors from power-up through the precharge beside the
       model's cold start, on full-swing periods at the same VREG.
     - doc/precharge_ramp.rst: on the present circuits the model lies 0.76% above the transistors at
       typical and 4.65% at slow (``make precharge``, commits dbffc5f and 3c8e9e0), within the
       plan's 5%, where the older regulator gave 6.17% at slow (three attempts in
       doc/attempts/precharge_ramp.md). At fast the model lies 0.11% under the
       transistors (ramp at fbe24c6, analysed at 3a495a6). No SAFE CLK_OUT period under 490 ps or
       QUARTER period under 2 ns in any run, and no reset release fault at typical, slow and fast.
   * - G8
     - The spacing sigma of about 1.1 ps leaves 4 ps at only 3.6 to 3.8 sigma.
     - major for the product
     - The datasheet states the sigma and the expected fraction of parts over 4 ps.
     - doc/datasheet.md (Phase spacing under mismatch), written by tools/datasheet.py from the
       sign-off run: a sigma of 1.072 ps as the spacing bench prints it and 1.143 ps with each
       seed's sum held, and 1 part in 657 and 1 in 267 over 4 ps (run of 25fe4fe).
       tests/test_datasheet.py checks the fraction and the sigma with known answers.
   * - G9
     - The synth bench's reference could start one group late.
     - minor
     - The bench starts its reference at the logic's first launch read from the waves.
     - tests/test_synth.py (a QUARTER edge 7 ps after the release with FREQ 13.99), and seed
       synth-01 at typical, 497.23 ps and one cycle.
   * - G10
     - CI failed with anything else loading the machine.
     - major
     - Every time-out at least 2.5 times the quiet wall time, and a load plan of the slots and seed
       workers. Fourteen slots now start the loops, the logic bench and the flow with the first
       runs, and the loop, synth, regulator and model benches are shorter in wall time.
     - doc/ci_timing.rst gives each run's wall time beside its time-out, the faults' runs
       included (sign-off run of 90e011b), and tests/test_ci_timing.py. With the flow and its
       fault the plan gives 81 minutes and that run took 96, so 60 minutes is not reached
       (``ci.time``, three attempts in doc/attempts/ci_time.md).
   * - G11
     - A layout fault by congestion crashes in global routing.
     - major
     - Route with congestion allowed, or a slip that ends in counted violations.
     - flow/config.mk routes with ``-allow_congestion`` and stops the detailed router at pass 12.
       tests/faults/router_pass_limit.patch stops it after its second pass. On a patched copy of the
       project the flow bench ran to its end and printed every figure, with 155 router violations
       (``python3 benches/flow.py`` at commit 3724383, 23.3 minutes on four threads), and the
       sign-off catches it through ``logic_routing`` (sign-off run of 90e011b).

Review of the signed-off loop
-----------------------------

This review read the synthesizer cells, the synth logic and the documents of the loop that met every
row, and reran held-out cases. H1 and H2 are hazards of the clock path that no row saw.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - SAFE reset the synth logic asynchronously, so I and C jumped to 15 and 1111 at any moment
       while the pointer still took its word, and a jump inside the pointer's setup window could
       load a mix of old and new bits and a runt.
     - major
     - SAFE passes two QUARTER flops and then resets the synth registers synchronously, so the
       third QUARTER rise after SAFE launches the reset word as a timed launch (rtl/synth.sv).
       Leaving SAFE is unchanged.
     - The logic bench's ``safe_entry`` case counts changes of I and C off a QUARTER rise through
       a relock, a lost lock, enable and a stopped reference, and ``tests/test_logic_rtl.py``
       shows it failing on the old asynchronous reset; ``tests/rtl/synth_tb.sv`` checks the same
       on the synth logic alone. The flow times the launch (``flow.setup_slack_ns``). On
       transistors, ``make synth_cells_entry`` with the logic co-simulated swept SAFE's rise over
       a whole group at typical and slow (30 points each, no fault, shortest period 499.94 ps,
       doc/safe_entry.md). Its short case costs 9.5 CPU minutes, so it is not in the sign-off
       (``pointer.safe_entry``).
   * - H2
     - The toggle's release flops and the flops that they release were clocked on parallel
       inverter paths from the mux output, one gate of margin at every RSTB phase.
     - major
     - The data of the h and m flops is held low until release is high, and both release flops
       keep their output, after a slow-cold seed showed a half-evaluated release flop that cut
       CLK_OUT's first high time to 65.4 ps (doc/failures/toggle-release-race.md,
       doc/failures/toggle-release-half-evaluation.md).
     - The sign-off bench synth_release prints ``release_margin_ps`` beside its faults (row
       ``reset_release``). ``make synth_cells_release_seeds`` released RSTB 1 ps either side of
       both mux edges over 10 mismatch seeds at typical and at the slow-cold crossing: 0 faults,
       least margin 149.23 and 139.68 ps (commit fa6ae7a). A same-edge capture at slow-cold
       (``toggle.release_capture``) and the whole release sweep (``toggle.release_sweep``) are
       open items.
   * - H3
     - The synth bench named its logic image by absolute path, so every seed failed in a clone
       under a folder with a capital letter, since ngspice lowercases d_cosim's arguments.
     - minor
     - Every bench that co-simulates builds its logic image in its run folder and names it from
       there, and a path with capitals, spaces or quotes is refused.
     - ``tests/test_synth.py`` runs ngspice, d_cosim and Icarus from a folder with capitals and a
       space (doc/failures/synth-cosim-path-case.md).
   * - H4
     - The synthesizer cells ran on VDD, and a 35 mV VDD step inside one output cycle took the
       worst seed to 488.48 ps at typical and 487.32 ps at slow.
     - major
     - The pointer, mux and toggle run from VDD through 50 ohm and 100 pF (spice/synthesizer.sp),
       so a step moves the edges over many cycles.
     - ``make synth_supply`` at three corners on seed 1 and seed 4 (shortest period under the
       step 490.95 to 491.68 ps, commits ca6acac and 9980b16, doc/supply_step.md), stated in the
       datasheet. Attempts in doc/attempts/supply_step.md.
   * - H5
     - README and the datasheet gave figures that differed from the run that they named.
     - minor
     - README's table of results is written by the datasheet's generator from the same run
       folder.
     - ``tests/test_datasheet.py`` holds README's table to the datasheet's rows and run.
   * - H6
     - The gate-level reset test never left SAFE, so I and C were never checked out of reset on
       the netlist.
     - major
     - The flow bench simulates its routed netlist with the platform's cell models around the
       logic bench's loop model, which locks, SAFE falls and four words are launched with the
       dither on.
     - ``flow.gate_unknown_outputs`` (project row ``logic_gate_reset``) from X and ten fixed-seed
       random states, and ``tests/test_gate_level.py`` (doc/flow.md, Gate-level reset test).
   * - H7
     - CI's wall time was a machine figure, 41 minutes quietly and 78 to 96 elsewhere, with no
       budget that a slower machine would keep.
     - major
     - The sign-off is budgeted at 240 CPU minutes. Every command bench prints its CPU minutes,
       ``make check`` prints the whole sign-off's, and doc/ci_timing.rst sets them against the
       budget. The flow pads its cells, keeps part of M2 and M3 free and places on one thread, and
       the power bench stops its flow after the clock tree.
     - doc/ci_timing.rst from the fresh-clone ``bash .ci/run`` of commit 4a9bbdf: SIGNOFF PASS in 38
       minutes, 256.8 CPU minutes against 240, with attempts 4 to 9 on the CPU budget in
       doc/attempts/ci_time.md (``ci.time``).

Found while shortening the sign-off
-----------------------------------

Two faults came up while the benches were made shorter. Neither was reported by a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The synth bench dropped SAFE 2 ns after the cells' release, within 50 ps of the pointer's
       first LOAD rise in nine seeds, and three seeds ran one SAFE group fewer with no check
       noticing (doc/failures/synth-safe-load-rise.md).
     - minor
     - SAFE falls midway between two LOAD rises, and the bench counts the SAFE groups.
     - tests/test_synth.py (test_safe_groups_counts_whole_groups_of_sixteen,
       test_words_start_in_the_trim_window_and_safe_falls_between_load_rises), and all ten seeds
       at typical at dff8303 with two SAFE groups each.
   * - S2
     - The model's co-simulation failed in a run folder with a capital letter in its path, since
       ngspice lowercases d_cosim's arguments (doc/failures/model-cosim-path-case.md).
     - minor
     - The logic image is named relative to the run folder, and a path with capitals is refused.
     - Two tests in tests/test_model_cosim.py, and the planted fault's copy of the project.
