# Regulator start-up stopped at an 8 ps step at the fast corner

## What failed

To shorten the regulator bench, its start-up run (bias, regulator and ring, VCTRL ramped from 0 V, no buffers) was tried at an 8 ps largest step, with 4 ps as the fallback. At the fast corner ngspice gave up on the 8 ps run 70 ns in, 10 ns after the first kick that starts the ring, and the bench ran the deck again at 4 ps. The figures were those of the 4 ps run, so nothing was lost but the time of the failed attempt.

## Cause

The deck ran at 8 ps through the first 60 ns, with the ring stopped, and gave up 10 ns after the first kick, with VCTRL near 0.18 V. The ring bench had found bias, regulator and ring alone to run at 8 ps at fast, but with VCTRL held and the ring started by `.ic`. Here the kicks land at a low, rising VCTRL, on a supply that the regulator is still bringing up. We did not look further, since 4 ps is known to run.

## Fix

The start-up run stays at 4 ps with no fallback, as before. The regulator bench is shortened elsewhere: it sweeps only the bands around the probe's guess at VHOLD, runs the load run of the band in use at 4 ps (failure note "Regulator: band 0's incremental load halved at a 4 ps step"), and ends the band 0 load run before its band step, which nothing reads.

## Run

`python3 tools/hand_run.py fast build/regulator_fast -- python3 benches/regulator.py` with the 8 ps start-up, schematic. Every one of the 139 figures matched the sign-off run of 25fe4fe.
