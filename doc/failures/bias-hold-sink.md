# Bias: VHOLD buffer could not pull the filter down

## What failed

The two-stage buffer sinks only its idle current, about 20 uA, so a filter left at the top of the window (VCTRL 0.50 V) when HOLD is asserted again would take about 2 us to come down to VHOLD. The first-cut buffer had sunk up to 0.4 mA.

A boost that copied the VHOLD-side mirror current and compared it with a 5 uA reference was tried first. With a 20-fin copy it stayed on at rest, and the bias supply at the fast-hot crossing rose from 114 to 181 uA. With a 12-fin copy it rested off but sank only 25 uA at 40 mV above VHOLD and 132 uA at 80 mV, and at typical VCTRL was still 30 mV high 0.4 us after the enable.

## Cause

The mirror current can only double when the input pair is fully switched, so the threshold of such a boost must sit close to its rest value. The copy's larger Vsd adds up to half again to its current, which varies with the corner, so the threshold had to be set well clear of rest and the boost acted only on large errors.

## Fix

Each input device was split in two, and the second half drives a second high-gain node (o2). o2 drives a 1-fin PMOS whose current is mirrored 32x into the pull-down. At rest it carries 7 uA of the output branch's 27 uA, and 20 to 40 mV above VHOLD it sinks 0.3 to 0.67 mA. From VCTRL = 0.50 V the filter now settles to within 1 mV in 0.14 us at typical and 0.31 us at the slow-cold crossing (`precharge_top_us`).

With 20 pF on VHOLD the class-AB stage's output impedance peaked 1.24x at typical and 1.34x at the slow-cold crossing with the switches open. The hold capacitor went to 30 pF in series with 30 ohm, and the peak is now under 1.09x at every corner.

## Run

Scratch decks `build/bias/dev/force.cir` (VHOLD forced about the reference, DC current) and `build/bias/dev/zopen.cir` (output impedance, switches open) at typical, slow, fast, slow-cold and fast-hot, and the precharge from 0.50 V in `python3 tools/hand_run.py typical build/bias/pump_typical -- python3 benches/pump.py`.
