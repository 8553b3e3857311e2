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
30 ps step in 36 to 44 ns on transistors, so 150 ns (37 reference cycles) holds the settling and
the 80 ns window with a margin of about 25 ns. The divider is released 6 ns in, after the kicked
ring has settled, and VCTRL is trimmed on the loop deck itself (open-loop runs of 16 ns with the
pump off) until the ring is within 0.003% of 2.5 GHz, because a residual frequency error decays
only with the filter's zero (0.18 us) and a 0.085% error kept the phase error near 20 ps to the
end of the run. The run was 210 ns at first. At 150 ns the step's slow tail is still in the last
cycles, so the worst error over the window is a little larger (2.72 ps at typical against 2.6 ps),
well inside the 5 ps of the lock row.

At the fast corner ngspice stalls on the smallest nodes with a 4 ps step and finds no operating
point without 1 Gohm shunts (doc/failures/loop-fast-operating-point.md). That corner first ran at
2 ps and now runs at 3 ps, about 8.1 s per ns against 11.4 s on the same loaded machine. Every
deck of the bench that ngspice gives up on is run once more at the next finer step (3 ps, or 2 ps
at fast), which happened once at typical, in one open-loop trim run.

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
