# Filter: C1 switch too weak to finish the precharge

## What failed

With a 24x hold buffer and a 64-fin switch on the R-C1 node, C1 was still 40 mV short of VHOLD 0.2 us after the bias enable at the slow corner. After the buffer went to 32x and the switch to 128 fins, the slow corner passed (0.178 us), but the slow-cold crossing (slow models and 0.665 V at -20 C) took 0.234 us.

## Cause

Near the end of the precharge the NMOS switch has only 0.665 V - 0.40 V of Vgs, and less still when cold. The 64-fin switch measured 430 ohm at the slow corner, and the 128-fin switch 470 ohm at the slow-cold crossing. With 73 pF of C1 that is a 31 to 35 ns time constant, which dominated the last 20 mV of the settling.

## Fix

The R-C1 switch went to 256 fins and the VCTRL switch to 16 fins. Precharge now takes 0.152 us at the slow corner and 0.195 us at the slow-cold crossing. The open switches sit at about -0.4 V of Vgs, so VCTRL moves by at most 0.25 mV in 1 us after HOLD falls, and the release step is under 0.05 mV.

## Run

`python3 tools/hand_run.py slow build/pump/run_slowcold --temp -20 -- python3 benches/pump.py`, before and after the change, and the same bench at the slow corner.
