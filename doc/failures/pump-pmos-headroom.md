# Pump: up current short at the top of the window

## What failed

The first pump had a 16-fin PMOS source and 8-fin UP switches. At the slow corner and VCTRL = 0.50 V the up current was 39.5 uA against a down current of 44.7 uA, a 12% mismatch. The fast corner at 0.665 V and 110 C missed by 8%.

## Cause

At 0.665 V and VCTRL = 0.50 V the PMOS source and its switch share 0.165 V. The source needed about 0.41 V of Vsg, so the replica amplifier drove vbp down to 0.25 V, where its output device left saturation and the replica loop lost its gain (vr settled 33 mV below VCTRL).

## Fix

The PMOS source went to 32 fins and the UP switches to 16 fins (replica scaled alike), and the unity-gain buffer tail rose from 40 uA to 60 uA so that it can absorb a whole source current. The worst static mismatch is now 0.30% (slow corner, VCTRL = 0.50 V), and vbp stays above 0.35 V.

## Run

DC operating points of bias and pump with VCTRL forced to 0.35, 0.425 and 0.50 V, one deck per corner in `build/pump/h_slow/` and `build/pump/h_fasthot/` (scratch). The present figures come from `python3 tools/hand_run.py slow build/pump/run_slow -- python3 benches/pump.py`.
