# SAFE sweep: the SAFE flop resolved after the LOAD edge at slow

## What failed

The synthesizer cells bench's sweep of an asynchronous SAFE edge across the pointer's LOAD rise, at
the slow corner, found one offset where the pointer's SAFE flop had not decided by the LOAD edge
that uses its output. SAFE fell 8.8 ps before the LOAD rise (grid point -10 ps, and the bisection
point at the same offset, runs safe_sweep_6 and safe_sweep_15). safe_held fell 420 ps after that
rise, 10 ps after the LOAD edge at 6.997 ns, so the bench counted two held faults. The CLK_OUT
periods stayed clean: shortest 499.96 ps over the 62 points, no runt edge and no select fault.
At typical and fast every point resolved in time; the deepest at fast took 360 ps and left 9.8 ps
before the LOAD edge (bisection point at -7.7 ps).

## Cause

SAFE comes from the sequencer's REF domain and is asynchronous to LOAD. spice/pointer.sp samples it
with one flop on the LOAD rise, half an output cycle before the LOAD edge, so a sample taken inside
the flop's aperture has only about 410 ps at slow to resolve. An edge close enough to the decision
point leaves the flop metastable past the LOAD edge, and safe_held then moves just after the index
register has loaded, where the register's hold time decides what it keeps. The grid point at -10 ps
fell on such an edge at slow, and the bisection came back to the same offset.

## Fix

Not made yet. A second flop on the same LOAD rise after the first gives the first a whole output cycle
more to resolve, at the cost of one more output cycle of SAFE latency; the logic's SAFE timing and
the synth cells bench's expected outcomes have to move with it. Until then the item stays in
signoff/pending (`pointer.safe_resolution`).

## Run

`GAZFA_WORKERS=2 python3 tools/hand_run.py slow build/safe/chains_slow -- python3
benches/synth_cells.py` at commit a5dbe73 (schematic), and the same at typical (three workers) and
fast (two workers), in build/safe/chains_typical and build/safe/chains_fast.
