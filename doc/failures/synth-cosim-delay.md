# Co-simulated logic one nanosecond late

## What failed

In the first co-simulation check (the bench's logic netlist driven by a 500 MHz QUARTER pulse source, 50 ns) every FREQ write and every launched word appeared about 1.0 ns after the time that the Verilog schedules it. The launched words then lagged the reference by one QUARTER edge at each hand-off, so the synth bench would have read the logic as a cycle late.

## Cause

The d_cosim code model has its own `delay` parameter for every output event, and like the other XSPICE digital models it defaults to 1 ns. The Verilog delays (40 ps clock-to-output in the wrapper) came on top of it.

## Fix

The bench sets `delay=1e-12` on the d_cosim model, so the clock-to-output of the synthesised logic is modelled once, in the wrapper. The adc_bridge delays are 1 ps and the dac_bridge edges 15 ps, all set explicitly. After the fix the same check matched the reference at all 22 QUARTER edges, and a FREQ write lands 10 ps after its scheduled time (bridge delays, edge and driver).

## Run

`python3 build/synth/dev/logic_only.py` (a scratch driver of `logic_netlist` in the synth bench, typical supply, ngspice 45 with Icarus 13).
