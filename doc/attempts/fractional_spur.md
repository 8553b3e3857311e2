# fractional_spur

## Attempt 1: paired LFSR dither of the synth logic

Tried: FREQ 10.1 (word 0xA1999A) with the dither of the synth logic at D = 0.1, the period sequence
taken from `rtl/synth.sv` in Icarus over 65536 output cycles. The logic adds each offset to two
consecutive cycles with opposite signs, so the mean is exact and the accumulated dither never
exceeds D. The carry pattern keeps its ten-cycle period and its line at one tenth of the output
frequency (doc/failures/noise-dither-spur.md).

Figure: model.frac_spur_dbc = -20.0 dBc at 198 MHz, against -19.9 dBc without the dither (model).

Run: `python3 tools/hand_run.py typical build/noise/budget_typical -- python3 model/noise.py`, and
the same figures from `python3 model/interleaving.py --folder build/noise/interleaving`.

## Attempt 2: independent LFSR dither of the synth logic

Tried: the same word and D = 0.1 with every cycle's offset drawn on its own, now the reset mode of
`rtl/synth.sv` (CONTROL.dither_paired = 0). Four draws a logic cycle from a 64-bit LFSR shifted 64
times a cycle, each a sign and a size of (2m + 1) / 2048 of the bound b = min(D, r, 1 - r), so the
range is symmetric and every step stays I or I + 1. This is the random dithering of A Novel
Flying-Adder-Digital-to-Frequency-Converter-Based Large-N Frequency Multiplier (Section III.A),
with the dither added to the fraction every output cycle. The period sequence was taken from the
logic in Icarus over 65536 output cycles and checked against a bit-exact Python replay.

Figure: frac_spur_dbc = -47.6 dBc at 198.0 MHz (model), against -35 dBc, so the row is met. The
fractional line is spread into a hump about 41 MHz wide, and the figure is that hump read in one
flat-top bin of the record (doc/noise_budget.md gives the method). Records of 32768 and 131072
cycles read -45.9 and -45.8 dBc. The time error walks 1290 ps peak to peak over the record, and the
phase noise at 1 MHz is -72.3 dBc/Hz, against -118.6 dBc/Hz for attempt 1.

Run: `python3 model/interleaving.py --folder build/interleaving/independent` at commit 8e4a2bd,
and the model bench at typical on the same commit (`python3 tools/hand_run.py typical
build/model/typical -- python3 benches/model.py`), which printed frac_spur_dbc = -47.55. The
same bench at the fast and slow corners printed -47.55 as well. The other records are the same command with
`--cycles` at commit 740f498.
