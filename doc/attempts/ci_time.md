# CI time

The specification's CI run must end under 60 minutes on 8 cores. Each attempt below is a whole
`bash .ci/run` in a fresh clone with an empty HOME on this 8-core machine.

## Attempt 1: nine slots and smaller seed pools

Tried: nine sign-off slots, the synth seeds five at a time and the spacing seeds two at a time, and
every time-out at least 2.5 times its quiet wall time (commit 25fe4fe).

Figure: 79 minutes. The three loop runs waited 27 to 29 minutes for a slot, because signoff queues
them behind the ring, spacing, synth, power and model runs, and the loop at fast then ran 49.3
minutes. The synth seeds took 74.3 minutes at nice 5.

Run: `bash .ci/run` at 25fe4fe (doc/failures/ci-nine-slots.md).

## Attempt 2: shorter benches and twelve slots

Tried: the loop bench runs 136 ns and searches only the bands around its probe, the synth bench
holds each word for one group (24.2 ns a seed in place of 45.5), the regulator bench's load runs
are shorter, the model bench runs three decks at once, and twelve slots start the loops with the
first runs. The planted faults' runs were added after the benches.

Figure: the load plan (tools/ci_plan.toml, CPU minutes measured under load) gives 70.7 minutes,
of which the faults' phase is about 19. The figure of the whole run is in doc/ci_timing.rst.

Run: `bash .ci/run` in a fresh clone of the commit that doc/ci_timing.rst names.
