# Power bench: Icarus found no logic netlist

## What failed

The first run of the logic's power step synthesised the logic, then stopped at iverilog with "build/power/dev_logic/logic/netlist.v: No such file or directory". No activity and no power were produced, and the step failed as it should.

## Cause

The step was handed the run folder as a path relative to the repository, and it passed the netlist to iverilog by that path while iverilog ran inside the run folder. Yosys had worked only because its script names its files relative to that folder.

## Fix

The step resolves the run folder to an absolute path before it writes or runs anything, and OpenSTA gets the same treatment. The next run went through synthesis, the gate-level simulation in lock and OpenSTA.

## Run

`python3 benches/power_logic.py build/power/dev_logic` (the logic step on its own, typical library).
