# Regulator: VREG noise at the measured ring gain

## What failed

The ring runs on VREG at 12 to 17.6 GHz/V, so every nanovolt of regulator noise moves the output phase five times more than the plan allowed for. The first regulator gave 7.33 nV/rtHz of white noise at VREG with a 361 kHz flicker corner (44.7 nV/rtHz at 10 kHz). Its line of the jitter budget alone was 4.7 to 4.9 ps across the control window at typical and 5.4 ps at 17.6 GHz/V, against 2 ps in the budget and 5 ps for the whole PLL.

## Cause

The amplifier ran on an 80 uA tail, which gave each input device about 0.7 mS. Its PMOS mirror also sat near weak inversion, so its gm matched the pair's and it added almost as much noise again. At 10 MHz the pair gave 53% of the noise power and the mirror 43%. All four devices had 16 fins at minimum length, and that small gate area set the flicker corner.

## Fix

The amplifier keeps its topology, ports and enable devices. It gets more gm and more gate area:

- The tail went from 16 to 144 fins (720 uA nominal, 72x the 10 uA diode).
- The input pair went to 1536 fins at 80 nm. Each device carries about 0.23 uA a fin in weak inversion, where gm/Id is near 30/V, which gives about 10 mS.
- The mirror went to 1024 fins at 80 nm. A mirror with less gm than the pair needs more Vsg than the slow corner leaves (failure note "Regulator: low-gm mirror out of headroom at the slow corner"), so this one stays in weak inversion and keeps 0.15 V across the feedback input at 0.665 V and VCTRL = 0.50 V. Its gm is close to the pair's.
- Cc went from 1 pF to 14 pF in step with the pair's gm, which holds the loop's crossover.

The pass device (1024 fins) and Cdec (2 pF) are unchanged.

The table gives VREG noise from .noise with the ring as the DC load, and the jitter line as an estimate from that noise shaped by the linear loop (Icp 40 uA, R 526 ohm, C1 343 pF, C2 11 pF, Kvco 12.2, 15.0 and 17.1 GHz/V at slow, typical and fast). Each figure is the worst over VCTRL = 0.35, 0.425 and 0.50 V, from the schematic.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| Density at 10 kHz (nV/rtHz) | 6.65 | 3.25 | 2.17 |
| Density at 100 kHz (nV/rtHz) | 3.18 | 2.02 | 1.61 |
| Density at 1 MHz (nV/rtHz) | 2.58 | 1.88 | 1.56 |
| Density at 10 MHz (nV/rtHz) | 2.52 | 1.87 | 1.55 |
| Density at 100 MHz, DC load only (nV/rtHz) | 4.03 | 2.51 | 1.83 |
| Density at 100 MHz, ring's incremental load added (nV/rtHz) | 2.71 | 2.02 | 1.63 |
| Flicker corner (kHz) | 60 | 21 | 11 |
| Jitter line at the corner's Kvco (ps) | 1.39 | 1.16 | 1.04 |
| Jitter line at 17.6 GHz/V (ps) | 1.73 | 1.28 | 1.06 |

The slow corner is the worst, at VCTRL = 0.50 V. At 110 C the thermal noise is higher and gm/Id falls with the thermal voltage. A quarter of the noise power at 1 MHz there is the bias block's IREG noise, which the 72x tail mirror multiplies and the pair does not fully reject, so the slow corner stays slightly above 2.5 nV/rtHz while its jitter line is well under 2 ps. With the DC load alone the loop peaks near 100 MHz, because 400 to 1200 ohm is a much lighter load than the running ring. The ring's incremental load (100 to 250 ohm, from the ring's current at the three VCTRL levels and a 20 mV step) removes the peak.

The loop dynamics with the ring as the load are close to the first regulator's:

| Figure, with ring and buffers at VHOLD | Slow | Typical | Fast | First regulator, typical |
|---|---|---|---|---|
| VREG 10-90% rise, 20 mV VCTRL step (ns) | 1.31 | 0.86 | 0.64 | 0.95 |
| Overshoot (%) | 6.9 | 8.3 | 9.0 | 4.1 |
| AC bandwidth with the incremental load (MHz) | 263 | 377 | 542 | |
| VREG excursion after a band change of bit 3 (mV) | -13.3 | -10.0 | -1.9 | -9.8 |
| Time from that change to within 1 mV (ns) | 3.10 | 2.19 | 1.30 | 2.21 |
| VREG - VCTRL at 0.665 V and VCTRL = 0.50 V (mV) | 0.39 | -0.28 | -0.49 | |
| dVREG/dVCTRL at that point | 0.993 | 0.991 | 0.989 | |
| Regulator power, pass device drop included (mW) | 0.62 | 0.64 | 0.74 | 0.24 |
| Amplifier alone (mW) | 0.47 | 0.45 | 0.49 | 0.05 |
| VREG and regulator current with EN low | 2.9 mV, 4.1 uA | 0.1 mV, 0.2 uA | 0.01 mV, 0.04 uA | |

The redesign costs 0.4 mW, so the regulator now takes 0.64 mW at typical against the plan's 0.4 mW. With EN low, the pass device leaks 4 uA at 110 C, as it did before, because it is the same device.

Note that neither regulator has a good margin without the ring's load. With a light resistive load (10 kohm, a stopped ring below about 0.2 V of VREG) the closed loop peaks 14 to 16 dB in the first regulator and 18 to 20 dB in this one at typical and fast. The regulator only meets such a load while VREG rises at start-up.

## Run

`python3 tools/hand_run.py CORNER build/regulator/regulator_CORNER -- python3 benches/regulator.py` for CORNER = typical, slow and fast. The first regulator's noise comes from the same bench, run on the previous spice/regulator.sp into `build/regulator/old_typical`. Its dynamics come from the bench's ring-load run on that circuit at typical, band 7 (`build/regulator/old_band7`, scratch). The light-load peaking comes from AC decks with resistive loads in `build/regulator/sweep/` (scratch).
