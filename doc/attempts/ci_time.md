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

## CPU budget

The sign-off is now held to its CPU minutes, at most 240 (30 minutes of the 8 cores), since its
wall time depends on whatever else the machine runs. The attempts below are single benches at
single corners, each named with its run, and none is a whole sign-off.

### Attempt 4: CPU minutes read from each run

Tried: every command bench prints bench_cpu_min as it exits, failed or not (its own process and
every child that it waited for, from benches/simulate.py, which the benches import), the deck
bench band_weights is read from ngspice's own analysis time (its user CPU time), `make check`
prints GNU time's count for the whole `signoff run`, planted faults included, and
tools/ci_timing.py sets each run's CPU minutes beside its wall time and time-out and adds up the
benches and the faults against 240.

Figure: `python3 tools/hand_run.py slow build/before/ring_slow -- python3 benches/ring.py` printed
bench_cpu_min = 9.035, and GNU time counted 9.04 minutes (540.4 s user, 1.9 s system) for the same
run. The flow bench does not import benches/simulate.py, so it prints no CPU minutes yet. No whole
sign-off has run with the accounting, so the sign-off's own CPU total is not known.

Run: commit 7a435b8.

### Attempt 5: larger time steps for the loop and the ring

Tried: the loop bench's closed-loop deck at 5, 6 and 8 ps in place of 4 ps, also with
``xmu=0.49`` and with the static controls driven straight from their sources, and the ring bench's
band sweep at 0.35 V at 8 and 10 ps, also with every control straight from its source and with
``chgtol=1e-17``. Both benches' runs are held to their largest step (the loop's 136 ns at 4 ps took
34435 time points, the 34000 that the step allows and 1% more), so a larger step was the one way to
a shorter run that keeps every band, window end, supply end, temperature point, lock cycle and
check.

Figure: every deck stopped with "Timestep too small" within 34 ns, at node en, rstb or the bias
cell's enb, except the ring sweep with ``chgtol=1e-17``, which ran at 8 ps within 0.09% of the
4 ps frequencies but took 526 s of CPU against 125 s (82193 time points against 23976). Both
benches keep their steps (doc/loop_timing.rst, CPU minutes of a corner).

Run: scratch copies of the typical decks of the runs below, under build/probe, at commit 2e67e22.

### Attempt 6: shorter waits after a band change in the ring bench

Tried: reading from the ring bench's own sweep waves, at each corner, how much of each wait after
a band change (and after the start) passes before every period of that band stays within 0.05%
of the window's last periods, which the band table's 1 MHz resolution needs.

Figure: at slow the windows open after 0.89 to 0.97 of their waits are spent settling at every
VCTRL, 1.06 for the start of the sweep at -20 C; at typical 0.71 at 0.35 V up to 0.93 at 0.50 V;
at fast 0.58 to 0.93. The waits have no room at slow, and cutting them at the other corners alone
would save at most about a sixth of the sweeps. The windows, 2.75 periods of a lower bound of each
band's frequency, are over 10% longer than needed only in the sweep at 0.4037 V (31% at typical),
about 2% of the bench. The bench is unchanged.

Run: `python3 tools/hand_run.py CORNER build/before/ring_CORNER -- python3 benches/ring.py` at
commit 2e67e22 (typical) and 7a435b8 (slow, fast), schematic. The rows equal those of the sign-off
run of commit 90e011b at each corner:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| band_overlap_pct | 43.624 | 33.773 | 49.820 |
| band_reach_pct | 44.966 | 36.900 | 48.929 |
| systematic_spacing_ps | 0.000 | 0.001 | 0.001 |
| band_spacing_pct, drift_pct | 5.000, 13.232 | 5.351, 12.269 | 4.511, 13.306 |
| CPU minutes | 9.0 (GNU time) | 9.0 | 10.2 |
| Wall minutes, machine load | 9.0, 3 to 5 | 11.2, about 10 | 12.6, about 10 |

### Attempt 7: cheaper flow runs

We ran each bench alone on one thread, so the figures below are CPU minutes of the bench's process
tree (user and system time). Other runs shared the machine, with a load of four to eleven, and the same
bench reads about 2.5 times higher inside a sign-off.

