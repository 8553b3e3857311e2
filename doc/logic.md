# Control and synth logic

The logic runs on three clocks. REF (250 MHz) clocks the register port, the sequencer, the band
search and the lock detector. FB, the divider output, clocks a Gray counter of its own edges and
the lost-reference watch, which must keep working when REF stops. QUARTER (CLK_OUT / 4) clocks the
synth logic, which launches I and C[3:0] once a logic cycle. Everything sits under one top,
`gazfa_logic`, one module a file in rtl/:

| Module | Domain | Function |
|---|---|---|
| gazfa_logic | all | Top, pins, and the gates that let ref_lost act without REF |
| control | REF | Reset synchroniser, ref_lost synchroniser, and the REF-domain blocks below |
| registers | REF | Register port, sticky status, FREQ range check |
| sequencer | REF | States, HOLD, PUMP_EN, SAFE, LOCKED, BAND pin, lock timeout |
| band_search | REF | Binary search and final pair |
| lock_detect | REF | Lock and loss of lock from FB counts |
| fb_counter | FB, REF | Gray count of FB edges, sampled on REF's falling edge |
| ref_watch | FB | FB edges since the last REF edge, ref_lost |
| freq_sync | REF to QUARTER | Toggle handshake, used twice (target word, synth settings) |
| synth | QUARTER | Ramp, dither, fraction accumulator, I and C |
| reset_sync | any | Asynchronous assertion, release on the second clock edge |

rtl/synth_cosim.sv is the synth bench's co-simulation wrapper and is not part of the logic. It
ties the ramp off, the dither off and SAFE low, and releases the synth's reset without a
synchroniser, because that bench counts launched words from the first QUARTER edge after its
reset.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| REF | in | 1 | 250 MHz reference |
| FB | in | 1 | Divider output |
| QUARTER | in | 1 | CLK_OUT / 4 |
| RSTB | in | 1 | Asynchronous reset, active low, released on the second edge of each clock |
| WRITE | in | 1 | Write strobe, sampled on REF's rising edge |
| ADDRESS | in | 3 | Register address |
| WRITE_DATA | in | 24 | Write data |
| READ_DATA | out | 24 | The register at ADDRESS, combinational |
| BAND | out | 4 | Band code, 0 is the fastest band |
| HOLD | out | 1 | Filter held at VHOLD |
| PUMP_EN | out | 1 | Pump enabled |
| SAFE | out | 1 | Pointer steps 16, synth logic held in reset |
| LOCKED | out | 1 | Lock |
| REF_LOST | out | 1 | Lost reference |
| I | out | 4 | Integer launched at each QUARTER rising edge |
| C | out | 4 | Carries launched with I |

BAND, HOLD, PUMP_EN, SAFE and LOCKED come from flip-flops of the sequencer. PUMP_EN, SAFE and
LOCKED then pass one gate with ref_lost, a flip-flop of the FB domain, so a stopped REF still turns
the pump off, raises SAFE and drops LOCKED. The sequencer clears ref_lost only in PRECHARGE, where
SAFE is already high and PUMP_EN and LOCKED low, so the gates can't glitch.

## Registers

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] auto_relock, [2] dither_enable, [3] ramp_enable, [4] band_override, [5] relock (pulse, reads 0), [6] dither_paired | 0x000003 |
| 1 | STATUS | [0] locked, [1] lost_lock (sticky), [2] calibration_failed, [3] ref_lost (sticky), [4] freq_refused (sticky), [11:8] BAND in use, [15:12] sequencer state | 0x000800 in reset |
| 2 | FREQ | [23:20] I, [19:0] r | 0xA00000 (10.0) |
| 3 | RAMP | [4:0] k, a step of 2^k LSBs of r each logic cycle | 14 |
| 4 | DITHER | [19:0] D in LSBs of r | 0 |
| 5 | BAND | [3:0] override code | 0 |
| 6 | REACH | [7:0] largest count error of an accepted end code, in counts of 64 | 24 |

