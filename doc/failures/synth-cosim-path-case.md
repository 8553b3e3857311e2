# Synth: the logic image not found from a folder with capitals

## What failed

In a clone under a folder with a capital letter in its name (such as Projects), every seed of the synth bench failed with "Unable to open input file" for the logic image, whose path the log gave in lower case. With the image missing, ngspice does not stop: the run goes on with a silent logic until the seed's time-out. A space in the path breaks the `.model` line itself, and ngspice ends at once with a fatal error.

## Cause

ngspice lowercases d_cosim's `sim_args`, quoted or not, and the synth bench named its logic image by its absolute path under build/synth/cosim. The model bench had been mended for the same fault (Model: the logic image not found from a folder with capitals), but the synth bench and the precharge bench's model run had not.

## Fix

- The synth, model and precharge benches build their image in their own run folder (`cosim/` below it), and each deck names it from the folder where ngspice runs, for example `../cosim/synth_bench_d303df62a014.vvp` from a seed's folder. No folder above the run folder can then reach the deck.
- `simulate.cosim_image` gives that path and refuses one with a capital letter, a space or a quote, and the synth bench's logic netlist refuses an absolute path.
- tests/test_synth.py runs the bench's co-simulated logic in ngspice and Icarus from a folder named `Tile Clocks/Synth Bench` and checks every launched word against its reference. The same deck with the image named by its absolute path fails there, both under a folder named `Projects` and under the folder with the space.

## Run

`python3 -m pytest -q tests/test_synth.py -k capitals` passes in about 6 s with the fix. On a copy with the absolute naming put back, the same test fails with ngspice's fatal error.