Tried, for the flow bench (rows logic_setup_slack, logic_hold_slack, logic_routing): one site of
padding on every cell in placement, and half of M2 and 40% of M3 kept free in global routing
(commit 646768a, doc/flow.md). Pin access fell from 2:10 to 0:24 of CPU in each of its two runs,
and the router needed passes 0 to 3 with 1441, 118, 28 and 0 violations left, against 1708, 182, 111
and 0. Setup and hold slack and the router's count stayed met (doc/flow.md). The router fault's
patch still applies, and its run ended with 118 counted violations (doc/planted_faults.md).

Tried, for the power bench: the logic's flow stops after the clock tree and takes its wires from the
placement estimate (commit 6c58232, doc/power_logic.md), on one core in place of two. The logic's
power is 0.7805 mW, 1.5% above the detailed route's 0.7693 mW on the same layout, and the whole IP
2.5493 mW.

Tried, for the model bench: a profile of its decks at typical (model/README.md, CPU time). Every
deck gives a figure or a check, so nothing was cut.

| Bench | Before | After | Runs |
|---|---|---|---|
| flow | 29.2 | 24.1 | flow bench on one thread at 2e67e22 and on the settings of 646768a |
| router fault's rerun, to pass 1 | about 27 | 23.3 | stage times of the run of 2e67e22, and the fault's own run at 646768a (118 violations) |
| power, its flow alone | 6.6 (to global routing) | 4.1 (to the clock tree) | the same flow runs, and the power bench at 646768a |
| power, whole bench | 32.2 (loaded, e784de1) | 14.1 | `python3 tools/hand_run.py typical build/power_new -- python3 benches/power.py` at 646768a |
| model at typical | 7.7 | 7.7 | one worker at 2e67e22, no change |

The flow run of 646768a had four to six more runnable processes beside it than that of 2e67e22, so
its CPU reads high against the first. The flow bench's sign-off time-out (180 minutes) and the power
bench's (160) stay above 2.5 times their wall times alone (31.5 and 17.9 minutes).

Figure: about 11 CPU minutes less for the flow, its fault and the power bench's flow together, on
one thread. The flow is still the largest single run after the transistor benches.

### Attempt 8: the first whole sign-off with its CPU minutes

Tried: every change above together, with the synchronous SAFE entry, the toggle's held release, the
cells' supply filter and the gate-level test in the flow bench, in one whole sign-off.

Figure: GNU time counted 249.0 CPU minutes for `signoff run`, in 36.1 minutes of wall, and .ci/run
took 37 minutes. The flow bench took 34.5 CPU minutes, of which global placement on six threads
took 7.3 (437 and 111 s in its two passes, at 157% and 170% of a core). The run ended SIGNOFF FAIL
on synth_release alone (doc/failures/release-supply-filter-start.md).

Run: `bash .ci/run` in a fresh clone of commit eddec40 with an empty HOME, on a quiet machine.

### Attempt 9: placement and the clock tree on one thread

Tried: the flow bench runs the stages up to the clock tree on one thread and the routing on six
(commit 4ee2ee9). Global placement then took 35 and 8.5 s in place of 437 and 111 s, and the flow
bench alone took 25.1 CPU minutes with the same figures (doc/flow.md, Run time).

Figure: GNU time counted 256.8 CPU minutes for `signoff run`, in 37.5 minutes of wall, and .ci/run
took 38 minutes, SIGNOFF PASS with every row met and the four faults caught. The flow bench took
28.7 CPU minutes, 5.8 fewer than in attempt 8, but nearly every transistor bench read 5% to 10% more
than in that run (the loop 39.3 against 36.6, the synth bench 39.5 against 35.7), so the total rose.
The benches took 221.6 CPU minutes and the faults 35.9 (doc/ci_timing.rst).

Run: `bash .ci/run` in a fresh clone of commit 4a9bbdf with an empty HOME, on a quiet machine.

### Where the budget stands

Two whole sign-offs of nearly the same benches read 249.0 and 256.8 CPU minutes, so the count moves
by a few percent from run to run on the same machine, and both lie over 240. The largest runs are
now the synth bench (39.5), the three loops (39.3), the flow (28.7) and its router fault (24.7), and
the three ring runs (32.2). The loop and ring benches are held to their time steps (attempt 5) and
the ring's waits (attempt 6), so a cut of the remaining 17 minutes needs fewer or shorter transistor
runs, such as a shorter synth seed, which no attempt has tried yet.
