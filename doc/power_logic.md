# Logic power

The power bench takes the logic's power from the netlist that the OpenROAD flow builds, with its
clock tree and the wires of its global routes. Benches share no results, so the bench runs the flow
itself, from the RTL, in its own run folder. It stops after global routing (ORFS target `grt`, result
5_1_grt.odb) because the run to the end of detailed routing takes about 70 CPU minutes (doc/flow.md), which
the sign-off cannot pay twice. The run to global routing takes 13 to 15 CPU minutes, or 10 to 12 minutes
on the two cores that the bench gives it (NUM_CORES=2).

## Method

The bench runs `make -C flow grt` in its run folder, with flow/config.mk, and then takes these steps
on 5_1_grt.odb:

- OpenROAD writes the gate-level netlist of the database without its tap, filler and decap cells.
  The number of instances in that netlist is logic_cells.
- Icarus runs the netlist in lock at FREQ 10.0 and records 500 REF cycles (2 us) of activity. The
  platform's Verilog models cover the RVT cells, and the LVT cells use renamed copies of them.
- One OpenROAD session reads the typical (TT) Liberty of the RVT and LVT cells and the database,
  creates the three clocks, propagates them through the clock tree, sources the platform's
  setRC.tcl, estimates the wires with `estimate_parasitics -global_routing`, reads the VCD and runs
  report_power.

The clocks are created at their periods in lock (REF and FB at 4000 ps, QUARTER at 2000 ps) and not
read from the flow's SDC. That SDC times FB at 1670 ps, the fastest band at the fast corner, which
is a timing bound and not the rate in lock.

The step fails, and the bench with it, when any of these happens:

- the flow fails, runs past 60 minutes or leaves no 5_1_grt.odb,
- the database holds no global routes,
- the logic does not lock in its testbench, or one of the 1000 QUARTER edges of the window finds it
  away from I = 10, C = 0, SAFE low, PUMP_EN high, HOLD low and LOCKED high,
- the VCD annotates no pin, or the power report is missing, garbled or not the sum of its parts.

## Figures

These are the logic's figures from `make power CORNER=typical` at commit e784de1 (run folder
build/power/typical), from the flow's layout and OpenSTA.

| Figure | Value | Meaning |
|---|---|---|
| power_logic_mw | 0.7768 | total power of the logic |
| logic_cells | 10386 | instances of the netlist |
| logic_annotated_pins | 34966 | pins that the VCD annotated |
| logic_pins | 34966 | pins in all |

Of the total, 0.5177 mW is internal power, 0.2559 mW switching and 0.0032 mW leakage. The power
bench prints only the total, and benches/power_logic.py run on its own prints the three parts too
(logic_internal_mw, logic_switching_mw, logic_leakage_mw).

The same run gave 2.5455 mW for the whole IP (total_mw), of which 1.7687 mW is the schematic's
analog blocks. It took 29 minutes of wall time and 32.2 CPU minutes (bench_cpu_min), with other
flows running on the machine. The flow's part was 10.3 minutes of wall time.

The clock tree draws 0.292 mW of the total (the Clock group of the report). The synthesised netlist
that the bench used before had 8423 cells and no clock tree, and gave 0.415 mW at commit 2403ff9.

The flow is deterministic here. The bench's own run, a separate run of the same flow command and the
flow run of commit 45d5de8 all wrote the same 5_1_grt.odb (a787a8beed760e626d3d in the flow's
metrics), and the first two gave the same power to seven digits as the third.

## Global routes against the detailed route

We compared the two sources of wire load once on the flow's routed layout, the flow run of commit
45d5de8 to the end of detailed routing and extraction. Both figures use the same VCD, from the
netlist of its 5_1_grt.odb, since the netlist written from 6_final.odb is the same file. The first
figure is the bench's own session on 5_1_grt.odb. The second reads 6_final.odb and 6_final.spef in
place of the global-route estimate, with everything else the same. Both ran by hand through the
bench's own functions at commit e784de1, and both come from the layout, not the schematic.

| Wire load | Internal (mW) | Switching (mW) | Leakage (mW) | Total (mW) |
|---|---|---|---|---|
| Global-route estimate (5_1_grt.odb) | 0.5177 | 0.2559 | 0.0032 | 0.7768 |
| Detailed route, extracted SPEF (6_final.odb) | 0.5180 | 0.2311 | 0.0032 | 0.7523 |

The estimate is 1.033 times the extracted figure, so the bench's figure lies 3% above that of the
routed layout. Nearly all of the difference is in switching power, where the estimate is 1.107 times
the SPEF, and 0.016 mW of it is in the clock tree. In the SPEF the only drivers without parasitics
are the 34 dummy loads that CTS adds (clkload0 to clkload33), whose outputs drive no wire.

## Limits of the figure

- The gate-level run has no delays, so glitch power is not counted.
- The activity is that of lock at FREQ 10.0 with no ramp and no dither. Other words move the synth
  logic's datapath and can draw more.
- The outputs have no load in the power session. In lock they are static, so a load would add
  nothing.
