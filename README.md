# GAZFA

GAZFA is per-tile clock IP for a many-tile accelerator. An integer-N charge-pump PLL multiplies a
250 MHz reference by 10 to 2.5 GHz, and the eight phases of its ring oscillator, 50 ps apart, feed
a flying-adder synthesizer. The synthesizer gives each tile its own clock, with a period of
FREQ x 50 ps for FREQ from 10.0 to 15.999999 (2.0 GHz down to 1.25 GHz), and a new FREQ takes
effect on the next output cycle while the PLL stays locked. The IP calibrates itself: from reset it
precharges its filter, searches the oscillator's 16 bands against the reference, closes the loop
and raises LOCKED, and it watches for a lost lock or a lost reference. The design is pre-layout, on
the ASAP7 low-threshold FinFET models (nmos_lvt, pmos_lvt), at 0.7 V +-5% from -20 C to 110 C.

```
REF --> PFD -UP/DN-> PUMP --VCTRL--> REGULATOR --VREG--> RING (4 NAND stages, BAND[3:0])
         ^            ^ PUMP_EN  FILTER (R, C1, C2, HOLD)         | P0..P7, 50 ps apart
         |           BIAS -> pump, regulator, buffers, VHOLD      v
         +---- DIVIDER /10 <-------------- BUFFER x8 (CML to CMOS)
                                               | eight phases
 CONTROL logic (REF and FB domains)            v
 sequencer, band search, lock   SYNTHESIZER: POINTER -> MUX 8:1 -> TOGGLE -> CLK_OUT
 detect, ref watch, registers            ^ I[3:0], C[3:0], SAFE     | CLK_OUT/4 (QUARTER)
 -> BAND, HOLD, PUMP_EN, SAFE,  SYNTH logic: ramp, fraction accumulator, dither
    LOCKED, REF_LOST
```

## Results

Every figure below is from the schematic, from the behavioural model fitted to the schematic blocks at
the corner, from RTL or from the routed logic, as the last column says. ASAP7 has no analog layout
here, and the wire load {cwire} of 0.15 fF on every local net stands in for it. The corners are those
of the specification: typical (tt, 0.70 V, 25 C), slow (ss, 0.665 V, 110 C, passives +15%/+10%) and
fast (ff, 0.735 V, -20 C, passives -15%/-10%). Rows under mismatch (spacing and synth) are the worst
over fixed seeds at typical, in which every transistor of the IP carries its own threshold offset drawn
from 30 mV / sqrt(nfin x L / 20 nm). The table is written with doc/datasheet.md from one sign-off run
folder, which it names, and the datasheet gives the same rows with their status, the spread of the
seeds, the crossings and the margins with every wire load doubled.

<!-- results: written by tools/datasheet.py with the datasheet; edit the generator, not this table -->

Run: bash .ci/run at commit 4a9bbdf (python3 tools/datasheet.py build/signoff/gazfa --commit 4a9bbdf --command 'bash .ci/run').

