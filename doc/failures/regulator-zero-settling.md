# Regulator: slow settling from the pole beside the zero

## What failed

With Rz = 100 ohm in series with Cc = 14 pF (commit 5d37874) the model bench at typical stopped in the noise budget: "the ring has not settled: its period moves by 0.55% over the window". The impulse-sensitivity run starts the ring from its balanced operating point and waits 6 ns before it places the first kick. In that run VREG started 12 mV low and came up with a time constant of about 1.75 ns:

| Time after the start | 1 ns | 2 ns | 4 ns | 6 ns | 8 ns |
|---|---|---|---|---|---|
| VREG less its final value, Cc = 14 pF, 100 uA sink | -14.3 mV | -8.2 mV | -2.7 mV | -0.87 mV | -0.26 mV |
| VREG less its final value, Cc = 7 pF, 200 uA sink | -9.0 mV | -2.7 mV | -0.26 mV | -0.03 mV | 0.00 mV |

The ring's period then spread by 0.66% after 5.6 ns against 0.025%.

## Cause

The balanced ring draws a different current from the running one, so its start is a load step. A load step must move the pass device's gate, which means charging Cc, and with the zero resistor in place the closed loop has a pole close to the zero at 1/(2 pi Rz Cc). The step therefore ends on a tail at that pole, about Rz x Cc, and neither the loop gain nor the margin shows it. The regulator bench's own VCTRL step showed the same pole as a 10% to 90% time of 1.27 ns against 0.86 ns before the zero.

## Fix

Cc went from 14 pF to 7 pF, which halves the tail's time constant, and the sink from 100 uA to 200 uA. Halving Cc alone moved the zero to 227 MHz, close to the crossover with no load, and left 47.6 degrees there at typical. The larger sink raises the pass device's gm with no load and the crossover with it, to 436 MHz at typical, which gave back 56.8 degrees. It adds 0.07 mW. The VREG noise stayed within 1% up to 10 MHz, and the jitter estimate from it moved from 1.19 to 1.18 ps at typical.

Each bench that starts the ring from its operating point waits a fixed time for VREG, so a regulator change must be checked against those waits as well as against the margin row.

## Run

- The failing run: `make model CORNER=typical` at commit bc04270 (build/model/typical, since overwritten).
- The settling runs: regulator, ring and loaded buffers at VCTRL = 0.425 V, band 7, started from the balanced state by a 2 fC pulse into P0, 12 ns at a 4 ps step, on copies of the cell (build/scratch/var_*/tail, scratch).
