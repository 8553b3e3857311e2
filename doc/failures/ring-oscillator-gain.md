# Ring: oscillator gain well above the 3 GHz/V of the first filter

## What failed

The band in use at typical has Kvco = 15.4 GHz/V at its lock point (0.4229 V), five times the 3 GHz/V that the first filter (C1 = 66.8 pF, C2 = 2.14 pF, R = 2.70 kohm at Icp = 40 uA) was sized for.

## Cause

VREG follows VCTRL with unity gain, and a ring on a 0.35 V to 0.50 V supply works near threshold. Its drive current rises by about 9 %/10 mV there, so the frequency moves by about 6 % of itself for each 10 mV (6/V). Gate-channel load capacitors, whose charge grows as (V - Vt), brought this down only to about 5/V, and a footer with its gate at VREG makes it no smaller.

## Fix

Not fixed in the ring. The loop has to be scaled to the measured gain instead. Icp x Kvco sets the filter, so the pump at 10 uA (its mirror at 1x in place of 4x) with the first filter gives 1.3 times the nominal product at typical, inside the 0.5 to 1.8 that the plan allows. The bands are far wider than the plan asks (each spans about 90 % over the window), so the band plan keeps large overlap margins.

## Run

`python3 tools/hand_run.py typical build/oscillator/run_typical -- python3 benches/ring.py` (kvco_ghz_per_v).