| Row | Limit | Typical | Slow | Fast | Worst margin | Source |
|---|---|---|---|---|---|---|
| 2.5 GHz inside two adjacent bands: least distance to an edge of either band, of 2.5 GHz (`ring.band_overlap_pct`) | >= 0 % | 43.624 % | 33.773 % | 49.820 % | +33.77 % (slow) | schematic |
| Worst adjacent-phase spacing error at the buffer outputs, untrimmed, over the mismatch seeds (`spacing.error_ps`) | <= 4 ps | 2.969 ps | not run | not run | +1.031 ps (typical) | schematic |
| Shortest output period with FREQ stepped 10.0 to 15.5 to 10.0, over the mismatch seeds (`synth.min_period_ps`) | >= 490 ps | 497.22 ps | not run | not run | +7.22 ps (typical) | schematic |
| Output cycles from the hand-off of a new word until the period is the new word's (`synth.switch_cycles`) | <= 1 cycles | 1 cycles | not run | not run | +0 cycles (typical) | schematic |
| Whole IP at 2.0 GHz output, logic included (`power.total_mw`) | <= 14 mW | 2.5427 mW | not run | not run | +11.46 mW (typical) | schematic and OpenSTA |
| Whole IP at 2.0 GHz output, logic included (`power.total_mw`, stretch) | <= 9 mW | 2.5427 mW | not run | not run | +6.457 mW (typical) | schematic and OpenSTA |
| Cold-start lock with band search, behavioural model fitted at the corner (`model.lock_us`) | <= 3 us | 1.902 us | 1.774 us | 1.774 us | +1.098 us (typical) | model |
| Rms random jitter at 2.5 GHz, 10 kHz to 100 MHz, estimated from simulated device noise (`model.jitter_ps`) | <= 5 ps | 2.454 ps | 2.676 ps | 2.267 ps | +2.324 ps (slow) | model |
| Open-loop phase margin (`model.phase_margin_deg`) | >= 45 deg | 66.15 deg | 64.52 deg | 65.6 deg | +19.52 deg (slow) | model |
| Open-loop phase margin (`model.phase_margin_deg`) | >= 55 deg | 66.15 deg | not run | not run | +11.15 deg (typical) | model |
| Open-loop unity-gain frequency (`model.bandwidth_mhz`) | 2.5 to 10 MHz | 5.089 MHz | 5.568 MHz | 4.955 MHz | +2.455 MHz (fast) | model |
| Open-loop unity-gain frequency (`model.bandwidth_mhz`) | 4 to 6 MHz | 5.089 MHz | not run | not run | +0.911 MHz (typical) | model |
| Shortest output period through cold start, relock and a lost reference, logic co-simulated (`model.min_period_ps`) | >= 490 ps | 499.3 ps | 498.1 ps | 499.5 ps | +8.1 ps (slow) | model |
| FREQ 10.1 with a uniform dither of +-0.1 added to the fraction each cycle (`model.frac_spur_dbc`, stretch) | <= -35 dBc | -47.55 dBc | -47.55 dBc | -47.55 dBc | +12.55 dBc (typical) | model |
| Closed loop on transistors settles from preset codes and a phase error (`loop.locked`) | >= 1 | 1 | not run | not run | +0 (typical) | schematic |
| Closed loop on transistors settles from preset codes and a phase error (`loop.locked`) | >= 1 | 1 | 1 | 1 | +0 (typical) | schematic |
| Reference spur of the 2.5 GHz output in the transistor loop run (`loop.ref_spur_dbc`) | <= -35 dBc | -77.23 dBc | -77.27 dBc | -80.69 dBc | +42.23 dBc (typical) | schematic |
| Largest difference of the model's phase-step response from the transistors', of the response's peak (`loop.model_error_pct`) | <= 20 % | 9.960 % | 10.669 % | 4.519 % | +9.331 % (slow) | schematic and model |
| Self-checking bench around the loop model, calibration failure case included (`logic.failures`) | <= 0 | 0 | not run | not run | +0 (typical) | RTL |
| Outputs that are unknown after reset, in Icarus (`logic.unknown_outputs`) | <= 0 | 0 | not run | not run | +0 (typical) | RTL |
| Worst setup slack of the routed logic over the slow and fast corners (`flow.setup_slack_ns`) | >= 0 ns | 0.0474 ns | not run | not run | +0.0474 ns (typical) | routed layout |
| Worst hold slack of the routed logic over the slow and fast corners (`flow.hold_slack_ns`) | >= 0 ns | 0.0220 ns | not run | not run | +0.022 ns (typical) | routed layout |
| Router and design-rule violations of the routed logic (`flow.violations`) | <= 0 | 0 | not run | not run | +0 (typical) | routed layout |
| Least reach of any band from its frequency at VHOLD to either end of the control window (`ring.band_reach_pct`) | >= 11 % | 44.966 % | 36.900 % | 48.929 % | +25.9 % (slow) | schematic |
| Worst adjacent-phase spacing error at the buffer outputs without mismatch, at 2.5 GHz (`ring.systematic_spacing_ps`) | <= 0.5 ps | 0.000 ps | 0.001 ps | 0.001 ps | +0.499 ps (slow) | schematic |
| Regulator loop phase margin, worst over the loads from a stopped ring to the fastest band (`regulator.phase_margin_deg`) | >= 45 deg | 56.8 deg | 58.4 deg | 53.1 deg | +8.1 deg (fast) | schematic |
| CLK_OUT edges without a mux edge, or high or low times under 245 ps, after RSTB rises (`synth_release.reset_release_faults`) | <= 0 | 0 | not run | not run | +0 (typical) | schematic |
| Largest error of the period step of band bits 1 to 3 against its binary share of the bit-0 step, VREG at 0.425 V (`band_weights.weight_error_pct`) | <= 20 % | 8.335 % | 8.213 % | 10.28 % | +9.72 % (fast) | schematic |
| Unknown output bits of the routed logic after RSTB, from X and fixed-seed random states, through lock and launched words (`flow.gate_unknown_outputs`) | <= 0 | 0 | not run | not run | +0 (typical) | routed layout |

