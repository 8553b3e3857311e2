# Lost reference: pump turned off late

## What failed

In the first ref_stopped run of the logic bench, REF_LOST rose 50 ns after the last REF edge, and the
filter had lost 5.08 mV by the end of the 2 us stop, past the 5 mV that the model's lost-reference run
allows. With REF gone the PFD holds DN, so the pump sinks 40 uA until PUMP_EN falls.

## Cause

ref_watch raised ref_lost after eight FB samples of an unchanged REF count, on top of the two FB edges
that its synchroniser takes and the one of the comparison, so the pump ran for about ten FB edges. The
ring also slows by about 12% as soon as DN pulls VCTRL down across the filter resistor, which stretches
each of those edges.

## Fix

ref_lost now rises on the eighth FB edge after the last REF edge, counting the synchroniser's edges: the
count of unchanged samples stops at LIMIT - 3. The same run gives REF_LOST 40 ns after the last REF edge
and 4.03 mV of droop after 2 us (model).

## Run

`vvp -n logic_tb.vvp +case=ref_stopped +curves=curves_logic_synthetic_typical.txt` in build/logic/dev
(the logic bench's testbench and loop model with the synthetic typical curves).
