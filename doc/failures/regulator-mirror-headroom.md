# Regulator: low-gm mirror out of headroom at the slow corner

## What failed

The first try at a quieter regulator had a 96-fin tail (480 uA), a 512-fin input pair at 40 nm and a 192-fin PMOS mirror at 80 nm, run in moderate inversion so that its gm stayed well under the pair's, with Cc = 10 pF. At typical it gave 2.31 nV/rtHz from 1 to 10 MHz and a 62 kHz flicker corner. At the slow corner (0.665 V, 110 C) with a 500 ohm DC load the floor was 3.0 nV/rtHz at VCTRL = 0.35 V, 3.8 nV/rtHz at 0.425 V and 12.4 nV/rtHz at 0.50 V, where 55.7 nV/rtHz at 10 kHz also put the corner at 190 kHz.

## Cause

The mirror needed about 0.34 V of Vsg at the slow corner, so the diode-side drain sat at 0.32 V while the tail followed VCTRL up to 0.26 V. The feedback input was left with 60 mV of Vds and dropped out of saturation. The two halves of the pair then split the tail current unequally, and the tail's noise reached VREG. That noise is the bias block's IREG noise multiplied by the 48x tail mirror, so it dominated the density at 0.50 V.

## Fix

The mirror moved to weak inversion (1024 fins at 80 nm, Vsg near 0.25 V), which keeps 0.15 V across the feedback input at 0.665 V and VCTRL = 0.50 V. Its gm is then close to the pair's, so the mirror adds almost as much noise as the pair. We bought that back with current (a 144-fin tail, 720 uA) and with a 1536-fin pair at 80 nm. The failure note "Regulator: VREG noise at the measured ring gain" gives the result.

## Run

DC operating points and .noise decks of bias and regulator with resistive loads, one deck a corner and VCTRL, in `build/regulator/sweep/` (scratch). The present figures come from `python3 tools/hand_run.py slow build/regulator/regulator_slow -- python3 benches/regulator.py`.
