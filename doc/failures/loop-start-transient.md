# Loop: the first feedback edge came during the ring's start

## What failed

The first loop run at the slow corner did not lock within 200 ns. The phase error went from +22 ps at the first reference edge to -213 ps at the second, and the loop then spent the run pulling it back (worst error over the last 20 cycles 15.5 ps).

## Cause

The divider was released 0.5 ns into the run. At the slow corner the kicked ring runs at 250 to 300 ps periods for about 4 ns before it settles at 400 ps, so the first FB edge, which sets where the reference starts, came out of that fast start, and the second edge arrived 235 ps early.

## Fix

The divider reset is released at 6 ns, after the ring has settled, and the reference starts one phase step ahead of the first FB edge after the release.

## Run

`python3 tools/hand_run.py slow build/loop/slow -- python3 benches/loop.py`, first version of the bench.
