# Operating point lost with the buffer's long mirrors

## What failed

In the sign-off run of `bash .ci/run` at commit a43d682, the first with the phase buffer's long mirrors at every corner, three ring sweeps found no operating point ("Transient op failed, timestep too small") at any step, kicked or not: the ring bench's sweep at 425 mV and -20 C at the slow corner, the model bench's drift sweep at 404 mV and -20 C at the slow corner, and the model bench's band sweep at 500 mV at the fast corner. The ring, model and drift runs of the same benches had solved on the buffer before, and the crossing runs had shown the same loss at slow-cold (the crossings' regulator note).

## Cause

The long mirrors leave the buffer's bias and amplifier nodes weakly tied at the operating point, at low current and cold, and the Newton iteration of the operating point does not converge from its start, on KLU or on the sparse solver. A 1 Gohm shunt on every node lets it converge, as a trial of the regulator bench and the ring's band sweep at slow-cold showed.

## Fix

Every deck that the ring bench writes (and the model, regulator, spacing and wire-load benches through it) sets rshunt=1e9, 1 nA/V from each node to ground, far below any current that the benches read. The loop bench already used the same shunt at the fast corner.

## Run

The sign-off run of a43d682 (build/signoff/gazfa/spec/ring/slow and model/slow, model/fast of that run). The fix was committed after it and has not had a whole sign-off run.
