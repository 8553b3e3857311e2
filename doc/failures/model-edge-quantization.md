# Model: FB edges late by up to one time step

## What failed

A first oscillator and divider deck, run at a largest time step of 5 ps, gave digital edges up to 5 ps later than the oscillator's own threshold crossings (beyond the bridges' set delay), changing from edge to edge. That is as large as the 5 ps lock limit.

## Cause

The XSPICE ADC bridge compares its input with the threshold only at the analog time points and does not interpolate, so it reports each oscillator edge at the first time point after the crossing. The reference edges are exact because the pulse source puts breakpoints on them, which leaves the whole error on FB.

## Fix

The behavioural loop runs with a largest step of 1 ps, which keeps every FB edge within 1 ps of the crossing. The phase error is taken from the event times of REF and FB at the PFD inputs (eprint), so no interpolation of its own is added. A microsecond of loop time costs about 15 s of CPU. The model bench's co-simulated loop reaches the same accuracy at a 25 ps largest step, by ending a step just after each phase edge (model-cosim-time.md).

## Run

A scratch deck of gazfa_vco and the divider alone (20 ns at 2.53 GHz, 5 ps largest step), compared edge by edge with the crossings of `benches/measure.py`. The same comparison is kept as `test_divider_edges_follow_oscillator_within_a_step` in `tests/test_model.py`, which fails when its largest step is set back to 5 ps.
