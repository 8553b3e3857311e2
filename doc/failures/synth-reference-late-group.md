# Synth bench: the reference started one group late

## What failed

A held-out synth seed whose word list started at FREQ 13.99 failed with "the logic launched I 13 C (1, 1, 1, 1) at 8.217 ns, its reference I 13 C (0, 1, 1, 1)". Read again from the same waves with the cut moved to the logic's first launch, the seed gives 497.67 ps and 1 cycle.

## Cause

The bench kept only the QUARTER edges later than the logic's reset release plus 20 ps, and started the reference accumulator at the first of them. In that seed the first QUARTER rise came 7 ps after the logic's reset crossed VDD / 2, and the logic launched its first group there. The reference therefore began one group behind the logic. The bench's own word list starts at FREQ 10.0, which has no fraction, so a reference one group late gave the same words and the fault never showed.

## Fix

The bench reads the logic's first launch from the waves, as the first QUARTER edge at which I and C leave the reset word (I = 15, C = 1111), and starts the reference there. The first group after reset never carries in its first cycle, so it always differs from the reset word. The launch must come at the first QUARTER edge after the release, or at the next one when the first lies within 20 ps of the release, and any other launch fails the seed. The run length also allows a second group of S = 16 after the release, for the pointer's second SAFE flop on LOAD.

## Run

tests/test_synth.py, with a QUARTER edge 7 ps after the release and FREQ 13.99. After the change, seed synth-01 alone ran through the bench's own seed run at typical on the bench's word list (build/synth_one, with benches/synth.py as of commit 027979a): its first QUARTER edge came 21 ps after the release and the logic launched there, and it gave 497.23 ps and 1 cycle. The other nine seeds and the held-out word list were not run.
