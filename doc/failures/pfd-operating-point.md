# PFD: no operating point at the slow-cold crossing

## What failed

At the slow corner and -20 C the PFD testbench stopped before the transient began. Gmin stepping and source stepping both failed, then the transient operating point gave up with "timestep too small". The same deck with gate loads in place of the pump, and the pump with fixed switch inputs, each found an operating point.

## Cause

With both inputs low, each half of the detector holds a NAND latch (A and U), so the DC problem has several solutions, the metastable one among them. Together with the pump's own amplifiers Newton found none of them from its zero start.

## Fix

The testbench sets the idle state of the detector with `.ic` (A and LB low, U, L and the delayed reset high, UP and DN low). This only picks the state that the first reference edges would leave anyway. A deck that places the PFD and the pump together, the transistor loop among them, can need the same initial condition.

## Run

`python3 tools/hand_run.py slow --temp -20 build/pfd/pfd_ss_cold -- python3 benches/pfd.py`
