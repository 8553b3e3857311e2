# Buffer: ngspice gave up on the time step

## What failed

The first ring bench runs with all eight buffers stopped with "Timestep too small" at 4 ps and at 2 ps steps, at random points of the transient and at every corner. ngspice named nodes that were quiet (EN, the ring's VSS return), so the message did not point at the cause. The ring, regulator and bias alone ran cleanly at 8 ps steps.

## Cause

Two things were found by removing parts of the deck one at a time:

- The buffer had two inverters after its amplifier. The node between them carried only one 8-fin gate and the wire load, and it switched rail to rail within about a picosecond, so the Newton iteration did not converge at steps that the rest of the deck allowed.
- The band capacitors were gate-channel capacitors with drain and source tied together, and the operating point reported a singular matrix at their internal nodes.

## Fix

The buffer now has one output inverter, with the amplifier inputs swapped so that OUT stays in phase with INP. The band and fixed capacitors are ideal capacitors scaled by cscale, switched at their bottom plates by NMOS devices driven directly by the band code. The decks also use `reltol=1e-4`, and the bench runs a deck again at half the step if ngspice still gives up. The idle band capacitors caused a further failure, described in ring-idle-capacitor.md.

## Run

`python3 tools/hand_run.py fast build/oscillator/run_fast -- python3 benches/ring.py` on the first cut, then the same command at typical after the fix (4 m 18 s for the whole bench).
