# no_short_cycle

## Attempt 1: model bench with the control logic of rtl/ as it stands

Tried: the model bench at the three corners, with the behavioural loop fitted at each corner and the
control logic co-simulated through a cold start, a forced relock (CONTROL.relock), a reference stopped
for 1 us and a cold lock at -20 C ramped to 110 C. At typical and slow no CLK_OUT period is shorter than
498.5 ps. At fast the forced relock gives four periods of 406 to 424 ps, because the sequencer sets
BAND 8 and raises HOLD at the same REF edge as SAFE, while the pointer takes SAFE only at its next LOAD
edge, and band 8 runs 22% faster than the band in use (15) at that corner
(doc/failures/model-relock-short-period.md). The fix belongs to the sequencer.

Figure: model.min_period_ps = 499.1 (typical), 498.5 (slow), 405.9 (fast), with model.quarter_violations = 1
at fast (QUARTER 1.74 ns), model.

Run: `python3 tools/hand_run.py CORNER build/model/model_CORNER -- python3 benches/model.py` at typical, slow and
fast.

## Attempt 2: sequencer with SAFE_WAIT, fast corner

Tried: the same model bench at the fast corner with the sequencer's new SAFE_WAIT state, which holds
BAND, HOLD and PUMP_EN for 4 REF cycles (16 ns) after SAFE rises on every way out of lock. In the
forced relock SAFE rises 4 ns after the REF edge that takes the write, CLK_OUT goes from 500 ps to
800 ps, and HOLD and BAND 8 follow 16 ns later. The fast corner now meets the row. Typical and slow
have not been run again with this sequencer. They met the row before, and SAFE_WAIT only delays
the band and hold changes.

Figure: model.min_period_ps = 499.5 (fast), model.quarter_min_safe_ns = 2.337,
model.quarter_min_locked_ns = 1.999, model.quarter_violations = 0, model.relock_us = 2.04,
model.lock_us = 2.03, model.ref_relock_us = 2.046 (model).

Run: `python3 tools/hand_run.py fast build/sequencer/model_fast -- python3 benches/model.py`.

## Result with SAFE_WAIT at every corner

The three corners were then run side by side with the same sequencer, and the row is met at each.

Figure: model.min_period_ps = 499.0 (typical), 498.5 (slow), 499.5 (fast), model.quarter_violations = 0
at each, model.quarter_min_locked_ns = 1.998, 1.996 and 1.999 (model).

Run: `signoff sim signoff/gazfa.toml model --corner CORNER --out build/final/model_CORNER`.
