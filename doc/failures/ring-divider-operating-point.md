# Spacing bench: no operating point with the divider on phase 0

## What failed

The first nominal run of the spacing bench at typical found no operating point with the ring kick, and without the kick the transient stopped at its first time point. The ring bench, the same circuit without the divider, ran at typical.

## Cause

The bench held the divider's RSTB high from time zero. The TSPC stages then have dynamic nodes with no defined DC level, and together with the ring's start state the Newton iteration found no solution.

## Fix

The spacing deck keeps RSTB low for the first 1 ns and releases it with a 200 ps edge, through 1 kohm, as the divider's own bench does. The unkicked deck then ran to the end.

## Run

`python3 tools/hand_run.py typical build/oscillator/spacing_typical -- python3 benches/spacing.py`
