# Toggle: CLK_OUT delay moved with the counter state

## What failed

The mux edges were exact to 0.03 ps, but the CLK_OUT periods were off by up to 0.5 ps at
typical and 0.62 ps at the slow corner. The CLK_OUT delay after the mux edge repeated a pattern
of four cycles (37.59, 38.06, 37.66 and 37.69 ps at typical), slowest at the cycle in which LOAD
falls. This was inside the 1 ps systematic budget of the pointer and mux, but it took most of it.

## Cause

The CLK_OUT flip-flop shared its clock buffer with the m, q and LOAD flip-flops, and its output
node also fed the counter logic. The load seen by the clock buffer and by the output node
depended on which of the other flip-flops switched on the same edge.

## Fix

The CLK_OUT flip-flop has a clock buffer of its own and a second output inverter that drives
only the CLK_OUT buffer. The counter logic and HALF take the first output.

## Run

Before: `python3 tools/hand_run.py slow build/synth_cells/run_slow -- python3 benches/synth_cells.py`
(period_error_ps = 0.622) and the shortened typical run in build/synth_cells/run_dbg (0.505).
After: the same bench at the fast corner gives period_error_ps = 0.011.
