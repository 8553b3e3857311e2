# Noise budget: the bias cell's flicker reaches VREG through IREG

## What failed

The pump and bias line of the random-jitter book is 0.55 ps at the slow corner, against its 0.4 ps in the plan's budget. The pump's own devices give 0.34 ps and the bias cell through IPUMP 0.02 ps. The rest, 0.43 ps, is the bias cell's noise reaching VREG through IREG. At typical the line is 0.40 ps and at fast 0.32 ps, and the whole book stays at 2.70 ps or less, so the random_jitter row holds.

## Cause

The regulator's tail mirrors IREG by 72 since its redesign for noise, so the bias cell's current noise is multiplied with it, and the mirror load turns part of the tail's noise into VREG noise. At slow the bias cell's PMOS diode (Npd) gives 2.2 nV/rtHz at VREG at 10 kHz, mostly flicker, and 0.54 nV/rtHz at 1 MHz, against 1.1 nV/rtHz from each of the regulator's four amplifier devices.

## Fix

None in the budget, which reports the blocks as they are. A low-pass on the regulator's tail mirror gate, or a larger, longer Npd in the bias cell, would take this part out, and both sit in block files outside the noise budget. Until then the pump and bias line is recorded at 0.55 ps.

## Run

`python3 tools/hand_run.py slow build/noise/budget_slow -- python3 model/noise.py`, and the device spectra in build/noise/budget_slow/budget/regulator/split/vreg.raw.
