# SAFE sweep: a missed edge was counted as a held fault

## What failed

In the first typical run of the SAFE sweep, the falling SAFE edge placed 10 ps before its LOAD rise
(measured 8.9 ps before it) was reported as a fault of the SAFE flop, because safe_held never fell
between that edge and the next one. The CLK_OUT periods, the selects and the mux output were clean
in that window.

## Cause

The edge came after the flop's decision point, so the flop kept SAFE for one more group. The plan had
expected the edge to be taken, which makes the next group a normal one of 2000 ps, and it placed the
next (rising) SAFE edge against that. The SAFE group actually ran 3200 ps, so SAFE rose again 1040 ps
before the next LOAD rise and was high at every later sample. safe_held had no reason to fall. The
analysis counted every window without a safe_held change as a fault, even one that ends before the
next LOAD edge could show the change.

## Fix

taken_at now treats a window without a change as a missed edge when the window ends before the next
LOAD edge, and as a fault only when the window reaches past it. The point then stands as an outcome
that the plan did not expect, and the sweep reruns the chain from the next point, as it does for any
other unexpected outcome. A unit test covers both cases.

## Run

`python3 tools/hand_run.py typical build/safe/typical -- python3 benches/synth_cells.py` (schematic),
stopped during its second sweep transient and kept in build/safe/typical_aborted. Its first sweep
transient (safe_sweep_0, 237 ns, 5888 s of CPU) was read again with the corrected analysis, which
gives the point as missed (SAFE falling at -8.9 ps, taken at the next LOAD rise) and no held fault.
