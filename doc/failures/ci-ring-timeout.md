# Sign-off: the ring bench ran past its time at the fast corner

## What failed

In a whole `signoff run` the ring bench at the fast corner was stopped after its 15 minutes, so band_overlap, band_reach and systematic_spacing had no value there. Every loop and synth row passed in the same run.

## Cause

The fast corner needs a 2 ps step, and the band sweeps retry at a finer step where ngspice gives up, so the bench takes about 15 minutes on an idle core and more on a loaded machine. The limit had been set from a typical run.

## Fix

The ring bench may take 45 minutes, the loop bench 100 and the synth bench 60. They still run side by side within the CI time.

## Run

`bash .ci/run` in a fresh clone, report in build/signoff/gazfa/report.json.
