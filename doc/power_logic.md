# Logic power

The power bench takes the logic's power from the netlist that the OpenROAD flow builds, with its
clock tree and the wires that placement estimates. Benches share no results, so the bench runs the
flow itself, from the RTL, in its own run folder. It stops after the clock tree (ORFS target `cts`,
result 4_cts.odb), because routing is most of the flow's CPU time (doc/flow.md) and the sign-off
cannot pay for it twice. The run to the clock tree takes about 4 CPU minutes on the one core that the
bench gives it (NUM_CORES=1), where the earlier run to global routing took 6.6 on one core.

## Method

The bench runs `make -C flow cts` in its run folder, with flow/config.mk, and then takes these steps
on 4_cts.odb:

- OpenROAD writes the gate-level netlist of the database without its tap, filler and decap cells.
  The number of instances in that netlist is logic_cells.
- Icarus runs the netlist in lock at FREQ 10.0 and records 500 REF cycles (2 us) of activity. The
  platform's Verilog models cover the RVT cells, and the LVT cells use renamed copies of them.
- One OpenROAD session reads the typical (TT) Liberty of the RVT and LVT cells and the database,
  creates the three clocks, propagates them through the clock tree, sources the platform's
  setRC.tcl, estimates the wires with `estimate_parasitics -placement`, reads the VCD and runs
  report_power.

The clocks are created at their periods in lock (REF and FB at 4000 ps, QUARTER at 2000 ps) and not
read from the flow's SDC. That SDC times FB at 1670 ps, the fastest band at the fast corner, which
is a timing bound and not the rate in lock.

The step fails, and the bench with it, when any of these happens:

- the flow fails, runs past 60 minutes or leaves no 4_cts.odb,
- the database holds no clock tree (no clkbuf_ cell),
- the logic does not lock in its testbench, or one of the 1000 QUARTER edges of the window finds it
  away from I = 10, C = 0, SAFE low, PUMP_EN high, HOLD low and LOCKED high,
- the VCD annotates no pin, or the power report is missing, garbled or not the sum of its parts.

## Figures

These are the logic's figures from the power bench at commit 646768a
(`python3 tools/hand_run.py typical build/power_new -- python3 benches/power.py`), from the flow's
layout and OpenSTA.

| Figure | Value | Meaning |
|---|---|---|
| power_logic_mw | 0.7805 | total power of the logic |
| logic_cells | 10263 | instances of the netlist |
| logic_annotated_pins | 34290 | pins that the VCD annotated |
| logic_pins | 34290 | pins in all |

Of the total, 0.5229 mW is internal power, 0.2545 mW switching and 0.0031 mW leakage, and the clock
tree draws 0.296 mW (the Clock group of the report). The same run gave 2.5493 mW for the whole IP
(total_mw), of which 1.7687 mW is the schematic's analog blocks. It took 14.1 CPU minutes
(bench_cpu_min) and 17.9 minutes of wall time on a machine with ten to eleven runnable processes on
its 8 cores. The flow's part was 245 s of CPU. The earlier bench, with the flow to global routing,
gave 0.7768 and 2.5455 mW at commit e784de1 and took 32.2 CPU minutes with other flows running.

The synthesised netlist that the bench used before the flow had 8423 cells and no clock tree, and
gave 0.415 mW at commit 2403ff9.

The flow is deterministic here. The power bench's 4_cts.odb and that of the flow bench's run of the
same settings (doc/flow.md) are the same file.

## Wire loads against the detailed route

We took the logic's power from three wire loads of one layout, the flow bench's one-thread run of the
settings of commit 646768a to the end of detailed routing and extraction (doc/flow.md):

- placement, the bench's own session on 4_cts.odb,
- the global routes on 5_1_grt.odb, the bench's method before commit 6c58232,
- the detailed route, 6_final.odb with the parasitics extracted into 6_final.spef.

Each netlist got its own gate-level run and VCD, and all three netlists have 10263 instances. The
command was `python3 benches/power_logic.py --compare RESULTS build/compare`, with RESULTS the
results folder of that flow run, and every figure comes from the layout, not the schematic.

| Wire load | Internal (mW) | Switching (mW) | Leakage (mW) | Total (mW) | Clock tree (mW) | Over extracted |
|---|---|---|---|---|---|---|
| Placement estimate (4_cts.odb) | 0.5229 | 0.2545 | 0.0031 | 0.7805 | 0.2958 | 1.015 |
| Global-route estimate (5_1_grt.odb) | 0.5225 | 0.2713 | 0.0031 | 0.7969 | 0.3058 | 1.036 |
| Detailed route, extracted SPEF (6_final.odb) | 0.5229 | 0.2433 | 0.0031 | 0.7693 | 0.2894 | 1 |

The bench's figure lies 1.5% above the routed layout's, where the global routes gave 3.6%. All of
the difference is in switching power, which the placement estimate puts 4.6% above the SPEF. On the
earlier layout of commit 45d5de8 the global routes gave 0.7768 mW against the SPEF's 0.7523 mW,
3.3% above, with one VCD for both.

## Limits of the figure

- The gate-level run has no delays, so glitch power is not counted.
- The activity is that of lock at FREQ 10.0 with no ramp and no dither. Other words move the synth
  logic's datapath and can draw more.
- The outputs have no load in the power session. In lock they are static, so a load would add
  nothing.
