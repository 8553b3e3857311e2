# PFD: gain step at zero phase from the reset gate

## What failed

The first detector had a gain of 1.15 ps/ps across plus and minus 5 ps at the typical corner (UP minus DN of -9.26, -3.58 and 2.27 ps at -5, 0 and +5 ps), against 1.0 further out.

## Cause

The reset NAND4 was one series stack, with the UP half's inputs next to the output and the DN half's inputs next to VSS. The reset delay therefore depended on which half fired last. UP minus DN sat 4.7 ps below the offset when FB led and 2.1 ps below it when REF led, and the change between the two took place within a few ps of zero.

## Fix

The NAND4 is now two half-width stacks in parallel with the two halves' inputs swapped, so both halves see the same reset delay. The step fell to about 0.6 ps, and the centre gain to 1.05, then to 1.035 with three-inverter input buffers.

## Run

`python3 tools/hand_run.py typical build/pfd/pfd_tt -- python3 benches/pfd.py`
