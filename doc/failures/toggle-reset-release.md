# Toggle: CLK_OUT rose at the release of RSTB

## What failed

In the synthesizer cells bench, RSTB rose at 2.3 ns while the mux output was still high, and CLK_OUT
rose at once, with no mux edge. The release count of the same cells shows it at typical: with RSTB
rising 124 ps after a mux rising edge, CLK_OUT rose 22 ps after RSTB and stayed high for 290 ps, and
with RSTB rising 7 ps after the mux edge it rose 23 ps after RSTB. Both are edges without a mux edge
(reset_release_faults = 2 of 4 points). The later RSTB rises in the mux pulse, the shorter that first
high time, and a tile clock with such an edge can clock the tile's first state on a short high time.

## Cause

The toggle's four TSPC flops were cleared by RSTB itself. While the mux output is high, each flop's
clock is high and its second stage has already evaluated, so releasing the clear lets the output
stage discharge straight away. The CLK_OUT flop then went high as though a mux edge had come.

## Fix

RSTB now reaches the counter through two flops in the toggle, clocked by the falling mux edge (an
inverter on CLK) and cleared by RSTB at once. The first has its input tied high, and the second drives
the clear of the four counter flops. The counter therefore leaves clear while the mux output is low,
and its first edge is the second mux rising edge after RSTB rises, or the third when RSTB rises
within a few ps of a mux rising edge.
The first flop evaluates at once when RSTB rises with the mux output low. That is harmless, because
the second flop samples it only at the next falling edge.

The pointer keeps RSTB. Until the toggle runs, both SAFE flops are set and HALF and LOAD are low, so
each pointer flop's input equals its output and its release changes nothing. The ports of the cells
are unchanged. In the bench the toggle now starts one ring period later (2.9 ns in place of 2.5 ns),
which the bench's reference model follows.

## Run

Before: `python3 tools/hand_run.py typical build/check/release_short_old_toggle -- python3
benches/synth_cells.py --release-short` on a copy of the project with spice/toggle.sp of commit
edd1ed5 (schematic).

After: the release sweep, `make synth_cells_release CORNER=...` (`python3 tools/hand_run.py CORNER
build/synth_cells_release/CORNER -- python3 benches/synth_cells.py --release`), schematic, with the
circuits of commit 6edb4ae and the bench of commit a49eefb (typical on two workers, slow on one) or
d6bf12c (fast on two workers, same release code). Each corner has 16 RSTB rises spaced 25 ps over one
ring period from a P0 rising edge, with SAFE high as at power-up, and four bisection steps toward
each mux edge. The first CLK_OUT edge came on the second mux rising edge after RSTB at every point.

| Corner | Points | Faults | Shortest high | Shortest low | Nearest RSTB rise to the mux rise, fall |
|---|---|---|---|---|---|
| typical | 24 | 0 | 407.95 ps | 392.04 ps | 0.9 ps after, 1.4 ps after |
| slow | 24 | 0 | 411.14 ps | 388.85 ps | 1.3 ps after, 0.2 ps before |
| fast | 24 | 0 | 406.09 ps | 393.90 ps | 0.5 ps after, 1.1 ps after |

The sign-off bench `synth_release` runs four of these releases at typical (25, 33, 150 and 235 ps
from the P0 edge). `signoff sim signoff/gazfa.toml synth_release --corner typical`, with the bench
code of commit a49eefb, gave reset_release_faults = 0 in 13.9 minutes of wall time on the loaded
machine. One release near the mux rising edge took the third mux edge in place of the second, which
is the one-period uncertainty of a two-flop release near its sampling edge. It gives no short time,
so the bench counts it as clean.

The bench drives full-swing phases. A release while the ring is still stopped, as at every power-up,
is not covered here.
