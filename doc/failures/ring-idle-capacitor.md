# Ring: idle band capacitors stopped the slow-cold run

## What failed

The ring bench at the slow-cold crossing (ss, 0.665 V, -20 C) gave up with "Timestep too small" in the 0.35 V sweep at every retry, 4 ps and 2 ps, with and without the start kick. The step collapsed exactly at band code edges, and the last failure named the bottom plate of a bit-0 capacitor.

## Cause

An idle band capacitor had its bottom plate floating, so the plate followed the ring node down below VSS and turned its own switch on in reverse, once a cycle. That clamp is abrupt, and the 20 ps band code edges that switched it added another fast event. At the operating point the plates were also barely defined.

## Fix

Each bottom plate has a weak pull-up to VREG (one fin, 80 nm) driven by the same band bit, so an idle plate sits near VREG and never reaches VSS. The bench drives the band code with 200 ps edges. The 0.35 V slow-cold sweep then ran to the end at 4 ps. At the slow corner at -20 C the kicked operating point still fails, and the bench runs that deck without the kick. Unkicked, the ring took 9 ns to start at -20 C and band 15 ran at 0.67 GHz at VCTRL 0.35 V, below the window length the bench allowed, so the bench now waits 12 ns for an unkicked start and sizes its windows for 0.6 GHz at 0.35 V. That unkicked start was later found to be measured before it had settled (ring-start-transient.md), and the bench now starts the ring with a charge pulse (ring-kicked-operating-point.md).

## Run

`python3 tools/hand_run.py slow build/oscillator/run_slow_cold --temp -20 -- python3 benches/ring.py`
