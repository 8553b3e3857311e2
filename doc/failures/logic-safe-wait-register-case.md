# Logic bench: the registers case read the sequencer inside SAFE_WAIT

## What failed

After SAFE_CYCLES went from 4 to 8 for the pointer's second SAFE flop, the registers case missed two
checks: 20 ns after enable was cleared the sequencer was still in SAFE_WAIT (state 7, HOLD low,
PUMP_EN high), and 20 ns after a relock write with band_override set BAND was still 0, not the
override code 5.

## Cause

The case read the pins a fixed 20 ns after the write, which covered SAFE_WAIT at 4 REF cycles
(16 ns) but not at 8 (32 ns). The sequencer was right in both: every way out of LOCK now waits
32 ns with BAND, HOLD and PUMP_EN held.

## Fix

The case waits 40 ns before both reads. It passes, and its other checks are unchanged.

## Run

`vvp -n logic_tb.vvp +case=registers +curves=curves.txt` in build/check/se (the logic bench's
testbench with the synthetic typical curves).
