# Bias: VHOLD buffer too weak for the 354 pF filter

## What failed

With the filter recomputed for the measured ring gain (C1 343 pF, C2 11 pF), the first-cut VHOLD buffer and the 256-fin C1 switch left VCTRL and C1 52 to 54 mV short of VHOLD 0.4 us after the bias enable at the slow corner, so the pump bench stopped with "a signal has not settled by the end of the run".

## Cause

The buffer was a current-mirror OTA. Its 32x mirror gave at most 32 times the 12.5 uA tail, and the filter slewed at about 1.07 V/us (0.42 mA into 389 pF). A larger mirror ratio would have raised the idle current with it, which was already 0.2 mA. The 256-fin switch also measured about 360 ohm at 0.26 V of Vgs when cold, a 134 ns time constant with C1.

## Fix

The buffer is now a two-stage amplifier whose first stage drives the gate of a 128-fin PMOS pull-up, so the pull-up gives 0.9 to 2.6 mA with VHOLD 20 mV low, more when further off, and idles at 27 uA. Its output resistance at rest (34 to 67 ohm) keeps the last millivolts short. The C1 switch went to 1024 fins, about 90 ohm when cold (34 ns with C1). The precharge to within 1 mV now takes 0.19 us at slow and 0.20 us at the slow-cold crossing, and the bias cell draws 86 uW at typical in place of 0.20 mW.

## Run

`python3 tools/hand_run.py slow build/bias/pump_slow_base -- python3 benches/pump.py` with the first-cut cells, then `python3 tools/hand_run.py slow build/bias/pump_slow -- python3 benches/pump.py` and the same at the slow-cold crossing (`--temp -20`) with the new ones.
