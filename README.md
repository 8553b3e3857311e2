# GAZFA

GAZFA is per-tile clock IP for a many-tile accelerator. An integer-N charge-pump PLL multiplies a
250 MHz reference by 10 to 2.5 GHz, and the eight phases of its ring oscillator, 50 ps apart, feed
a flying-adder synthesizer. The synthesizer gives each tile its own clock, with a period of
FREQ x 50 ps for FREQ from 10.0 to 15.99 (2.0 GHz down to 1.25 GHz), and a new FREQ takes effect
on the next output cycle while the PLL stays locked. The design is pre-layout, on the ASAP7
low-threshold FinFET models (nmos_lvt, pmos_lvt), at 0.7 V +-5% from -20 C to 110 C.

```
REF --> PFD -UP/DN-> PUMP --VCTRL--> REGULATOR --VREG--> RING (4 NAND stages, BAND[3:0])
         ^            ^  FILTER (R, C1, C2, HOLD)                 | P0..P7, 50 ps apart
         |           BIAS -> pump, regulator, buffers, VHOLD      v
         +---- DIVIDER /10 <-------------- BUFFER x8 (CML to CMOS)
                                               | eight phases
 CONTROL logic (REF domain)                    v
 sequencer, band search,       SYNTHESIZER: POINTER -> MUX 8:1 -> TOGGLE -> CLK_OUT
 lock detect, registers                  ^ I[3:0], C[3:0]          | CLK_OUT/4
                               SYNTH logic: ramp, fraction accumulator, dither
```

## Results

Every figure below is from the schematic (ASAP7 has no analog layout here, and the wire load
{cwire} of 0.15 fF on every local net stands in for it), at the corners of the specification:
typical (tt, 0.70 V, 25 C), slow (ss, 0.665 V, 110 C, passives +15%/+10%) and fast (ff, 0.735 V,
-20 C, passives -15%/-10%). The ring and synth figures come from `signoff run
signoff/gazfa.toml` on this tree before the last change to the loop bench's VCTRL trim, which
touches neither bench. The loop figures come from the loop bench run by hand on this tree
(`make loop CORNER=...`, through tools/hand_run.py). Nothing here is from mismatch runs, which are
not built yet.

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Closed loop on transistors settles from a 30 ps phase step, within 5 ps over the last 20 cycles (loop.locked) | 1 | 1 (worst 2.6 ps) | 1 (worst 1.2 ps) | 1 (worst 1.4 ps) | loop |
| Reference spur of the 2.5 GHz output (loop.ref_spur_dbc) | <= -35 dBc | -83.2 dBc | -94.7 dBc | -80.5 dBc | loop |
| Largest difference of the fitted model's step response, of its peak (loop.model_error_pct) | <= 20% | 4.6% | 8.1% | 10.1% | loop |
| Phase margin and bandwidth of the linear loop fitted at the corner (printed by the loop bench) | 45 deg (55 typical), 2.5 to 10 MHz | 65.6 deg, 5.02 MHz | 64.5 deg, 5.10 MHz | 65.1 deg, 4.86 MHz | loop |
| 2.5 GHz inside two adjacent bands, least distance to an edge (ring.band_overlap_pct) | >= 0% | 43.3% | 33.3% | 49.4% | ring |
| Least reach of any band from VHOLD (ring.band_reach_pct, project row) | >= 11% | 44.0% | 35.9% | 47.6% | ring |
| Largest band spacing at VHOLD (ring.band_spacing_pct, printed) | plan 6% | 5.29% | 5.94% | 4.53% | ring |
| Oscillator gain in the band in use (printed) | plan 3 GHz/V | 15.0 GHz/V | 12.2 GHz/V | 17.1 GHz/V | ring |
| Drift at fixed VCTRL, -20 C to 110 C (ring.drift_pct, printed) | plan 3% | +15.1% | +13.6% | +15.0% | ring |
| Systematic adjacent-phase spacing error (ring.systematic_spacing_ps, project row) | <= 0.5 ps | 0.001 ps | 0.024 ps | 0.001 ps | ring |
| Shortest CLK_OUT period, FREQ 10.0 to 15.5 to 10.0 and 11.5 to 12.5 to 11.5 (synth.min_period_ps) | >= 490 ps | 498.9 ps | row at typical | row at typical | synth |
| Output cycles from hand-off to the new period (synth.switch_cycles) | <= 1 | 1 | row at typical | row at typical | synth |

