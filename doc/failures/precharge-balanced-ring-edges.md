# Precharge bench: a balanced ring's rounding noise read as ring edges

## What failed

The first analysis of the typical precharge run refused it with "the ring runs before RSTB rises at 19.01 ns". In that run the ring did not start until 41.7 ns, when VREG had jumped to 0.31 V, and up to then P0 and P4 sat together at about 40 mV.

## Cause

With EN low at the operating point the ring is exactly balanced, so P0 - P4 holds only rounding error, 6 uV at most before RSTB. The analysis took every rising zero crossing of P0 - P4 as a ring edge, and that noise crossed zero three times before RSTB.

## Fix

A ring edge is now a rising zero crossing of P0 - P4 that comes up from below -20 mV and goes on above +20 mV (`ring_edges`). A stopped ring gives no edge, and a running ring at 0.3 V of VREG swings 0.6 V peak to peak, far past the band. A unit test feeds a balanced ring with 0.1 mV of noise and must find no cycle. The same waves then gave 96 ring periods from 41.7 ns, every one at full swing.

## Run

`python3 tools/hand_run.py typical build/precharge/dev_typical -- python3 benches/precharge.py --analyse`, on the waves of a development run of the same deck with the regulator of commit edd1ed5.
