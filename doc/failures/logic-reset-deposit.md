# Reset test: a register written while held in reset

## What failed

The first reset test with seed 41 found REF_LOST high 1 ns into reset and with the clocks stopped, after
a random state had been written into the registers.

## Cause

The test wrote ref_lost = 1 while ref_watch was already held in reset, because the sequencer was in
PRECHARGE and clears it there, and FB had not ticked before RSTB fell. The reset is edge-triggered in
the RTL, so the written value stays until the register's next event, a state that no flip-flop with an
asserted reset can take. It was a fault of the test, not of the logic.

## Fix

After the random state is written every clock ticks (20 ns and a random part) before RSTB falls, so a
register whose reset is held returns to its reset value as it would in silicon. All five runs then
gave no unknown output and no output off its reset value.

## Run

`vvp -n logic_reset_tb.vvp +seed=41` in build/logic/dev.