<!-- end of results -->

Runs, each a bench of that sign-off run (`signoff run -j 14 signoff/gazfa.toml` under `make
check`), which `signoff sim signoff/gazfa.toml BENCH --corner CORNER` or `make BENCH CORNER=...`
repeats alone:

1. The model bench: blocks measured on transistors at the corner, the behavioural loop fitted to
   them and run with the control logic of rtl/ co-simulated in Icarus, and the noise budget
   (model/README.md, doc/noise_budget.md).
2. The loop bench (`make loop`): the PLL on transistors from its lock point, the phase error
   after the step, and the fitted model beside it.
3. The ring bench: every band over the control window, drift, gain and the phase spacing without
   mismatch.
4. The synth bench, each seed run at its own VCTRL trimmed to 2.5 GHz as the loop would hold it.
   The ten seeds read 497.30, 497.53, 497.83, 497.22, 499.01, 499.08, 497.34, 498.77, 498.52 and
   500.26 ps, one switch cycle each.
5. The logic bench (`python3 benches/logic.py`, `make logic`), Icarus, on the band curves that the
   ring bench measured at typical, slow, fast and the three crossings (tests/cases/band_curves_*.csv,
   each naming its run).
6. The spacing bench: the run without mismatch and 30 seeds. Seeds spacing-06 and spacing-29 ran
   again with their settling time doubled, and spacing-19 with a finer step.
7. The power bench: the whole IP in lock, each block on its own supply, and OpenSTA on the logic
   as the flow places it and builds its clock tree, with the placement's wire estimate and the
   activity of its gate-level simulation at FREQ 10.0 (doc/power_logic.md).
8. The regulator bench: the loop opened by double injection at the feedback gate at every load, the
   closed-loop peaking and a start-up transient from a cold filter.
9. The reset-release bench: four RSTB rises across a mux period on the synthesizer cells at typical,
   with the released data's margin to its clock (release_margin_ps). The mismatch seeds at typical and
   slow-cold are the recorded runs of `make synth_cells_release_seeds`.
10. The band-weights bench: a plain ngspice deck (benches/band_weights.sp) of five bare rings at
   band codes 0, 1, 2, 4 and 8, whose period steps give each band bit's weight.
11. The flow bench (benches/flow.py): the logic from its RTL through the stock OpenROAD flow to a
   routed layout, timed at the slow and fast corners on its extracted parasitics, and its routed
   netlist simulated in Icarus from X and ten random states through a cold lock and four launched
   words (doc/flow.md).

![Lock transient at typical](doc/plots/lock_typical.png)

![Cold start at typical](doc/plots/cold_start_typical.png)

![Phase noise by source at typical](doc/plots/phase_noise_typical.png)

![Routed control and synth logic](doc/plots/logic_layout.png)

