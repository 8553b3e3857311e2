# logic_bench

## Attempt 1: logic bench with four band curve files missing

Tried: the logic bench with every case of the plan, the cold starts on the ring bench's band curve
files. Only tests/cases/band_curves_typical.csv and band_curves_fast.csv had been written, so the
cold starts at slow, slow-cold, fast-hot at 0.665 V and fast-hot at 0.735 V ran nothing and stand as
misses that name their files. Every other case passes, both measured cold starts included, and the
reset test finds no unknown output.

Figure: logic.failures = 4, logic.unknown_outputs = 0 (model).

Run: `python3 tools/hand_run.py typical build/logic/bench_4 -- python3 benches/logic.py`.
