# Ring: ngspice gave up at a 4 ps step at the fast corner

## What failed

At the fast corner every band sweep of the ring bench stopped at a 4 ps step with "Timestep too small ... trouble with node en", 5 to 14 ns into the run, kicked or not. The bench then ran each sweep again at 2 ps, which doubled its time and brought the bench to 20 minutes of one core (1198 s).

## Cause

The node named in the message is not the cause. EN is the first node of the deck that no source holds, and the same message came with EN driven through 1 mohm or loaded by 1 pF. We removed parts of the deck one at a time, at VCTRL 0.35 V:

| Change | Result at 4 ps |
|---|---|
| `chgtol=1e-17` | still running after 15 minutes of one core, stopped |
| `xmu=0.4`, `method=gear`, `itl4=100`, `abstol=1e-10`, `rshunt=1e9` | same failure, 5 to 14 ns |
| EN through 1 mohm, or 1 pF on EN | same failure |
| mux removed, or phase 0 selected | same failure, at the same time point |
| isolating inverters removed | failure moved to 25 ns |
| buffers, mux and isolating inverters removed | whole run passed |
| 1 fF on each isolating inverter output | whole run passed |

At the failing time point a buffer output fell 0.53 V in 4 ps and its isolating inverter output, loaded only by 0.15 fF of wire, swung rail to rail in about a picosecond. The quiet buffer outputs also alternated by a few tenths of a millivolt from one time point to the next, so their output devices sat at Vds near zero. This is the same kind of light, fast node that stopped the first buffer (buffer-timestep.md).

## Fix

With no divider in the deck, every isolating inverter output carries 1 fF scaled by cscale, about one divider clock pin, so all eight buffers still see the same load. The sweeps run at 4 ps at VCTRL 0.35 V, 0.425 V and 0.50 V at the fast corner. The decks without `.ic` also use the KLU solver, which gave the same frequencies to 0.03% in 22% less time (133 s against 170 s for the 0.425 V sweep). A 6 ps or 8 ps step still fails with the buffers in the deck, while bias, regulator and ring alone run at 8 ps. With the settled windows and the five VCTRL points, the whole bench at the fast corner took 1552 s of one core, against 1436 s for the first-cut bench with three points run beside it on the same machine.

## Run

The bench's sweep decks at the fast corner, run alone in build/ring/fast_exp (`python3 tools/hand_run.py fast build/ring/fast_exp -- ...`), the first-cut bench `python3 tools/hand_run.py fast build/ring/base_fast -- python3 benches/ring.py` for its time, and `python3 tools/hand_run.py fast build/ring/ring_fast -- python3 benches/ring.py` beside the first-cut bench in build/ring/old_fast, timed by /usr/bin/time, schematic.
