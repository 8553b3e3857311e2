Loop bench timing
=================

The loop bench runs the whole PLL on transistors: bias, PFD, pump, filter, regulator, ring, the
eight buffers each loaded by a mux input and an isolating inverter, and the divider, about 330
devices. Before the bench was given its run length we timed the first 20 ns of its deck with
``benches/loop.py --probe``, one ngspice thread on an otherwise shared 8-core machine. The CPU
time is that of the ngspice child process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - CPU per simulated ns
     - Run
   * - typical
     - 2 ps
     - 8.25 s
     - ``tools/hand_run.py typical build/loop/probe_typical -- python3 benches/loop.py --probe``
   * - typical
     - 4 ps
     - 5.1 s
     - the same deck with the step changed by hand
   * - slow
     - 4 ps
     - 5.72 s
     - ``tools/hand_run.py slow build/loop/probe_slow -- python3 benches/loop.py --probe``

A step of 4 ps (100 steps a ring cycle) moved the buffer edges by under 8 ps over 20 ns against
the 2 ps run, a drift of 0.04% in frequency that the loop removes, and it moved no edge by more
than a fraction of a picosecond within a cycle. Lowering reltol from 1e-4 to 1e-3 changed neither
the edges nor the time, so the bench keeps 1e-4.

The bench starts at the lock point, so the run only has to hold the step response and the
20-cycle lock window. With the filter of the measured ring gain the loop settles within 5 ps of a
30 ps step 36 to 40 ns after the first reference edge, which comes 7.8 ns into the run, so the
bench runs 136 ns (33 reference edges). The lock window then starts three reference cycles after
the latest settling, and it still holds the edge at which the model differs most (edge 31 at fast,
6 at typical and 27 at slow in the sign-off run of 25fe4fe). The divider is released 6 ns in, after the kicked
ring has settled, and VCTRL is trimmed on the loop deck itself (open-loop runs of 16 ns with the
pump off) until the ring is within 0.003% of 2.5 GHz, because a residual frequency error decays
only with the filter's zero (0.18 us) and a 0.085% error kept the phase error near 20 ps to the
end of the run. The run was 210 ns at first and 150 ns later. The step's slow tail is still in the
last cycles, so the worst error over the window depends on the frequency error that the trim
leaves (3.06 ps at typical in the sign-off run, where the trim ended 32 ppm fast).

At the fast corner ngspice stalls on the smallest nodes with a 4 ps step and finds no operating
point without 1 Gohm shunts (doc/failures/loop-fast-operating-point.md). That corner first ran at
2 ps, then at 3 ps, about 8.1 s per ns against 11.4 s on the same loaded machine, and the bench's
own decks now run at 3.5 ps. The first 24 ns of the sign-off run's main deck at fast, which hold the
kicked start where 4 ps stopped (at 1.98 ns), went through at 3.5 ps in 6934 time points. The
precharge and power benches, which build on the same deck, keep 3 ps. Every deck of the bench that
ngspice gives up on is run once more at 3 ps, which happened once at typical, in one open-loop trim
run.

We tried three more ways to run the fast corner at 4 ps, each on the main deck at the fast lock
point for 20 ns (scratch runs in build/coord/probe), and all three failed with "Timestep too
small": the KLU solver (at 2.66 ns), 1 fF on each of the seven spare isolating inverters, as the
ring bench has (at 2.73 ns), and the ring started by a charge pulse in place of its ``.ic`` (at
18.6 ns). KLU at 3 ps took 9.96 s per ns against 8.1 s without it, so the bench keeps the default
solver.

.. list-table:: Loop bench, whole corner, one core each on a shared 8-core machine (schematic)
   :header-rows: 1

   * - Corner
     - Step
     - CPU per simulated ns
     - Whole bench (wall)
     - Run
   * - typical
     - 4 ps (one trim run at 3 ps)
     - 6.13 s
     - 32.7 min
     - ``python3 tools/hand_run.py typical build/final/loop_typical -- python3 benches/loop.py``
   * - slow
     - 4 ps
     - 6.11 s
     - 29.3 min
     - ``python3 tools/hand_run.py slow build/final/loop_slow -- python3 benches/loop.py``
   * - fast
     - 3 ps
     - 7.77 s
     - 38.6 min
     - ``python3 tools/hand_run.py fast build/final/loop_fast -- python3 benches/loop.py``

These three ran side by side with other benches, so the machine was loaded throughout. The times
of the sign-off run are in doc/ci_timing.rst.

Shorter bench
-------------

The band in use is still the one nearest 2.5 GHz at VHOLD, but the bench sweeps only the band that
the ring bench's probe points to and its neighbours, adding neighbours until the nearest band has
both of its own measured. A band's frequency falls as its code rises, so this is the band that a
sweep of all 16 would pick. The other changes:

