# Synthesizer transient aborted at a 5 ps step

## What failed

A transient of the synthesizer (pointer, mux and toggle) on eight ideal-edge phase sources at 2.5 GHz, with the logic co-simulated, stopped 0.4 ns after the cells left reset with "Timestep too small". The maximum time step was 5 ps, chosen to fit the synth bench into its time budget.

## Cause

The ASAP7 devices under OSDI lose convergence on the fast internal edges of the pointer and toggle when the step is allowed to grow to 5 ps between them. The same deck runs clean at 2 ps, and the ring bench sees the same limit on the buffer edges.

## Fix

The synth bench runs at a 2 ps maximum step. To keep a corner near 15 minutes of one core at that step, each of the five FREQ steps is handed off once, each at a different position of the group, with one whole group of the new word before the next hand-off.

## Run

`python3 tools/hand_run.py typical build/synth/dev/phases_tt -- python3 build/synth/dev/phases.py 1 5e-12` (a scratch driver that puts phase sources in place of the oscillator), then the same at `2e-12`.
