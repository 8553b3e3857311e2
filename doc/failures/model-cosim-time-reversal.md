# Model: time reversal in the Icarus shim

## What failed

The first whole run at typical went through the cold start, the forced relock and the lost reference, but its log held "XSPICE time is behind vtime" and three "time reversal in Icarus Shim VPI" errors at the moment the reference was restarted, and the bench stopped on them. After the first fix the same error came back once in a run at the slow corner, again at the restart of the reference, with Icarus 0.3 ps ahead of ngspice.

## Cause

d_cosim can't abandon an analog step that Icarus has already run. When an output of the top comes sooner after its cause than d_cosim's `delay`, d_cosim cuts the current analog step short to take it, and if ngspice then rejects the shortened step it goes back behind Icarus. The first top restarted the reference after a delay of its own (`#(ref_stop_ns * NS)`), so that output came at a time no input had reached. The second time the restart came on a falling edge of the reference source, so the gate of REF moved on the same picosecond as the source's own edge, and the step after the cut was rejected.

## Fix

- Every output of the top changes at an input edge. The reference source is a third input, and RSTB, the stop and the restart of the reference, and DONE all fall on its edges. The forced relock was already written at REF edges.
- d_cosim's `delay` is the deck's largest step (25 ps), so no output comes sooner than the step that it falls in and no step is cut. The gate of REF then moves 25 ps after the source's falling edge, with REF low. No figure depends on the absolute delay of the logic's outputs.

The shim's errors fail the run, because the log check takes any line that begins with "Error". The slow corner's runs, repeated from the same fitted model with the second fix, gave a clean log.

## Run

`build/model/model_typical/disturbances/model.log` of the first run, `build/model/model_slow/disturbances/model.log` of the run at slow (`python3 tools/hand_run.py slow build/model/model_slow -- python3 benches/model.py`), and the runs repeated by a scratch driver from that run's `corner_model.json` in `build/model/dev/slow_runs`.
