# Band search: REACH default on the edge at the fast-hot end

## What failed

With REACH at the plan's 19 counts, a cold start of the logic bench on the ring's fast-corner band
table, raised by the ring's own +15% drift to stand in for 110 C, ended the search at band 15 with 83
counts of 64. That is exactly 64 + 19, so it was accepted only because the rule refuses counts above
the limit, and a count one higher, which the counting allows, would have failed a healthy part.

## Cause

The plan expected the slowest band to count about 25% fast at VHOLD at ff, 0.735 V, 110 C. The ring
bench at the fast corner already puts that band 13% fast at VHOLD (0.4461 V) at -20 C, and its drift to
110 C is +15%, which gives about 30%.

## Fix

REACH resets to 24 counts (37.5%). The band still reaches 2.5 GHz from far further out (about 1.4 GHz
at 0.35 V when hot), and a part that can't calibrate is still refused: the synthetic set whose slowest
band counts 98 fails, and so does the one whose fastest band counts 38. The fast-hot band curve files of
the ring bench are to confirm the value.

## Run

`vvp -n logic_tb.vvp +case=cold_start +curves=curves_preview_fast_hot.txt` in build/logic/dev, on a table
made from build/ring/base_fast/bands.txt (`python3 tools/hand_run.py fast build/ring/base_fast -- python3
benches/ring.py`) with every frequency raised by 15%, and the calibration cases of the logic bench.
