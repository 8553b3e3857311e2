# Logic flow

The logic (rtl/gazfa_logic.sv and the modules under it) goes through the stock OpenROAD flow scripts
for ASAP7 in $FLOW_HOME. The project's settings are in flow/: config.mk, the constraints in
constraint.sdc, the post-CTS repair in post_cts.tcl and the per-corner timing in corner_timing.tcl.
`make -C flow all` builds the layout, runs the flow's KLayout DRC and times each corner, with every
work folder under build/flow. The flow's own `make lvs` is not used, because it fails as installed.

## Floorplan and cells

- Synthesis reads the SystemVerilog with read_slang and maps at the slow corner (CORNER = WC) with
  ABC aimed at 1960 ps. Full-adder extraction is off (ADDER_MAP_FILE is empty), so the adders keep
  parallel-prefix carries.
- RVT and LVT cells are both allowed (ASAP7_USE_VT = RVT LVT). Synthesis and repair pick LVT where
  a path needs it.
- The core is square, at 45% utilization with a 1 um margin, and placement aims at a density of
  0.60. The power grid, tap cells and pin layers (M4 and M5) are the platform's.
- Signals route on M2 to M7 and the clock tree on M4 to M7.
- Global routing may finish with overflow, and the detailed router stops at its pass 12, so an
  unroutable layout ends in counted violations rather than a crash.

## Corners and repair

The flow repairs the slow and fast corners together (CORNERS = slow fast, from the platform's WC and
BC NLDM lists) with a 15 ps hold margin. The repair after the clock tree runs in post_cts.tcl, which
sets ::clock_tree_built, reads the SDC again so that the clocks are propagated, repairs and legalises
the placement (SKIP_CTS_REPAIR_TIMING = 1). After routing and extraction, corner_timing.tcl loads one
corner's libraries at a time with the routed design and its SPEF, so each corner is timed on its own.

## Clocks and budgets

Every path carries a 5% derate (late 1.05, early 0.95), and the three clocks are asynchronous to each
other.

| Clock | Period | Basis |
|---|---|---|
| REF | 4000 ps | 250 MHz reference |
| QUARTER | 1960 ps | 4 x 490 ps, the shortest output period in lock (design review, finding F8) |
| FB | 1670 ps | band 0 at the top of the control window at the fast corner, about 6 GHz, divided by 10 |

| Pins | Constraint |
|---|---|
| I[3:0], C[3:0] | 383 ps from the QUARTER pin, clock tree included |
| WRITE, ADDRESS, WRITE_DATA | input delay 1000 ps on REF |
| READ_DATA, BAND, HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST | output delay 1000 ps on REF, 2 fF load |
| RSTB | false path, since it is asserted asynchronously and released through synchronisers |

The pointer loads I and C at LOAD, one output cycle (490 ps) after the CLK_OUT edge that made the
launching QUARTER edge. The budget takes from that cycle:

- 27 ps from CLK_OUT to QUARTER at the slow corner on its real load (synth cells bench,
  quarter_lag_ps). Its crossing runs give 16.2 to 26.8 ps.
- 80 ps of setup for I and C before LOAD at the pointer, from an earlier synth cells run. The bench
  does not print this figure at present.

The clock tree's insertion delay is not subtracted in the SDC. After CTS the clocks are propagated,
so the tree's latency is already part of every arrival at I and C.

## Results

The detailed router converges on the current settings, with no violation left. The global-routing database of the one-thread run
(`GAZFA_FLOW_THREADS=1 python3 benches/flow.py` at commit a1fd38d, work folder build/flow) was taken
up again at the detailed router with six threads, every other setting unchanged:

```
make -C build/flow -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk ... NUM_CORES=6 do-5_2_route
```

The stages after it were run the same way (do-5_3_fillcell, do-5_route, do-finish, do-gds, then
`make -C flow timing`). The settings of commit a1fd38d differ from those of this commit only in the
comments of constraint.sdc. All figures are from the routed layout and its extracted parasitics,
not from the model.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack, routed design on its SPEF | +43.2 ps | +213.6 ps |
| Worst hold slack, routed design on its SPEF | +47.3 ps | +19.9 ps |
| Setup and hold TNS | 0 | 0 |

The worst setup path at the slow corner runs from the register word (settings_block.synced[26]) to
synth_block.accumulator[19]. The I and C budget to the pointer is met with +53.4 ps at C[1]. The
worst hold path is the REF_LOST synchroniser (control_block.ref_lost_sync) at the fast corner.

| Stage | Figure |
|---|---|
| Synthesis | 9937 cells, 1274.6 um2 |
| Floorplan | core 2814.8 um2, worst setup slack +272.8 ps (wire load models) |
| After the post-CTS repair | worst setup slack +0.6 ps at C[1], no hold violation |
| After global routing | 10976 cells, 1324.6 um2 (47% utilization), no overflow, setup +3.3 ps, hold +19.5 ps |
| Detailed routing | 0 violations after pass 4, 31739 um of wire, 93380 vias, no antenna violation |
| Final | 1325 um2 at 47% utilization |

