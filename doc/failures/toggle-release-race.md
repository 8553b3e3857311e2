# Toggle: the reset release raced the counter's clock

## What failed

The design review of the signed-off loop (H2) read the toggle's reset release as a race of one gate
delay. Its two release flops (Xfr1, Xfr2) run on ckfall, one inverter from the mux output, and the
four counter flops they release run on ck and ch, two inverters from it on parallel paths. Once the
mux output falls, `release` must rise after ck and ch have fallen. If it rises while they are still
high, the h flop, whose data is high in clear, evaluates at once and CLK_OUT rises with no mux edge.
The m flop, whose data is also high, flips in the same way and puts QUARTER and LOAD out of step.

That margin comes from the falling mux edge alone, so it is the same at every RSTB phase, and the
release sweep could not move it. The sweep had run neither under mismatch nor at the crossings, so
no run showed how much of it was left. No fault of this kind was seen in any run, and the race was
not measured as a figure on the old circuit.

## Cause

The release was timed against the clock that it releases, on two paths of about equal delay. A
TSPC flop that leaves clear with its clock high and its data high has already evaluated its second
stage, so its output stage discharges as soon as the clear lets go. The two-flop release of the
first fix (the failure note "Toggle: CLK_OUT rose at the release of RSTB") kept the release inside
the mux low time, but only as long as its own flop delay exceeded one inverter.

## Fix

The data of the h and m flops is now held low until `release` is high (spice/toggle.sp):

- An inverter on `release` gives `release_n`.
- h takes its data from dh, a NOR of h and `release_n`, in place of hn. With `release` high, dh is hn.
- m takes its data from the XOR of m and dh in place of m and hn, so it also reads low in clear.
- q and l need nothing, because their data is already low while h and m are clear.

A cleared flop with its data low evaluates its second stage low on every clock rise, so when the
clear lets go its output stage has nothing to discharge, whether ck and ch are high or low. The
first CLK_OUT edge therefore comes on a mux rising edge whatever the order of `release` and ck. What
remains is the setup of dh and dm to the next clock rise. `release` follows the falling mux edge, so
that setup is about the mux low time less the release path, about 150 ps at typical in the SAFE mode
of reset.

Every device of the new gates is a toggle_inv or toggle_nor2 of the existing sizes (2 fins, counter
logic). CLK_OUT is still driven by the h flop's second output alone, so its delay does not see the
NOR on h. HALF and LOAD are decoded from h as before, one more gate input on h being the only change
there.

## Margin

The release bench prints `release_margin_ps`. For each RSTB rise it takes the first rise of dh after
RSTB rises and the rise of ch nearest to it, before or after, and the same for dm and ck, all as
crossings of VDD / 2. The figure is the least of these distances over both flops and every release.
A rise of the data on either side of its clock's rise can catch the TSPC flop mid-evaluation, so both
sides count. The measurement is `release_margin` in benches/synth_cells.py, with its tests in
tests/test_synth_cells.py.

## Release under mismatch

