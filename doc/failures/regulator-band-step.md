# Regulator: slow recovery after the ring current steps

## What failed

In the slow-corner band sweep at VCTRL = 0.50 V the band frequencies came out out of order (band 3 slower than band 4). VREG dipped by 15 mV at each band change and took about 1 ns to recover, and after the start it settled from 0.54 V to 0.504 V over 4 ns, so the 0.6 ns settling slots measured a supply that was still moving.

## Cause

The gate of the pass device is slew-limited, 80 uA of tail current into the 1 pF compensation capacitor, and at 0.665 V with VREG at 0.50 V the pass device had little gate drive to spare for the 1 mA ring current, so each current step needed a large gate swing.

## Fix

The pass device went from 512 to 1024 fins, which halves the gate swing for a current step. The phase margin over the corners is 49 to 84 degrees with a 130 to 360 MHz crossover (ring modelled by its incremental conductance). The ring bench waits 4 ns after start and 0.8 ns after each band change, and steps the bands in Gray order so that each change switches one capacitor bit.

## Run

`python3 tools/hand_run.py slow build/oscillator/run_slow -- python3 benches/ring.py`, first cut.
