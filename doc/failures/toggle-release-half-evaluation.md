# Toggle: a half-evaluated release flop let CLK_OUT fall early at slow-cold

## What failed

The first run of the release over the mismatch seeds, with the release's data gating in place,
counted two faults at the slow-cold crossing. In seed release-02, RSTB rose 1.0 ps before a mux
rising edge. CLK_OUT then rose on the second mux rising edge after RSTB as it should, but fell again
65.4 ps later with no mux edge, and rose once more on the next mux edge. The other 39 releases at
slow-cold and all 40 at typical were clean.

| Run | Corner | Seeds | Releases | Faults | Shortest high | Shortest low |
|---|---|---|---|---|---|---|
| before | typical | 10 | 40 | 0 | 405.06 ps | 390.40 ps |
| before | slow-cold | 10 | 40 | 2 (release-02) | 65.42 ps | 333.79 ps |

## Cause

RSTB rose while the first release flop (Xfr1) was still evaluating, just as ckfall fell. Its output
stage had discharged qb only to 0.36 V when the clock cut it off. A TSPC flop holds such a level on
a floating node and does not regenerate, so qb sat there for the whole mux high time. At the next
falling mux edge Xfr1 finished the discharge within a few ps, which is the edge on which the second
flop (Xfr2) samples it. Xfr2 had started to evaluate its second stage for a low input, and the input
rose underneath it, so its node b stopped at 0.29 V. Its output `release` rose to about 0.62 V and
then sank below the counter flops' clear threshold during the next mux high time. The h flop was
cleared again, and CLK_OUT fell.

This is a fault of the release flops as a synchroniser, separate from the race between `release`
and ck (the failure note "Toggle: the reset release raced the counter's clock"). The full sweep
without mismatch came no closer to a mux rising edge than 0.5 to 1.3 ps after it, at typical, slow
and fast, and never released RSTB just before one.

## Fix

Both release flops are now toggle_flopkeep, the toggle's TSPC flop with a keeper on its output stage,
a 1-fin inverter at twice the minimum length from Q back to qb, as the pointer's SAFE flops have.
qb and Q then form a latch, so a discharge cut short by the clock resolves to one rail within the
mux high time, and Xfr2 sees either a settled high or the normal case of an input that rises after
its edge. The keeper is weaker than the clear device and the three-high stack, so the clear and the
evaluation still set the state.

A plain ngspice run of seed release-02's first release at slow-cold, with the keepers added to that
seed's copies of Xfr1 and Xfr2 in the deck, resolved Xfr1's qb back to the supply within 20 ps, and
`release` rose cleanly one falling mux edge later. The seed's four releases at commit f758687 were
then clean, the one before the mux rising edge starting CLK_OUT on the third mux rising edge.

The keeper slows the release path by about 7 ps, which takes the same amount off the release margin
(151.07 ps against 157.71 ps in the sign-off bench at typical, commits f758687 and 97e02ca).

With the keepers, Xfr2 sometimes takes Xfr1's output on the same falling edge on which Xfr1
evaluates. At slow-cold this happened in seeds release-03 and release-10 for RSTB just after the mux
rising edge and on both sides of the falling edge (commit f758687). CLK_OUT then started on the
first mux rising edge after RSTB in place of the second, with whole high and low times and a margin
of 143.4 ps or more. On that edge Xfr1's clock-to-output races Xfr2's own evaluation, and Xfr2's
keeper turns a partial capture into a whole one. A capture that resolves late moves `release`, and
the margin with it, toward the next mux rising edge. A later clock for Xfr2 (from ck's buffer) would
remove that race, and has not been tried.

## Run

Before: `GAZFA_WORKERS=1 make synth_cells_release_seeds CORNER=typical` and `GAZFA_WORKERS=1 make
synth_cells_release_seeds CORNER=slow HAND_OPTIONS="--temp -20" RUN_NAME=slow_cold` at commit
508bfa2 (schematic), 28.6 CPU minutes each. After: the same commands at commit f758687, in the
failure note "Toggle: the reset release raced the counter's clock".