The lock transient is the transistor loop at typical [2] with the fitted model beside it, drawn by
`python3 benches/plot_lock.py build/signoff/gazfa/spec/loop/typical doc/plots/lock_typical.png --corner typical`.
The cold start is the model bench's run at typical [1], drawn by `python3 model/plot_cold_start.py
build/signoff/gazfa/spec/model/typical/disturbances doc/plots/cold_start_typical.png`, both from the
sign-off run of commit e19d3b4, whose loop and model figures equal those of the run above. The phase noise is the budget at typical from its own run (doc/noise_budget.md). The routed logic
(M2 to M7 and the cell boundaries, about 55 um square) is the final GDS of the flow bench's run at
commit c817f67, drawn by `make -C flow image` (doc/flow.md).

Random jitter by source (ps rms, 10 kHz to 100 MHz, model [1]). The reference is an assumed clean
source (-140 dBc/Hz floor, 1/f corner at 1 MHz), which the datasheet states with every other
assumption.

| Source | Typical | Slow | Fast |
|---|---|---|---|
| Ring | 1.29 | 1.54 | 1.11 |
| Regulator | 1.11 | 1.20 | 1.04 |
| Filter resistor | 1.67 | 1.70 | 1.61 |
| Pump and bias | 0.42 | 0.56 | 0.34 |
| Reference (assumed) | 0.38 | 0.39 | 0.38 |
| Total | 2.45 | 2.68 | 2.27 |

Block figures from the block benches (schematic, no row of the specification). [B] is `make pump`,
`make pfd` and `make divider` at each corner at commit a6067e6, each `python3 tools/hand_run.py CORNER
build/hand/blocks/BENCH_CORNER -- python3 benches/BENCH.py`; [C] is the synthesizer cells bench's
figures before its SAFE sweep, in the sweep runs at commit a5dbe73 (build/safe/chains_CORNER).

| Block | Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| ring | oscillator gain in the band in use | 15.7 GHz/V | 12.7 GHz/V | 17.3 GHz/V | [3] |
| ring | drift at fixed VCTRL, -20 C to 110 C (plan 3%) | +13.2% | +12.3% | +13.3% | [3] |
| ring | largest band spacing at VHOLD (plan 6%) | 5.00% | 5.35% | 4.51% | [3] |
| pump | up / down current at VCTRL 0.425 V | 40.14 / 40.14 uA | 44.47 / 44.47 uA | 40.74 / 40.74 uA | [B] |
| pump | worst up/down mismatch, 0.35 to 0.50 V | 0.012% | 0.30% | 0.010% | [B] |
| bias | VHOLD (0.607 of VDD), and the filter within 1 mV of it after enable | 0.425 V, 0.12 us | 0.404 V, 0.19 us | 0.446 V, 0.075 us | [B] |
| PFD | reset pulse, gain | 51 ps, 1.003 | 72 ps, 1.004 | 38 ps, 1.003 | [B] |
| PFD | static phase offset, equal and real input edges | -0.60, +0.64 ps | -0.50, +0.35 ps | -0.33, +0.97 ps | [B] |
| regulator | VREG noise at 1 MHz, 10% to 90% step response | 1.82 nV/rtHz, 0.87 ns | 2.38 nV/rtHz, 1.25 ns | 1.51 nV/rtHz, 0.64 ns | sign-off run of 5cdeb1d, before the regulator's zero and minimum load |
| divider | ratio at 1, 2.5 and 4 GHz, delay at 2.5 GHz | 10, 39.6 ps | 10, 51.6 ps | 10, 32.0 ps | [B] |
| synthesizer cells | worst period error against S x 50 ps, ideal phases | 0.03 ps | 0.06 ps | 0.01 ps | [C] |

Power at typical, FREQ 10.0, the whole IP in lock, from the power bench of the sign-off run above
(schematic and OpenSTA) [7]: 1.76 mW for the analog blocks (the ring, the regulator with its 200 uA
minimum load, eight buffers with their isolating inverters, pump, bias, synthesizer cells, divider
and PFD) and 0.781 mW for the control and synth logic, 2.54 mW in all. The logic's figure is OpenSTA
on the logic as the flow places it and builds its clock tree (10263 cells), with the placement's
wire estimate. On the layout of one finished flow run (commit 646768a) that estimate lay 1.5% above
the detailed route's extracted parasitics with the same activity (doc/power_logic.md).

doc/datasheet.md states every figure of the specification with its corner, margin and source, the
pins, registers and modes with their latencies, the block figures, the spacing tail and every
assumption. It is written by `make datasheet COMMIT=...` from a sign-off run folder
(tools/datasheet.py), and doc/plots/tuning_curves.png gives every band's tuning curve at the three
corners from the same run. Both, and the table of results above, are of the sign-off run of commit
4a9bbdf.

Four planted faults run in the sign-off, each a patch that signoff applies to a copy of the
project (tests/faults/, doc/planted_faults.md): the bit-2 band switch wired to B1, caught by the
band_weights row; the band search's probe decision inverted, caught by the logic bench; the
pump's bias diode at half its fins, caught by bandwidth_typical in the model bench; and the
detailed router left at two passes, caught by logic_routing in the flow bench.

What is not met or not built yet stands in signoff/pending, which `make check` prints. The logic
goes through the OpenROAD flow in the sign-off and meets setup and hold at both corners with no
router violation, and its routed netlist comes out of reset with no unknown output through lock
(doc/flow.md), but the platform's KLayout deck has not finished on its layout
(``flow.klayout_drc``). The sign-off run of commit 4a9bbdf took 38 minutes of CI on a quiet 8-core
machine and 256.8 CPU minutes against the budget of 240 (doc/ci_timing.rst, attempts in
doc/attempts/ci_time.md), and the SAFE sweep of the two SAFE flops with a still word has run at slow
near the LOAD edge only. The ring's gain and temperature drift, both about five times the plan's, are design
notes of the datasheet.

## Use

Two commands do the whole set-up on a fresh machine (Python packages from requirements.txt, the
Verilog-A oscillator compiled by OpenVAF into build/osdi):

| Command | What it does |
|---|---|
| `make loop` | Runs the PLL on transistors at the typical corner from its lock point with a 30 ps phase step, and plots the lock transient into doc/plots/lock_typical.png (`CORNER=slow` or `fast` for the others, 11 to 13 CPU minutes on a quiet machine, doc/loop_timing.rst) |
| `make check` | Runs the unit tests, then `signoff run signoff/gazfa.toml`, then prints the sign-off's CPU minutes and the open items |

`make ring`, `make spacing`, `make synth`, `make synth_cells`, `make pump`, `make pfd`,
`make divider`, `make regulator`, `make power`, `make model` and `make logic` run one bench at one
corner (`CORNER=typical` by default) through tools/hand_run.py, which gives the bench the same
environment as signoff does. The spacing bench runs its seeds two at a time and the synth bench
five at a time, or as many at a time as GAZFA_WORKERS says. `make pending` prints the open items.
`make check` runs the sign-off on fourteen slots with the unit tests beside it, so that the three
loop runs, the logic bench and the flow start with the first runs, and prints the sign-off's CPU
minutes from GNU time (doc/ci_timing.rst has each run's wall time and CPU minutes beside its time-out,
and the load plan). `make flow` runs the logic through the OpenROAD flow (doc/flow.md), and
`make datasheet COMMIT=...` writes doc/datasheet.md from a sign-off run folder.

Some runs stay outside CI because each takes hours of CPU, and their results are recorded:

- `make crossings` runs every block's shortest bench at the crossings of the specification's
  ranges (doc/crossings.rst).
- `make wire_loads` runs the benches with every wire load doubled, and
  `python3 tools/wire_loads.py shares` reads each block's wire share from its delay at 0.15 and
  0.30 fF (doc/wire_loads.rst).
- `make precharge` runs the IP on transistors from power-up through the filter precharge beside the
  model's cold start, and counts the reset release from a stopped ring (doc/precharge_ramp.rst).
- `make synth_cells_release` sweeps the RSTB rise over one mux period on the synthesizer cells, about
  1.5 CPU-hours a corner. At typical, slow and fast (circuits of commit 6edb4ae, before the release
  was held and kept) no CLK_OUT edge came without a mux edge and no high or low time was under 406.1
  and 388.9 ps (doc/failures/toggle-reset-release.md). It has not run on the present toggle
  (`toggle.release_sweep`). Four of its points run in the sign-off (bench synth_release, project row
  reset_release).
- `make synth_cells_release_seeds` releases RSTB 1 ps either side of both mux edges on each of 10
  mismatch seeds, about 25 CPU minutes a corner. At typical and at the slow-cold crossing (commit
  fa6ae7a) it counted no fault, and the least release margin was 149.23 and 139.68 ps
  (doc/failures/toggle-release-race.md).
- `make synth_cells_entry` raises SAFE at points over a whole group on the synthesizer cells with
  the synth logic co-simulated, about 1.7 CPU-hours a corner. At typical and slow (commits 2fb1386
  and be4d5fc), 30 points each, it counted no fault, the shortest period was 499.94 ps and
  safe_held settled at least 160.9 ps before its LOAD edge (doc/safe_entry.md).
- `make synth_supply` steps VDD by 35 mV down and up inside FREQ 10.0 cycles on the synth bench's
  seed 1, about 12 CPU minutes a corner. On the filtered cells (commit ca6acac) the shortest period
  under the step was 491.42, 491.68 and 491.16 ps at typical, slow and fast, and seed 4 gave 490.95
  ps at fast (doc/supply_step.md).
- `make synth_cells` sweeps an asynchronous SAFE edge across the pointer's LOAD rise, in chains of
  points that run at once (GAZFA_WORKERS of them), about 3 hours of one core a corner. With the
  pointer's second SAFE flop it ran at slow over SAFE edges within 20 ps of the LOAD rise
  (build/safe/fine_slow, commit d6bf12c): 24 points, no held fault, shortest period 499.95 ps. The
  first flop decided 334.5 ps after its LOAD rise at worst, and safe_held settled at least 160.9 ps
  before its LOAD edge (doc/failures/safe-held-late-resolution.md). The whole sweep at typical and
  fast has not been run on the two flops (`pointer.safe_sweep`).

The project needs the `signoff` command, which is this design's sign-off. It runs the benches of
signoff/gazfa.toml at the typical, slow and fast corners and holds each figure to the limits in
signoff/gazfa.limits.toml, a copy of the locked limits of the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items,
signoff/pending, which also names every part of the specification that is not built yet.
It also needs ngspice 45 with the XSPICE code models and the Icarus co-simulation (d_cosim),
OpenVAF, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`.

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| REF | in | 250 MHz reference |
| EN | in | Enables the bias cell and the regulator |
| RSTB | in | Asynchronous reset of the logic and the divider, active low |
| HOLD | in | Filter held at VHOLD (from the sequencer) |
| PUMP_EN | in | Pump enabled (from the sequencer, low without REF) |
| B0..B3 | in | Band code (from the sequencer) |
| SAFE | in | Pointer steps 16 phases, CLK_OUT is the ring halved |
| I0..I3, C0..C3 | in | Integer and carries of the synthesizer's next word |
| CLK_OUT | out | Tile clock, FREQ x 50 ps |
| QUARTER | out | CLK_OUT / 4, the synth logic's clock |
| FB | out | Divider output, to the logic |
| VCTRL | out | Control voltage, for test |

These are the pins of the analog top (spice/gazfa.sp). The logic's top (rtl/gazfa_logic.sv) drives
HOLD, PUMP_EN, the band code, SAFE, I and C, and its register port and status pins are in
doc/logic.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, and the parents synthesizer and gazfa |
| rtl/ | SystemVerilog of the control and synth logic, one module a file, and the synth bench's co-simulation wrapper |
| benches/ | Command benches run by signoff, and the measurement code they share |
| model/ | Linear loop, behavioural loops with the Verilog-A oscillator, the model bench's corner model and co-simulation, and the noise budget |
| tests/ | Unit tests of the measurement code, the model and the logic, the logic's testbenches (tests/rtl), and the planted faults (tests/faults) |
| flow/ | The OpenROAD flow settings of the logic: configuration, constraints and Tcl hooks |
| doc/ | Datasheet, design review, logic, flow, noise budget, timing, failure notes and design attempts |
| signoff/ | The sign-off configuration, the locked limits and the open items |
