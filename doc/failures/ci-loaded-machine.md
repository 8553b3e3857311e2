# Sign-off: runs past their time-outs on a loaded machine

## What failed

`bash .ci/run` in a fresh clone, with four other runs at nice 19 beside it, stopped at 58 minutes with SIGNOFF FAIL. The ring bench at typical had not finished within its 45 minutes and the power bench within its 40. Every figure that was made matched the landed run.

## Cause

In the quiet run of the same commit these benches took 27.9 and 25.6 minutes, so their time-outs left 1.6 times their wall time. The sign-off itself held about 25 runnable processes on 8 cores (13 slots, the ten synth seeds at once, the spacing seeds four at a time), so any other load stretched every run further.

## Fix

`make check` runs nine slots, with the synth seeds five at a time and the spacing seeds two at a time, which holds at most 15 runnable processes. tools/ci_timing.py writes every run's time-out beside its wall time and flags any under 2.5 times, and it plans the slots and seed workers from each run's CPU minutes. The plan gives about 52 minutes for the whole sign-off, scaled by how far the model fell short of the recorded run. The time-outs must rise to at least 2.5 times the wall time of the next quiet sign-off run.

## Run

The load plan of `python3 tools/ci_timing.py --recorded doc/ci_timing.rst --plan tools/ci_plan.toml`, from the wall times of the quiet sign-off of commit 5cdeb1d. No sign-off was run with the new settings.
