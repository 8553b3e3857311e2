# Pointer setup of I and C

The synth logic launches I[3:0] and C[3:0] on the QUARTER rising edge, which follows a CLK_OUT
rising edge by the QUARTER lag. LOAD rises with the CLK_OUT fall half a cycle later, and the
pointer's word latches are transparent while it is high. The index register takes the first step
of the new word at the mux edge that ends LOAD (the LOAD edge), and the same mux edge makes the next
CLK_OUT rise. That CLK_OUT rise comes one output cycle after the edge that made QUARTER, 490 ps at
the shortest, and the flow's budget for the QUARTER-to-pointer path counts to it:

    budget = 490 ps - QUARTER lag - setup

We therefore give the setup of I and C against the CLK_OUT rise of the LOAD edge. Data that arrives
after LOAD rises is still taken, so a setup against the LOAD rise would be negative and would not
fit the budget.

## Measurement

`benches/synth_cells.py --setup` runs the pointer, mux and toggle on ideal phases, with the same
sources, wire loads and CLK_OUT and QUARTER loads as the nominal deck. SAFE is held low and the word
starts at I = 15 with only C0 set. Every single-bit change of that word is a legal word, and both I0
and C0 act on the LOAD edge itself, since the half step there adds I0 & C0. I3 is 1 in every legal
word and is not measured.

Each point changes one bit, launched by an XSPICE flop at a set delay after its own QUARTER edge,
and the group that the LOAD edge starts is judged by its four CLK_OUT periods:

- taken when all four are the new word's, within 3 ps,
- late otherwise. A change that reaches the latches before LOAD falls but misses the index register
  gives a mixed group, which counts as late.

The setup of a point is the time from its pin edge (after the 1 kohm source and the wire load) to
the CLK_OUT rise of its LOAD edge, read from the waveform. Each bit is changed in both directions,
away from the base word and back. A bisection over the setup, from 472 ps (taken) down to -40 ps
(late), halves the interval of every bit and direction eight times, to 2 ps. A bit and direction
that was taken with no more setup than another one was late with can't set the worst figure, and it
drops out. The figure is the least taken setup of the bit and direction that needs the most, which
must also have been late once. The QUARTER lag is read on the same transients, and the budget uses
its largest value.

## Results

Schematic, ideal phases, 1 ps time step. At slow every bit but I3 was measured. The typical run was
limited to C0, the bit that set the figure at slow, in a bracket from 40 to 168 ps, to finish in the
time available.

| Corner | Bits | pointer_setup_ps | Set by | Late at | QUARTER lag, largest | Budget to I and C | Run |
|---|---|---|---|---|---|---|---|
| slow | I0 to I2, C0 to C3 | 119.71 ps | C0 rising | 117.71 ps | 26.93 ps | 343.36 ps | [1] |
| typical | C0 | 82.07 ps | C0 rising | 79.98 ps | 20.39 ps | 387.54 ps | [2] |

Each bit and direction at slow, as the least setup with which it was taken and the largest with
which it was late. A bit that was never late needs less than the setup it was taken with.

| Bit | Falling, taken | Falling, late | Rising, taken | Rising, late |
|---|---|---|---|---|
| I0 | 117.70 ps | 86.16 ps | 86.18 ps | 54.65 ps |
| I1 | 86.16 ps | | 117.71 ps | 86.16 ps |
| I2 | 86.15 ps | | 101.94 ps | 86.17 ps |
| C0 | 119.64 ps | 117.67 ps | 119.71 ps | 117.71 ps |
| C1 | 86.15 ps | | 86.17 ps | |
| C2 | 86.14 ps | | 86.16 ps | |
| C3 | 86.15 ps | | 23.10 ps | |

C0 needs the most because it reaches the index register through the carry mux and the half-step
majority before the adder, while I1 to I3 enter the adder directly. C1 to C3 only have to be in the
latches when LOAD falls. At the figure's point C0 arrives 81.88 ps before the mux edge and 262.48 ps
after the LOAD rise, so the latch is already open when it arrives. After the shortest cycle LOAD
rises about 250 ps before the LOAD edge, and C0 would still find the latch open, but that case was
not run.

Five late groups ran periods outside both words. The worst was a late C0 falling (117.67 ps), whose
first cycle was 550 ps where the old word gives 800 ps and the new one 750 ps. A missed setup
therefore does not just delay the word by a group, and it can shorten a cycle.

1. `GAZFA_WORKERS=2 python3 tools/hand_run.py slow build/setup/slow -- python3 benches/synth_cells.py --setup`
   at commit c59db58, 13 transients and 56 points, records in build/setup/slow/pointer_setup.csv.
   That commit drops a bit only on a strictly smaller setup, so I0 rising, C3 rising and I2 rising
   stayed one step longer than they would now.
2. `GAZFA_WORKERS=1 python3 tools/hand_run.py typical build/setup/typical_c0 -- python3 benches/synth_cells.py --setup --setup-bits c0 --setup-bracket 40,168`
   at commit cf9192c, 6 transients and 12 points, records in build/setup/typical_c0/pointer_setup.csv.

## Against the flow's budget

The flow's earlier budget took 80 ps of setup for I and C, which the 119.71 ps at slow does not
cover. flow/constraint.sdc now takes 120 ps of setup and 27 ps of QUARTER lag from the slow run
above, which leaves 343 ps from the QUARTER pin to I and C. On that budget the flow bench's run at
commit c817f67 meets the path with +51.3 ps at C[1] and +54.3 ps at C[2] at the slow corner, on the
routed layout and its extracted parasitics (doc/flow.md). At typical C0 alone needs 82.07 ps, under
the slow corner's figure, and the mode has not run at fast.

The nominal synth cells run prints the least QUARTER lag (quarter_lag_ps), while the budget needs
the largest. The two differ by less than 0.01 ps on these ideal phases.
