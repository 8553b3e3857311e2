# SAFE entry on the synthesizer cells

SAFE comes from the sequencer's REF domain and reaches the synthesizer in two places. The pointer
takes it through two flops on the LOAD rise, so its own SAFE acts from the LOAD edge of the second
LOAD rise after SAFE rises. The synth logic takes it through two QUARTER flops and then resets its
registers synchronously, so the third QUARTER rise after SAFE rises launches the reset word
(I = 15, C = 1111), and the words before it are the running ones. RSTB still clears the logic at
once.

Every change of I and C is therefore a launch from a QUARTER edge, which the flow times to the
pointer, and the reset word reaches a pointer that already steps 16. Where SAFE rises within its
group decides how far apart the two are:

| SAFE rises | Pointer steps 16 from | Reset word loaded at |
|---|---|---|
| between the QUARTER rise and the LOAD rise of group n | LOAD edge n + 1 | LOAD edge n + 3 |
| between the LOAD rise of group n and the next QUARTER rise | LOAD edge n + 2 | LOAD edge n + 3 |

Group n is the one launched by the last QUARTER rise before SAFE, and its LOAD rise is the one that
samples SAFE half an output cycle after that QUARTER rise.

## Testbench

`benches/synth_cells.py --entry` runs the pointer, mux and toggle on ideal-edge phases, with the
sources, wire loads and CLK_OUT and QUARTER loads of the bench's other modes. The synth logic
(rtl/synth.sv, ramp and dither off) runs in Icarus through d_cosim on the cells' own QUARTER, RSTB
and SAFE pins. A generated top around it raises SAFE at each point's delay after a counted QUARTER
rise and writes FREQ, so every point keeps its place in its group whatever the points before it
did. SAFE leaves the top through the same 1 kohm source and wire load as I and C.

The logic's outputs change 280 ps after its QUARTER edge, and the pins cross half the supply
290.9 ps after the QUARTER rise. The reset word leaves the same I and C flops as every other word,
so its arrival is that of the flow's QUARTER-to-pointer path. The routed logic meets that path's
343 ps budget with +51.3 ps at C[1] at the slow corner (Logic flow, Results), which puts the latest
pin at 292 ps. We take that latest arrival at both corners, because it brings every word closest to
the pointer's setup.

Each point raises SAFE at its offset after the QUARTER rise of its reference group and drops it
1800 ps after the second QUARTER rise after it. By then the logic's flops have taken SAFE twice, so
the reset word is launched and loaded exactly as under a long SAFE, and the pointer still holds
SAFE when it loads it. The next point's reference group is the second word after the logic leaves
SAFE, which starts from a cleared accumulator, so every point of a case sees the same words.

- Fractional word: FREQ 10.3 throughout. The carries of successive groups are 0001, 0010, 0100 and
  so on, and the reference group is 2100 ps long.
- Word change in progress: FREQ 13.7 is written 200 ps after the QUARTER rise before the reference
  group, so the reference group's QUARTER rise launches it (I from 1010 to 1101, carries 0111) and
  the pointer's latches take it while the LOAD rise samples SAFE. The reference group is 2600 ps
  long, and FREQ goes back to 10.3 while the logic is held.

The fractional case has 16 points spread evenly over its reference group and the change case 8,
in two transients of 12 points. Three bisection steps then halve, in each case, the interval in
which SAFE stops being taken at its own group's LOAD rise, with both cases' points in one transient
a step. The logic's QUARTER flops are ideal in co-simulation and have no aperture to bisect, and no
cell samples SAFE at the LOAD edge, so the LOAD rise is the only place where the outcome changes.

Each point is judged from its SAFE rise to the next point's:

| Fault | Counted when |
|---|---|
| short_periods | a CLK_OUT period (rise to rise) under 490 ps |
| unmatched | a CLK_OUT edge with no mux rising edge of its own within 100 ps before it |
| runts | a mux output or CLK_OUT pulse or dip that crosses 20% or 80% of the supply and not the other |
| select_faults | other than exactly one select high 20 ps before a mux edge |
| word_faults | a group whose four periods differ by more than 3 ps from the steps of the word on the pins and the pointer's safe_held at its LOAD edge, or a pin between the rails there |
| held_faults | the first SAFE flop not changing once between a LOAD rise and the next, or safe_held not following at the next LOAD rise before its LOAD edge |
| launch_faults | the reset word first launched at any QUARTER rise after SAFE but the third |

