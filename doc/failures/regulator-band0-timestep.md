# Regulator: band 0's incremental load halved at a 4 ps step

## What failed

To shorten the regulator bench, both of its ring load runs were moved from 2 ps to 4 ps, with the ring bench's 1 fF on every isolating inverter output so that ngspice keeps going at that step at fast. At the fast corner the band in use moved by under 1.5% in every figure, but band 0's incremental load at 0.50 V read 44.7 ohm against 87.4 ohm at 2 ps, and the phase margin with that load went from 71.0 to 96.3 degrees. The DC load of the same run moved by 0.03%.

## Cause

Band 0 runs at about 6 GHz at the window top at fast, a 167 ps period, so 4 ps gives 42 steps a cycle, under the 50 that a frequency needs. The incremental load is the ratio of two small changes (VREG and the ring's mean current over a 20 mV VCTRL step), and the current's error at that step swamps its change. The run also took 6417 time points for 17 ns, half again what 4 ps alone would give, as ngspice cut the step on the fast edges.

## Fix

The band in use runs at 3.5 to 3.8 GHz at most (at 0.50 V in the sign-off run, bands 3, 7 and 14 at slow, typical and fast), 66 steps a cycle or more at 4 ps, so its run is at 4 ps, falling back on 2 ps. Band 0 keeps 2 ps. Both decks carry the isolating inverter loads.

## Run

`python3 tools/hand_run.py fast build/regulator_fast4 -- python3 benches/regulator.py`, with both load runs at 4 ps, against the sign-off run of 25fe4fe, schematic.
