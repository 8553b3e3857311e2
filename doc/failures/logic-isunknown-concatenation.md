# Logic bench: known words counted as unknown

## What failed

The first runs of the cases on an ideal ring (freq_range, the ramp and dither cases, registers) all
missed with about 90 unknown words at the pointer, while the printed words were known, for example
I 1010 C 0000.

## Cause

Icarus 13 returns 1 from `$isunknown({I, C})` on a concatenation of two input ports even when every bit
is 0 or 1. `$isunknown(I)` on its own is right. The closed-loop cases had passed with the same check.

## Fix

The loop model tests each port on its own (`$isunknown(I) || $isunknown(C)`), and the testbenches use no
`$isunknown` on a concatenation. A four-line module with two known input ports shows the fault.

## Run

`vvp -n logic_tb.vvp +case=freq_range +curves=curves_logic_synthetic_typical.txt` in build/logic/dev, and
a scratch module that prints `$isunknown({I, C})` for I = 4'b1010 and C = 4'b0000 on its ports
(`iverilog -g2012`, it prints 1).
