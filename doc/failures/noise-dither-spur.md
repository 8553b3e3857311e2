# Deterministic book: the synth logic's dither leaves the fractional spur at -20 dBc

## What failed

At FREQ 10.1 with the dither on at D = 0.1, the largest line in the output's time error is -20.0 dBc at 198 MHz (one tenth of the output frequency), against the -35 dBc of the fractional_spur stretch row. Without the dither the same line is -19.9 dBc, so the dither takes off 0.1 dB. The period sequences come from `rtl/synth.sv` in Icarus.

## Cause

The synth logic adds its offsets to consecutive cycles in pairs of opposite sign. That removes the mean exactly, but it also keeps the accumulated dither within +-D, so the accumulator never moves more than 0.1 of a step from its undithered value. The carry pattern keeps its period of ten cycles, and the sawtooth of the time error (46 ps peak to peak) keeps its fundamental. A carry moves by a cycle only when a crossing falls inside an offset.

A dither drawn independently for every cycle, with the same bound, does remove the line. In a Python copy of the accumulator (numpy's generator, seed 1) no line stands out, and the 198 MHz bin reads -42.6 dBc, which is the dither's own noise in one bin of 65536 cycles. The price is a random walk of the time error, since the sum of independent offsets is not bounded: 1.8 ns peak to peak over the record, and -70 dBc/Hz of phase noise at 1 MHz offset, against -122.5 dBc/Hz for the paired dither.

## Fix

The synth logic now draws an independent offset for every cycle from a 64-bit LFSR, and this is its reset mode. The paired dither stays as a register choice (CONTROL.dither_paired) for a tile that needs a bounded phase error. On the independent mode the same book gives -47.6 dBc at 198 MHz, the dither's spread line read in one bin, and the time error walks 1290 ps peak to peak over 65536 cycles, -72.3 dBc/Hz at 1 MHz. Both are in doc/noise_budget.md, and the attempts are in doc/attempts/fractional_spur.md.

## Run

`python3 tools/hand_run.py typical build/noise/budget_typical -- python3 model/noise.py` (frac_spur_dbc, interleave_spur_dbc), the same figures from `python3 model/interleaving.py --folder build/noise/interleaving`, and the independent dither of the logic from `python3 model/interleaving.py --folder build/interleaving/independent` at commit 8e4a2bd.
