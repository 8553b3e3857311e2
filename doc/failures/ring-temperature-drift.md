# Ring: frequency drift over temperature

## What failed

At a fixed VCTRL the band in use runs 13 % to 15 % faster at 110 C than at -20 C. The plan holds the drift under 3 %, so that a loop locked at one end of the range keeps its window at the other.

| Corner | Band in use | VCTRL | -20 C | 110 C | drift_pct |
|---|---|---|---|---|---|
| typical | 8 | 0.4282 V | 2.354 GHz | 2.722 GHz | +15.0 |
| slow | 4 | 0.4266 V | 2.137 GHz | 2.469 GHz | +13.4 |
| fast | 14 | 0.4236 V | 2.525 GHz | 2.899 GHz | +14.8 |

## Cause

The ring runs from VREG near 0.42 V, below the zero-temperature-coefficient point of the PMOS devices, and at that drive both the pull-ups and the stacked NMOS pull-downs get stronger when hot. About half of each node's load is the ideal band and fixed capacitance, which has no temperature coefficient, so nothing offsets the stronger devices. A ring loaded only by device gates drifts far less, because its gate capacitance grows when the threshold falls.

The ring has no bias pin, so any starving bias must be derived from VREG inside the ring. We measured these variants with an ideal VREG at 0.425 V, typical process:

| Variant | Drift, -20 C to 110 C | Kvco |
|---|---|---|
| As built, ideal capacitors | +13.1 % | 16.5 GHz/V |
| Common NMOS footer, gate at VREG, 200 to 400 fins | +13.7 to +14.2 % | 14.3 to 15.3 GHz/V |
| Fixed capacitor as a gate-channel device | +10.9 % | 16.7 GHz/V |
| Every load as a gate-channel device | +6.3 % | 14.0 GHz/V |
| 40 nm ring devices | +8.4 % | 9.8 GHz/V at 1.5 GHz |

A footer with its gate at VREG sits near its own zero-TC point and does not compensate. Gate-channel capacitors compensate part of the drift but brought back the time-step failures (see buffer-timestep.md).

## Fix

Not fixed. The drift uses about 25 mV of the 150 mV window at the measured Kvco, so a locked loop keeps most of its window, but the 3 % target is missed. The remaining candidate is a temperature-dependent offset in the regulator. An input pair with unequal device sizes in weak inversion gives a PTAT offset, but it lowers VREG by about 50 mV at 25 C and the ring drifts more at the lower supply, so it needs a CTAT term to work.

## Run

`python3 tools/hand_run.py CORNER build/oscillator/run_CORNER -- python3 benches/ring.py` (drift_pct) at typical, slow and fast, and the variants from scratch decks with an ideal VREG.
