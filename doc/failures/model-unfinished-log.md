# Model: behavioural run reported as unfinished

## What failed

The first run of the behavioural loop finished its transient (1013147 points) but `run_deck` raised "the analysis did not finish".

## Cause

A deck that runs from a `.control` section prints neither "Total analysis time" nor "Total elapsed time" on its own, and those lines are what the shared runner looks for.

## Fix

The deck calls `rusage time` right after `tran`, which prints "Total analysis time". Note that `rusage` prints this line after an aborted transient too, so that line alone no longer proves a finished run. An abort also prints "simulation(s) aborted", which the runner catches, and `behavioural.run` refuses a run with fewer REF edges than the cycles asked for.

## Run

`build/model/first/loop.log`, from the first call of `behavioural.run` with the default parameters.
