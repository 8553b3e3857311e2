# Supply step of the synthesizer

The ring runs on VREG, but the eight phase buffers run on VDD, and so do the pointer, mux and toggle, through a low-pass of their own (50 ohm and 100 pF, a 5 ns time constant, in spice/synthesizer.sp). A VDD step inside an output cycle leaves the cycle's opening edge on the old delay. The closing edge moves at once by the change of the buffers' delay, while the cells' share of the change is spread over about ten cycles. A rising step therefore shortens the period that holds it, and a falling step lengthens it.

## Bench

The synth bench's supply-step mode (`python3 benches/synth.py --supply-step`, or `make synth_supply CORNER=...`) keeps the bench's own set-up: regulator, ring, buffers, divider and synthesizer on transistors, the synth logic co-simulated in Icarus, and seed 1, the bench's shortest seed in the sign-off run of commit 90e011b (497.31 ps), with its VCTRL trimmed to 2.5 GHz by the short run.

- FREQ is held at 10.0.
- VDD comes from a source behind 1 ohm. The co-simulated top toggles a marker a set time after chosen QUARTER edges, and a bridge with 20 ps edges turns each toggle into a 35 mV step of the source.
- VDD steps down near the middle of a cycle and back up in the same position two groups (4 ns) later, once in each of the four positions of a group, because each position closes on its own pair of phases. The steps land 0.56 to 0.60 of the way through their cycles.
- A period runs from one CLK_OUT rising edge to the next, each read at half the local VDD. Its change is taken against the period in the same position one group before the step.
- dT/dVDD is the change of the period that holds the step divided by the step at the IP's pin, the mean VDD over the group after the step less that over the group before.
- The step that keeps 490 ps is the least, over the four periods from each rising step, of that period's room to 490 ps divided by its change per millivolt. It is a linear scaling of the measured change.
- The deck runs on a 2 ps step, because the fast corner stopped on the bench's 3 ps behind the source impedance.

Note that the step back up comes two groups after the step down, before the cells' supply has settled (about 55% of the way after 4 ns). From a settled start the cells would add about 0.2 ps more to each of the next few periods (estimate from the 5 ns time constant, not run).

## Results

Schematic, seed 1, circuits of commit ca6acac:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| VDD step at the IP's pin | 34.3 mV | 34.3 mV | 34.2 mV |
| Period holding a falling step, largest change | +5.46 ps | +4.48 ps | +6.72 ps |
| Period holding a rising step, largest change | -5.80 ps | -4.80 ps | -6.60 ps |
| dT/dVDD, falling step | -0.158 ps/mV | -0.131 ps/mV | -0.196 ps/mV |
| dT/dVDD, rising step | -0.170 ps/mV | -0.140 ps/mV | -0.194 ps/mV |
| Shortest period before the steps | 497.02 ps | 496.38 ps | 497.59 ps |
| Shortest period under the steps | 491.42 ps | 491.68 ps | 491.16 ps |
| Step within one cycle that keeps 490 ps | 43.0 mV | 47.0 mV | 40.4 mV |

The period after the one that holds the step moves by a further 2.6 to 3.7 ps the same way at every corner, with the filter or without it, so that part comes from the buffers and the ring and not from the cells. The shortest period always falls in the cycle position with the least room (496.2 to 497.6 ps before the step).

Before the filter the cells took the whole change into one period: -8.4 to -9.3 ps for a rising step, 488.48 ps at typical and 487.32 ps at slow (Synth: a 35 mV VDD step took seed 1 under 490 ps, and Supply step attempts). The record that the datasheet reads, doc/supply_step.toml, holds the figures of the table.

## Sign-off benches on the filtered cells

The two sign-off benches that run the synthesizer cells were run again at typical on commit ca6acac, each by hand with the environment of the sign-off:

| Bench | Command | Figures |
|---|---|---|
| synth | `GAZFA_WORKERS=2 python3 tools/hand_run.py typical build/synth/typical -- python3 benches/synth.py` | min_period_ps = 497.16 (seed 4), switch_cycles = 1, ten seeds, 22 minutes of wall time on two workers |
| synth_release | `python3 tools/hand_run.py typical build/synth_release/typical -- python3 benches/synth_cells.py --release-short` | reset_release_faults = 0, shortest high 407.97 ps and low 392.02 ps |

In the sign-off run of commit 90e011b the same benches gave 497.31 ps (seed 1) and 0 faults with 407.95 ps and 392.04 ps. With the filter seed 4 is now the shortest seed, 0.13 ps under seed 1 (497.29 ps). The power bench, the model bench and the pointer's setup sweep have not run on the filtered cells.

Seed 4 therefore ran through the supply-step mode as well (`python3 tools/hand_run.py CORNER build/synth_supply_seed4/CORNER -- python3 benches/synth.py --supply-step --seeds synth-04`, commit 9980b16, whose circuits and bench are those of ca6acac):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dT/dVDD, rising step | -0.174 ps/mV | -0.139 ps/mV | -0.196 ps/mV |
| Shortest period before the steps | 497.08 ps | 496.32 ps | 497.41 ps |
| Shortest period under the steps | 491.28 ps | 491.46 ps | 490.95 ps |
| Step within one cycle that keeps 490 ps | 42.0 mV | 45.1 mV | 39.2 mV |
| CPU minutes | 10.8 | 10.4 | 10.6 |

Seed 4 holds 490 ps at every corner too, with 0.95 ps to spare at fast, and it allows 1.2 mV less than seed 1 there.

## Runs

| Corner | Command | Commit | CPU minutes |
|---|---|---|---|
| typical | `make synth_supply CORNER=typical` | ca6acac | 11.7 |
| slow | `make synth_supply CORNER=slow` | ca6acac | 11.3 |
| fast | `make synth_supply CORNER=fast` | ca6acac | 12.5 |

Each run's CPU minutes cover the ring setting, the short run and the stepped deck, on one core. The figures hold for seeds 1 and 4 alone. Slower supply movement, steps in other positions of a cycle and the other eight seeds were not run.
