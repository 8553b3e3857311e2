# Flow budget: the pointer's setup of I and C

## What failed

The flow timed I and C against a budget of 383 ps from the QUARTER pin, which took 80 ps of setup at
the pointer from an earlier synthesizer cells run. The synth cells bench's setup mode
(`benches/synth_cells.py --setup`), which moves each bit of I and C in both directions toward the
LOAD edge, found that the pointer needs 119.71 ps at the slow corner (C0 rising, late at 117.71 ps),
so a path that met the old budget by less than 40 ps could still load a late word.

## Cause

The pointer takes the word at the mux edge that ends LOAD, and that edge makes the CLK_OUT rise that
closes the output cycle. The setup has to be counted to that CLK_OUT rise for every bit, and C0 is
the slowest, because the half step of the LOAD edge itself adds I0 & C0. The 80 ps had not been
measured that way on every bit.

## Fix

flow/constraint.sdc now budgets 343 ps (490 ps less 27 ps from CLK_OUT to QUARTER and 120 ps of
setup, both from the synth cells bench at slow). The flow bench's run at commit c817f67 meets it on
the routed layout with +51.3 ps at C[1] and +54.3 ps at C[2] at the slow corner, and the worst setup
slack of the logic stays +43.2 ps (doc/flow.md, doc/pointer_setup.md).
