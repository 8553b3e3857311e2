# Pointer setup: bits dropped on launch delay alone

## What failed

In the first slow run of the synth cells bench's setup mode, every point of the first bisection
step was launched 484 ps after its QUARTER edge. I2 rising was late there, with 27 ps of setup
before the CLK_OUT rise of its LOAD edge. The other thirteen bits and directions were taken with
127 to 277 ps. The bench then dropped all thirteen and ran its second step on I2 alone, so it
would have reported I2 rising as the worst bit whatever the others needed.

## Cause

The bisection ran on the launch delay after QUARTER and dropped a bit once it had been taken at a
delay where another bit was late. The time from QUARTER to the LOAD edge is the last cycle of the
old word, less the QUARTER lag, and that cycle runs from 550 ps (I = 11 before I2 rises) to 800 ps
(C3 set before it falls). The same delay therefore gave setups up to 250 ps apart, and comparing
delays across bits compared unlike things.

## Fix

Each point now aims at a setup before the CLK_OUT rise of its LOAD edge. Its launch delay is the old
word's last cycle less that setup, less the QUARTER lag and pin delay measured on the points run so
far. The intervals and the drop-out compare measured setups only. A late point on I0 to I2 or C3
leaves the old word's last cycle in place of the new one's, which moves the next point by up to
200 ps, so from the third step such a point is followed by a group that holds the word. Unit tests
cover the drop-out in both orders, the companion point and the hold.

## Run

`GAZFA_WORKERS=2 python3 tools/hand_run.py slow build/setup/slow -- python3 benches/synth_cells.py --setup`
at commit 76715c7 (schematic), stopped in its second step. The records of the first step are kept
in build/setup/slow_delay_pruning/pointer_setup.csv.
