# Loop: the first-cut filter assumed a fifth of the ring's gain

## What failed

The plan placed the filter for an oscillator gain of 3 GHz/V (C1 66.8 pF, C2 2.14 pF, R 2.70 kohm). The ring bench measured 15.0 to 15.4 GHz/V in the band in use at typical, 12.2 at slow and 17.2 at fast, because the ring's supply is the control voltage and sits near threshold. With the first-cut filter the loop gain would have been five times the design value, and the crossover would have moved past the filter's pole.

## Fix

The filter was recomputed from the measured gain with the pump kept at 40 uA: R 526 ohm, C1 343 pF, C2 11.0 pF (zero at 0.88 MHz, pole at 28 MHz). The linear loop gives 60.7 degrees at 5.0 MHz for these values. With the pump bench's currents (44.5 uA at slow, 40.7 uA at fast) Icp x Kvco then lies at 0.88 (slow) to 1.14 (fast) of the new nominal.

The larger capacitor has two costs that stay open. It needs five times the precharge charge from VHOLD, so the 0.2 us precharge slot of the cold start is no longer met by the hold switches as sized, and it is a large area. A ring with a gain near 3 GHz/V is the better fix, and it stays on the list.

## Run

`python3 tools/hand_run.py typical build/oscillator/run_typical -- python3 benches/ring.py`, and `python3 model/linear_loop.py --icp 40e-6 --kvco 15.4e9`.
