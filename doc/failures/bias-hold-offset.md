# Bias: VHOLD offset of the two-stage buffer

## What failed

The first two-stage VHOLD buffer held VHOLD 4.4 mV above its divider reference at the slow corner and 5.0 mV above it at the fast-hot crossing (2.3 mV at typical).

## Cause

The 8-fin mirror of the first stage ran at about 0.6 uA a fin, while the 128-fin pull-up idles near 0.15 uA a fin. The pull-up gate (o1) therefore rested some 80 mV away from the mirror diode when hot, and the first stage's gain of about 20 turned that into a systematic input offset.

## Fix

The mirror devices were widened to the pull-up's idle current density (24 fins, and 12 fins on each half in the class-AB version), so o1 rests where the diode does. VHOLD now sits within 0.3 mV of the reference at typical, slow, fast, slow-cold and fast-hot, and the pump bench prints `vhold_error_mv` against 169/279 of VDD (1.1 to 1.2 mV, most of it the divider's enable switch).

## Run

Scratch operating point and output impedance deck `build/bias/dev/zopen.cir` at each corner and crossing, and `python3 tools/hand_run.py slow build/bias/pump_slow -- python3 benches/pump.py` for the printed figure.
