# Synth seed whose ring had not settled in the trim run

## What failed

In the sign-off run of `bash .ci/run` at commit a43d682, seed synth-10 failed with "the ring has not settled in the short run (periods spread 2.15%)". The other nine seeds read 497.19 ps at worst with one switch cycle.

## Cause

The short run that trims a seed's VCTRL reads the ring between 6 and 9 ns. With some offsets the ring and regulator start more slowly, as seeds spacing-06 and spacing-29 did in the spacing bench, so the periods in that window still spread by more than 0.5%.

## Fix

In that short run the seed's ring period was still growing by about 1.7 ps every two cycles at 8.9 ns: it settles with a time constant of about 2 ns and was 3% fast at 6 ns. A seed whose short run has not settled now runs again with every release (cells, logic, SAFE) and the trim window doubled (SAFE at 12 ns, the ring read from 12 to 18 ns), and its whole run uses the same doubled releases, so the synthesizer starts on a settled ring as it would in lock (benches/synth.py, STRETCHES; tests/test_synth.py, test_a_slowly_settling_ring_is_trimmed_in_the_stretched_window). The short run now has the oscillator with the synthesizer's mux alone as the load of the phases (the phases reach no other cell of the synthesizer, and the ring sees only the buffers' inputs), 371 devices against the whole run's 936, and draws the same offsets device by device for the oscillator as the whole run. On seeds synth-01 and synth-04 it read the ring at 2.5183 and 2.4868 GHz, as the short runs with the whole synthesizer held in reset had.

## Run

- The failure: the sign-off run of a43d682 (build/signoff/gazfa/spec/synth/typical/seeds.txt of that run).
- The retry: `GAZFA_WORKERS=4 python3 tools/hand_run.py typical build/hand/synth_typical -- python3 benches/synth.py` at 14a9e37. Seed synth-10's short run spread 2.16% again, its second short run settled, and its whole run with the releases doubled read 498.66 ps and one switch cycle (schematic). All ten seeds met both rows, 497.10 ps at worst (seed synth-02).
- The mux-loaded short run: seeds synth-10 and synth-03 through the bench's own `seed_run` at 663ec3e (build/hand/seeds_check): 498.72 and 497.87 ps, one cycle each, synth-10 again with its releases doubled.