- The trim stops where the next secant guess rounds to a VCTRL that has already run, because the
  deck gives VCTRL to 10 uV and the run would only repeat. In the sign-off run the fifth trim run
  at typical repeated the fourth (0.42456 V).
- The regulator response that the model takes from a ring bench lock run is run at 4 ps, falling
  back on 2 ps, because it reads only the VREG step. The ring bench keeps 2 ps for its spacings.
- The main run is 136 ns, and 3.5 ps at fast (above).

We ran the fast corner with ``make loop CORNER=fast`` at commit 59e2add (run folder
build/loop/fast) and the typical corner with ``python3 tools/hand_run.py typical build/loop/typical
-- python3 benches/loop.py`` at commit 26606ac, which holds the same bench, both schematic and
beside about ten other ngspice runs on the 8-core machine (load average near 11). The bench took
2138 s of CPU and 42.0 minutes of wall time at fast, and 1889 s and 31.8 minutes at typical. Its
figures beside those of the sign-off run of 25fe4fe:

.. list-table:: Loop bench (schematic)
   :header-rows: 1

   * - Figure
     - fast, 25fe4fe
     - fast, 59e2add
     - typical, 25fe4fe
     - typical, 26606ac
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - ref_spur_dbc
     - -78.79
     - -80.69
     - -79.18
     - -77.23
   * - band_in_use
     - 14
     - 14
     - 7
     - 7
   * - vctrl_start_v
     - 0.4261
     - 0.4261
     - 0.4246
     - 0.4246
   * - open_loop_ghz
     - 2.50001
     - 2.50005
     - 2.50008
     - 2.50008
   * - initial_error_ps
     - 22.27
     - 22.21
     - 22.60
     - 22.60
   * - final_error_ps
     - -0.873
     - -3.420
     - -2.561
     - -2.620
   * - worst_locked_error_ps
     - 1.462
     - 3.595
     - 3.063
     - 3.063
   * - settle_ns
     - 40.0
     - 36.0
     - 36.0
     - 36.0
   * - run_ns
     - 150
     - 136
     - 150
     - 136
   * - cpu_s_per_ns
     - 10.190
     - 10.609
     - 8.075
     - 7.821
   * - model_error_pct
     - 9.473
     - 4.519
     - 9.942
     - 9.960
   * - model_kvco_ghz_per_v
     - 17.879
     - 17.861
     - 16.034
     - 16.037
   * - model_icp_ua
     - 40.744
     - 40.744
     - 40.137
     - 40.137
   * - model_regulator_pole_mhz
     - 861.508
     - 864.077
     - 689.106
     - 691.695
   * - model_divider_delay_ps
     - 242.209
     - 242.605
     - 247.288
     - 247.292
   * - model_margin_deg
     - 65.423
     - 65.424
     - 65.809
     - 65.809
   * - model_bandwidth_mhz
     - 5.101
     - 5.096
     - 5.208
     - 5.209

At typical the trim ran the same four points and left out the fifth, which repeated the fourth, and
the main run is the sign-off run's first 136 ns. The reference spur is read over a lock window
12 ns earlier, where the tail still moves, and the regulator pole comes from the 4 ps response.

The slow corner was not run. Its deck is unchanged but for the stop time, so we cut the sign-off
run's slow waveforms at 136 ns and measured them with the bench's own code, which gives exactly the
typical figures above when applied to the typical waveforms. At slow that gives locked = 1, a worst
locked error of 2.638 ps and a reference spur of -77.27 dBc, against 1.043 ps and -84.78 dBc over
the last 20 cycles of 150 ns.

At fast the open-loop ring read 0.036% slower at 3.5 ps than at 3 ps at the same VCTRL
(0.42625 V), so the trim took a different path and ended 20 ppm fast in place of 6 ppm. The step's
slow tail then settles near -3.6 ps in place of -1.5 ps, which sets the worst locked error and the
final error. The trim tolerance (30 ppm) allows both. The model follows the transistors more
closely in the fast run, and its largest difference is again in the tail.

.. list-table:: Time points of each deck at fast (schematic)
   :header-rows: 1

   * - Deck
     - Sign-off run, 25fe4fe
     - make loop CORNER=fast, 59e2add
   * - band search (probe, VHOLD, window ends)
     - 21314
     - 10151
   * - open-loop trim runs
     - 3 x 5350
     - 3 x 4595
   * - main run
     - 50473
     - 39272
   * - regulator response
     - 9130
     - 4572

Weighted by the time that each deck of the sign-off run took for its time points, the bench takes
0.72 of its former time at fast and 0.77 at typical, and an estimated 0.81 at slow, which was not
run. On the CPU minutes of the load plan (23.7, 18.5 and 18.0 for fast, typical and slow) that is
about 17.1, 14.3 and 14.5 minutes.

