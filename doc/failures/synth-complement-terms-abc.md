# Synth logic: ABC stalls on complemented offset terms

## What failed

A version of the carry sums that fed each lowering offset into the adder trees as its bitwise
complement plus one (x XOR 23 copies of the sign, and the sign added as a carry) kept ABC busy for
over 7 minutes in the flow's synthesis, where the whole synthesis had taken 44 s before. On the synth
module alone, Yosys with ABC ran past a 400 s limit against 8.5 s for the original RTL.

## Cause

The complemented terms turn each tree into a mesh of XORs on every bit, which ABC's default
restructuring handles very slowly. The same sums with each dithered fraction formed by its own
adder or subtractor map in 8 s.

## Fix

Each dithered fraction is r + d or r - d from its own adder, and the trees add those. The stalled
synthesis was stopped.

## Run

`yosys -p "read_slang synth.sv; synth -run :fine; ...; abc"` on each variant of rtl/synth.sv, and
the flow's synthesis (`python3 benches/flow.py`) with the complemented version.
