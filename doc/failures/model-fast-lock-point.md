# Model: no operating point of the lock-point deck at the fast corner

## What failed

At the fast corner the bench's lock-point deck (regulator, ring, the eight loaded buffers and the divider, at the model's lock VCTRL) failed at a 4 ps step in the first run and took the 2 ps retry, 161 s in all. In the next run, with the blocks of the tree changed in between, it failed at 2 ps with and without the ring's start kick ("Transient op failed, timestep too small", "trouble with node en"), and the bench stopped.

## Cause

The same as the loop bench's (loop-fast-operating-point.md). The divider's dynamic nodes have no DC path while it is held in reset, and at the fast corner ngspice finds no operating point for them and stalls the first steps.

## Fix

The deck carries `.options rshunt=1e9`, as the loop bench does (1 nA a volt, far below anything that the deck measures), and starts at a 2 ps step at the fast corner with 1 ps as its retry. The kicked start then ran at 2 ps on the first try, in 110 s of CPU.

## Run

`python3 tools/hand_run.py fast build/model/model_fast -- python3 benches/model.py` (the failed run), then `build/model/dev/lock_try.py` (a scratch driver of `lock_point`) under `tools/hand_run.py fast` at band 15 and 0.4293 V.
