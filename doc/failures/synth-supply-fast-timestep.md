# Synth: the supply-step deck stopped at fast on a 3 ps step

## What failed

The first run of the synth bench's supply-step mode at the fast corner (`make synth_supply CORNER=fast`, commit 40d85fc) stopped at 4.6 ns with "Timestep too small", before SAFE had handed the pointer its first word. The log ends with "simulation(s) aborted", and the bench failed the seed.

## Cause

The mode feeds VDD through 1 ohm where the sign-off deck holds it on an ideal source, so the supply node now moves with the cells' current. At ff and -20 C the 3 ps largest step of the bench was too coarse for that node. Runs of the same deck cut at 8 ns showed it: on the ideal supply it reached 8 ns on 3 ps, and through 1 ohm it reached 8 ns on 2 ps and failed again at 4.6 ns on the sparse solver with 3 ps.

## Fix

The supply-step mode runs on a 2 ps step at every corner (SUPPLY_MAX_STEP in benches/synth.py). The short trimming run keeps the bench's 3 ps, since its supply is ideal. The sign-off mode of the bench is unchanged.
