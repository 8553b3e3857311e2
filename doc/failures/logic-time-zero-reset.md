# Synth testbench: reset missed at time zero

## What failed

The extended synth testbench counted 8 unknown outputs 500 ps into reset, all from the instance with
SAFE and the reset synchroniser.

## Cause

That instance's reset is RSTB && !SAFE, and SAFE started at 1 in its declaration, so the reset net was 0
from the start and its always block never saw a falling edge. A reset held from time zero is a race in
any event simulator.

## Fix

The testbench starts with RSTB high and SAFE low and asserts both 100 ps later, before the first QUARTER
edge. The reset test of the whole logic likewise asserts RSTB after the clocks have run.

## Run

`python3 -m pytest -q tests/test_synth_rtl.py` (the synth testbench under Icarus 13).
