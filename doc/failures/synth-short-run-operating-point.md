# Synth short run: no operating point on KLU without the synthesizer

## What failed

When the synth bench's short run (the run that trims each seed's VCTRL) was cut down to the
oscillator with only the synthesizer's mux as the phase load, its deck found no operating point on
KLU ("Transient op failed"). The same oscillator with the whole synthesizer held in reset had solved.

## Cause

The phase buffer's long bias and load mirrors leave nodes that are only weakly tied at the operating
point, as in the ring bench (the note on the buffer's operating point). Without the pointer and toggle,
whose nodes gave the Newton iteration more to hold on to, KLU did not converge from its start.

## Fix

The synth decks now carry the ring bench's 1 Gohm node shunt (rshunt=1e9 in `OPTIONS` of
benches/synth.py), with which the short run solved. As in the ring and spacing benches, a deck that
still finds no operating point on KLU runs once more on the sparse solver (`run_on_either_solver`;
tests `test_a_lost_operating_point_runs_again_on_the_sparse_solver` and
`test_any_other_error_is_not_retried` in tests/test_synth.py).

## Run

Trial runs of the mux-loaded short run while building commit 663ec3e; their folders were not kept.
With the shunt, seeds synth-10 and synth-03 ran through the bench's own `seed_run` at 663ec3e
(498.72 and 497.87 ps, one cycle each, schematic). The sign-off run of `bash .ci/run` at 5cdeb1d
ran all ten seeds, with no seed needing the sparse solver's retry.
