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
