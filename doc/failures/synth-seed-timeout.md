# Synth seeds timed out in the sign-off

## What failed

In the first sign-off run with the ten synth seeds (`bash .ci/run` in a fresh clone of commit 23bb4d9), every seed failed with "trim.sp ran past 10 minutes", 20 minutes into the run, and the synth bench failed.

## Cause

A seed's short trim run needs about 2 CPU-minutes, and the bench gave it 10 wall minutes. In the sign-off the seeds run at a lower priority beside 13 other runs on 8 cores, so each seed gets a small share of a core until the other benches end. The 40 minutes given to a seed's whole run would have run out the same way.

## Fix

Both runs of a seed get 90 wall minutes, a bound for a hung run only; the bench as a whole stays under the 100 minutes that the sign-off allows it.

## Run

The sign-off run of `bash .ci/run` at commit 23bb4d9 (build/signoff/gazfa/spec/synth/typical/seeds.txt of that run), stopped after the failure.