The setup and hold figures up to global routing are for both corners loaded in one session with
placement or global-routing parasitics. The routed figures are each corner in a session of its own
(corner_timing.tcl). The earlier runs that missed setup are recorded with the row's attempts.

The router's count falls as below. Passes 0 and 1 of the one-thread run gave the same counts, so
the thread count does not change the result.

| Pass | Violations left | Wall time, 6 threads | Wall time, 1 thread |
|---|---|---|---|
| Pin access | | 1:12 | 6:36 |
| 0 | 1621 | 3:51 | 18:17 |
| 1 | 155 | 4:32 | stopped |
| 2 | 101 | 1:57 | |
| 3 | 4 | 1:05 | |
| 4 | 0 | 0:14 | |

Most of the violations after pass 0 are end-of-line keep-outs and shorts on M2 (648 and 142 of
1621), where the ASAP7 cells put their pins.

## Run time

Wall times per stage, in minutes and seconds, from the flow's logs. The one-thread column is the
run of commit a1fd38d. The six-thread column is the continued route above (beside one other
simulation on the machine) and, up to global routing, a run from scratch at this commit
(`make -C flow finish NUM_CORES=6`, work folder build/flow_t6) on a machine loaded by other
simulations (load average 15 to 20 on 8 cores), so its early stages came out slower than on one
thread. Those stages are mostly single-threaded, and about 15 s of each goes to reading the RVT and
LVT libraries of both corners.

| Stage | 1 thread | 6 threads |
|---|---|---|
| Synthesis | 1:56 | 1:41 |
| Floorplan | 1:33 | 1:42 |
| Placement | 4:07 | 5:58 |
| Clock tree and post-CTS repair | 1:25 | 1:35 |
| Global routing | 6:49 (pin access 5:00) | 4:15 (pin access 2:25, loaded) |
| Detailed routing | 27 min when stopped in pass 1 (pin access 6:36, pass 0 18:17) | 13:35 |
| Fill and final report with extraction | | 2:02 |
| Timing of both corners | | 0:37 |
| GDS | | 0:09 |
| KLayout DRC | | over 24 min, stopped |

Global routing itself takes 2 s, because the design is far from congested (M2 at 30% of its
derated tracks, every layer without overflow). Of its 6:49, 5:00 is the pin access that the global
router now runs first, and the repair on global-routing parasitics takes 21 s. The detailed router
runs pin access again, and then spends most of its time in passes 0 and 1. Both pin access and the
router scale with threads (about 5 times faster on 6).

The KLayout DRC is the platform's deck (asap7.lydrc), which runs in deep mode with threads(8)
whatever NUM_CORES is. On this layout it ran for 24 min, about 20 of them in one of the GATE and
ACTIVE rules near line 186 of the deck with about one core busy, and it was stopped at the deadline
of the work session, so no DRC count exists yet and flow.violations was not reached.

A whole run on six threads of a quiet machine should take about 28 min up to the per-corner timing
(the one-thread figures of the stages before global routing, global routing with its pin access on
six threads, and the measured route, fill, final report and timing), plus the KLayout DRC, whose
length is not known. The flow bench holds the flow to FLOW_MINUTES = 40 on its default of two
threads, and at two threads the detailed router alone (66 CPU minutes) would take over half an hour.

Settings that would shorten a run, without touching any clock, derate, margin or limit:

- NUM_CORES = 6 is by far the largest gain. The detailed router drops from about an hour of CPU
  time to 13:35 of wall time, and pin access from 5 to 6.5 min to between 1:12 (quiet) and 2:25
  (loaded).
- SKIP_INCREMENTAL_REPAIR = 1 would save only the 21 s of repair in global routing, and it drops
  the repair on global-routing parasitics that brought setup from +0.6 ps to +3.3 ps. We keep it.
- A lower utilization or other routing layers would not help global routing, which has no
  congestion. Fewer pins per row could lower the M2 violations of pass 0, but that is not tried.
- DETAILED_ROUTE_END_ITERATION = 12 costs nothing here, because the router stops as soon as it
  reaches 0 violations (after pass 4).

## Power

The power bench still takes the logic's power from the synthesised netlist with OpenSTA and the
activity of a gate-level run. Its routed version (6_final.v with the clock tree and the flow's SPEF)
waits for a completed routed run. Benches share no results, so it will route the logic in its own
run folder as the flow bench does.

## Layout fault

The flow bench and this fault are not in the sign-off configuration yet, because no clean run has
finished. tests/faults/router_pass_limit.patch sets the detailed router's last pass to pass 1, so it stops
after two passes. The flow still ends with a routed database and a DRC report, and the violations
left by those passes are counted in flow.violations.

The fault was tried by hand on a copy of the project outside it (`patch -p1`, then
`GAZFA_FLOW_THREADS=1 python3 benches/flow.py` at commit a1fd38d). The router stopped after pass 1
with 155 violations, and its DRC report and its metrics agree on that count, so flow.violations
would be at least 155. The run was stopped during the flow's KLayout DRC, 67 min from synthesis on one thread, so the
bench printed no figures. The flow's own final
report of that layout, both corners in one session on its SPEF, gave setup +44.3 ps and hold +17.8 ps.
