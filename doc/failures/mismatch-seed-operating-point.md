# Seed with no operating point on KLU

## What failed

Seed spacing-23 of the spacing bench, on the buffer with long mirrors, stopped the bench: ngspice found no operating point ("Transient op failed, timestep too small") after gmin and source stepping, at a 2 ps and at a 1 ps step.

## Cause

The operating point fails in KLU with this seed's offsets. The same deck on ngspice's default sparse solver (SPARSE 1.3) converges at once. The step has no bearing on the operating point, so the finer step could not cure it.

## Fix

A seed that fails at both steps on KLU runs once more on the sparse solver, with the same offsets and the 2 ps step. The deck's other options stay as they are.

## Run

`python3 tools/hand_run.py typical build/coord/seed23 -- python3 build/coord/seed23.py`, a scratch driver that calls the bench's seed run for spacing-23 at band 7 and 0.4244 V: worst error 2.21 ps on the sparse solver.
