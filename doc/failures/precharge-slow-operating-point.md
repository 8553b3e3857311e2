# Precharge bench: no operating point at slow with the two-flop reset release

## What failed

The transistor run at the slow corner (ss, 0.665 V, 110 C), run again with the synthesizer cells of synthcells d6bf12c for its release count, stopped before its first time point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice gave "Transient op failed, timestep too small" with trouble at node en, at the 4 ps step and again at the finer one. The same deck with the cells of edd1ed5 had found its operating point at slow by dynamic gmin stepping, and typical, slow-cold and fast found theirs with the new cells.

## Cause

Not traced to a device. The deck starts with EN and RSTB low, VCTRL and the C1 node held at 0 V by `.ic` and the PFD idle, and the new toggle holds its two release flops in reset beside the counter. An 8 ps transient of the same deck fails its operating point on ngspice's default sparse solver and finds it on KLU, by dynamic gmin stepping, in 7 s.

## Fix

The bench now runs each step on the default solver first and on KLU where ngspice gives up, before it goes to the finer step. The recorded runs at typical, slow, slow-cold and fast found their operating point on the first attempt, so the retry changes none of them. The slow run was not repeated with the new cells, because its 30 CPU minutes no longer fitted in the time left, so the release count at slow is missing (doc/precharge_ramp.rst).

## Run

`make precharge CORNER=slow RUN_NAME=slow_cells PRECHARGE_OPTIONS=--transistors-only` (build/precharge/slow_cells), and the 8 ps transients tr_default.sp and tr_klu.sp beside its ramp deck, which are that deck with the run cut to 8 ps, the second with klu among its options.
