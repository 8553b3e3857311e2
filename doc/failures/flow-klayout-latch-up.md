# Flow: the platform's KLayout deck on the routed logic

## What failed

The flow bench first counted the platform's KLayout deck (asap7.lydrc, the flow's `make drc`) in
flow.violations. On the routed logic the deck had given no count after 24 minutes, and a second run
of the deck as shipped (`klayout -b -r asap7.lydrc` on the final GDS of the flow's hand run) was still
running after 84 minutes, so the bench could not finish inside any time-out the sign-off can give it.

## Cause

Nearly all of that time went to the latch-up rule ACTIVE.LUP.1, which grows the active area of every
device by 30 um and looks for a tap inside it. On a 55 um block the grown shapes merge into a few
hundred large polygons (590 in the deck's log), each touching a great many devices, and the rule ran
on one core both in the deck's deep mode and in a copy with deep mode off.

## Fix

flow.violations counts the detailed router's own check against the technology LEF's rules, read
from its DRC report and held equal to the routing metrics (doc/flow.md, Design rules). The KLayout
deck stays a make target of its own, and its missing count is an open item (``flow.klayout_drc``).
