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

## Not yet tried in the logic

An offset drawn independently for every cycle removes the line in a Python copy of the accumulator
(the 198 MHz bin reads -42.6 dBc, the dither's own noise), but the time error then walks
(1.8 ns peak to peak over 65536 cycles, -70 dBc/Hz at 1 MHz), which would be a jitter of the
synthesizer at every fractional word. It was run only in the Python copy
(`python3 model/interleaving.py --independent`), not in `rtl/synth.sv`, so it does not count as an
attempt on the row. A first-order noise-shaped dither, which keeps the walk bounded, has not been
tried.
