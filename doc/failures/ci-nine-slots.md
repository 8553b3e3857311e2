# CI: nine slots put the loops behind the single runs

## What failed

`bash .ci/run` in a fresh clone of commit 25fe4fe, on this 8-core machine with nothing else running, ended SIGNOFF OPEN with every built row met, but took 79 minutes against the 60 allowed. The load plan in doc/ci_timing.rst had predicted about 52.

## Cause

- With nine slots, signoff fills them in row order (ring, spacing, synth, power and model at three corners), so the three loop runs got a slot only 27 to 29 minutes in. The loop at fast then took 49.3 minutes of wall time.
- The seed pools run at nice 5 behind every single run, so the synth seeds took 74.3 minutes and the spacing seeds 62.4.
- The runs used about 1.7 times the CPU minutes that the plan took from the wire-load runs. For example, the model bench used 24 CPU minutes against 14, and the power bench 23.6 against 13.1. The added regulator runs at three corners and the reset-release run add about 60 CPU minutes more.

## Fix

Not yet made. The time-outs were raised to 2.5 times the wall times of this run. The CI time is listed as `ci.time` in signoff/pending. Shortening it needs fewer CPU minutes, not another slot count: the load average stayed near 14 for most of the run, so the eight cores were busy nearly throughout, and another slot count would only move the same CPU minutes around.
