# Synth seed whose ring had not settled in the trim run

## What failed

In the sign-off run of `bash .ci/run` at commit a43d682, seed synth-10 failed with "the ring has not settled in the short run (periods spread 2.15%)". The other nine seeds read 497.19 ps at worst with one switch cycle.

## Cause

The short run that trims a seed's VCTRL reads the ring between 6 and 9 ns. With some offsets the ring and regulator start more slowly, as seeds spacing-06 and spacing-29 did in the spacing bench, so the periods in that window still spread by more than 0.5%.

## Fix

Not made yet. The trim run needs the spacing bench's retry: once more with the settling time and the window doubled before the seed fails. Until then the shortest_period and switch_latency rows stand on the open-items list.

## Run

The sign-off run of a43d682 (build/signoff/gazfa/spec/synth/typical/seeds.txt of that run).
