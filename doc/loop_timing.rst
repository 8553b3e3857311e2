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
20-cycle lock window. With the filter of the measured ring gain the linear loop brings a 30 ps
step inside 5 ps within 10 reference cycles, so 210 ns (52 cycles) is enough. The divider is
released 6 ns in, after the kicked ring has settled, and VCTRL is trimmed on the loop deck itself
(open-loop runs of 16 ns with the pump off) until the ring is within 0.003% of 2.5 GHz, because a
residual frequency error decays only with the filter's zero (0.18 us) and a 0.085% error kept the
phase error near 20 ps to the end of the run.

At the fast corner ngspice stalls on the smallest nodes with a 4 ps step and finds no operating
point without 1 Gohm shunts (doc/failures/loop-fast-operating-point.md), so that corner runs with
a 2 ps step and costs about 8.9 s per ns. In the sign-off run the main run took 4.9 s per ns at
typical and 4.6 s at slow, and a whole corner, with the band search, the trim, the pump's DC deck
and the regulator step for the model, took about 25 minutes at typical and slow and 45 to 55 at fast, depending on the load of the machine.
The fast corner is over the 30 minutes that the plan gives a corner. We kept the whole transistor
loop there rather than the settling run on a behavioural oscillator, because the whole run still
fits the CI time, and it is listed as a cost to win back.