`make synth_cells_release_seeds` runs the release over ten fixed mismatch seeds (release-01 to
release-10, delvtrand on every device from the corner's vtsigma, benches/mismatch.py). Each seed
first runs 1.3 ns with RSTB low and one RSTB rise, which gives the seed's own mux rising and falling
edges and the delay of RSTB from its source. It then releases RSTB four times in one transient,
1 ps before and 1 ps after each mux edge, and counts faults as the full sweep does (CLK_OUT edges
without a mux edge, high or low times under 245 ps).

Four points a seed are enough once the race is gone. The RSTB phase now decides only which falling
mux edge clocks Xfr2, and `release` then follows that edge by the same path at every phase, so the
margin is the same wherever RSTB rises between the edges (151.07 to 151.17 ps over the sign-off
bench's four points at 25, 33, 150 and 235 ps at commit fa6ae7a, typical). The release flops can be
caught mid-decision only when RSTB rises within a few ps of a mux edge, where their clock changes,
and the points sit on both sides of both edges. They are 1 ps from the edges as the probe places
them (after_mux in each seed's records), and are not bisected into the decision window. The first
run of this sweep found a fault at exactly such a point (the failure note "Toggle: a half-evaluated
release flop let CLK_OUT fall early at slow-cold").

## Runs

All runs are of the schematic. The seed runs are `GAZFA_WORKERS=1 make synth_cells_release_seeds
CORNER=typical` and `GAZFA_WORKERS=1 make synth_cells_release_seeds CORNER=slow HAND_OPTIONS="--temp
-20" RUN_NAME=slow_cold` (build/synth_cells_release_seeds/CORNER, reset_release.csv beside each), and
the sign-off bench is `signoff sim signoff/gazfa.toml synth_release --corner typical`. CPU minutes
are the ngspice runs' own, as the bench prints them (release_cpu_minutes), on the shared machine.

| Run | Commit | Corner | Seeds | Releases | Faults | Shortest high | Shortest low | Least margin | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| seeds | fa6ae7a | typical (tt, 0.70 V, 25 C) | release-01 to 10 | 40 | 0 | 405.11 ps | 390.40 ps | 149.23 ps (release-06) | 24.8 |
| seeds | fa6ae7a | slow-cold (ss, 0.665 V, -20 C) | release-01 to 10 | 40 | 0 | 405.49 ps | 388.40 ps | 139.68 ps (release-06) | 24.9 |
| synth_release | fa6ae7a | typical | none | 4 | 0 | 407.96 ps | 392.03 ps | 151.07 ps | 2.1 |
| synth_release | 97e02ca | typical | none | 4 | 0 | 407.93 ps | 392.03 ps | 157.71 ps | 2.22 |

The sign-off bench took 2.1 minutes of wall time at fa6ae7a, against its time-out of 50 minutes.
The run at 97e02ca is of the data gating alone, before the release flops got their keepers (the
failure note "Toggle: a half-evaluated release flop let CLK_OUT fall early at slow-cold"). Earlier
seed runs at 508bfa2 and f758687 are recorded there and below.

Every RSTB rise of the seed runs came between 0.93 and 1.0 ps from its mux edge. At typical CLK_OUT
started on the second mux rising edge after RSTB, or the third for RSTB just before the rising edge.
At slow-cold seeds release-03 and release-10 started on the first at three of their four points, the
same-edge capture described in the failure note on the half-evaluated release flop, with no fault.
The least margin at slow-cold is 9.6 ps under typical's, and both come from release-06. The seed run
at f758687 gave the same slow-cold figures to the last digit. At typical it stopped on two seeds
before their transient (the failure note "Release bench: no operating point for some seeds and at
slow-cold").

## Other timing of the toggle

The word schedule of the synthesizer cells bench at typical, `python3 tools/hand_run.py typical
build/nominal/typical -- python3 benches/synth_cells.py --nominal`, ran on the present toggle (commit
917c53d, 6.5 CPU minutes) and on a copy of the project with spice/toggle.sp and
benches/synth_cells.py of 2e67e22 (6.7 CPU minutes). Both are of the schematic.

| Figure | Before (2e67e22) | After (917c53d) |
|---|---|---|
| min_period_ps | 499.98 | 499.98 |
| period_error_ps | 0.042 | 0.041 |
| load_latency_cycles | 1 | 1 |
| select_delay_ps, select_margin_ps | 66.7, 128.2 | 66.7, 128.2 |
| runt_edges | 0 | 0 |
| quarter_lag_ps | 20.3 | 20.4 |
| power_mw | 0.079 | 0.079 |

## Not run

- The full release sweep (`make synth_cells_release`, 16 points and 8 bisections a corner) on the
  present toggle. Its recorded runs at typical, slow and fast are of the circuits of 6edb4ae.
- The release under mismatch at slow, fast and the other crossings.
- The cold start, with RSTB high before the ring runs (`make precharge`), on the present toggle.
- The synth bench's ten seeds, the power bench and the doubled wire loads on the present toggle.
