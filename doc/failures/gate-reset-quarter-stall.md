# Gate-level reset test: QUARTER stalled by the loop model after a cold start

## What failed

The first runs of the gate-level reset test on the routed netlist of commit 2e67e22 passed from X and
at seed 23, but at seed 11 the check of FREQ 10.0 saw only 33 groups in its 0.4 us, two of them with
the reset word (I = 15, C = 1111), and gave three word errors. No output bit was unknown.

With each word check moved to eight QUARTER rises after its write (at most 4 us), the flow bench's
run at commit b089ad5 failed at seed 71: the loop locked 1.904 us after the release, but QUARTER never
rose again, so no group was checked in the 20 us of the run. The bench then stopped with an error,
and signoff judged none of the flow's rows, because the command exited with 1.

## Cause

The loop model works out each output cycle's length from the ring frequency at the start of that
cycle and keeps it to the end. The typical curves give every band zero below about 0.26 V, and the
model's synthesizer polls a stopped ring once a nanosecond, so while HOLD charges the filter from 0 V
its first cycle can start at any frequency down to nearly zero. At seed 11 a cycle started 56 ns before RSTB rose with the ring at about 0.8 MHz and lasted
2390.6 ns. QUARTER stood still until 0.43 us after SAFE fell, after the word check had started, and
the synth logic launched its first word at the third QUARTER rise after that, as designed. At seed 71
the cycle outlasted the run. It was a fault of the testbench, not of the logic.

## Fix

- The gate-level bench gives the loop model the typical curves with every band held at 0.5 GHz or
  more (benches/gate_level.py), so no output cycle is longer than 4 ns. Every band runs at 1.04 GHz or
  more at 0.35 V, so the search and the loop near lock see the same ring. The logic bench's loop
  model and curves are unchanged, since its checks don't depend on QUARTER before lock.
- Each word check still starts eight QUARTER rises after its write, by when the word has been
  launched.
- A gate-level run that fails no longer stops the flow bench. Its figures are left out, so the row
  logic_gate_reset fails while the flow's own rows are judged.

With the floor every seed locked and checked 1057 or 1058 groups with no word error, on the netlist of
the b089ad5 run.

## Run

`python3 dev.py final.v runf 0 11 23` in build/gates_dev, a script outside the repository that calls
`compile_bench` and `run_seed` of benches/gate_level.py on a copy of the 6_final.v of the hand run of
commit 2e67e22 (build/flow_gates). The cycle lengths are from a copy of tests/rtl/gate_reset_tb.sv that
prints every output cycle over 5 ns (build/gates_dev/dbg). The seed 71 run is
`GAZFA_FLOW_THREADS=2 signoff sim -j 1 --out build/flow_b089ad5 signoff/gazfa.toml flow --corner typical`
at commit b089ad5, and the run with the floor is `python3 dev2.py final_b089ad5.v runf3` in
build/gates_dev, which calls `reset_test` on that run's 6_final.v.
