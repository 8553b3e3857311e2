# Loop bench: a trim run stopped by ngspice at typical

## What failed

At typical the second open-loop trim run (VCTRL 5 mV above the first) stopped at 40 ps with "Timestep too small", with 1 fF added to each of the seven spare isolating inverters to try the fast corner at 4 ps. The bench had no retry, so the whole corner failed after 10 minutes. With the loads taken out again the same trim run still stopped once at 4 ps in the next run at typical, while the first trim run and the main run went through.

## Cause

The loop deck starts from an `.ic` on the ring, the filter and the PFD, and the first picoseconds from that state are the hardest for ngspice. Whether it gives up there at 4 ps depends on the exact VCTRL of the deck, so a change of a few millivolts turns a good deck into a failing one. The spare-inverter loads did not make the fast corner run at 4 ps either (doc/loop_timing.rst), so they were taken out.

## Fix

Every deck of the loop bench that ngspice gives up on with "Timestep too small" or a failed operating point is run once more at the next finer step, 3 ps (2 ps at the fast corner), as the ring bench does. A failure at the finer step still fails the bench. The unit test `test_a_deck_that_ngspice_gives_up_on_runs_again_at_the_finer_step` covers the order of the steps.

## Run

`python3 tools/hand_run.py typical build/final/loop_typical -- python3 benches/loop.py`, first with the loads (stopped) and then without them and with the retry (locked, worst error 2.72 ps, one trim run at 3 ps), schematic.