CPU minutes of a corner
-----------------------

The sign-off is budgeted by its CPU minutes, so we timed every deck of one loop bench run at
typical: ``python3 tools/hand_run.py typical build/before/loop_typical -- python3 benches/loop.py`` at
commit 2e67e22 (schematic), beside one other bench run on the 8-core machine (load average 3 to 5).
GNU time gave 649 s of CPU and 10.8 minutes of wall for the whole bench. A deck's time below is
from the write of its deck to the last write of its log, which on this nearly idle machine equals
its CPU time within a few percent.

.. list-table:: Loop bench at typical, by part (schematic)
   :header-rows: 1

   * - Part
     - Decks
     - Simulated
     - Time points
     - Seconds
     - Share
   * - band search near lock (probe at VHOLD, bands 6 to 8 at VHOLD, band 7 at both window ends)
     - 4
     - 41 ns of the ring deck
     - 10341
     - 62
     - 10%
   * - open-loop trim of VCTRL on the loop deck
     - 4
     - 4 x 16 ns
     - 16072
     - 178
     - 27%
   * - closed-loop transient from the phase step
     - 1
     - 136 ns
     - 34435
     - 381
     - 59%
   * - regulator response for the fitted model
     - 1
     - 18.3 ns
     - 4586
     - 23
     - 4%
   * - pump currents and the fitted model's run
     - 2
     - 
     - 
     - 2
     - 0.3%

The closed-loop run and the trim runs are held to the largest step: 136 ns at 4 ps allows 34000
time points and the run took 34435, at 2.8 s of CPU a simulated nanosecond for every deck of the
loop. The run's length is the step's settling (36 to 40 ns), three spare cycles and the 20-cycle
lock window, and the trim must reach 30 ppm, near the scatter of the frequency that a 5 ns window
reads (tens of ppm between successive 2 ns windows of one run). A shorter whole loop therefore
needs a larger step, and ngspice gives up on every larger step that we tried, each on the typical
decks of the run above:

- The closed-loop deck at 8, 6 and 5 ps stopped with "Timestep too small" at 0.05, 0.19 and 0.82 ns,
  at node en. With ``xmu=0.49`` it stopped at 8 and 6 ps too, and with the bench's static controls
  (en, pump_en, hold and the band bits) driven straight from their sources it stopped at node rstb.
- The ring bench's band sweep at 0.35 V, at 8 and 10 ps, stopped at node en, and with en and then
  every control driven straight from its source, at the bias cell's inner node enb. With
  ``chgtol=1e-17``, which carries the bias cell's enable edge (doc/failures/bias-enable-timestep.md),
  it ran through at 8 ps, within 0.09% of the 4 ps frequencies, but with 82193 time points in place
  of 23976 and 526 s of CPU in place of 125 s.

The bench keeps the whole transistor loop at 4 ps (3.5 ps at fast). Each bench run now prints its
own CPU minutes as bench_cpu_min, which the runs below give with the figures (schematic):

.. list-table:: Loop bench, whole run, unchanged but for the CPU print (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - locked
     - 1
     - 1
     - 1
   * - worst_locked_error_ps
     - 3.063
     - 2.638
     - 3.595
   * - ref_spur_dbc
     - -77.23
     - -77.27
     - -80.69
   * - model_error_pct
     - 9.960
     - 10.669
     - 4.519
   * - CPU minutes
     - 10.8 (GNU time)
     - 10.5
     - 13.2
   * - Wall minutes
     - 10.8
     - 11.3
     - 17.2
   * - Run
     - commit 2e67e22, load 3 to 5
     - commit 7a435b8, load about 11
     - commit 7a435b8, load about 11

Every figure equals, to the digits that it gives, the sign-off run of commit 90e011b at its corner.
The runs are ``python3 tools/hand_run.py CORNER build/before/loop_CORNER -- python3 benches/loop.py``.

The load plan (doc/ci_timing.rst) gives the loop 31.5 CPU minutes at typical and 35.6 at fast,
from runs of the same bench at commits 26606ac and 59e2add on the same machine in a busier state
(1889 s and 2138 s, against 649 s and 792 s here). The same bench's CPU time has therefore moved
by a factor of 2.7 to 2.9 with the state of the machine, which is why the sign-off's CPU minutes
are read from its own run.

The specification allows two runs in place of the whole loop (a settling run with a behavioural
oscillator and divider, and ten reference cycles on transistors from lock) only where the whole
loop would take over 30 minutes a corner. The whole loop takes 10.5 to 13.2 CPU minutes a corner
in the runs above, so the bench keeps it.
