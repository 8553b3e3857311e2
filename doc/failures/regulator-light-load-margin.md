# Regulator: no margin without the running ring

## What failed

In the review of the calibrated loop (G1), a broken-loop run of the regulator gave about 61 degrees of phase margin with the running ring's load, but far less with any lighter load. The bench's own loop-gain deck on that circuit gives, at typical and VCTRL = 0.425 V:

| Load | Crossover | Phase margin |
|---|---|---|
| 600 ohm with 159 ohm incremental (running ring) | 250 MHz | 61.5 deg |
| 600 ohm (the ring's DC resistance alone) | 362 MHz | 20.5 deg |
| 10 kohm (stopped ring) | 112 MHz | 5.6 deg |
| none | no crossing | none |

With no load VREG sat at 0.700 V, pulled up by the pass device's leakage. The review also saw that at start-up, with VCTRL ramped to VHOLD into 10 kohm, the loop closed with an 88 mV overshoot and rang at 110 to 150 MHz for about 90 ns.

## Cause

The compensation capacitor (14 pF from the gate to VDD) makes the gate the dominant pole at 2 to 3 MHz. With the ring's incremental load (110 to 160 ohm) the VREG pole sits far above crossover. A light load moves it down to 12 to 15 MHz, a decade under crossover, so the loop is left with two poles below its unity-gain frequency. With no load nothing holds the pass device on, and its leakage has no path but VREG.

## Fix

- Rz = 100 ohm in series with Cc puts a zero under the loop's crossover at every load, where the loop then falls at one pole.
- A 40-fin NMOS sink mirrored from IREG draws 200 uA from VREG, so the pass device always conducts and the loop regulates with no load. Its gm also sets the crossover with no load. It is off with the tail while EN is low, and it adds 0.14 mW.
- Cc went from 14 pF to 7 pF (zero at 227 MHz), because the closed loop keeps a pole near the zero and a load step settles at that rate (failure note "Regulator: slow settling from the pole beside the zero").
- With 14 pF, 150 ohm left 50.5 degrees with the ring's DC load alone at fast, and 40 ohm left 33 degrees with no load (doc/attempts/regulator_margin.md).

The regulator bench now opens the loop at the feedback gate by Middlebrook's double injection (a series voltage source and a shunt current source there, two AC runs) and prints the margin and the closed-loop peaking for each load: no load, 10 kohm, the ring's DC resistance alone and with its incremental load at VCTRL = 0.35, 0.425 and 0.50 V, and band 0 at 0.50 V with and without its incremental load. It also ramps VCTRL from 0 V to VHOLD at 2.8 mV/ns with the transistor ring on VREG, which stays stopped until VREG passes about 0.25 V, and checks that VREG settles to within 1 mV and stays there. The row regulator_margin holds the worst margin to 45 degrees at every corner.

Figures from the bench (schematic, `make regulator CORNER=...` at commit cbcf8d6):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band in use | 7 | 3 | 14 |
| Worst phase margin (regulator.phase_margin_deg) | 56.8 deg | 58.4 deg | 53.1 deg |
| Phase margin with no load, at 0.35 / 0.425 / 0.50 V | 56.8 / 57.2 / 57.4 deg | 58.4 / 59.5 / 60.4 deg | 54.2 / 53.9 / 53.7 deg |
| Phase margin with 10 kohm, same levels | 59.2 / 59.4 / 59.5 deg | 61.1 / 62.1 / 63.2 deg | 56.0 / 55.4 / 55.1 deg |
| Phase margin with the ring's DC load alone, same levels | 65.4 / 62.5 / 60.8 deg | 70.4 / 70.6 / 73.8 deg | 60.0 / 55.5 / 53.1 deg |
| Phase margin with the running ring, same levels | 89.1 / 80.8 / 74.5 deg | 91.9 / 87.9 / 87.9 deg | 86.1 / 75.6 / 67.9 deg |
| Band 0 at 0.50 V: DC and incremental load | 395 ohm, 120 ohm | 496 ohm, 164 ohm | 305 ohm, 87 ohm |
| Phase margin with band 0 at 0.50 V, without and with the incremental load | 60.7 / 77.1 deg | 73.9 / 91.0 deg | 53.1 / 71.0 deg |
| Crossover, over every load | 436 to 1635 MHz | 316 to 1012 MHz | 587 to 2281 MHz |
| Largest closed-loop peaking (regulator.peaking_db) | 2.32 dB | 2.22 dB | 2.44 dB |
| VREG less VHOLD with no load | +1.31 mV | +3.42 mV | +0.85 mV |
| Start-up: VREG over VCTRL as the loop closes (regulator.startup_overshoot_mv) | 16.4 mV | 9.8 mV | 20.9 mV |
| Start-up: largest fall under VCTRL once caught up (regulator.startup_dip_mv) | 2.36 mV | 2.08 mV | 3.32 mV |
| Start-up: within 1 mV of the final VREG after the ramp (regulator.startup_settle_ns) | 0.10 ns | 0.24 ns | 0.01 ns |
| VREG 10% to 90% after a 20 mV VCTRL step with the ring | 0.50 ns | 0.80 ns | 0.41 ns |
| Band change of bit 3: VREG excursion, time to 1 mV | -4.2 mV, 1.23 ns | -6.5 mV, 1.74 ns | -0.8 mV, 0.00 ns |
| Jitter estimate from VREG noise, worst VCTRL (regulator.jitter_estimate_ps) | 1.20 ps | 1.34 ps | 1.06 ps |
| Regulator power with the ring at VHOLD | 0.78 mW | 0.76 mW | 0.89 mW |

The worst load is no load at 0.35 V at typical and slow, where the pass device carries only the sink's current, and band 0's DC resistance alone at 0.50 V at fast. The bench took 16.5, 14.9 and 16.8 wall minutes at typical, slow and fast, beside four other engineers' runs. The loop now closes at VCTRL of about 0.25 V, where the input pair leaves its tail enough headroom, and VREG rises 0.2 V in about 2 ns with the overshoot above. The ring starts at that VREG and draws its current smoothly as VCTRL ramps on, so no load step reaches the regulator at VHOLD.

The ring bench at typical with this regulator (`make ring`, commit cbcf8d6) settled every band window and gave ring.band_overlap_pct = 43.6%, ring.band_reach_pct = 45.0%, 15.67 GHz/V in band 7, a drift of 13.2% and a VREG rise of 0.51 ns in its lock run. The model bench at typical (`make model`, commit cbcf8d6) gave model.phase_margin_deg = 66.2 deg, model.bandwidth_mhz = 5.09 MHz, model.jitter_ps = 2.45 ps with 1.11 ps from the regulator, and model.lock_us = 1.902 us, with the model's regulator pole at 1.51 GHz.

At the crossings the loop gain was read on resistor loads only, from the bench's loop-gain and closed-loop decks with the band in use's ring loads of the crossing runs in doc/crossings.rst (made on the earlier regulator). The whole bench was not run there.

| Crossing | Worst phase margin | Largest peaking |
|---|---|---|
| slow-cold | 57.7 deg (no load 350 mV) | 2.37 dB |
| fast-hot-low | 54.7 deg (no load 350 mV) | 2.35 dB |
| fast-hot-high | 55.1 deg (no load 500 mV) | 2.26 dB |
| slow-transistors-fast-passives | 53.9 deg (no load 350 mV) | 2.57 dB |
| fast-transistors-slow-passives | 56.5 deg (ring DC load 500 mV) | 2.18 dB |

The whole bench then ran at two crossings (commit acb770a). At slow-cold it gave band 1, regulator.phase_margin_deg = 57.7 deg and 2.37 dB of peaking (no load at 0.35 V), a jitter estimate of 1.10 ps, and at start-up 24.9 mV of overshoot, a 3.06 mV dip and 0.23 ns to 1 mV. At fast-hot-low it gave band 15, 54.7 deg and 2.35 dB (no load at 0.35 V), 1.42 ps, and 4.5 mV, 1.46 mV and 0.08 ns. The other three crossings have the resistor-load figures above only.

## Check against the running ring

The resistor loads stand in for the ring. One broken-loop transient for each load, with the transistor ring and its loaded buffers on VREG, checks them: the regulator broken at the feedback gate, seven tones of 2 mV from 100 MHz to 1.5 GHz injected in series there, and the loop gain read from VREG and the gate over 20 ns, Hann-windowed. The gate draws next to no current, so voltage injection alone gives the loop gain.

| Load, typical | Crossover | Phase margin | Resistor model of the same load |
|---|---|---|---|
| Band 7 at 0.425 V, ring at 2.51 GHz | 1.08 GHz | 81.5 deg | 1.18 GHz, 80.8 deg |
| Band 0 at 0.50 V, ring at 4.93 GHz | 1.43 GHz | 79.0 deg | 1.53 GHz, 77.1 deg |

## Run

- Bench: `make regulator CORNER=typical`, `slow` and `fast` at commit cbcf8d6 (build/regulator/CORNER). Ring bench and model bench: `make ring` and `make model` at typical, same commit.
- Ring check: `python3 tools/hand_run.py typical build/ringloop/typical -- python3 benches/regulator.py ring-loop 7`, same commit.
- Crossings, whole bench: `python3 tools/hand_run.py slow build/crossings_regulator/slow-cold --temp -20 -- python3 benches/regulator.py`, and the same at fast with `--vdd 0.665 --temp 110` (build/crossings_regulator/fast-hot-low).
- Crossings, resistor loads: the bench's `stability` decks at each crossing through `tools/hand_run.py` with the crossing's options, on the loads named above (build/crossings_regulator/ac_CASE, scratch script).
- The first regulator's figures: the bench's loop-gain deck on the circuit of commit edd1ed5, by hand in build/scratch (scratch).
