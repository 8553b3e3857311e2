# Precharge bench: the model's ring runs 6% fast below the window at slow

## What failed

At the slow corner the model's cold start ran faster than the IP on transistors at the same VREG on every full-swing cycle of the precharge, by 6.17% at VREG 0.264 V (the transistors' first full-swing cycle) and less as VREG rose, 1.6% at 0.364 V. The plan allows 5%. Typical gave 0.98%, and at fast the model was the slower on every cycle compared.

## Cause

Two parts add up.

- During the precharge the ring runs in band 8, the search's first probe, but the model bench measures only the band in use below the window (band 1 at slow). Band 8 is measured at VHOLD only and its ratio to band 1, 0.7239, is held flat down to the stop. The model bench's own stair deck for band 8 gives 0.713, 0.707 and 0.704 of band 1 at 0.31, 0.27 and 0.24 V, so the model is 1.5% to 2.8% fast there. At typical the band in use is 7, next to 8, and band 8 is measured at both window ends, which is why typical stays low.
- The model's tuning curve is indexed by VCTRL, the regulator's input, and its VREG node follows VCTRL. In the stair deck the real VREG sits 2.3 to 2.7 mV above VCTRL at slow, and at 0.27 V the ring moves by 1.4% a millivolt, so read at the same VREG the model gains about 3.5% more.

## Fix

None in the bench, which reports the figure as measured. The model bench (`benches/model.py`) can measure the first probe's band on its stair deck beside the band in use, and the model can carry that band's ratio below the window. With band 8's ratio at 0.27 V put into the slow corner model by hand, the same comparison gave 3.73% (doc/attempts/precharge_ramp.md). The regulator's offset would go into the model's regulator as a DC term, with the curve indexed by VREG. Both are changes to files of the model, listed as open items.

## Run

`make precharge CORNER=slow PRECHARGE_OPTIONS="--workers 1"` (build/precharge/slow), and the stair deck for band 8 by `python3 tools/hand_run.py slow build/precharge/slow_stairs -- python3 benches/precharge.py --analyse --stairs --model build/precharge/slow/model/corner_model.json` on a copy of that run's transistor waves.
