# Ring: the unkicked start was measured as a band frequency

## What failed

At the slow-cold crossing the unkicked retry of the ring bench read band 0 at VCTRL 0.35 V as 0.634 GHz and band 1 as 1.255 GHz, although band 0 is the faster band (at 0.425 V the order was right, 2.643 against 2.517 GHz). The bench printed that table and its rows passed.

## Cause

Without a kick the ring sits in its balanced state until numerical noise grows. Run alone, band 0 at 0.35 V left the balanced state at about 8 ns and reached full swing at 10.5 ns. As it started, its current pulled VREG from 0.3555 V down to 0.2966 V, and the regulator took more than 4 ns to bring it back, so the half periods in the window that opened at 12 ns shrank from 0.98 ns to 0.60 ns. Before the start, P0 - P4 also crossed zero every 3 ns with a few microvolts of swing. The measurement counted crossings and never checked swing or the agreement of the periods.

## Fix

A band window is now measured only on a settled oscillation: two whole periods or more, a peak of |P0 - P4| of at least 80% of VREG in every half period, and whole periods that agree within 0.5%. Otherwise the bench fails and names the band and VCTRL. A band whose window fails is run once more in a sweep of its own, with every settling time doubled, and fails for good if it is still not settled. With allow_stopped set (for the model bench), a window that never swings past 10% of VREG reads 0 Hz. The ring is started by a charge kick (see ring-kicked-operating-point.md), and the start-up time from the balanced state with no kick at all is measured separately by `python3 benches/ring.py startup`.

## Run

The bench's sweep deck for band 0 at VCTRL 0.35 V, unkicked, run alone at slow-cold in build/ring/sc_exp (`python3 tools/hand_run.py slow build/ring/sc_exp --temp -20 -- ...`), schematic. The unit tests `test_slow_first_period_of_a_start_fails` and `test_growing_oscillation_in_the_first_window_fails_naming_band_and_control` in tests/test_ring.py cover it.
