# Logic flow

The logic (rtl/gazfa_logic.sv and the modules under it) goes through the stock OpenROAD flow scripts
for ASAP7 in $FLOW_HOME. The project's settings are in flow/: config.mk, the constraints in
constraint.sdc, the post-CTS repair in post_cts.tcl and the per-corner timing in corner_timing.tcl.
`make -C flow all` builds the layout and times each corner, with every work folder under build/flow.
The sign-off runs the same steps through the flow bench (benches/flow.py), from the RTL in its own
run folder. The flow's own `make lvs` is not used, because it fails as installed.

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
| I[3:0], C[3:0] | 343 ps from the QUARTER pin, clock tree included |
| WRITE, ADDRESS, WRITE_DATA | input delay 1000 ps on REF |
| READ_DATA, BAND, HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST | output delay 1000 ps on REF, 2 fF load |
| RSTB | false path, since it is asserted asynchronously and released through synchronisers |

The pointer takes I and C at the mux edge that ends LOAD, and that edge makes the CLK_OUT rise one
output cycle (490 ps) after the CLK_OUT edge that made the launching QUARTER edge. The budget takes
from that cycle two figures of the synthesizer cells bench at the slow corner:

- 27 ps from CLK_OUT to QUARTER on its real load (quarter_lag_ps, 26.93 ps at most in the --setup
  run). Its crossing runs give 16.2 to 26.8 ps.
- 120 ps of setup for I and C before that CLK_OUT rise (`benches/synth_cells.py --setup`,
  pointer_setup_ps, 119.71 ps for C0, doc/pointer_setup.md).

An earlier budget of 383 ps took 80 ps of setup from an earlier synth cells run, and the --setup
mode, which measures every bit in both directions, found 119.71 ps.

The clock tree's insertion delay is not subtracted in the SDC. After CTS the clocks are propagated,
so the tree's latency is already part of every arrival at I and C.

## Results

The flow bench prints the worst setup and hold slack over the slow and fast corners
(flow.setup_slack_ns, flow.hold_slack_ns) and the detailed router's violations (flow.violations).
The figures below are from the bench's own run from the RTL at commit c817f67
(`python3 benches/flow.py build/run` in a copy of the project, six threads, beside the end of a
sign-off run), on the routed layout and its extracted parasitics. The sign-off run of commit 90e011b,
whose budget to I and C was still 383 ps, gave the same slow-corner figures and +213.6 ps of setup
at fast.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack, routed design on its SPEF | +43.2 ps | +186.1 ps |
| Worst hold slack, routed design on its SPEF | +47.3 ps | +19.9 ps |
| Setup and hold TNS | 0 | 0 |

The worst setup path at the slow corner runs from the register word (settings_block.synced[26]) to
synth_block.accumulator[19]. The I and C budget to the pointer is met with +51.3 ps at C[1] and
+54.3 ps at C[2]. The worst hold path is the REF_LOST synchroniser (control_block.ref_lost_sync) at the
fast corner.

| Stage | Figure |
|---|---|
| Synthesis | 9937 cells, 1274.6 um2 |
| Floorplan | core 2814.8 um2 |
| After the post-CTS repair | worst setup slack -8.4 ps at C[1] (placement parasitics), no hold violation |
| After global routing | 10976 cells, 1325 um2 (47% utilization), no overflow, setup +3.0 ps, hold +19.5 ps |
| Detailed routing | 0 violations after pass 4 |
| Final | 1325 um2 at 47% utilization |

The setup and hold figures up to global routing are for both corners loaded in one session with
placement or global-routing parasitics. The routed figures are each corner in a session of its own
(corner_timing.tcl). The earlier runs that missed setup are recorded with the row's attempts.

The router's count falls as below, the same in every run so far. The times are of the flow run of
commit 45d5de8 (`make -C flow finish timing NUM_CORES=6`, beside two other flows).

| Pass | Violations left | CPU time | Wall time, 6 threads |
|---|---|---|---|
| Pin access | | 5:39 | 1:44 |
| 0 | 1621 | 15:46 | 5:09 |
| 1 | 155 | 15:14 | 4:40 |
| 2 to 4 | 101, 4, 0 | | |

Most of the violations after pass 0 are end-of-line keep-outs and shorts on M2 (648 and 142 of
1621), where the ASAP7 cells put their pins.

![Routed logic](plots/logic_layout.png)

The picture shows M2 to M7 and the cell boundaries of that run's final GDS (commit c817f67), drawn by
`make -C flow image` (benches/layout_image.py).

## Design rules

flow.violations counts the detailed router's own check against the technology LEF's rules, read
from its DRC report (5_route_drc.rpt) and held equal to the count in the routing metrics. The
bench does not run the platform's KLayout deck (asap7.lydrc, `make -C flow drc`). On this layout
the deck's latch-up rule (ACTIVE.LUP.1, which grows every device's active area by 30 um and looks
for a tap within it) holds the deck for over an hour on one core. A run of the deck as shipped on
the hand run's GDS (`klayout -b -r asap7.lydrc`) was still in the rule's second line when it was
stopped after 84 minutes, so the deck alone would take more than the sign-off can give the bench. The flow's routing figures therefore rest on the router's check,
and the KLayout deck is listed as an open item.

## Run time

The bench runs the flow on GAZFA_FLOW_THREADS (6 by default). Stage times of the flow run of commit
45d5de8, on six threads and beside two other flows and a transistor simulation:

| Stage | Wall time | CPU time |
|---|---|---|
| Synthesis | 1:53 | 1:42 |
| Floorplan | 1:27 | 1:27 |
| Placement | 4:02 | 8:12 |
| Clock tree and post-CTS repair | 1:06 | 1:28 |
| Global routing (pin access first) | 2:42 | 7:26 |
| Detailed routing | 17:19 | 46:54 |
| Fill and final report with extraction | 2:32 | 1:34 |
| Whole run with the timing of both corners | 32:06 | about 69 |

The bench's own run at commit c817f67 took 25.9 minutes (flow_wall_min) beside the end of a sign-off
run, and the flow bench of the sign-off run of commit 90e011b took 60.9 minutes among its other runs.

Pin access and the detailed router run about five times faster on six threads than on one, while
global placement gains only a sixth of its wall time for 2.3 times its CPU time. In the sign-off the
flow is the longest single run and shares the cores with about twenty others, and each thread
counts as a process there, so the flow keeps six threads in every stage. A lower
utilization does not help: at 30% (placement density 0.45) pass 0 left 1970 violations for 14:35 of
CPU time, against 1621 and 15:46 at 45%. That run was stopped after pass 0.

## Power

The power bench runs the flow in its own run folder up to global routing (`make -C flow grt`) and
takes the logic's power from that netlist, clock tree included, with the wire parasitics of the
global routes, because the sign-off cannot pay for a second detailed route. On the layout of the run
above the estimate is 0.7768 mW at typical in lock at FREQ 10.0, and the detailed route's SPEF gives
0.7523 mW with the same activity, so the bench's figure lies 3.3% above the routed one
(doc/power_logic.md).

## Layout fault

tests/faults/router_pass_limit.patch sets the detailed router's last pass to pass 1, as a value left
from a quick trial run would, so the router stops after two passes. The flow still ends with a
routed database and a DRC report, and the 155 violations left by those passes are counted in
flow.violations. It is a planted fault of the sign-off (doc/planted_faults.md). The fault was first
tried by hand on a copy of the project at commit a1fd38d, where the router stopped after pass 1 with
155 violations in both its DRC report and its metrics.
