# PFD: lock offset taken for a static phase offset

## What failed

The transistor loop at typical held FB 2.2 to 2.6 ps before REF over its last 20 reference cycles, and the offset was put down to the detector's inputs (REF through 200 ohm with 15 ps edges, against FB from the divider's output stage). The PFD bench had no figure that could confirm or rule this out.

## Cause

The PFD bench now finds the static offset directly. The PFD drives the pump with VCTRL held at 0.425 V, FB is swept in 4 ps steps about REF, and the offset at which the net pump charge of a reference cycle is zero is read off (positive means FB late). The offset is under 1 ps at every corner, and with the real edges it has the opposite sign to the loop's.

| Corner | Equal edges (ps) | Real edges (ps) | Share of the REF edge (ps) | Charge gain (uA) |
|---|---|---|---|---|
| typical | -0.60 | +0.64 | +1.24 | 41.7 |
| slow | -0.50 | +0.35 | +0.86 | 46.2 |
| fast | -0.33 | +0.97 | +1.31 | 42.8 |
| slow-cold crossing | -0.53 | +0.84 | +1.37 | 30.1 |

With equal edges both inputs come through a copy of the divider's last three inverters, so that column is the detector and pump alone. The difference between the columns is the reference's 15 ps ramp through 200 ohm, whose VDD/2 crossing (where the loop measures phase) leads the detector's own input switching by about 1 ps more than the divider's edge does.

The loop's offset is the tail of its own 30 ps phase step. The filter zero (0.88 MHz) leaves a slow closed-loop pole that recovers the undershoot with a time constant near 180 ns, so 210 ns into the run the error is still on its way back. The linear loop from the same start (15.9 GHz/V, 40.1 uA, 526 ohm, 343 pF, 11 pF, regulator pole 402 MHz) gives -2.28 ps over those 20 cycles against -2.31 ps on transistors, and it puts the tail at -0.45 ps at 400 ns and -0.03 ps at 800 ns.

## Fix

No circuit change. The PFD bench prints `static_offset_ps` (equal edges), `static_offset_real_ps` (real edges), `static_offset_reference_edge_ps` (their difference) and the charge gain, which must match the pump current. A lock figure on the transistor loop should be read against the linear loop's response from the same start, or after a longer run, since the step's tail takes about 2.3 ps of the 5 ps tolerance at 210 ns.

## Run

Schematic: `python3 tools/hand_run.py typical build/bias/pfd_typical -- python3 benches/pfd.py`, and the same at slow, fast and the slow-cold crossing (`--temp -20` at slow). Transistor loop: `python3 tools/hand_run.py typical build/bias/loop_typical -- python3 benches/loop.py` (locked, worst error of the last 20 cycles 2.43 ps). Linear loop: `gazfa_model.linear_sequence` with the loop bench's fitted figures on the REF edges of `build/bias/loop_typical/phase_errors.csv`.
