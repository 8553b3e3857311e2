# Model: ngspice gives up on coarser steps in the ring's decks

## What failed

To shorten the model bench we tried larger steps in its ring decks, each with the bench's own retries:

- The decks of the ring below the window (band 7, VCTRL stepped from 0.31 V down to 0.24 V) stopped with "Timestep too small" at 10, 8 and 6 ps, each about 5.5 ns into the first stair (at 5.34, 5.53 and 5.56 ns, with trouble at node en or ring_vss), with the kicked start and without it.
- The ring's kicked run at the fast corner (band 15, 0.4292 V) gave up at 4 ps with both starts, in the period run, at 4.52 ns with the seeded start and at 0.14 ns with the kicked one, with trouble at the quiet copy's enable node. It then ran at 2 ps.
- The band sweep at the window's low end (bands 5 to 8 at 0.35 V) gave up at 8 ps and was run again at 4 ps. The sweep at 0.50 V ran at 8 ps and read the same bands 0.01% to 0.06% away from its 4 ps values.

## Cause

We did not trace it further. The ring's nodes swing rail to rail in a few picoseconds while the regulator and the bias settle over nanoseconds, so a long step that meets an edge is cut again and again, which is the likely reason. The ring bench's own sweeps already fall back from 4 ps to 3 ps and 2 ps where ngspice gives up.

A 100 fF capacitor on the enable node, which ngspice named in most of these failures, did not help: the stairs still gave up at 8 ps, at 5.40 ns.

## Fix

None is needed in the design. The model bench keeps 4 ps in every ring deck but the ring's kicked run, whose two copies share every step, so the solver's error cancels in their difference (doc/noise_budget.md). At typical that run goes from 2 ps to 4 ps and is repeated at 2 ps where ngspice gives up at every start. Fast keeps 2 ps, as the lock point's run there does, so that it never pays for an attempt that gives up, and slow keeps 2 ps as well, because there the 4 ps run read the ring's sensitivity 7.7% high.

## Run

`python3 tools/hand_run.py typical build/exp/typical -- python3 build/exp/stairs_step.py STEP 7` and `... build/exp/ends_step.py 8e-12,4e-12,3e-12,2e-12 ends`, scripts outside the repository that call `below_window` of benches/model.py and `ring.frequencies` with the bench's arguments and the step changed, and `make model CORNER=fast` at commit 08c40d4 and `make model CORNER=slow` at commit 506bd82 for the kicked run.
