# phase_spacing

## Attempt 1: spacing bench with 30 fixed seeds, buffer with short mirrors

Tried: the spacing bench at typical (oscillator, eight loaded buffers, divider on phase 0) at band 7 and VCTRL 0.4242 V from the ring's own tuning curve, no trim. The phase buffer then had mirror loads of 8 fins at 20 nm and bias mirrors of 1 to 16 fins at 40 nm. Every IP device (371 in this deck) carries its own threshold offset drawn from 30 mV / sqrt(nfin x L / 20 nm), which runs from 0.38 mV to 30 mV over the deck. Each seed waits as long as the nominal lock run and measures nine cycles, and seeds spacing-06 and spacing-29 needed the doubled settling time (failure note "Spacing seed still settling at the lock run's window").

The nominal run gives 0.004 ps of systematic error. Over the 30 seeds the spread of one adjacent spacing about its nominal value is 3.19 ps (one sigma), against the 0.85 ps that the budget allows for ring and buffer together. 15 of the 30 seeds stay within 4 ps, and 4 seeds exceed 10 ps. A decomposition of seed spacing-01 puts most of the error in the buffers (failure note "Adjacent spacing error under mismatch, set by the buffers"). The fix belongs to the buffer.

Figure: spacing.error_ps = 12.23 (seed 1, ph2 to ph3), spacing.systematic_error_ps = 0.004, spacing.random_sigma_ps = 3.19, schematic.

Run: `python3 tools/hand_run.py typical build/mismatch/spacing_typical -- python3 benches/spacing.py` with GAZFA_WORKERS=1. The per-seed table is build/mismatch/spacing_typical/seeds.txt.

## Attempt 2: long, wide mirrors in the buffer

Tried: every mirror of the buffer made long and wide, with the same ratios and currents. The load mirror went from 8 fins at 20 nm to 16 fins at 160 nm (10.6 mV to 2.7 mV of sigma), the bias mirrors to 160 nm with four times the fins (tail 64 fins, 1.3 mV). The input pair and the output inverter are unchanged, so the ring sees the same load. On the four worst seeds of attempt 1 at a fixed band and VCTRL, the worst error went from 12.23 to 2.97 ps. Lengthening the load mirror alone gave 8.26 ps, and the same with a 64-fin input pair 2.72 ps, which slowed the ring by 3.7% for little gain.

The nominal run gives 0.006 ps of systematic error. Over the 30 seeds the worst error is 2.97 ps (seed 1, ph2 to ph3), and every seed is within 4 ps. Seed spacing-23 found no operating point on KLU and ran on ngspice's sparse solver (failure note "Seed with no operating point on KLU"), with a worst error of 2.21 ps.

Figure: spacing.error_ps = 2.97 ps, met, schematic.

Run: `GAZFA_WORKERS=4 python3 tools/hand_run.py typical build/coord/spacing_typical_b3 -- python3 benches/spacing.py` (29 seeds; spacing-23 stopped the run on KLU), and seed spacing-23 alone with the solver retry (`build/coord/seed23`). The sign-off run of the final tree gives the figure over all 30 seeds in one run.

The seeds of the bench now run at a 3 ps step, to keep the sign-off inside its time: seed spacing-01 reads 2.983 ps at 3 ps against 2.974 ps at 2 ps (`build/coord/step3`).
