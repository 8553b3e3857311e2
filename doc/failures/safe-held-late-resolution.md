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

spice/pointer.sp now takes SAFE through two flops on the LOAD rise (safe_first, then safe_held), both
set by clear. The first flop has a whole group, 2000 ps or more, to resolve before the second samples
it, and the second samples a settled level, so safe_held moves a fixed flop delay after the LOAD rise.
SAFE now acts one group (four output cycles) later on both edges, and after reset the pointer steps
S = 16 for one more group, which the synth logic's reset word (I = 15, C = 1111) covers.

The synthesizer cells bench moved with it. Its word schedule drops SAFE one word earlier, its
reference model passes SAFE through two flops, and the sweep checks both. The first flop must change
once between its LOAD rise and the next one, where the second samples it, and the second must follow
at that next rise and before its LOAD edge. Anything else counts as a held fault.

## Run

Before: `GAZFA_WORKERS=2 python3 tools/hand_run.py slow build/safe/chains_slow -- python3
benches/synth_cells.py` at commit a5dbe73 (schematic), and the same at typical (three workers) and
fast (two workers), in build/safe/chains_typical and build/safe/chains_fast.

After, at slow: the nominal word schedule `python3 tools/hand_run.py slow build/safe/chains_slow --
python3 benches/synth_cells.py` at commit a49eefb (stopped once it had printed its figures), then the
sweep from its LOAD delay, `GAZFA_WORKERS=3 python3 tools/hand_run.py slow build/safe/fine_slow --
python3 benches/synth_cells.py --offsets=-20,-15,-10,-5,0,5,10,15,20 --chain-points 6
--load-delay-ps 92.855` at commit d6bf12c, both schematic. The circuits are those of commit 6edb4ae.
The sweep covered only the offsets within 20 ps of the LOAD rise, where both flops decide, because
the whole grid would not have finished in the time left on a loaded machine.

| Figure | Slow |
|---|---|
| Points, transients | 24, 12 |
| Held faults, runt edges, select faults | 0, 0, 0 |
| Shortest CLK_OUT period | 499.95 ps |
| Longest first flop resolution after its LOAD rise | 334.51 ps |
| Least first flop margin to the next LOAD rise | 1969.50 ps |
| Longest safe_held delay after its LOAD rise | 70.66 ps |
| Least safe_held margin to its LOAD edge | 160.91 ps |
| SAFE rise and fall thresholds against the LOAD rise | 9.39 ps, -8.25 ps |

The deepest point is SAFE falling 8.6 ps before the LOAD rise, next to the edge that failed before.
The first flop took 334.5 ps to decide, 2867 ps before the second flop sampled it, and safe_held then
moved 70.7 ps after its LOAD rise and 274 ps before its LOAD edge. The nominal word schedule at slow
gave a shortest period of 499.95 ps, a period error of 0.062 ps, one cycle of LOAD latency and no
runt edge.

Typical and fast, and the offsets beyond 20 ps at slow, have not been swept with two flops.
