# Model: short CLK_OUT periods at a relock from lock

## What failed

At the fast corner the model's forced relock gave four CLK_OUT periods of 406 to 424 ps and a QUARTER period of 1.74 ns, against 490 ps and 1.96 ns (model.min_period_ps = 405.9, model.quarter_violations = 1). Two runs of the bench gave the same. The cold start, the lost reference and the temperature ramp gave no period under 498 ps at any corner.

## Cause

A relock from lock (a CONTROL.relock write, or lost lock with auto_relock) enters PRECHARGE, and at that REF edge the sequencer raises SAFE, raises HOLD and sets BAND to 8, the start of the search. The pointer takes SAFE only at its next LOAD edge, up to four output cycles later, and until then it steps S = I + c on whatever the ring does. At the fast corner the band in use is 15, so BAND 8 makes the ring 22% faster at once, and HOLD pulls VCTRL up from the lock point (0.429 V) to VHOLD (0.446 V) as well. At the typical corner the band in use is 7, so BAND 8 is slower and the same relock gave no short period. At the slow corner the band in use is 1.

## Fix

Every way out of LOCK (a loss of lock, ref_lost, CONTROL.relock or a cleared enable) now passes a
new sequencer state, SAFE_WAIT. It raises SAFE and drops LOCKED, and keeps BAND, HOLD and PUMP_EN
as they were in lock for 4 REF cycles (16 ns) before it goes on to PRECHARGE, LOST or OFF. The
pointer steps 16 within one FB period of SAFE rising, so 16 ns covers it for a ring down to
625 MHz. A band override written in lock also waits for the next relock now, since it moved the
ring the same way. The other states keep SAFE high for at least 16 ns, so a calibration restart or
a cleared enable there acts at once. With a lost reference SAFE comes from ref_lost long before REF
returns, and the ring only moves back up to the voltage held on C1, below its lock frequency.

The logic bench's safe_entry case, run on every band curve file, checks that BAND, HOLD and the
sequencer's PUMP_EN hold for at least 8 ns after SAFE rises and until the model's pointer steps 16,
and that the ring holds its frequency until then. It fails on the sequencer as it was.

## Run

`python3 tools/hand_run.py fast build/model/model_fast -- python3 benches/model.py`, disturbances run:
relock written at 2.357 us, SAFE, HOLD and BAND 8 at 2.361 us, the short periods from 2.361 us to
2.3626 us.

After the fix, `python3 tools/hand_run.py fast build/sequencer/model_fast -- python3 benches/model.py`
(model) writes the relock at 2.357 us and raises SAFE at 2.361 us. CLK_OUT goes from 500 ps to
800 ps, and HOLD and BAND 8 follow 16 ns after SAFE, after which the periods run from 742 ps down
to 589 ps while the ring speeds up. The bench prints min_period_ps = 499.5, quarter_min_safe_ns =
2.337, quarter_min_locked_ns = 1.999 and quarter_violations = 0. The logic bench
(`python3 tools/hand_run.py typical build/sequencer/logic_3 -- python3 benches/logic.py`, model)
passes safe_entry on the typical, fast, slow_cold, fast_hot_low and fast_hot_high curves.
