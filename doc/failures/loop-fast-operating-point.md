# Loop: no operating point and a stalled time step at the fast corner

## What failed

At the fast corner the loop deck found no operating point (dynamic gmin, true gmin and source stepping all failed, then the transient operating point). With or without the ring's start kick and the PFD's idle initial conditions it was the same.

## What we tried

- Starting from the initial conditions alone (`uic`). The time step then collapsed at the bias enable node (and, with the controls driven directly, at REF and at the bias cell's `enb`) a few nanoseconds in.
- `uic` with `chgtol=1e-17`, which the bias cell's own benches use. It ran, but at about 17 s of CPU per simulated ns, which is over an hour a corner.
- Gear integration, which stalled at once.
- `rshunt=1e8` and `rshunt=1e9`, which gave an operating point, but the transient then stalled at the 1 kohm enable input with a 4 ps step.

## Fix

`rshunt=1e9` on every corner (1 nA a volt, about 0.04 ps of static phase error against the 40 uA pump) and a 2 ps largest step at the fast corner. A 12 ns open-loop run at fast then takes 107 s.

## Run

Scratch decks under `build/loop/fast/` made from the bench's own `open_loop_0.sp`.
