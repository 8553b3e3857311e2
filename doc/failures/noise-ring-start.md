# Noise budget: the ring's two copies started apart at the fast lock point

## What failed

At the fast corner the model bench's call of the budget (band 15, VCTRL 0.42923 V, the model's lock point) stopped in the ring's impulse-sensitivity run. The two-copy deck with the .ic start found no operating point (gmin and source stepping failed, then "Transient op failed, timestep too small" with trouble at node xquiet.en), although the one-copy period run with the same .ic had converged. The run was repeated without a start, and `isf.edge_shifts` then refused it with "a kicked edge moved by more than a quarter period, so the kicks are not small". The same deck at 0.4292 V converges, so the failure depends on the fourth digit of VCTRL.

## Cause

The two copies never differed in step or start, since they sit in one deck. The retry started both from the balanced operating point with nothing to break the balance, so each copy grew out of its own rounding error and chose its own phase. The quiet copy's P0 - P4 first crossed zero at 0.11 ns and the kicked copy's at 0.40 ns, and from 12 ns on the kicked copy ran 69.7 ps behind, before any kick. The start-up edges, where the two waveforms still differ in shape, moved by more than a quarter period and tripped the check. The retry also wrote its deck and log over the failed attempt's, so the folder held only the retry.

## Fix

- The default start is now a seeded one. It begins from the balanced operating point and puts a 3 fC pulse, 20 ps wide, into P0 of every copy at 20 ps. The pulse is far above the rounding error, so the copies grow into one phase, and the period settles within 6 ns as after the .ic start.
- The period run and the two-copy run are built by one function from the same copy, start, options and step. Where ngspice gives up on either, both are repeated with the next start (the .ic start, on both copies). A start from numerical noise alone is no longer offered.
- Each attempt keeps its own deck, log and data (period_seeded, kicks_seeded, period_kicked, kicks_kicked).
- Before the first kick the copies' edges must agree to 10 fs over the last cycle, or the run fails with the offset. On the failed run's data this check reports "the copies are 69.7 ps apart before the first kick".

The model bench's fast point then ran on the seeded start with the copies 0.04 fs apart, and gave 2.30 ps with the ring at 1.18 ps.

## Run

The failed run is build/model/model_fast (model bench, fast), and the .ic failure was reproduced on its own with `python3 tools/hand_run.py fast build/isf/repro_fast_exact -- python3 build/isf/repro.py 15 0.4292299272342283`. The fixed budget at the same point is `python3 tools/hand_run.py fast build/isf/model_point_fast -- python3 build/isf/model_point.py build/isf/corner_model_fast.json`, which rebuilds the model bench's fitted loop from its corner_model.json and calls `noise.budget` as the bench does.
