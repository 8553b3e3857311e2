# phase_spacing

## Attempt 1: spacing bench with 30 fixed seeds, circuits as they stand

Tried: the spacing bench at typical with the oscillator, the eight loaded buffers and the divider on phase 0, at band 7 and VCTRL 0.4242 V from the ring's own tuning curve, no trim. Every IP device (371 in this deck) carries its own threshold offset drawn from 30 mV / sqrt(nfin x L / 20 nm), which runs from 0.38 mV to 30 mV over the deck. Each seed waits as long as the nominal lock run and measures nine cycles, and seeds spacing-06 and spacing-29 needed the doubled settling time (doc/failures/mismatch-seed-settling.md).

The nominal run gives 0.004 ps of systematic error. Over the 30 seeds the spread of one adjacent spacing about its nominal value is 3.19 ps (one sigma), against the 0.85 ps that the budget allows for ring and buffer together. 15 of the 30 seeds stay within 4 ps, and 4 seeds exceed 10 ps. A decomposition of seed spacing-01 puts most of the error in the buffers (doc/failures/mismatch-buffer-spacing.md). The fix belongs to the buffer.

Figure: spacing.error_ps = 12.23 (seed 1, ph2 to ph3), spacing.systematic_error_ps = 0.004, spacing.random_sigma_ps = 3.19, schematic.

Run: `python3 tools/hand_run.py typical build/mismatch/spacing_typical -- python3 benches/spacing.py` with GAZFA_WORKERS=1. The per-seed table is build/mismatch/spacing_typical/seeds.txt.
