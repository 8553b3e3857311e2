# Loop bench: the fitted gain read twice the ring's at the fast corner

## What failed

With the fast corner's step raised from 2 ps to 3 ps and the run cut from 210 ns to 150 ns, the loop bench at the fast corner still locked (worst error 2.14 ps over the last 20 cycles), but the model fitted beside it took an oscillator gain of 31.1 GHz/V against the ring bench's 17.2 GHz/V, and loop.model_error_pct rose from 8.2% to 27.2%, past the 20% of model_agreement.

## Cause

The fit took the gain from the two trim points nearest 2.5 GHz. The last secant steps of the VCTRL trim land a fraction of a millivolt apart, where the frequency's own error over the 5 ns measuring window (a few hundred kHz at a 3 ps step) is as large as their difference. With a 2 ps step the same two points happened to agree.

## Fix

The gain and the lock point now come from a straight line through every trim point within two trim steps (10 mV) of the best one, which always holds the first two points, 5 mV apart. A fit over less than half a trim step fails. The unit tests give it two near points with 0.5 MHz of opposite error, which alone would read 5 GHz/V more.

## Run

`python3 tools/hand_run.py fast build/coord/loop_fast3 -- python3 benches/loop.py` (the failing fit), and the same command into build/final/loop_fast after the fix, which fitted 17.7 GHz/V and gave loop.model_error_pct = 6.3%, schematic.
