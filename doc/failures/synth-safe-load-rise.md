# Synth bench: SAFE fell on the pointer's LOAD rise

## What failed

In the sign-off run of commit 25fe4fe, seeds synth-05, synth-06 and synth-09 ran one group of S = 16 after the logic's first launch, and the other seven ran two. The bench counted its FREQ writes from the logic's reset and allowed for two SAFE groups, so those three seeds held FREQ 10.0 for three groups before the first hand-off instead of two. Every seed still met both rows, and no check of the bench noticed the difference.

## Cause

The bench dropped SAFE 2 ns after the cells' release. The pointer samples SAFE on the LOAD rise, half an output cycle before each group's first edge, and the first LOAD rise came 1.2 ns after the first CLK_OUT edge. That edge came 0.45 to 0.84 ns after the release, depending on where the ring's phase fell, so the first LOAD rise came 1.65 to 2.04 ns after the release. In nine seeds SAFE fell within 50 ps of it, and each seed's offsets decided whether the first SAFE flop caught SAFE there or one group later.

## Fix

SAFE now falls 3.4 ns after the cells' release, midway between the first two LOAD rises, 1.35 ns or more from either with a settled ring and 0.8 ns or more with a ring still 15% fast. Both SAFE flops then pass it at fixed LOAD rises, every seed runs exactly two SAFE groups, and the words start at the third QUARTER edge after the logic's release. The bench now counts the groups of S = 16 from the logic's first launch and fails a seed that runs any other number (`safe_groups` in benches/synth.py, with tests in tests/test_synth.py). A cycle counts as S = 16 when it lies nearer 16 phases than 10, because with the cells released at 0.8 ns the ring still runs several percent fast in the SAFE groups.

## Run

- The failure: the records of the sign-off run of 25fe4fe (build/signoff/gazfa/spec/synth/typical of that run), read again by the bench's `analyse` at commit dff8303 with the schedule and releases of 25fe4fe. The count passes the other seven with their recorded figures and fails synth-05, synth-06 and synth-09 with "the pointer stepped S = 16 for 1 whole groups after the logic's first launch, not 2".
- The tolerance for a fast ring: seed synth-10 with the cells released at 1.2 ns and a 3.5 ps step, through a scratch driver of the bench's `seed_run` (`python3 tools/hand_run.py typical build/cand/typical -- python3 build/dev/part.py build/dev/synth_cand.py synth-10`, commit 21a9e70 with those two values changed). Its first SAFE group ran cycles of 772.8 to 795.9 ps, 15.4 to 15.9 phases of its mean step, which the count's first tolerance of 0.4 phase refused. Read again with the present count, the seed passes with 500.40 ps and one switch cycle.
- The fix: `GAZFA_WORKERS=2 python3 tools/hand_run.py typical build/final/typical -- python3 benches/synth.py --seeds` with all ten seeds, commit dff8303, schematic. Every seed ran two SAFE groups.
