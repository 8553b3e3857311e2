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
- Global and detailed placement pad every cell by one site on each side, so no two cells abut.
- Signals route on M2 to M7 and the clock tree on M4 to M7. Global routing keeps half of M2 and 40%
  of M3 in reserve (flow/fastroute.tcl), where the platform keeps a quarter of every layer, because
  the cells' pin access crowds those two layers while M4 to M7 stay nearly empty.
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
The figures below are from the bench's own runs from the RTL on one thread
(`GAZFA_FLOW_THREADS=1 python3 tools/hand_run.py typical build/flow_base -- python3 benches/flow.py`),
on the routed layout and its extracted parasitics. The first run is of commit 2e67e22, and the second
of the settings of commit 646768a (cell padding and the routing reserve on M2 and M3), made the same
way in a copy of the project. That copy's 4_cts.odb is the same file as the one that the power bench
built from the tree of commit 646768a.

| Figure | 2e67e22, slow | 2e67e22, fast | 646768a, slow | 646768a, fast |
|---|---|---|---|---|
| Worst setup slack, routed design on its SPEF | +42.5 ps | +188.1 ps | +47.4 ps | +187.7 ps |
| Worst hold slack, routed design on its SPEF | +55.5 ps | +23.9 ps | +50.7 ps | +22.0 ps |
| Setup and hold TNS | 0 | 0 | 0 | 0 |
| Router violations (flow.violations) | 0 | | 0 | |

The earlier run of commit c817f67 (six threads, before the synth logic took SAFE through two QUARTER
flops) gave +43.2 and +186.1 ps of setup and +47.3 and +19.9 ps of hold. Its worst setup path at the
slow corner ran from the register word (settings_block.synced[26]) to synth_block.accumulator[19],
and its worst hold path was the REF_LOST synchroniser at the fast corner. Since the synchronous SAFE
reset, the three worst setup paths at the slow corner are the launches of I[1], C[2] and C[3] to the
pointer (+42.5, +45.4 and +51.2 ps on the 343 ps budget in the run of 2e67e22), and the worst hold
path is the handshake's first synchroniser stage to its second (freq_block.request_sync[0] to [1]) at
the fast corner. The bench's own run at commit 2d2429e, on two threads with the settings of 2e67e22
(`GAZFA_FLOW_THREADS=2 signoff sim -j 1 --out build/flow_2d2429e signoff/gazfa.toml flow --corner
typical`), gave the same figures as the hand run of 2e67e22.

| Stage (run of 646768a) | Figure |
|---|---|
| Synthesis | 9811 cells |
| After the post-CTS repair | 10850 cells, 1312.5 um2 (47% utilization), setup -12.0 ps (placement parasitics), hold +23.6 ps |
| After global routing | no overflow, setup +0.7 ps, hold +21.2 ps |
| Detailed routing | 0 violations after pass 3 |
| Final | 1313.0 um2 at 47% utilization |

The setup and hold figures up to global routing are for both corners loaded in one session with
placement or global-routing parasitics. The routed figures are each corner in a session of its own
(corner_timing.tcl). The earlier runs that missed setup are recorded with the row's attempts.

The router's count falls as below in the two runs above, each on one thread. Pin access runs twice,
once before global routing and again in the detailed router, and the table gives each run's time.

| Pass | 2e67e22, left | 2e67e22, CPU | 646768a, left | 646768a, CPU |
|---|---|---|---|---|
| Pin access, each time | | 2:10 | | 0:24 |
| 0 | 1708 | 6:41 | 1441 | 6:37 |
| 1 | 182 | 7:21 | 118 | 7:29 |
| 2 | 111 | 3:16 | 28 | 1:39 |
| 3 | 0 | 1:03 | 0 | 0:16 |

Most of the violations after pass 0 are end-of-line keep-outs, shorts and spacing on M2 (714, 146
and 47 of 1708 at 2e67e22), where the ASAP7 cells put their pins. The padding alone (a run stopped
after pass 0) left 1891 violations after pass 0, and the reserve on M2 and M3 alone 1423, with
555 keep-outs on M2. Passes 0 and 1 rework every routing clip and cost about the same whatever the
count, so the settings save their time in pin access and in the later passes. The run of 646768a
had four to six more runnable processes beside it than that of 2e67e22, so its CPU times read high.

![Routed logic](plots/logic_layout.png)

The picture shows M2 to M7 and the cell boundaries of that run's final GDS (commit c817f67), drawn by
`make -C flow image` (benches/layout_image.py).

## Gate-level reset test

After the timing the bench simulates the flow's final Verilog (6_final.v) in Icarus with the
platform's cell models (platforms/asap7/verilog/stdcell under $FLOW_HOME), closed around the loop
model of the logic bench (tests/rtl/gate_reset_tb.sv, benches/gate_level.py). The platform has Verilog
models of its RVT cells only, so the bench writes LVT copies of them to its run folder, as the power
bench does, and empty modules for the physical cells. Icarus prints "sorry: ifnone with an
edge-sensitive path" for the flip-flops and runs on. The netlist carries no delays, so the test shows
function and reset, and the timing is left to the slack rows.

Each run starts from X (seed 0) or from a random state (ten fixed seeds). A random state is random
traffic on the inputs and clocks, then every flip-flop's D forced to a random bit for 20 ns while the
bench's clocks tick. RSTB is then asserted with the clocks running, stopped and running again, and
every output must sit at its reset value. The loop model takes over the clocks 150 ns before RSTB
rises and cold-starts on the typical band curves (tests/cases/band_curves_typical.csv), with every
band held at 0.5 GHz or more so that QUARTER can't stall during the precharge (failure note "Gate-level
reset test: QUARTER stalled by the loop model after a cold start"). After the release:

