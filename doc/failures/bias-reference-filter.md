# Bias: slow hold reference

## What failed

The first precharge at the typical corner took 0.35 us to bring C1 to within 10 mV of VHOLD, and VHOLD hardly moved for the first 50 ns.

## Cause

A 1 pF capacitor on the divider tap, against its 66 kohm source resistance, gave the reference a 73 ns time constant, and the buffer followed it.

## Fix

The capacitor was removed. The tap now carries only its wire load and the input gate.

## Run

Scratch precharge deck `build/pump/pre.cir` at the typical corner.
