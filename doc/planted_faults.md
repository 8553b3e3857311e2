# Planted faults

A planted fault is a patch under tests/faults/ that signoff applies with `patch -p1` to a copy
of the project. The row named by its `[[fault]]` entry in signoff/gazfa.toml is then run on the
copy, and it must fail there while it passes on the project itself. Each patch starts with a
line that calls it a deliberate test bug. We aim every fault at a short bench, because the
fault runs come after all the benches of the sign-off and lengthen CI by their own time.

| Fault | Patch | Slip | Row that fails |
|---|---|---|---|
| ring_band_bit | tests/faults/ring_band_bit.patch | the bit-2 band switch of `ring_load` (spice/ring.sp) takes its gate from B1 | band_weights |
| band_search_sign | tests/faults/band_search_sign.patch | the band search keeps a probe's bit when the probe counts slow (`delta < PROBE` in rtl/band_search.sv) | logic_bench |
| pump_bias_diode | tests/faults/pump_bias_diode.patch | the pump's bias diode (spice/pump.sp) drawn with 2 fins instead of 4, so every pump mirror carries twice its current | bandwidth_typical (model/README.md, Planted fault) |
| router_pass_limit | tests/faults/router_pass_limit.patch | the detailed router's last pass left at pass 1 in flow/config.mk, as after a quick trial run | logic_routing |

## Band weights deck

The ring loads every phase node with a fixed 16 fF and four band capacitors of 3, 6, 12 and
24 fF, each switched at its bottom plate by B0 to B3. The band search and the band plan assume
that the ring period steps evenly with the code, so every bit must add its binary share of the
period. benches/band_weights.sp checks this in one short transient:

- five rings are placed, with the codes 0, 1, 2, 4 and 8 tied to VSS or VDD,
- every ring runs from VREG = 0.425 V, the nominal VHOLD, and is started by `.ic` on P0 and P4,
- each period is measured on P0 at VREG/2 over four cycles from the fourth rising edge, in a
  5 ns run at a 4 ps step,
- the weight of bit b is (T(2^b) - T(0)) / (T(1) - T(0)), and `weight_error_pct` is the largest
  of |weight / 2^b - 1| over bits 1 to 3, in percent.

The rings drive no buffers and VREG comes from a source, because the deck checks the steps
between codes and not the frequency. The ring bench, which has the regulator and the loaded
buffers, gives weights within 2 points of the deck's (table below). A failed period measurement
leaves the figure as `failed`, and the row then fails.

The band_weights row holds the figure to 20%. On the clean ring bits 1 to 3 run heavy against
bit 0 by 8.2% to 10.3% at the three corners and by 7.5% to 10.0% at the crossings. Doubled wire
loads (0.30 fF) shorten the bit-0 step from 13.77 ps to 13.11 ps at typical and raise the figure
to 12.5% to 15.4%. A capacitor on the wrong bit, or two bits swapped, moves a weight by 75% or more
in the ideal bank (bits 0 and 1 swapped give 75%, a capacitor taken off bit 1, 2 or 3 gives 100%,
and one taken off bit 0 leaves no step to divide by, so the figure reads `failed`).

The deck sees the sum of the eight node loads, so a slip on one node is diluted. B1 and B2
swapped on one node's `ring_load` instance alone move weights 1 and 2 by +12.5% and -6.25% in the
ideal bank, which this row does not catch.

### Results

Schematic, the deck of commit dd01e63, run by `signoff sim signoff/gazfa.toml band_weights
--corner CORNER`. The planted column is the same command in a copy of the project with
tests/faults/ring_band_bit.patch applied, which took 31 s, 29 s and 57 s.

| Corner | Bit-0 step (ps) | Weight 1 | Weight 2 | Weight 3 | weight_error_pct | Planted | Wall time (s) |
|---|---|---|---|---|---|---|---|
| typical | 13.77 | 2.093 | 4.273 | 8.667 | 8.33 | 220.0 | 31 |
| slow | 17.40 | 2.081 | 4.252 | 8.657 | 8.21 | 219.9 | 35 |
| fast | 9.98 | 2.125 | 4.352 | 8.822 | 10.28 | 221.8 | 56 |

