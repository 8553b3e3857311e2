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
step inside 5 ps within 10 reference cycles, so 200 ns (50 cycles) is enough, and the main run
costs about 17 minutes at typical and 19 at slow. The band search, the VCTRL trim on the loop deck
(three open-loop runs of 8 ns), the pump's DC deck and the regulator step for the model add about
five minutes. A whole corner therefore fits within the 30 minutes that the plan gives it, and the
settling run on behavioural oscillator and divider is not needed.
