# logic_setup_slack

The row holds the worst setup slack of the routed logic over the slow and fast corners to 0 ns or
more. Every path that missed it in these attempts runs from the synth logic's launch word to its
carries (C[3:0]) or accumulator, on QUARTER at 1960 ps with the 5% derate at the slow corner.

## Attempt 1: the RTL as it stood, with the platform's adder extraction

Tried: rtl/synth.sv with its chain of four adders and two comparisons in a row for each offset,
through the stock flow with full-adder extraction (ADDER_MAP_FILE of the platform).

Figure: -968 ps worst setup slack after the post-CTS repair (placement parasitics, both corners
loaded), 19 failing endpoints, missed. The Yosys netlist had -1106 ps with ideal clocks and no
wires. The run was stopped during detailed routing, so no routed figure exists.

Run: `make -C flow finish NUM_CORES=2` at commit b55fd62, logs/asap7/gazfa_logic/base/4_1_cts.log.

## Attempt 2: adder trees, side-by-side comparisons, no adder extraction

Tried: each partial sum as an adder tree of its own, the offset picked from three comparisons made
at once (commit 75cab11), and ADDER_MAP_FILE cleared so that the carries stay parallel-prefix. The
Yosys netlist came to -220 ps with ideal clocks, from -474 ps for the old RTL with the same setting.

Figure: -250 ps worst setup slack during the post-CTS repair (iteration 90, 11 failing endpoints),
missed. The run was stopped there to make room for attempt 3.

Run: `make -C flow all NUM_CORES=1` at commit 75cab11, with the flow's work folder in build/flow.

## Attempt 3: LVT cells beside RVT

Tried: the RTL of attempt 2 with ASAP7_USE_VT = RVT LVT, so that synthesis and repair can use LVT
cells on the carry paths (commit a1fd38d).

Figure: no routed figure yet. On the way the worst setup slack was +272.8 ps at the floorplan (wire
load models), +0.6 ps after the post-CTS repair, where the I and C budget to the pointer binds
(C[1]), and +3.3 ps after global routing, with hold at +19.5 ps (both corners loaded). The run was
stopped in the second pass of the detailed router after 45 minutes on one thread, so the
row's own figure, each corner on the routed design and its SPEF, was not reached.

Run: `GAZFA_FLOW_THREADS=1 python3 benches/flow.py` at commit a1fd38d, run folder
build/flow_bench/run4, beside the layout fault's run on the other thread.

## Attempt 4: the layout of attempt 3, routed to the end

Tried: the detailed route of attempt 3 taken up again from its global-routing database with six
threads (NUM_CORES = 6), every other setting unchanged, then fill, the final report with extraction
and the per-corner timing of the flow bench (corner_timing.tcl).

Figure: worst setup slack +43.2 ps at the slow corner (settings_block.synced[26] to
synth_block.accumulator[19]) and +213.6 ps at the fast corner, each corner on the routed design
and its SPEF, so the row is met. C[1] to the pointer has +53.4 ps at the slow corner. Hold is
+47.3 ps slow and +19.9 ps fast. The router reached 0 violations after pass 4.

Run: `make -C build/flow -f $FLOW_HOME/Makefile ... NUM_CORES=6 do-5_2_route`, then do-5_3_fillcell,
do-5_route, do-finish, do-gds and `make -C flow timing`, on the work folder build/flow of commit
a1fd38d (whose settings differ from the following commit only in the comments of constraint.sdc).
Wall times: 13:35 for the detailed route (11:41 in the router, 6 threads), 2:02 for fill and the
final report, 0:37 for the timing of both corners. The flow's KLayout DRC was stopped after 24 min
without a count, so the routing row is not settled by this run. The flow bench itself was not run, because its
input digest changed with those comments and it would have removed the build and started over.
