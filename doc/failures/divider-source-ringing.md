# Divider: testbench clock source aborts at the fast corner

## What failed

The 1 GHz divider deck stopped with "Timestep too small" at the node between the source resistor and the first inverter (`drive`), at 39 ns in the first run and at 1.3 ns once a 1 fF capacitor was added there. Typical and slow ran to the end.

## Cause

The source node had a time constant of 2 ps (200 ohm into 10 fF and the gate), while the maximum step was period/200, 5 ps at 1 GHz. Trapezoidal integration rings on a node whose time constant is shorter than the step, and at the fast corner the step control collapsed on it. A tighter reltol or a 50 ohm source only moved the abort.

## Fix

The source is now 1 kohm into 10 fF (10 ps), and the maximum step is period/200 but never above 2 ps. The divider circuit itself was not changed.

## Run

`python3 tools/hand_run.py fast build/pfd/div_ff -- python3 benches/divider.py`
