# Model: the logic image not found from a folder with capitals

## What failed

A copy of the project in a temporary folder with capitals in its name (made by `mktemp -d`) ran the model bench at typical through every block measurement and the linear loop, and then stopped at the first co-simulated run with "Unable to open input file" for the logic image. The path in the message was the image's path written in lower case.

## Cause

ngspice lowercases the text of a `.model` line, and the strings of d_cosim's `sim_args` are lowercased with it even inside quotes. The deck named the image by its absolute path, so any capital letter above the project broke the run. The `.include` lines and the `.control` section keep their case, so the block measurements were not affected.

## Fix

- `cosim.run` names the image by its path from the run folder, where d_cosim runs. That path stays inside the project's build folder, whose names are lower case.
- `cosim.deck` refuses an image path with a capital letter and says why, so a caller that passes an absolute path fails at once with a clear message.
- Two unit tests in tests/test_model_cosim.py check both, with the project under a folder named `Copy`.

## Run

`python3 tools/hand_run.py typical build/model/typical -- python3 benches/model.py` in the copy with the planted pump fault (tests/faults/pump_bias_diode.patch), before and after the fix.