The same deck at the crossings, by `signoff sim -j 1 signoff/gazfa.toml band_weights --corner
CORNER --at ...` (schematic, commit dd01e63), and with doubled wire loads, from the deck of
commit dd01e63 with a header written for cwire = 0.30 fF and run by `ngspice -b` in the run
folders build/band_weights/wire_CORNER (signoff sim refuses `--at cwire`, because the deck itself
never uses {cwire}):

| Case | Settings | weight_error_pct | Wall time (s) |
|---|---|---|---|
| slow-cold | slow, `--at temp=-20` | 7.45 | 37 |
| fast-hot-low | fast, `--at vdd=0.665 --at temp=110` | 9.44 | 40 |
| fast-hot-high | fast, `--at temp=110` | 10.03 | 39 |
| doubled wires, typical | cwire = 0.30 fF | 13.03 | 42 |
| doubled wires, slow | cwire = 0.30 fF | 12.51 | 37 |
| doubled wires, fast | cwire = 0.30 fF | 15.42 | 63 |

An 8 ns run of the deck at each corner (run folders build/band_weights/settle_CORNER), measured
again over rising edges 8 to 12, gave periods within 0.014% of the first window and figures
within 0.33 points, so the first window is settled.

With the fault, bit 1 switches both the 6 fF and the 12 fF capacitors (weight 6.4) and bit 2
switches none (weight 0.01 to 0.03).

The band curves of the ring bench (tests/cases/band_curves_CORNER.csv, schematic, at VCTRL =
0.425 V) give these weights for the same bits:

| Corner | Weight 1 | Weight 2 | Weight 3 | Largest error (%) |
|---|---|---|---|---|
| typical | 2.07 | 4.23 | 8.56 | 7.0 |
| slow | 2.13 | 4.35 | 8.81 | 10.1 |
| fast | 2.15 | 4.39 | 8.89 | 11.1 |

## Band search sign

The band search keeps a probe's bit when FB counts more than PROBE (32) edges in the probe's
window, because a fast count means that the ring needs more capacitance. The planted patch turns
the comparison round, so every probe that does not count exactly 32 decides its bit the wrong
way. The logic bench (benches/logic.py) runs every case against its own curves, and the patched
logic misses 14 of its 40 cases:

| Run | failures | unknown_outputs | Wall time (s) |
|---|---|---|---|
| clean, commit 3c8e9e0 | 0 | 0 | 349 |
| planted | 14 | 0 | 515 |

Both were run by `python3 tools/hand_run.py typical build/logic/RUN -- python3 benches/logic.py`,
the planted one in a copy of the project with tests/faults/band_search_sign.patch applied. The
cases that miss are every cold start (the search ends at band 14 where 7 or 8 is expected at
typical, and at band 1 where 14 or 15 is expected at fast), reach_13_percent, reach_25_percent,
band_zero, midway, both calibration_fails cases, and safe_entry at fast and fast-hot-high, whose
output period falls to 432.9 ps and 411.7 ps.

## Router pass limit

The flow bench routes the logic from the RTL and counts the detailed router's violations
(doc/flow.md). On the clean settings of commit 646768a the router reaches 0 violations after
pass 3. The planted patch stops it after pass 1, where 118 violations are left, so logic_routing
fails on a counted figure. Because global routing may end with overflow and the router's passes are
bounded, the patched flow still writes its routed database, its DRC report and both corners' timing,
and the bench prints every figure. This rerun is the longest of the planted faults: the whole flow
up to and including two router passes. On one thread, in a copy of the project at commit 646768a
with the patch applied (`GAZFA_FLOW_THREADS=1 python3 benches/flow.py RUN`), it printed violations =
118 with setup and hold met, and took 23.3 CPU minutes and 26.2 minutes of wall time.

In the sign-off run of commit 90e011b (`bash .ci/run`, SIGNOFF PASS) every fault was caught, 22.6
minutes after the benches:

| Fault | Figure with the fault | Clean | Rerun wall time |
|---|---|---|---|
| ring_band_bit | weight_error_pct 220.0, 219.9, 221.8 % (typical, slow, fast) | 8.33, 8.21, 10.28 % | under 2 minutes a corner |
| band_search_sign | logic.failures 14 | 0 | 7.2 minutes |
| pump_bias_diode | bandwidth_mhz 9.314 at typical | 5.089 | 11.7 minutes |
| router_pass_limit | flow.violations 155 (setup +44.3 ps, hold +20.1 ps) | 0 | 22.5 minutes |

The wall times of each rerun are in doc/ci_timing.rst.
