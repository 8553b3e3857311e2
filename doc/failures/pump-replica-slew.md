# Pump: up current late after enable

## What failed

With 5 pF on vbp the up current reached half its value 170 ns after EN rose, and 99% after 195 ns, while the down current was there at once. A pump enabled at the end of the band search would pump down for its first 200 ns.

## Cause

The disable clamp holds vbp at VDD, and the replica amplifier can pull only its 10 uA tail out of the vbp capacitor, so vbp slewed 0.3 V at 2 V/us.

## Fix

The capacitor is now 1 pF. The up current settles to 99% within 31 ns of enable at typical and 56 ns at slow, and a 25 mV step on VCTRL shows no ringing in vbp at typical, slow and the fast-hot crossing.

## Run

Scratch transient with EN stepped at 5 ns, UP held on and VCTRL forced to 0.425 V then 0.45 V (`build/pump/en2.cir` through `build/pump/sc.py`), at typical, slow and fast at 110 C and 0.665 V.
