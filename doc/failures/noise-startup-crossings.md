# Noise budget: start-up crossings of the seeded ring were paired

## What failed

The first budget run at fast with the seeded start (band 14, 0.4262 V) stopped with "a kicked edge moved by more than a quarter period, so the kicks are not small". The copies were in step before the first kick (0.012 fs apart), and no kick had moved an edge by more than a picosecond.

## Cause

The seeded start runs from the balanced operating point, where P0 - P4 sits at zero. Before the seed pulse at 20 ps the difference crossed zero on rounding error alone, once in the quiet copy (at 16.6 ps) and not in the kicked copy. The edge pairing took every edge from time zero, so the lone crossing was paired with the kicked copy's first real edge, 203 ps away.

## Fix

Only the quiet edges from two periods before the first kick on are paired. The copies are still held to 10 fs over the cycle before the first kick, and every paired edge to a quarter period. On the same data the ring then gave h rms 376.5 s/C, against 374.7 s/C from the earlier run with the .ic start.

## Run

`python3 tools/hand_run.py fast build/isf/budget_fast -- python3 model/noise.py`, whose folder is kept as build/isf/old/budget_fast_startup_edges.
