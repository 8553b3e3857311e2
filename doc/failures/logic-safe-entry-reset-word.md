# Logic bench: ramp_lost_lock counted the entry into SAFE as a ramp step

## What failed

With the pointer's second SAFE flop in the loop model, the logic bench's ramp_lost_lock case missed
one check: "0 words off the ramp, 1 steps over one phase in 1806 cycles after SAFE". Every other
case passed (`python3 tools/hand_run.py typical build/logic/typical -- python3 benches/logic.py`,
failures = 1).

## Cause

SAFE resets the synth logic at once, so its reset word (I = 15, C = 1111) reaches the pointer at the
next LOAD. The pointer's own SAFE now acts one LOAD later, so for one or two groups the loop model
steps 16 from the reset word while its SAFE flag is still low. The case starts its step watch as
soon as LOCKED falls, and the jump from a ramp word near 12.5 to 16 was counted as a step of the
ramp. With one flop the reset word and the pointer's SAFE arrived at the same LOAD, and the jump
was flagged as SAFE. The output is the same in both, a longer period on the way into SAFE.

## Fix

The case starts its step watch once the loop model's pointer holds SAFE, since the check is about
the words after SAFE falls. It passes. Note that an asynchronous change of I and C to all ones can
only give a step at least as long as the old word's, whatever bits the pointer catches.

## Run

`vvp -n logic_tb.vvp +case=ramp_lost_lock +curves=curves.txt` in build/check/dither (the logic
bench's testbench with the synthetic typical curves).
