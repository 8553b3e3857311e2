# Release bench: no operating point for some seeds and at slow-cold

## What failed

The release decks of the synthesizer cells bench stopped before their transient with "Transient op
failed, timestep too small" (dynamic gmin, true gmin and source stepping all failed):

| Deck | Corner | Seeds that stopped |
|---|---|---|
| default solver | slow-cold, no mismatch | the deck itself |
| default solver, 1 Gohm shunts | typical | release-06, release-10 |
| default solver, 1 Gohm shunts | slow-cold | release-04 |
| KLU, 1 Gohm shunts | typical | release-09, release-10 (toggle with keepers) |

The last line is the run at commit f758687. Its slow-cold run finished every seed.

## Cause

The synthesizer cells hold TSPC flops, whose dynamic nodes have no DC path while their clock is low,
and the pointer and toggle sit in reset with every phase source at a rail. The DC solution is then
close to singular, and whether ngspice finds it depends on the seed's offsets and on the solver, not
on anything the circuit does in the transient.

## Fix

The release decks start their transient from zero (`.tran ... uic`, commit fa6ae7a), with RSTB low
for three ring periods before the first release, so every flop is cleared and every clock has run
before it is read. The KLU solver and the shunts stay. The start-up gives the mux output one edge near
0 ps, so the seed's probe reads mux edges only after the first P0 edge (100 ps), with a test of it.
Plain ngspice runs of two probes of commit f758687 with `uic` added finished: release-10 at typical,
whose probe had stopped, and release-04 at slow-cold, whose probe had found its operating point with
KLU. The second gave the same mux rising edges from the second P0 edge on (534.77 and 934.77 ps).
