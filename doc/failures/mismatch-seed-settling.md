# Spacing seed still settling at the lock run's window

## What failed

The first whole run of the spacing bench at typical stopped at seed spacing-06 with "phase 0 has not settled, its periods spread by 0.85%". The seeds before it had passed.

## Cause

The seed's deck waits as long as the nominal lock run (1.2 x START_SETTLE x the slowing at VCTRL, 6.3 ns at band 7 and 0.4242 V) before its nine measured cycles. In spacing-06 the ring period was still falling towards 402 ps through the window (431, 423, 417, 412, 410, 407, 406, 405, 404, 403.5 ps), the slow rise of VREG at start-up. The offsets of that seed in the bias and regulator slow the start, so the nominal wait is too short for it.

## Fix

A seed whose window is not settled runs once more with the settling time doubled, in the same folder, and fails the bench if it is still not settled. This is the same rule the ring bench applies to a band window that has not settled. Every seed is still judged on a settled oscillation, and the seeds table shows which ones needed the longer wait (x2 in the settling column). spacing-06 then settles and reads 5.09 ps worst error at 2.486 GHz.

## Run

`python3 tools/hand_run.py typical build/mismatch/spacing_typical -- python3 benches/spacing.py` (the first run, stopped at spacing-06), then `python3 tools/hand_run.py typical build/mismatch/dev/seed06_tt -- python3 build/mismatch/dev/one_seed.py spacing-06`, a scratch driver that runs that one seed at band 7 and 0.4242 V.
