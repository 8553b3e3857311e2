# Ring: band windows not settled at the low end of the window

## What failed

The first runs with the settled-window check waited 4 ns after the start, then 1.2 ns plus 0.4 ns for each higher bit after the 200 ps code edge of a band change, at every VCTRL. At 0.35 V, 9 of the 16 windows at typical and 14 of 16 at the slow-cold crossing failed the check, with periods spreading by 0.56% to 3.2% at typical and by up to 50% in the first window at slow-cold.

## Cause

Each band change moves VREG by 3 to 20 mV, and the regulator recovers with an overshoot whose tail lasts longer the lower VCTRL is. We measured the time from the start of each code change until the periods stay within 0.25% of their final value:

| VCTRL | After the start | Bit 0 | Bit 1 | Bit 2 | Bit 3 |
|---|---|---|---|---|---|
| 0.50 V, typical | 2.6 ns | 1.1 to 1.3 ns | 1.3 to 1.6 ns | 1.8 ns | 1.9 ns |
| 0.425 V, typical | 3.7 ns | 1.3 to 1.9 ns | 1.5 to 2.0 ns | 2.2 ns | 3.4 ns |
| 0.35 V, typical | 6.1 to 7.4 ns | 1.8 to 3.0 ns | 2.2 to 3.4 ns | 2.8 to 3.4 ns | 3.7 to 3.8 ns |
| 0.35 V, fast | 6.4 ns | 1.3 to 2.2 ns | 1.6 to 2.2 ns | 2.0 to 3.4 ns | 4.0 ns |
| 0.35 V, slow-cold | 7.3 ns | 3.0 to 4.2 ns | 3.0 to 4.7 ns | 4.3 to 4.9 ns | 6.4 ns |

A 1 ns code edge in place of 200 ps did not help. VREG moved as far, the settling from the start of the change grew to 2.6 to 5.5 ns at typical and 0.35 V, and ngspice needed a 2 ps step.

## Fix

The waits now scale with exp(5.3 x (0.50 V - VCTRL)), 2.2 times longer at 0.35 V than at 0.50 V: 3.5 ns after the start and 1.2 ns plus 0.4 ns a bit after a change, at 0.50 V. A band whose window still fails runs once more in a sweep of its own with every wait doubled, which covers the slow-cold crossing. The bench fails only if that second window is not settled either.

## Run

Sweeps of bands 0, 1, 3, 2, 6, 7, 5, 4 and 12 with 6 ns windows at typical (build/ring/edge_typ), the first settled runs `python3 tools/hand_run.py typical build/ring/ring_typical -- python3 benches/ring.py` and the slow-cold sweep at 0.35 V in build/ring/sc_350, and the fast sweep at 0.35 V of `python3 tools/hand_run.py fast build/ring/ring_fast -- python3 benches/ring.py`, all schematic.
