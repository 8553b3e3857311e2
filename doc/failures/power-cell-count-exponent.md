# Power bench: the synthesis cell count in exponent form

## What failed

In `bash .ci/run` of commit e19d3b4 the power bench stopped a minute after it started, with "the synthesis statistics give no cell count", so the power rows had no figure and the sign-off failed.

## Cause

The synth logic's adder trees took the Yosys netlist of the logic from 7918 to 8423 cells and its area past 1000 um2, and Yosys then prints the area in exponent form (`8423 1.12E+03 cells`). The bench read the count only where the area was a plain decimal.

## Fix

The count is read with either form of the area, and tests/test_power.py holds both lines and one without a count. `make power CORNER=typical` at commit 2403ff9 then read 8423 cells and gave 2.1838 mW for the whole IP, of which 0.4151 mW is the logic (schematic and OpenSTA).