Sticky bits are cleared by writing 1 to them, and an event in the same cycle wins. A FREQ write
with I below 10 is refused, sets freq_refused and leaves the last good word in force. Address 7
reads 0.

RAMP's reset of 14 moves FREQ by 1/64 each logic cycle, a period change of 0.78 ps every four
output cycles, so the full range (15.999999 to 10.0) takes 384 logic cycles, about 1 us. A step of
2^24 or more applies a word at once.

REACH must lie between the count error of the slowest band at VHOLD at the fast-hot end (ff,
0.735 V, 110 C) and the count at which that band can no longer reach 2.5 GHz at 0.35 V. The plan
put the first at about 25% and the reset at 30% (19 counts). The ring bench at the fast corner (ff,
0.735 V, -20 C, schematic, `python3 tools/hand_run.py fast build/ring/ring_fast -- python3
benches/ring.py`, the run of tests/cases/band_curves_fast.csv) puts the slowest band 11.6% fast at
the bias cell's VHOLD of 0.4463 V, with 57.2% of reach down, and prints a drift of +13.6% to 110 C.
Together they give about 27%, 81 counts of 64, two counts inside 19. An earlier run of the same
bench (build/ring/base_fast) gave 83, on the very edge (failure note "Band search: REACH default on
the edge at the fast-hot end"). The reset is therefore 24 counts (37.5%), which leaves room for the
count's own error of one and for the supply, and stays far inside the band's reach. The ring bench at
the fast-hot end (ff, 0.735 V, 110 C, schematic, the run of tests/cases/band_curves_fast_hot_high.csv)
puts the slowest band 21.3% fast at the bias cell's VHOLD of 0.4465 V, and the logic bench's cold
start on those curves ends the search in band 15 with 78 counts of 64, 14 over, and locks at
2.29 us (model).

## Sequencer

| Code | State | HOLD | PUMP_EN | SAFE | LOCKED | Leaves for |
|---|---|---|---|---|---|---|
| 0 | OFF | 1 | 0 | 1 | 0 | PRECHARGE when enable is set |
| 1 | PRECHARGE | 1 | 0 | 1 | 0 | SEARCH after 100 REF cycles (0.4 us), SETTLE with band_override |
| 2 | SEARCH | 1 | 0 | 1 | 0 | SETTLE when the search is accepted, FAILED when refused |
| 3 | SETTLE | 0 | 1 | 1 | 0 | LOCK when lock_detect locks, FAILED after 500 REF cycles (2 us) |
| 4 | LOCK | 0 | 1 | 0 | 1 | SAFE_WAIT on a loss of lock, ref_lost, CONTROL.relock or enable cleared |
| 5 | FAILED | 1 | 0 | 1 | 0 | PRECHARGE on CONTROL.relock |
| 6 | LOST | 0 | 1 | 1 | 0 | PRECHARGE on CONTROL.relock |
| 7 | SAFE_WAIT | 0 | 1 | 1 | 0 | After 8 REF cycles (32 ns): OFF if enable is clear, else PRECHARGE after a relock write or with auto_relock, else LOST |

Clearing enable sends any other state to OFF at once, and CONTROL.relock sends any other enabled
state to PRECHARGE. ref_lost in SEARCH or SETTLE also relocks (or parks in LOST). A relock is a
whole calibration, precharge and search included. ref_watch is held clear through PRECHARGE, so the
REF_LOST pin and the pump gate are released there. lost_lock is set when LOCK is left on a loss of
lock or ref_lost, not on a commanded relock or a cleared enable.

During the search BAND follows the search, and after it the band found. With band_override set,
BAND is the BAND register, except in LOCK and SAFE_WAIT, where the pin keeps its value. An override
written in lock therefore takes effect at the next relock.

### Leaving lock

SAFE is low only in LOCK. SAFE is asynchronous to the pointer, which samples it when LOAD rises,
half an output cycle before the LOAD edge, and passes it through a second flop at the next LOAD
before it acts, so that a sample taken in the first flop's aperture has a whole group to resolve.
After SAFE rises the pointer therefore keeps stepping I + c for four and a half to eight and a half
output cycles. Each of those steps is at most 16 phases, two ring periods, so the pointer always
steps 16 within 16 ring periods, less than two FB periods, of SAFE rising. A change of BAND, HOLD
or PUMP_EN in that time moves the ring under a pointer that still takes short steps. At the fast corner band 8, the start of the search, runs 22%
faster than band 15, the band in use, and the model gave CLK_OUT periods of 406 ps at a relock
(failure note "Model: short CLK_OUT periods at a relock from lock").

Every way out of LOCK therefore passes SAFE_WAIT. It raises SAFE and drops LOCKED at once, and keeps
BAND, HOLD and PUMP_EN as they were for SAFE_CYCLES = 8 REF cycles (32 ns). The pump stays on,
because turning it off removes its drop across the filter resistor at once (40 uA x 526 ohm =
21 mV, 10% to 15% of the ring's frequency at 12 to 17.6 GHz/V). 32 ns is two FB periods of a ring
at 625 MHz. The band in use runs at 1.19 GHz or more at the bottom of the window (0.35 V) in every
band curve file written so far (schematic, tests/cases/band_curves_*.csv, each naming its ring
bench run), so the count has a factor of two in hand there and four in lock. A relock write during
SAFE_WAIT is kept. Every other state has had SAFE high for at least SAFE_CYCLES, so a relock, a
calibration restart or a cleared enable acts there at once.

With a lost reference SAFE rises from ref_lost in the FB domain, and PUMP_EN falls with it. REF is
stopped, so nothing in the REF domain moves, but the ring does. While REF is missing the PFD holds
DN, and the pump's drop across the filter resistor slows the ring (by 12% to 18% in the safe_entry
cases, see Results). When the pump stops, the ring returns to the voltage on C1, which has only
lost charge since lock. It stays below its lock frequency, so the pointer's late SAFE gives only
longer periods. When REF returns, the sequencer sees ref_lost two REF edges later and leaves LOCK
through SAFE_WAIT as above.

## Band search

VCTRL sits at VHOLD through the search, with the pump off. The search takes four probes of 32 REF
cycles (codes 8, then 4 or 12, and so on), each bit kept when the probe still counts more than 32
FB edges, which ends at the slowest code c that counts fast. It then counts c and c + 1 (14 and
15 when c is 15) over 64 REF cycles each, and the count nearer 64 wins, c on a tie. The pin takes
each code on the same edge as the search, and each window opens 3 REF cycles later. The count
lags FB by 1.5 REF cycles, so the first FB edge of a window comes at least 2 ns after the pin
changed. The search takes 4 x 35 + 2 x 67 + 1 =
275 REF cycles (1.1 us).

Calibration fails when the winner is code 0 and counts fewer than 64 - REACH, or code 15 and more
than 64 + REACH. A fast end code within REACH is accepted, because a part at the fast-hot end can
only cool, which slows the ring and raises VCTRL.

## Lock detection

The FB count is a 10-bit Gray counter in the FB domain, sampled on REF's falling edge through two
stages, since in lock every FB edge sits on a rising edge of REF. The count in the REF domain lags
its FB edges by 1.5 REF cycles, the same for every window, so window counts are exact.

- Lock: two windows of 32 REF cycles in a row with exactly 32 FB edges, 64 cycles (0.26 us) at
  the earliest.
- Loss: a window of 256 REF cycles off by more than one count (0.4%), or a net slip of two FB
  edges against REF cycles since lock. A single wobble of one count, from an edge on the sampling
  point, is allowed.

A ring 1% off loses lock in about 0.6 us, 2.5% off in about 0.26 us (logic bench, model, see Results).

## Lost reference

ref_watch keeps a 3-bit Gray count of REF's falling edges and samples it on FB through two
stages. A toggle would not do: sampled by FB edges that sit on its own transitions it can read the
same value for any number of edges in a row. ref_lost rises on the eighth FB edge after the last
REF edge, 40 ns in the logic bench's ref_stopped case (model), which turns the pump off after
4.03 mV of droop on the 354 pF filter. The count restarts at any change, so FB would have to run
eight times faster than REF for a false alarm.

## Synth logic

The synth takes the target word and its settings from the two handshakes, which no SAFE resets,
so a FREQ written during a relock is kept. RSTB clears the synth at once and is released on the
second QUARTER edge after it rises. SAFE passes two QUARTER flops (both set by RSTB) and then resets
the registers synchronously, so the third QUARTER rise after SAFE rises launches the reset word, and
leaving SAFE launches the first word at the third QUARTER rise after SAFE falls, loaded one output
cycle later. The pointer leaves S = 16 at the second LOAD after SAFE falls, which is one or two groups
before that first word, or with it when the first SAFE flop takes a whole group to decide. The reset
word is I = 15 with all four carries, a step of 16 like SAFE's, so those groups never run faster.
After RSTB both SAFE flops of the pointer start set, and the pointer steps 16 for one group more than
it would with one flop, which the reset word covers as well.

When SAFE rises the pointer's own SAFE acts at the second LOAD rise after it, one or two groups
before the reset word arrives, and until then it runs the words that the logic still launches. Every
change of I and C, the reset word included, is a launch from a QUARTER edge that the flow times to
the pointer, so no load can catch a mix of two words. The synthesizer cells bench's SAFE entry mode
checks this on transistors (SAFE entry on the synthesizer cells).

- Ramp: with ramp_enable the launched word is the ramp position, which starts at 15.999999 out of
  reset and moves toward the target by 2^k LSBs each logic cycle, landing on the target exactly.
  With the ramp off the target in force at an edge is launched at that edge, and the position
  follows it.
- Dither: each cycle's fraction gets r + d_k with |d_k| <= b = min(D, r, 1 - r), so a step is
  always I or I + 1, and r = 0 gets no dither. Each logic cycle draws four offsets from a 64-bit
  LFSR (x^64 + x^63 + x^61 + x^60 + 1, shifted 64 times a cycle so that every draw takes new bits,
  and reloaded with its seed if it ever reads zero). A draw is a sign bit and a 10-bit m, for an
  offset of (2m + 1) / 2048 of the bound with that sign, so both signs have the same 1024 sizes and
  the mean is zero in expectation. The sizes are scaled by the bound of the previous word, which
  keeps the multipliers off the launch path, and clipped to the bound of the word launched.
  CONTROL.dither_paired selects one of two modes:
  - Independent (dither_paired = 0, the reset): every cycle takes its own draw, as in the random
    dithering of A Novel Flying-Adder-Digital-to-Frequency-Converter-Based Large-N Frequency
    Multiplier (Section III.A). The accumulator leaves its undithered path, which breaks the
    carry pattern of a fraction such as 0.1. The mean over N cycles wanders by about
    b / sqrt(3N), 9.0e-4 for b = 0.1 over 4096 cycles, and the output's time error is a random
    walk.
  - Paired (dither_paired = 1): cycles 2 and 4 take the offsets of cycles 1 and 3 with the other
    sign. The mean over a group is exactly r, a group's carry count is the undithered one and the
    time error stays within D of its undithered value, but the carry pattern and its spur stay
    (doc/attempts/fractional_spur.md).
- Accumulator: acc plus the four dithered fractions, carry k from the integer part of each
  partial sum.

## Clock crossings

| From | To | Signal | Scheme |
|---|---|---|---|
| RSTB | REF, FB, QUARTER | reset | reset_sync in each domain |
| FB | REF | FB count | Gray code, two stages on REF's falling edge |
| FB | REF | ref_lost | two stages |
| REF | FB | REF edge count | Gray code, two stages |
| REF | FB | clear_ref_lost | asynchronous clear, released by reset_sync on FB |
| REF | QUARTER | FREQ target, synth settings | freq_sync toggle handshake |
| REF, FB | QUARTER | SAFE | two QUARTER stages, then a synchronous reset of the synth |

## Testbench

The logic bench (`benches/logic.py`, command bench `logic`) compiles tests/rtl/logic_tb.sv,
tests/rtl/loop_model.sv, tests/rtl/dither_replay.sv and the logic with `iverilog -g2012`, runs each case as its own `vvp` run
in $SIGNOFF_DIR, and prints `case_<name> = 1` for a pass or 0 for a miss, then `failures` (cases
missed) and `unknown_outputs`. It exits non-zero when iverilog or vvp fails or a case line is
missing or garbled. A band curve file that is missing or can't be read makes its case a miss, named
on stderr, and the other cases still run. The whole bench takes about 5 minutes of one core.

loop_model closes the loops with behavioural blocks:

- REF, rising edges at 2 ns + k x 4 ns, which a case can stop (it stays low).
- A tristate PFD whose state sets the pump current between edges, so its charge is exact, and a
  40 uA pump gated by PUMP_EN.
- The filter of the filter cell (526 ohm, 343 pF, 11 pF), with hold switches of 90 ohm on C1 and
  5.8 kohm on C2 to VHOLD, and a VHOLD buffer that gives at most 1 mA.
- The ring from a band curve file: each band interpolated in VCTRL (shape-preserving between the
  points, straight past them, never below zero) on a 1 mV grid that benches/logic.py writes.
- A divider by 10, and FB to the logic with an optional delay and jitter.
- The synthesizer: each output cycle takes S phases of the ring, and the pointer loads I and C one
  output cycle after the QUARTER edge that launched them. SAFE is sampled half a cycle before that
  load and passes a second stage at the next one, so the pointer steps 16 from the second load
  after a sample finds SAFE high. QUARTER rises every fourth output cycle. The model flags the
  output cycles that step 16 because of SAFE and keeps the shortest output and QUARTER periods.

The model integrates in steps of at most 20 ps, split at every REF and FB edge. Cases that need no
loop run an ideal ring at 2.5 GHz whose FB edges sit on REF's rising edges, plus an offset and
jitter where the case asks. A fault that the loop can't correct is a ring forced off by a factor
until HOLD next rises, which the next precharge clears.

Cold starts and the safe_entry cases run on the ring bench's band curve files
(tests/cases/band_curves_<setting>.csv), and the other closed-loop cases on synthetic curves in tests/cases/logic_synthetic_*.csv, each of
which gives its formula in its header. A cold start must pick a band within two counts of the best
one at VHOLD, which the bench works out from the curves.

dither_replay is a copy of the synth logic's accumulator and dither written apart from rtl/synth.sv,
with the LFSR shifted one bit at a time through its written-out taps. It follows every group that
the synth launches from its reset release, with the word, D, dither_enable and dither_paired in
force at each QUARTER edge. A dither case ramps to its word at D = 0.1 and then runs 4096 output
cycles (N), in which:

- every launched I and C must equal the replay's, which checks each output cycle's step bit for bit,
- every step of the loop model's output must be I or I + 1,
- the largest offset must lie within the bound b = min(D, r, 1 - r) and above half of it,
- the mean of the steps, completed by the accumulator's start and end values, must lie within
  4 b / sqrt(3N) of FREQ in the independent mode, which is 3.6e-3 for b = 0.1 and 7.2e-4 for
  b = 0.02, and within 1e-4 in the paired mode,
- in the paired mode every group's carry count must be that of the undithered accumulator.

The statistical bound of the independent mode is four standard deviations of the mean of N uniform
offsets, so a healthy LFSR misses it about once in 16000 records. The seed is fixed, so a record
either passes or fails every run.

A safe_entry case arms a watch before each disturbance of lock. From the rise of SAFE it records
the first change of BAND, HOLD or the sequencer's PUMP_EN (before the ref_lost gate), compared with
their values at arming, since a faulty sequencer changes them in the same time step as SAFE. It
also records the ring's range until the model's pointer steps 16 and 8 ns (two REF cycles) have
passed. The first change must come after both. The pointer must take SAFE 5 to 9 output cycles after
it rises, counted as the loop model ends them, which is what its two flops on LOAD allow and what
one flop (1 to 5) would not. The ring must stay within 0.5% of its frequency at
SAFE, or with REF stopped no more than 0.5% above its frequency in lock.

## Results

Every figure here is from the logic bench, RTL in Icarus 13 around the behavioural loop model, run
as `python3 tools/hand_run.py typical build/logic/final -- python3 benches/logic.py` at commit
740f498 (about 9 minutes of one core on a shared machine). Times are from the release of RSTB.

| Case | Curves | Checks | Result |
|---|---|---|---|
| cold_start_typical | band_curves_typical.csv (ring bench, schematic) | Lock within 3 us of RSTB with no register write, a band within two counts of the best (7 or 8), filter within 1 mV of VHOLD at the final pair, 2 us in lock | pass, band 7 with 64 of 64, search done at 1.52 us, lock at 1.77 us, VCTRL 0.424 V |
| cold_start_slow | band_curves_slow.csv (ring bench, schematic) | The same | pass, band 1 with 64 of 64, lock at 1.90 us, VCTRL 0.404 V |
| cold_start_fast | band_curves_fast.csv (ring bench, schematic) | The same, band 14 or 15 | pass, band 15 with 72 of 64, lock at 2.03 us, VCTRL 0.430 V |
| cold_start_slow_cold | band_curves_slow_cold.csv (ring bench, schematic) | The same, band 0 | pass, band 0 with 56 of 64, lock at 1.77 us, VCTRL 0.420 V |
| cold_start_fast_hot_low | band_curves_fast_hot_low.csv (ring bench, schematic) | The same, band 14 or 15 | pass, band 14 with 65 of 64, lock at 1.90 us, VCTRL 0.401 V |
| cold_start_fast_hot_high | band_curves_fast_hot_high.csv (ring bench, schematic) | The same, band 14 or 15 | pass, band 15 with 78 of 64, lock at 2.29 us, VCTRL 0.406 V |
| safe_entry_typical, _slow, _fast, _slow_cold, _fast_hot_low, _fast_hot_high | band_curves_<setting>.csv (ring bench, schematic) | After a cold lock: a band override written in lock leaves BAND alone, then CONTROL.relock, lost lock (ring pulled 2.5% slow), enable cleared and set, REF stopped for 1 us, each followed by a relock and 0.3 us in lock. At each rise of SAFE the watch above. No output period under 490 ps and no QUARTER period under 1.96 ns after the first lock | pass. First change of BAND, HOLD or PUMP_EN 32.0 ns after SAFE (1000 to 1003 ns with REF stopped), pointer at S = 16 3.49 to 7.12 ns (5 to 9 output cycles) after SAFE, ring within 0.23% of its value at SAFE. With REF stopped the ring went from 2.04 to 2.19 GHz at SAFE up to 2.32 to 2.39 GHz. Shortest output period 494.1 ps (slow_cold), shortest QUARTER 1.990 ns |
| reach_13_percent | synthetic fast_hot_low, slowest band 13% fast at VHOLD | Search ends at band 15 and is accepted, lock | pass, 72 of 64, lock at 2.03 us |
| reach_25_percent | synthetic fast_hot_high, 25% fast | The same | pass, 80 of 64, lock at 2.29 us |
| band_zero | only band 0 reaches 2.5 GHz | Band 0, lock | pass, 65 of 64, lock at 1.77 us |
| midway | bands 8.8% apart, 2.5 GHz midway, three FB phases | Band 7 or 8, lock within 3 us each run | pass, band 7 (66 to 67 of 64), lock at 1.77 to 1.90 us |
| calibration_fails_slow | band 0 counts 38 | FAILED, calibration_failed, pump off, SAFE and HOLD high, no lock for 2 us | pass |
| calibration_fails_fast | band 15 counts 98 | The same | pass |
| lock_timeout | no VCTRL gain | FAILED 2 us after the search | pass |
| oscillator_low | typical, ring 1% low after lock | Loss within two windows of 256, lost_lock, SAFE, automatic relock, lost_lock cleared by a write of 1 | pass, flagged after 0.62 us, relocked at 6.62 us |
| oscillator_high | typical, ring 1% high, auto_relock clear | Loss, state LOST for 2 us with no relock, relock on CONTROL.relock | pass, flagged after 0.62 us |
| oscillator_high_2p5 | typical, ring 2.5% high | Loss and automatic relock | pass, flagged after 0.26 us |
| fb_offset | ideal ring, FB at -60, -30, 0, 30, 60 ps with +-15 ps of jitter | Lock within three windows of 32 after the search, 2 us in lock | pass, 64 REF cycles each |
| ref_stopped | typical, REF stopped for 2 us | REF_LOST within 60 ns, SAFE high, LOCKED and PUMP_EN low through the stop, relock, sticky bits | pass, REF_LOST after 40 ns, 4.03 mV of droop after 2 us |
| freq_range | ideal ring | 9.0 and 0.999999 and 0.0 refused and flagged, last good word kept in the synth, 15.0 and 15.999999 accepted | pass |
| ramp_dither_low | ideal ring, ramp to 10.02, D = 0.1, independent | 4096 output cycles of 10 or 11 phases, every group the replay's, mean within 7.2e-4, largest offset within its bound and above half of it | pass, mean 10.0194616 (-5.4e-4), 1024 groups replayed |
| ramp_dither_high | ideal ring, ramp to 15.98, D = 0.1, independent | The same with 15 or 16 phases | pass, mean 15.9795114 (-4.9e-4) |
| ramp_dither_10p1 | ideal ring, ramp to 10.1, D = 0.1, independent | The same with 10 or 11 phases, mean within 3.6e-3 | pass, mean 10.0972562 (-2.7e-3) |
| ramp_dither_low_paired | ideal ring, ramp to 10.02, D = 0.1, paired | 10 or 11 phases, every group the replay's with the undithered carry count, mean within 1e-4 | pass, mean 10.0200005 |
| ramp_dither_high_paired | ideal ring, ramp to 15.98, D = 0.1, paired | The same with 15 or 16 phases | pass, mean 15.9799995 |
| ramp_dither_10p1_paired | ideal ring, ramp to 10.1, D = 0.1, paired | The same with 10 or 11 phases | pass, mean 10.1000004 |
| freq_write_ramp | ideal ring, ramp to 15.5 turned to 12.0 | Every word a ramp step, no step change over one phase | pass |
| freq_write_relock | ideal ring, FREQ written during a relock | First word the new one with the ramp off, 15.999999 and a ramp with it on | pass |
| ramp_lost_lock | ideal ring, 2.5% fault halfway down a ramp | After SAFE falls, first word 15.999999, every word a ramp step, no step change over one phase | pass |
| registers | ideal ring | Reset values, field widths, dither_paired read back and passed to the synth logic, relock reads 0, enable, band override skips the search | pass |
| reset_seed_0, 11, 23, 37, 41 | none | Outputs at their reset values 1 ns into RSTB, with the clocks stopped and held; no unknown output to 3 us after the release | pass, unknown_outputs = 0 |

The bench prints `failures = 0` and `unknown_outputs = 0`. The routed netlist gets a reset test of
its own in the flow bench, through a cold lock on the loop model and four launched words (Logic flow,
section Gate-level reset test).

The three independent cases draw the same first offsets, since the LFSR starts from its seed at
every reset, and those draws happen to sit about 2.7 standard deviations below zero. Over 64
records of 4096 cycles at 10.1 from the Python replay of the logic, the record means spread by
9.07e-4 against the 9.02e-4 of b / sqrt(3N), and all 262144 cycles together lie -1.05e-4 from the
word, within one standard deviation. tests/test_noise.py (test_dither_mean_and_bound) holds that
spread within 30% and the overall mean within four standard deviations.

Each check was also shown to fail on a changed copy of the RTL (build/logic/mutants, the same
testbench): FB sampled on REF's rising edge (fb_offset, lock after 192 cycles at 0 ps), the first
word after SAFE set to 10.0 (ramp_lost_lock, freq_write_relock), REACH of 5 (cold start on the 13%
set), no loss of lock (oscillator cases), no ref_watch, a pump not gated by ref_lost (ref_stopped),
no FREQ range check (freq_range), no lock timeout (lock_timeout) and the pump on in FAILED
(calibration_fails_fast).

tests/test_logic_rtl.py runs the dither checks on changed copies: an LFSR shifted 63 times a cycle
(ramp_dither_low misses on the replay), signs that lean one way in both the logic and the replay
(ramp_dither_10p1 misses on its mean alone) and pairs of one sign in both (ramp_dither_low_paired
misses on its group carry count alone). It also runs safe_entry on a loop model with one SAFE flop,
which misses on the pointer's 5 to 9 cycles.

The safe_entry check was shown to fail the same way (build/sequencer/mutants, fast curves) on the
sequencer as it was before SAFE_WAIT (BAND 15 to 8 and HOLD up in the same time step as SAFE, the
ring up to 3.52 GHz before the pointer took SAFE, an output period of 356.4 ps and a QUARTER period
of 1.740 ns), on SAFE_WAIT skipped
for a relock write, for lost lock or for a cleared enable alone, on a band override applied in
lock (output period of 488.4 ps) and on SAFE_CYCLES of 1 (tests/test_logic_rtl.py, run again with
SAFE_CYCLES at 8).

The model bench co-simulates the same logic with the behavioural loop fitted at a corner. At the
fast corner, `python3 tools/hand_run.py fast build/sequencer/model_fast -- python3 benches/model.py`
gives min_period_ps = 499.5, quarter_min_safe_ns = 2.337, quarter_min_locked_ns = 1.999,
quarter_violations = 0, lock_us = 2.03, relock_us = 2.04 and ref_relock_us = 2.046 (model). At its
forced relock CLK_OUT goes from 500 ps to 800 ps when the pointer takes SAFE, and HOLD and BAND 8
follow 16 ns after SAFE. That run had one SAFE flop in the model's synthesizer and SAFE_CYCLES of 4.

With two SAFE flops on LOAD in model/synthesizer.sv and SAFE_CYCLES of 8, the model bench at
typical (`python3 tools/hand_run.py typical build/model/typical -- python3 benches/model.py` at
commit 8e4a2bd, model) gives min_period_ps = 499.3 through cold start, forced relock and a lost
reference, quarter_min_safe_ns = 2.833, quarter_min_locked_ns = 1.999, quarter_violations = 0,
lock_us = 1.774, relock_us = 1.80, ref_relock_us = 1.806 and 4.12 mV of droop without REF. The
same at the fast corner (build/model/fast of the same commit) gives min_period_ps = 499.3,
quarter_min_safe_ns = 2.333, quarter_min_locked_ns = 1.999, quarter_violations = 0,
lock_us = 2.03, relock_us = 2.056, ref_relock_us = 2.062 and 4.63 mV of droop, and at the slow
corner (build/model/slow) min_period_ps = 498.5, quarter_min_safe_ns = 3.034,
quarter_min_locked_ns = 1.995, quarter_violations = 0, lock_us = 1.774, relock_us = 1.928,
ref_relock_us = 1.806 and 4.07 mV. The slow run's drift sweep at -20 C needed a second,
stretched window, which the ring bench's code takes by itself. tests/test_model_synthesizer.py drives the
model's synthesizer on an ideal 2.5 GHz ring and checks that either edge of SAFE changes the period
from the second LOAD edge after it, with the edge in mid group and 20 ps before and 10 ps after a
LOAD edge, and that a copy with one flop changes it at the first.

The synth bench still meets its rows with the extended synth logic behind its wrapper:
`python3 tools/hand_run.py typical build/logic/synth_typical_2 -- python3 benches/synth.py` gives
min_period_ps = 499.16 and switch_cycles = 1 (schematic, typical, band 7 at 0.4242 V).
