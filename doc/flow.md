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

The last run of the clean flow (`GAZFA_FLOW_THREADS=1 python3 benches/flow.py` at commit a1fd38d,
one thread, beside the fault's run) was stopped in the second pass of the detailed router, so the
routed figures of the bench were not reached. The figures below come from the flow's own logs of
that run, on the synthesised and placed netlist, not on the routed design.

| Stage | Figure |
|---|---|
| Synthesis | 9937 cells, 1274.6 um2 |
| Floorplan | core 2814.8 um2, worst setup slack +272.8 ps (wire load models) |
| After the post-CTS repair | worst setup slack +0.6 ps at C[1], no hold violation |
| After global routing | 10976 cells, 1324.6 um2 (47% utilization), setup +3.3 ps, hold +19.5 ps |
| Detailed routing, first pass | 1199 violations left for the later passes |
| Wall time | 45 min from synthesis to the second router pass |

Setup and hold at this stage are for both corners loaded in one session with placement or global
routing parasitics. The earlier runs that missed setup are recorded with the row's attempts.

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
