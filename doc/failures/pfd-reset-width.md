# PFD: reset pulse too short at the fast corner

## What failed

With four inverters in the reset delay the overlap of UP and DN was 30.5 ps at the typical corner, so it would fall below 30 ps at the fast corner. With six inverters and the pump's switch gates as the load it was 31.6 ps at the fast corner, which left no margin.

## Cause

Each 1-fin delay inverter adds only about 3.5 ps at the fast corner.

## Fix

The chain has eight inverters. With the pump as the load the overlap is 38 ps at the fast corner, 51 ps at typical and 72 ps at slow. Doubling the wire loads raises it to 74 ps at typical, because the 1-fin stages are mostly loaded by wire.

## Run

`python3 tools/hand_run.py fast build/pfd/pfd_fast -- python3 benches/pfd.py`
