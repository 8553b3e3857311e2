# Ring: no operating point for the kicked start at slow-cold

## What failed

At the slow-cold crossing (ss, 0.665 V, -20 C) every kicked band sweep of the ring bench stopped before the transient began. ngspice reported dynamic gmin stepping, true gmin stepping and source stepping as failed, then "Transient op failed, timestep too small", and printed NaN on every node of the deck, the bias cell included. The finer 2 ps retry failed in the same way, because the step plays no part in the operating point, so the bench fell back to the unkicked start (see ring-start-transient.md).

## Cause

The kick was an `.ic` that held P0 and P1 at 0 V and P4 and P5 at VCTRL while the operating point was solved. With those four nodes forced, the Newton iteration of the whole deck diverged at -20 C on the slow models. The same `.ic` also failed once the decks used the KLU solver at the fast corner. We did not trace the divergence further, because the fix removes the forced state altogether.

## Fix

The sweeps no longer use `.ic`. The operating point is the ring's balanced state, which converges at every corner, and a current pulse puts 2 fC into P0 (about 40 mV on the node) 20 ps after the start and again as each band code settles. The ring then starts within about 1 ns at typical. A band that cannot oscillate lets the pulse die away and reads as stopped. The `deck()` helper keeps its `.ic` kick for the benches that still call it.

## Run

The bench's sweep deck for band 0 at VCTRL 0.35 V, run alone at slow-cold in build/ring/sc_exp (`python3 tools/hand_run.py slow build/ring/sc_exp --temp -20 -- ...`), schematic.
