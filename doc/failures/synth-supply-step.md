# Synth: a 35 mV VDD step took seed 1 under 490 ps

## What failed

The synth bench's supply-step mode steps VDD by 35 mV (5% of 0.7 V) with 20 ps edges through 1 ohm, at FREQ 10.0 on seed 1, the worst seed of the mismatch run. On the circuits of commit 40d85fc the period that held a rising step lost 8.4 to 9.3 ps, and the shortest period fell to 488.48 ps at typical and 487.32 ps at slow. The step that still keeps 490 ps was 28.5 mV at typical and 24.2 mV at slow. A falling step lengthened its period by about as much, which is harmless.

## Cause

The pointer, mux and toggle run on VDD, and so do the eight phase buffers. A step inside a cycle leaves its opening edge on the old delay and moves its closing edge by the whole change of the path from the ring phase to CLK_OUT, about 0.26 ps/mV. The ring itself sits on VREG and barely moves. Seed 1 has only 7.3 ps of room at typical (497.31 ps in the sign-off run), so a supply step of 5% uses more than all of it.

## Fix

The synthesizer cells now run from VDD through 50 ohm and 100 pF (spice/synthesizer.sp). With a 5 ns time constant their share of the change is spread over about ten output cycles, and the period holding a step loses only the buffers' share, about 4.8 ps at slow. The attempts are recorded in Supply step attempts, and the figures of the landed circuit in Supply step of the synthesizer (section Results).

## Run

`make synth_supply CORNER=typical` and `CORNER=slow` at commit 40d85fc (benches/synth.py --supply-step on a 3 ps step), 8.83 and 8.23 CPU minutes. The same mode at fast stopped with a time step too small at 4.6 ns, so fast has no figure on those circuits.
