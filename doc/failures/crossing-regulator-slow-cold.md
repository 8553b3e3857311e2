# Crossings: the regulator bench finds no operating point at slow-cold

## What failed

At the slow-cold crossing (ss, 0.665 V, -20 C, passives +15% / +10%) the regulator bench stopped in its ring-load run, before any VREG noise figure was printed. The kicked deck gave up first, and the retry without the kick stopped with "Transient op failed, timestep too small" (dynamic gmin, true gmin and source stepping all failed, trouble at node en). The ring was in band 1, the band in use at slow-cold, with VCTRL at 0.35 V. The same bench finished at the four other crossings.

## Cause

ngspice with its default sparse solver finds no DC operating point of the load deck (bias, regulator, ring and the eight loaded buffers) at slow-cold. The regulator bench builds that deck with `ring.deck`, which names no solver and no shunt. The ring bench's own band sweeps and lock run use KLU and pass at slow-cold, so the ring bench met its rows there while this deck failed.

Copies of the failing deck reduced to an operating point show that the circuit is not at fault, only the solve:

| Deck (slow-cold, first buffer) | Operating point |
|---|---|
| as run (sparse solver) | not found |
| band 0 in place of band 1 | not found |
| VCTRL 0.425 V in place of 0.35 V | not found |
| KLU | found, VREG 0.3516 V, P0 = P4 = 0.1878 V |
| 1 Gohm on every node (`rshunt=1e9`) | found, VREG 0.3516 V |

The phase buffer changed in the working tree while the crossings ran (longer bias and load mirrors, spice/buffer.sp). With that buffer the ring bench's own band sweep at 0.425 V loses its operating point at slow-cold too, with KLU as well. Its operating point is still found at typical (25 C and -20 C), slow (110 C and 25 C), fast (-20 C), both fast-hot crossings and both passive crossings. At slow-cold the shunts cure it again:

| Ring sweep deck at 0.425 V, slow-cold | Operating point |
|---|---|
| first buffer, KLU | found, VREG 0.4262 V |
| lengthened buffer, KLU | not found (singular matrix at n.xring.x0b.nnd#t) |
| lengthened buffer, KLU and `rshunt=1e9` | found, VREG 0.4262 V |
| lengthened buffer, sparse solver, or KLU with gminsteps=200 or itl1=1000 | not found |

## Fix

Every deck that `ring.deck` and `ring.transient_deck` write now sets `rshunt=1e9` (commit 60da6c1), so the regulator bench's load deck carries the shunts with no change of its own, and a ring sweep whose operating point KLU cannot find runs last on the sparse solver (commit e7c9f62, doc/failures/buffer-operating-point.md). With both, the regulator bench and the ring bench at slow-cold were run again by `python3 tools/crossings.py run --workers 2 --benches ring regulator` at e7c9f62 and 663ec3e, with the lengthened buffer, and finished with no retry: the regulator in 8.0 CPU minutes (band 1, VREG noise at 1 MHz 1.887 / 1.811 nV/rtHz at 0.35 / 0.425 V, jitter estimate 1.04 ps, as the patched copy below gave), the ring with every window settled and every row met (doc/crossings.rst). The case stays covered in CI by the ring bench at the slow corner, whose sweep at -20 C is the same ss, cold operating point, and by the model bench's drift sweep there.

The earlier proposal and trial, kept as the record of the diagnosis:

The mend first proposed was to add `rshunt=1e9` to the `.options` line of `ring.deck` and `ring.transient_deck` in benches/ring.py. Every transient deck built on the oscillator then carries the 1 Gohm shunts that the loop bench already uses at the fast corner, where ngspice found no operating point of the whole loop without them. A shunt of 1 nA a volt is negligible beside the microampere currents of these nodes. The regulator bench's load deck is built by `ring.deck`, so it picks up the shunts with no change of its own. The `.noise` decks of the regulator keep the sparse solver and need no shunt, since they solved at slow-cold in the trial below.

A copy of benches/regulator.py that wraps both deck builders with `rshunt=1e9` ran the whole bench at slow-cold with the lengthened buffer and finished. Its figures (schematic, from the patched copy, not in doc/crossings.rst):

| Figure | slow-cold |
|---|---|
| band in use | 1 |
| VREG noise at 1 MHz, VCTRL 0.35 / 0.425 / 0.50 V | 1.887 / 1.811 / 1.870 nV/rtHz |
| largest VREG noise from 1 to 100 MHz, at 0.425 V | 2.261 nV/rtHz |
| jitter estimate from VREG noise, worst VCTRL | 1.041 ps |
| VREG rise, 10% to 90% | 1.107 ns |
| closed-loop bandwidth, peaking | 294.8 MHz, 0.01 dB |
| dropout error at 0.665 V and VCTRL 0.50 V | -0.30 mV |

The ring bench and the other benches that build on its decks (loop, model, spacing, synth, power and the noise budget) were not run again at slow-cold with the shunts or with the lengthened buffer. After the mend the regulator bench and the ring bench must be rerun at slow-cold (`python3 tools/crossings.py run --workers 2 --cases slow-cold --benches ring regulator`).

## Run

- The runs after the fix: build/crossings/regulator_slow-cold and build/crossings/ring_slow-cold (run.json in each names its commit).
- The failing run: `python3 tools/hand_run.py slow build/crossings/regulator_slow-cold --temp -20 -- python3 benches/regulator.py`, made by `python3 tools/crossings.py run --workers 3`.
- The operating-point decks: copies of build/crossings/regulator_slow-cold/load/load.sp and of the ring bench's probe sweep deck with the analysis replaced by `op`, run with `ngspice -b` in build/crossings/diagnose.
- The trial of the mend: `python3 tools/hand_run.py slow build/crossings/diagnose/regulator_rshunt_slow-cold --temp -20 -- python3 build/crossings/diagnose/regulator_rshunt.py`.
