# Supply step attempts

The mode is `benches/synth.py --supply-step` (`make synth_supply CORNER=...`): seed 1 trimmed to 2.5 GHz, FREQ 10.0, VDD stepped 35 mV down and up with 20 ps edges through 1 ohm, once in each cycle position of a group. The figure is the shortest CLK_OUT period under the steps, against 490 ps.

## Starting point: the cells on VDD

Tried: the circuits of commit 40d85fc, with the pointer, mux, toggle and phase buffers on VDD.

| Corner | Period holding a rising step | dT/dVDD, worst | Shortest period | Step that keeps 490 ps |
|---|---|---|---|---|
| typical | -8.36 to -8.90 ps | -0.256 ps/mV | 488.48 ps | 28.5 mV |
| slow | -8.85 to -9.33 ps | -0.268 ps/mV | 487.32 ps | 24.2 mV |
| fast | not run, the deck stopped at 4.6 ns | | | |

Figure: 488.48 ps (typical) and 487.32 ps (slow), missed, schematic.

Run: `make synth_supply CORNER=typical` and `CORNER=slow` at commit 40d85fc on a 3 ps step, 8.83 and 8.23 CPU minutes.

## Attempt 1: the cells through 50 ohm and 100 pF, slow

Tried: the pointer, mux and toggle on a node fed from VDD through 50 ohm, with 100 pF from it to VSS (5 ns), in a copy of the project at commit 40d85fc with spice/synthesizer.sp edited. The phase buffers stayed on VDD. The period holding a rising step lost 4.59 to 4.84 ps, about half of what it lost before, and the next period 3.40 to 3.66 ps as before, so that part comes from the buffers and the ring and not from the cells.

Figure: shortest period 491.88 ps, worst dT/dVDD -0.142 ps/mV, step that keeps 490 ps 48.2 mV (linear), met, schematic.

Run: `python3 tools/hand_run.py slow build/supply_slow -- python3 benches/synth.py --supply-step` in the copy (build/scratch/cells_filter, scratch), 3 ps step, 8.95 CPU minutes.

## Attempt 2: the filter landed, three corners

Tried: the same 50 ohm and 100 pF in spice/synthesizer.sp, commit ca6acac, with the mode on a 2 ps step so that the fast corner runs (Synth: the supply-step deck stopped at fast on a 3 ps step).

| Corner | Period holding a rising step | dT/dVDD, worst | Shortest period | Step that keeps 490 ps |
|---|---|---|---|---|
| typical | -5.47 to -5.80 ps | -0.170 ps/mV | 491.42 ps | 43.0 mV |
| slow | -4.53 to -4.80 ps | -0.140 ps/mV | 491.68 ps | 47.0 mV |
| fast | -6.42 to -6.61 ps | -0.196 ps/mV | 491.16 ps | 40.4 mV |

Figure: shortest period 491.16 ps (fast) to 491.68 ps (slow), met at every corner, schematic. The margin is 1.2 to 1.7 ps on seed 1, and what is left comes from the phase buffers, which stay on VDD.

Run: `make synth_supply CORNER=typical`, `CORNER=slow` and `CORNER=fast` at commit ca6acac, 11.7, 11.3 and 12.5 CPU minutes.
