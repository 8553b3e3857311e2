# Synth short run aborted at a 6 ps step

## What failed

To make a synth seed cheaper, the short run that trims the seed's VCTRL (the oscillator with the synthesizer's mux as its phase load, 9 ns) was tried with its largest step raised from 3 ps to 6 ps. ngspice stopped 94 ps into the transient with "Timestep too small; time = 9.424e-11, timestep = 7.5e-24: trouble with node "en"". At 4 ps the run finished, but the ring read 2.51516 GHz in the trim window against 2.51682 GHz at 3 ps, 0.066% slower.

## Cause

The bias and regulator start from their operating point with the enable node still moving, and the ASAP7 devices under OSDI lose convergence there when the step may grow to 6 ps, as the synthesizer cells did at 5 ps (the note on the synthesizer transient). At 4 ps the step no longer resolves the ring's edges as finely as the whole run's, so the short run would have trimmed each seed's ring about 0.07% fast for the whole run, which moves the shortest period by about 0.3 ps.

## Fix

None needed. The short run keeps the whole run's largest step, so that both see the same ring, and the seed's cost was cut in the whole run instead.

## Run

Seed synth-01's short run from `python3 tools/hand_run.py typical build/before/typical -- python3 build/dev/part.py build/dev/synth_before.py synth-01` (a scratch driver of the bench's `seed_run`, with benches/synth.py of commit 3c8e9e0), run again by hand with `.tran 1p 9e-09 0 6e-12` and then `4e-12` in place of its 3 ps step, typical corner, schematic.
