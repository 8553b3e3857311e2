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

Figure: 82 minutes, of which the benches took 69 and the three planted faults 12 (the model bench's
rerun for the pump fault 11.9). With twelve slots and the seed pools the sign-off held 18 to 24
runnable processes, so the ring runs took 54 to 58 minutes of wall, the loops 56 to 64 and the
spacing seeds 69. One precharge ramp ran beside it throughout, and an OpenROAD run of up to six
threads for its first 25 minutes. The load plan (tools/ci_plan.toml, CPU minutes measured under
load) gives 70.7 minutes.

Run: `bash .ci/run` in a fresh clone of commit e19d3b4 (doc/ci_timing.rst). It ended SIGNOFF FAIL
on the power bench alone (doc/failures/power-cell-count-exponent.md).