The bench prints their sum over every point as safe_entry_faults.

## Results

Schematic, ideal-edge phases, 1 ps time step. No point at either corner gave a fault of any kind.

| Figure | Typical [2] | Slow [1] |
|---|---|---|
| Points (fractional, change), transients | 30 (19, 11), 5 | 30 (19, 11), 5 |
| safe_entry_faults | 0 | 0 |
| Shortest CLK_OUT period | 499.96 ps | 499.94 ps |
| Least safe_held margin before its LOAD edge (fractional, change) | 180.90 ps, 279.69 ps | 160.93 ps, 259.35 ps |
| Longest first SAFE flop delay after its LOAD rise | 24.52 ps | 30.51 ps |
| Least first flop margin before the next LOAD rise | 2025.02 ps | 2019.40 ps |
| Reset word pins after QUARTER, latest | 290.91 ps | 290.34 ps |
| Reset word pins before the CLK_OUT rise of the LOAD edge that takes them, least | 488.70 ps | 482.72 ps |
| Closest points either side of the LOAD rise, fractional | -3.82 ps (own group), +13.33 ps (next) | -0.26 ps (own group), +15.76 ps (next) |
| Closest points either side of the LOAD rise, change | -29.41 ps (own group), +11.34 ps (next) | -27.07 ps (own group), +13.78 ps (next) |

The reset word was launched at the third QUARTER rise after SAFE at every point, and the pointer
stepped 16 from the LOAD edge of the second LOAD rise after SAFE, as the table above gives. Every
group ran the steps of the word on the pins at its LOAD edge within 3 ps, including the groups of
the change case whose LOAD rise sampled SAFE while the latches took 13.7. The shortest periods are
those of the 10.0 cycles in the running words. The reset word arrives about 480 ps before the edge
that takes it, four times the pointer's setup of 119.71 ps at slow (Pointer setup of I and C,
Results), because it is loaded a whole 800 ps cycle after its QUARTER rise while the pointer steps
16.

Offsets are from the SAFE pin's crossing to the LOAD net's rise of the reference group. The first
flop decides a few picoseconds after the LOAD net's crossing (9.39 ps for a rising SAFE at slow, in
SAFE sweep: the SAFE flop resolved after the LOAD edge at slow, Run), so the points just before the
LOAD rise were taken at it with the usual flop delay. That flop's aperture is the subject of the
sweep with a held word and is not searched here.

## Runs

| Run | Command | Commit | Corner | CPU | Wall |
|---|---|---|---|---|---|
| [1] | `GAZFA_WORKERS=1 python3 tools/hand_run.py slow build/entry/slow -- python3 benches/synth_cells.py --entry` | be4d5fc | slow | 104.7 min | 1 h 59 min |
| [2] | `GAZFA_WORKERS=1 python3 tools/hand_run.py typical build/entry/typical -- python3 benches/synth_cells.py --entry` | 2fb1386 | typical | 104.8 min | 1 h 59 min |
| [3] | `python3 tools/hand_run.py typical build/entry/short_typical -- python3 benches/synth_cells.py --entry-short` | be4d5fc | typical | 9.5 min | 9 min 32 s |

All three are schematic runs, each on one core of a machine shared with other runs, and
`make synth_cells_entry CORNER=...` repeats [1] and [2] into build/synth_cells_entry. The bench's
code of commit 2fb1386 equals that of be4d5fc. Each run writes one record a point to
safe_entry.csv in its folder. Run [3] placed its three points 57.0, 77.8 and 367.1 ps after the
LOAD rise, with no fault and a shortest period of 499.98 ps. The short case of the present code
places them 10 ps either side of that rise and at the LOAD edge, and has not been run.

## Not run

- The fast corner, the crossings and mismatch seeds.
- The short case in the sign-off. Three points in one transient took 9.5 CPU-minutes at typical,
  over the 5 that a sign-off bench of this kind may take, so SAFE entry stays a recorded run.
- Earlier launch delays. Every run used the slow corner's latest arrival.
