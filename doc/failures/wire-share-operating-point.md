# Wire shares: no DC operating point of the whole IP

## What failed

The first share deck placed the whole IP (spice/gazfa.sp with the synthesizer) at one DC operating point, with RSTB high, HOLD high and the pump off, to probe every wired net in one place. ngspice found no operating point. It reported a singular matrix at a dynamic node of the divider's majority stage, then dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, after about ten minutes of one core.

## Cause

With RSTB high the divider clock follows the isolating inverter of phase 0, which sits mid-rail while the ring is at its balanced point. The TSPC stages then have nodes that no device holds at DC, and the pointer and toggle see mid-rail phases as well.

## Fix

The shares use two decks. The loop blocks sit in the loop bench's own netlist with REF low, the pump off, HOLD high and the divider in reset (its clock parked), with the PFD's idle state as a .nodeset, as the loop bench starts it. The pointer, mux and toggle sit in the synthesizer in reset with SAFE high and the phases frozen at the rails. Both decks reach an operating point in seconds.

## Run

A scratch deck of spice/gazfa.sp at typical, in a folder made by `python3 tools/hand_run.py typical build/wires/scratch/op -- true`, run with `ngspice -b`.
