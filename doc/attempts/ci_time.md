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

## Attempt 3: fourteen slots with the flow and the fourth fault

Tried: the flow bench (the logic from its RTL to a routed layout, about 69 CPU minutes on six
threads) and the router fault joined the sign-off, and the power bench now runs the flow up to
global routing for the logic's power (about 15 CPU minutes more). Fourteen slots start the three
loops, the logic bench and the flow with the first runs, and the flow keeps six threads in every
stage, since it is the longest single run. Every time-out is at least 2.5 times its wall time in
this run (ring 150 and power 160 minutes after it).

Figure: 96 minutes, of which the benches took 73 and the four planted faults 23 (the router
fault's flow rerun 22.5). The flow ran 60.9 minutes among the other runs, the spacing seeds 73.1
and the synth seeds 72.1, and the load plan (tools/ci_plan.toml) gives 81 minutes. For its first
hour the machine also ran a transistor setup search of the synthesizer cells (up to two ngspice
runs), and from minute 52 to 78 one more flow run on six threads.

Run: `bash .ci/run` in a fresh clone of commit 90e011b (doc/ci_timing.rst), SIGNOFF PASS.

## Where this leaves the row

By the load plan the sign-off needs about 480 CPU minutes for its benches and 85 for its faults
(measured under load), so on 8 cores it cannot end under about 70 minutes even with every core busy
from the first minute to the last. Most of it is the transistor benches that the specification asks
for at three corners (ring, loop, model) and the seed runs of the spacing and synth benches. The
flow adds about 120 CPU minutes, since it runs once for its rows, once with its fault and up to
global routing for the power. The shortest whole CI run on record is 62 minutes, for commit
45d5de8, before the flow joined the sign-off.
