# Operating point lost with the buffer's long mirrors

## What failed

In the sign-off run of `bash .ci/run` at commit a43d682, the first with the phase buffer's long mirrors at every corner, three ring sweeps found no operating point ("Transient op failed, timestep too small") at any step, kicked or not: the ring bench's sweep at 425 mV and -20 C at the slow corner, the model bench's drift sweep at 404 mV and -20 C at the slow corner, and the model bench's band sweep at 500 mV at the fast corner. The ring, model and drift runs of the same benches had solved on the buffer before, and the crossing runs had shown the same loss at slow-cold (the crossings' regulator note).

## Cause

The long mirrors leave the buffer's bias and amplifier nodes weakly tied at the operating point, at low current and cold, and the Newton iteration of the operating point does not converge from its start, on KLU or on the sparse solver. A 1 Gohm shunt on every node lets it converge, as a trial of the regulator bench and the ring's band sweep at slow-cold showed.

## Fix

Every deck that the ring bench writes (and the model, regulator, spacing and wire-load benches through it) sets rshunt=1e9, 1 nA/V from each node to ground, far below any current that the benches read. The loop bench already used the same shunt at the fast corner.

The shunt alone was not enough. The ring bench at the slow corner with the shunt (commit 9f359e8) lost the operating point of its sweep at 425 mV and -20 C again on KLU, at every step (singular matrix at xregulator.gate, gmin and source stepping failed). The same deck on ngspice's default sparse solver found it and ran to its end. A ring sweep's last attempt is now on the sparse solver (`ring.run_sweep`, test `test_a_sweep_falls_back_on_the_sparse_solver`), as the spacing bench's last attempt already was. With it the ring bench at slow finished with every window settled: band overlap 33.2%, band reach 36.1%, systematic spacing 0.002 ps (schematic).

## Run

- The sign-off run of a43d682 (build/signoff/gazfa/spec/ring/slow and model/slow, model/fast of that run).
- `python3 tools/hand_run.py slow build/hand/ring_slow -- python3 benches/ring.py` at 9f359e8 (failed) and at e7c9f62 (finished, the sweep at -20 C on the sparse solver).