![Lock transient at typical](doc/plots/lock_typical.png)

The plot is the typical run above (`make loop`), with the behavioural model fitted to the blocks
at that corner and started from the same phase error. The phase margin and bandwidth are printed
for information only, because the rows of the specification on them belong to the model bench,
which is not built yet.

Block figures from the block benches (schematic, no row of the specification):

| Block | Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| pump | up / down current at VCTRL 0.425 V | 40.14 / 40.14 uA | 44.47 / 44.47 uA | 40.74 / 40.74 uA | `make pump CORNER=...` |
| pump | worst up/down mismatch, 0.35 to 0.50 V | 0.012% | 0.30% | 0.010% | `make pump` |
| bias | VHOLD (0.607 of VDD) | 0.424 V | 0.404 V | 0.444 V | `make pump` |
| PFD | reset pulse, gain | 51 ps, 1.003 | 72 ps, 1.004 | 38 ps, 1.003 | `make pfd` |
| divider | ratio at 1, 2.5 and 4 GHz, delay at 2.5 GHz | 10, 39.6 ps | 10, 51.6 ps | 10, 32.0 ps | `make divider` |
| synthesizer cells | worst period error against S x 50 ps, ideal phases | 0.03 ps | 0.06 ps | 0.01 ps | `make synth_cells` |

Power at typical, by block (schematic, from the benches above): ring 0.32 mW, regulator 0.24 mW,
eight buffers 0.41 mW, bias with the VHOLD buffer 0.20 mW, pump 0.08 mW, PFD and divider 0.01 mW,
synthesizer cells at FREQ 10.0 0.08 mW, 1.34 mW in all without the logic. The power row of the
specification needs the whole IP with the logic's power, and that bench is not built yet.

What is not met or not built yet stands in signoff/pending, which `make check` prints. The largest
open points of the design are the ring's gain (about five times the plan's, so the filter holds
354 pF) and its temperature drift (about five times the plan's), the control logic, the model bench
with its noise budget, the power bench, and the mismatch runs.

## Use

Two commands do the whole set-up on a fresh machine (Python packages from requirements.txt, the
Verilog-A oscillator compiled by OpenVAF into build/osdi):

| Command | What it does |
|---|---|
| `make loop` | Runs the PLL on transistors at the typical corner from its lock point with a 30 ps phase step, and plots the lock transient into doc/plots/lock_typical.png (`CORNER=slow` or `fast` for the others, about 25 to 45 minutes of one core) |
| `make check` | Runs the unit tests, then `signoff run signoff/gazfa.toml`, then prints the open items |

`make ring`, `make spacing`, `make synth`, `make synth_cells`, `make pump`, `make pfd` and
`make divider` run one bench at one corner (`CORNER=typical` by default) through
tools/hand_run.py, which gives the bench the same environment as signoff does. `make pending`
prints the open items. `make check` takes about an hour on 8 cores, most of it the loop bench
at the fast corner (doc/loop_timing.rst).

We closed the loop first on behavioural blocks (model/), which set the filter's form, and then on
transistors as a whole, which locked at typical on its first run. The blocks were not swapped into
the behavioural loop one at a time.

The project needs the `signoff` command, which is this design's sign-off. It runs the benches of
signoff/gazfa.toml at the typical, slow and fast corners and holds each figure to the limits in
signoff/gazfa.limits.toml, a copy of the locked limits of the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items,
signoff/pending, which also names every part of the specification that is not built yet.
It also needs ngspice 45 with the XSPICE code models and the Icarus co-simulation (d_cosim),
OpenVAF, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, and the parents synthesizer and gazfa |
| rtl/ | SystemVerilog of the synth logic and its co-simulation wrapper |
| benches/ | Command benches run by signoff, and the measurement code they share |
| model/ | Linear loop, behavioural loop with the Verilog-A oscillator, and the model's entry point |
| tests/ | Unit tests of the measurement code, the model and the logic |
| doc/ | Design review, loop timing, failure notes and design attempts |
| signoff/ | The sign-off configuration, the locked limits and the open items |
