# Pump bench: false current in the VCTRL source

## What failed

The reset-pulse deck, held at VCTRL = 0.425 V by a voltage source, showed a constant -0.165 uA in that source from the first pulse on, although no node voltage moved. Over a reference period that is -0.66 fC, far more than the charge being measured.

## Cause

Trapezoidal integration keeps a constant error current in a voltage source that holds a capacitive node after a sharp step. The same deck with Gear integration shows 8 pA, which matches the DC leakage.

## Fix

The reset-pulse deck runs with `method=gear`. The charge of an UP pulse alone (1.60 fC for 40 uA and 40 ps) checks the integration.

## Run

`build/pump/run/pump_reset.sp` at the typical corner, with `method=trap` and with `method=gear`.
