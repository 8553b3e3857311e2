# Pointer: adder nets merged with select and carry ports

## What failed

In the first synth_cells run at typical, S0 and S1 sat at 0.38 V and 0.56 V during reset, two
phases were selected at once and the mux output rose 56 ps after its phase in place of 29 ps.
After SAFE fell the output periods were 400 ps at FREQ 10.0.

## Cause

ngspice folds node names to lower case. The adder's sum nets s0 to s2 were the select ports
S0 to S2, its carries c1 and c2 were the ports C1 and C2, and the SAFE register's output safe was
the SAFE input. The select drivers fought the adder's XOR gates.

## Fix

The internal nets were renamed (sum0 to sum2, carry1, carry2, safe_held). A short script now
lists every internal net of the three cells and the parent that matches a port name in another
case, and it finds none.

## Run

`python3 tools/hand_run.py typical build/synth_cells/run_dbg -- python3 build/synth_cells/debug/short.py`
(a shortened word list of the synth_cells bench), and a pointer-only deck with ideal clock, HALF
and LOAD in build/synth_cells/scratch/ptr.sp, which showed S0 at 0.56 V with its NAND3 input at 0 V.