- every output bit is checked for an unknown value every 10 ns, I and C also 1 ps after each QUARTER
  rise, and the loop model counts the words it loads with an unknown bit outside SAFE,
- LOCKED must rise with SAFE low within 4 us,
- four words are then checked from eight QUARTER rises after each write: FREQ 10.0 (the reset word)
  for 0.4 us, 12.0 for 0.4 us, then 10.1 for 1 us and 15.5 for 0.6 us with the dither on at D = 0.1.
  Every launched I must be the word's integer, and the share of carries must be 0 for the integers
  and within 0.03 of 0.1 and 0.06 of 0.5 for the fractions.

| Figure | Meaning |
|---|---|
| gate_unknown_outputs | Unknown output bits after the release, over all runs (project row logic_gate_reset, at most 0) |
| gate_reset_mismatches | Checks in reset at which an output was off its reset value, over all runs |
| gate_word_errors | Launches off the word's integer, carry shares out of bounds, and lock lost during the words |
| gate_lock_us | Latest lock after the release |
| gate_runs | Runs, X and the ten seeds |
| gate_cpu_min | CPU time of the simulations |

A run that does not lock, or makes fewer than 400 checks every 10 ns or 500 checked groups, is a
failed test. The bench then leaves the gate figures out, so the row fails while the flow's own rows
are still judged.

The run at commit 2d2429e above gave gate_unknown_outputs = 0, gate_reset_mismatches = 0 and
gate_word_errors = 0 over 11 runs, with lock 1.775 to 1.904 us after the release and 1057 or 1058
groups checked in each run (routed layout, zero-delay simulation). The simulations took 2.87 CPU
minutes (gate_cpu_min), about 1.6 minutes of wall time on two workers. At commit 3d19792, which names
the run folder's files relatively, the same test on that run's netlist, in a folder whose name holds
spaces, gave the same figures in 2.86 CPU minutes (`python3 dev2.py NETLIST "run final 3d19792"` in
build/gates_dev, a script outside the repository that calls `reset_test` with two workers). The test
has run on the typical band curves only.

On a copy of that netlist with the D pin of synth_block.I[1]'s flip-flop left floating, the test
counted 2848 unknown bits from X and 2854 from seed 11, with 751 word errors in each run
(`python3 dev.py final_floating.v "run floating" 0 11` in build/gates_dev, a script outside the
repository that calls `compile_bench` and `run_seed` of the bench at commit 55a2862).

tests/test_gate_level.py runs the same testbench on a stand-in netlist (tests/cases/gate_stub_logic.v)
that holds chosen output bits unknown, and checks each count against its known answer.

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

The bench builds the layout up to the clock tree on one thread and routes it on
GAZFA_FLOW_THREADS (6 by default). In the sign-off run of commit eddec40, with every stage on six
threads among the other runs, global placement took 437 CPU seconds at 157% of a core and its first
pass 111 s, against 35 and 8.5 s on one thread in the bench's run of commit 4ee2ee9 (`signoff sim
signoff/gazfa.toml flow --corner typical` on a quiet machine). That run took 25.1 CPU minutes and
8.5 minutes of flow wall time with the gate-level test, and gave the same slack, router count and
gate-level figures as the sign-off run. CPU seconds of each stage in the two one-thread runs above,
and the whole bench with the timing of both corners:

| Stage | 2e67e22 | 646768a |
|---|---|---|
| Synthesis | 46 | 46 |
| Floorplan | 42 | 37 |
| Placement | 102 | 115 |
| Clock tree and post-CTS repair | 33 | 41 |
| Global routing (pin access first) | 175 | 76 |
| Detailed routing | 1261 | 1020 |
| Fill and final report with extraction | 54 | 68 |
| Whole bench (user and system time of its process tree) | 1751 (29.2 min) | 1446 (24.1 min) |
| Wall time (flow_wall_min) | 29.2 min | 31.5 min |

Stage times of the earlier flow run of commit 45d5de8, on six threads and beside two other flows
and a transistor simulation:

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
On two threads (GAZFA_FLOW_THREADS=2) the hand run of commit 2e67e22 took 17.4 minutes of wall time
and 30.0 CPU minutes for the whole bench, before the gate-level test was added, and the run of commit
2d2429e took 21.8 minutes of wall time (20.2 of them in the flow) and 36.8 CPU minutes with it.

Pin access and the detailed router run about five times faster on six threads than on one, while
global placement gains only a sixth of its wall time for many times its CPU time. The routing stages
therefore keep six threads, since the flow is the longest single run of the sign-off, and the stages
up to the clock tree run on one. A lower
utilization does not help: at 30% (placement density 0.45) pass 0 left 1970 violations for 14:35 of
CPU time, against 1621 and 15:46 at 45%. That run was stopped after pass 0.

## Power

The power bench runs the flow in its own run folder up to the clock tree (`make -C flow cts`) and
takes the logic's power from that netlist, clock tree included, with the placement's wire estimate,
because the sign-off cannot pay for a second detailed route. doc/power_logic.md gives the estimate
beside the detailed route's on the same layout.

## Layout fault

tests/faults/router_pass_limit.patch sets the detailed router's last pass to pass 1, as a value left
from a quick trial run would, so the router stops after two passes. The flow still ends with a
routed database and a DRC report, and the violations left by those passes are counted in
flow.violations (118 on the settings of commit 646768a, 155 on those of commit a1fd38d). It is a planted fault of the sign-off (doc/planted_faults.md). The fault was first
tried by hand on a copy of the project at commit a1fd38d, where the router stopped after pass 1 with
155 violations in both its DRC report and its metrics.
