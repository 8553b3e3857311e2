# precharge_ramp

The limit is the plan's (review G7): on full-swing cycles of the precharge ramp, the model's ring may run at most 5% faster than the transistors' at the same VREG. The figure is `model_excess_pct` of `benches/precharge.py` (doc/precharge_ramp.rst).

## Attempt 1: the model as the model bench fits it, slow corner

Tried: the model bench's block measurements at slow (band in use 1, its curve measured down to 0.24 V, band 8's ratio to it, like that of every band far from the one in use, measured at VHOLD only and held flat across and below the window), then its cold start from VCTRL = 0 V, set beside the IP on transistors from power-up. During the precharge the ring runs in band 8, the first probe of the search, which the model reads as 0.7239 of band 1 at every VREG.

Figure: `model_excess_pct` = 6.17% at VREG 0.264 V, the transistors' first full-swing cycle, falling to 1.6% at 0.364 V over 121 cycles (model and schematic). Typical gave 0.98% with band 7 in use, whose band 8 ratio is measured at both window ends, and fast -0.03%.

Run: `make precharge CORNER=slow PRECHARGE_OPTIONS="--workers 1"` (build/precharge/slow) at commit e61a992 with spice/regulator.sp of regulator b1dead3 and the synthesizer cells of edd1ed5.

## Attempt 2: band 8 measured below the window (scratch model, not committed)

Tried: the model bench's own stair deck run for band 8 at slow gave 0.893, 0.574 and 0.376 GHz at VCTRL 0.31, 0.27 and 0.24 V, against 1.252, 0.811 and 0.534 GHz for band 1. The ratio is 0.713, 0.707 and 0.704 there, under the 0.7239 that the model holds. The corner model of attempt 1 was edited to put band 8's ratio at 0.27 V (table_low 0.27 V, ratio 0.7071) and its cold start run again against the same transistor run.

Figure: `model_excess_pct` = 3.73% at VREG 0.264 V, and 4.82% at the same VCTRL (model and schematic).

Run: `python3 tools/hand_run.py slow build/precharge/slow_stairs -- python3 benches/precharge.py --analyse --stairs --model build/precharge/slow/model/corner_model.json` on a copy of attempt 1's transistor waves (stair deck of band 8, where the model reads 0.906, 0.587 and 0.386 GHz), then `python3 tools/hand_run.py slow build/precharge/slow_band8_ratio -- python3 benches/precharge.py --analyse --model build/precharge/slow_band8_ratio/band8_model.json` with the edited corner model.

The rest of the excess is the regulator's offset. In the model bench's stair deck VREG sits 2.3 to 2.7 mV above VCTRL, and the model's curve is indexed by VCTRL, while its VREG node follows VCTRL. At 0.27 V the ring moves 1.4% a millivolt, so the offset alone reads as about 3.5% at the same VREG.

## Attempt 3: the present circuits, and the model's curve placed at its own VREG

Tried: the same comparison at slow on the present circuits (regulator with 7 pF and a 200 uA sink, synthesizer cells with the two-flop reset release), with the model fitted by the present model bench. The fit's own decks give the regulator's offset that the model's curve carries: VREG less VCTRL is 0.79, 1.14 and 1.26 mV on the stairs at 0.24, 0.27 and 0.31 V, and 0.91 mV at the lock point (0.405 V). The bench now reads these and also sets each model period at its VREG plus that offset (`model_excess_placed_pct`), which leaves band 8's ratio below the window as the only known part of the excess. The limit stays on `model_excess_pct`, taken against the model's own VREG node as before.

Figure: `model_excess_pct` = 4.65% at VREG 0.251 V, the transistors' first full-swing period, under 4% from the fourth of 123 periods and 0.59% at VHOLD (model and schematic). The plan's 5% is met at slow. With the model's periods placed at the VREG of its curve the figure is 3.29% at the same period. The same VCTRL gives 4.14% at 0.261 V. Against attempt 1 the offset in the fit's decks fell from 2.3 to 2.7 mV to about 1.1 mV, which at 1.4% a millivolt is about 2% of excess, and the ring now starts at 0.251 V against 0.264 V.

Run: `make precharge CORNER=slow PRECHARGE_OPTIONS="--workers 1"` (build/precharge/slow) with the bench of commit 3c8e9e0 and the circuits of 496f3f1, then `python3 tools/hand_run.py slow build/precharge/slow -- python3 benches/precharge.py --analyse --model build/precharge/slow/model/corner_model.json` at commit fa32f92 for the offsets and the placed figure. On the same circuits typical gave 0.76% at 0.316 V, and 0.18% placed (`make precharge CORNER=typical PRECHARGE_OPTIONS="--workers 1"`, build/precharge/typical, commit dbffc5f). On the same circuits fast gave -0.11% at 0.432 V, every compared period under the transistors, and -0.17% placed (`make precharge CORNER=fast PRECHARGE_OPTIONS="--workers 1"` with the ramp at commit fbe24c6, analysed again with `--workers 1 --analyse` at 3a495a6, build/precharge/fast). The plan's 5% is met at the three corners.
