Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the requirements and the
plan, and who reported only faults that they could show with a failing case. The first review gave
R1 to R11. A second reading of the plan and the specification gave C1 to C4, which were taken up
with the first loop. Nothing was simulated in either review, so each case names the test or run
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
       50.7 degrees with a 50 MHz pole and 2 ns delay). The margin rows of the model bench are
       pending.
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
     - Pending with the band search logic. The ring bench prints the largest band spacing
       (``ring.band_spacing_pct``).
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
     - Pending with the lock detector and the logic bench.
   * - R6
     - The synthesizer ran off an unlocked ring, with periods down to 408 ps.
     - major
     - SAFE makes the pointer step 16 phases, so CLK_OUT is the ring halved, and holds the synth
       logic in reset.
     - The pointer's SAFE path is in the synth cells bench (``benches/synth_cells.py``). The model
       run through cold start and relock is pending.
   * - R7
     - Losing the reference stopped the ring and froze the status with locked high.
     - major
     - ref_watch in the FB domain turns the pump off and raises ref_lost, the pins leave the IP,
       and the pointer keeps a binary index.
     - The binary index is in ``spice/pointer.sp``. ref_watch and its tests are pending.
   * - R8
     - Temperature drift after lock could overrun the control window.
     - major
     - Starving bias with a compensating temperature coefficient, drift under 3%.
     - The ring bench prints ``ring.drift_pct``. The model's temperature ramp is pending.
   * - R9
     - At 20 uA the filter resistor alone filled its jitter line.
     - major
     - Icp raised to 40 uA, the resistor on its own line of the noise book.
     - The pump runs at 40 uA (``benches/pump.py``). The noise book is pending.
   * - R10
     - The loop bench did not fit in 30 minutes, and ten cycles from lock never hold the step
       response's peak.
     - blocker
     - The loop bench measures only what it needs, trims VCTRL on its own deck, starts at the lock
       point with a 30 ps phase error as the step, and runs 210 ns. A probe of 20 ns set its
       length.
     - ``benches/loop.py --probe`` and the loop bench at every corner, recorded in
       doc/loop_timing.rst.
   * - R11
     - VHOLD could not precharge 22 to 69 pF within 0.2 us from a small bias cell.
     - minor
     - Buffered VHOLD and hold switches on both capacitor nodes.
     - ``spice/filter.sp`` holds both nodes, and the pump bench prints ``precharge_us`` (0.15 us
       at slow for the first-cut 69 pF). The filter recomputed for the measured ring gain holds
       354 pF, which the precharge no longer meets, so this case is open again and listed
       (``filter.precharge``) with the model's cold start.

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
     - Pending with ref_watch and the sequencer (``logic.ref_watch``). The stopped-reference test
       must check both pins.
   * - C2
     - The QUARTER-to-pointer budget counted from QUARTER ignores QUARTER's own delay after the
       mux edge, so a path with zero slack can arrive 100 ps late and load a mixed word.
     - major
     - The flow's budget is 490 ps less the mux-edge-to-QUARTER delay at the slow corner with its
       real load, less the clock tree's insertion delay, less the pointer's setup.
     - Pending with the flow (``logic.flow``). The synth cells bench gives the delay and setup.
   * - C3
     - SAFE rising asynchronously inside the index register's setup window could capture a
       mixed index and a 450 ps period.
     - major
     - SAFE is sampled by a flip-flop in the pointer on LOAD and acts only at the LOAD edge, in
       both directions, so it never reaches the index register directly.
     - ``spice/pointer.sp``. The synth cells bench launches SAFE from QUARTER only. A sweep of an
       asynchronous SAFE edge across the LOAD edge is listed (``case.safe_sweep``).
   * - C4
     - Bands 6% apart that span only 12% leave no window for a 3% temperature drift.
     - major
     - Each band must reach 11% on each side of VHOLD (half the spacing, the counting error, the
       drift and a 4% reserve), held by a row of the project's own.
     - ``ring.band_reach_pct`` in the ring bench, row ``band_reach`` of signoff/gazfa.toml.
