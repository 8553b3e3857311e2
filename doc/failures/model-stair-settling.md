# Model: the ring read as stopped everywhere below the window

## What failed

The first measurement of the band in use below the window (one transient at typical, VCTRL stepped to 0.31, 0.27 and 0.23 V, 4 ns of kicked start and 2 ns after each step, 8 ns windows, periods to agree within 2%) read every step as stopped. The model then stopped at 0.35 V, where the transistors run at 1.37 GHz.

## Cause

- At 0.31 V the kicked ring was still slowing down 4 ns after the start (periods 1.07, 1.20, 1.23 ns, then 1.18 ns), a 3.8% spread.
- At 0.27 V the ring runs at 0.42 GHz, so 2 ns after the step and in an 8 ns window it gave only two whole periods, and their lengths still moved by 7% as VREG rang after the step (the regulator peaks by about 9 dB).
- At 0.23 V the period grew from 2.9 to 4.8 ns within the window.

## Fix

The first step waits 6 ns, every later one 3 ns, and each window is 10 ns, three periods at 0.3 GHz. A step counts as running when its periods agree within 10% and P0 - P4 swings at least 1.5 times VREG. A ring slower than 0.3 GHz counts as stopped, which only moves the model's stop up, where the transistors still run. The lowest step went to 0.24 V. The same typical corner now reads 0.845 GHz at 0.31 V and 0.425 GHz at 0.27 V, and stops at 0.24 V.

## Run

`python3 tools/hand_run.py typical build/model/model_typical -- python3 benches/model.py`, the `stairs` deck of the run before and after the change.
