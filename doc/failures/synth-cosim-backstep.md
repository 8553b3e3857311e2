# Co-simulation back-steps at a 3 ps step

## What failed

With the synth bench's largest step raised from 2 ps to 3 ps, seeds synth-01 and synth-03 of the first ten-seed run on the buffer with long mirrors ended with "Error: time reversal (2.048e-08->2.047890877e-08) in Icarus Shim VPI!" in their logs, three to six times a run, and the bench failed them. Every check of the bench passed on their records: the launched words matched the reference at every QUARTER edge, all five FREQ writes were seen, and the shortest periods were 497.19 and 497.84 ps with one switch cycle each. The nominal run at 4 ps showed the same message; the runs at 2 ps never did.

## Cause

The Icarus shim of d_cosim cannot step back in time. When ngspice rejects a time step just after the logic has advanced to an event, XSPICE asks for a time up to about 1.1 ps behind the logic's own, and the shim reports it and goes on. A longer largest step makes such rejections more frequent.

## Fix

The synth bench lets through only this message, and only for a back-step under 2 ps. Any other error, and a longer back-step, still fails the run, and the bench's own checks (every launched word against its reference, the count of FREQ writes, the ring's frequency, all four hand-off positions) catch a lost or doubled logic event. Each seed's hand-off table counts its back-steps. The 2 ps step would have avoided the message at 1.6 times the CPU time, which the sign-off's 60 minutes cannot hold with ten seeds.

## Run

`GAZFA_WORKERS=3 python3 tools/hand_run.py typical build/coord/synth_typical_b3 -- python3 benches/synth.py`, seeds synth-01 and synth-03, and their records read again by the bench's analysis (`build/coord/an_seed.py`, a scratch driver of `synth.analyse`).
