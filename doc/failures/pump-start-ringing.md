# Pump bench: bias start time read from a ringing current

## What failed

The first bias start figure read 595 ns at the slow-cold crossing, while the regulator's bias current had settled within a nanosecond of the enable.

## Cause

The figure was read from the current in the 0 V source in series with the regulator's diode. With trap integration that current alternated by about 5% from one time point to the next for the whole run, so it never stayed inside a 5% band.

## Fix

The bench reads the diode's voltage instead, which does not ring, and requires it to settle within 1 mV (about 2% of the current) of its DC value. A line that ends more than 10 mV from the DC value fails the bench as a cell that did not start.

## Run

`python3 tools/hand_run.py slow build/bias/pump_slowcold --temp -20 -- python3 benches/pump.py`
