# regulator_margin

## Attempt 1: the regulator before the zero resistor

Tried: the low-noise regulator as it stood (720 uA tail, 1536-fin input pair, 1024-fin mirror and pass device, Cc = 14 pF from the gate to VDD, Cdec = 2 pF), broken at the feedback gate by Middlebrook's double injection with resistive loads at VCTRL = 0.425 V, typical.

| Load | Crossover | Phase margin |
|---|---|---|
| none | no crossing, VREG at 0.700 V | none |
| 10 kohm (stopped ring) | 112 MHz | 5.6 deg |
| 600 ohm (ring's DC resistance) | 362 MHz | 20.5 deg |
| 600 ohm with 159 ohm incremental (running ring) | 250 MHz | 61.5 deg |

Figure: worst phase margin 5.6 deg at 10 kohm, and no regulation with no load, missed, schematic.

Run: the bench's loop-gain deck on the circuit of commit edd1ed5, by hand at typical in build/scratch/tt/lg (scratch).

## Attempt 2: 40 ohm in series with Cc and a 100 uA minimum load

Tried: Rz = 40 ohm between the gate and Cc, which puts the zero at 284 MHz, and a 20-fin NMOS sink of 100 uA on VREG mirrored from IREG. Same decks, typical, VCTRL = 0.425 V.

| Load | Crossover | Phase margin |
|---|---|---|
| none (sink only) | 182 MHz | 33.4 deg |
| 10 kohm | 220 MHz | 39.9 deg |
| 600 ohm | 582 MHz | 71.1 deg |
| 600 ohm with 159 ohm incremental | 411 MHz | 100.7 deg |
| 250 ohm with 70 ohm incremental | 341 MHz | 118.5 deg |

The light loads cross over below the zero, so the gate pole and the VREG pole both act there.

Figure: worst phase margin 33.4 deg with no load, missed, schematic.

Run: as attempt 1, with Rz and the sink in a copy of spice/regulator.sp, build/scratch/typical_40_20 (scratch).

## Attempt 3: 100 ohm in series with 14 pF and the 100 uA minimum load

Tried: Rz = 100 ohm (zero at 114 MHz) with the same sink, commit 5d37874. At 70 ohm the margin with no load was 51.9 deg at typical, and at 150 ohm the ring's DC load alone left 50.5 deg at fast, so 100 ohm sat between the two.

Figure: regulator.phase_margin_deg = 62.4, 62.9 and 56.1 deg at typical, slow and fast, met, schematic. The circuit was withdrawn all the same, because the closed loop's pole near the zero left VREG settling with a 1.75 ns time constant after a ring start, and the model bench's impulse-sensitivity run failed its settling check (failure note "Regulator: slow settling from the pole beside the zero").

Run: `make regulator CORNER=typical`, `slow` and `fast` at commit bc04270 (build/regulator/CORNER, since overwritten).

## Attempt 4: Cc halved to 7 pF and a 200 uA minimum load

Tried: Rz = 100 ohm with Cc = 7 pF, which moves the zero to 227 MHz and halves the settling time constant, and the sink doubled to 200 uA, which raises the crossover with no load above 300 MHz so that it stays well above the zero. This is spice/regulator.sp from commit cbcf8d6.

Figure: see the failure note "Regulator: no margin without the running ring" for the bench's figures.
