# Model: co-simulated loop too slow at a 1 ps step

## What failed

The first deck of the behavioural loop with the control logic and the synthesizer co-simulated in Icarus ran at the 1 ps largest step of the older behavioural deck. It took about 100 s of CPU for each microsecond of loop time, about 2 s of it in the kernel. The cold start, the relock, the lost reference and the temperature ramp need about 20 us of loop time at every corner, so the runs alone would have taken over 30 minutes against the bench's 25.

## Cause

The cost goes with the number of time points, not with the number of edges:

- d_cosim advances Icarus at every accepted time point, and each call switches to the Icarus coroutine and back (about 40 us a point).
- Each of the eight ADC bridges that read the phases is evaluated at every iteration of every point (about 7 us a bridge a point), and the pump and VHOLD tables cost about 15 us more.
- The 1 ps step gives a million points a microsecond, and only the few points around each phase edge need it.

Timing a 0.1 us scratch deck with each part removed in turn gave these shares. The legacy deck without the logic takes about 22 us a point.

## Fix

The oscillator bounds the time step itself (parameter `edge_step`). At every point it computes the time to the next phase edge, which is a whole number of eighths of a cycle of its own phase, and asks for a step that ends half of `edge_step` after that edge. With `edge_step` at 1 ps and a 25 ps largest step, every edge of every phase is read exactly 1.5 ps late (0.5 ps of the step and the bridge's 1 ps), so periods and phase errors come out exact to 0.01 ps, and the deck takes four to five points for each 50 ps between edges. The co-simulated loop now costs about 9 s of CPU per microsecond at typical (156 s for the 17 us of both runs).

## Run

Scratch decks under `build/model/dev/mach` made from the first `model.sp` of the bench, 0.1 us each, with the co-simulation, the bridges and the tables taken out in turn, then `tests/test_model_vco.py::test_edge_steps_read_every_edge_half_a_picosecond_late`.
