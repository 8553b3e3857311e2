# Release bench: the cells' supply filter still charging at the first release

## What failed

The sign-off run of the merged tree (commit eddec40, `bash .ci/run` in a fresh clone) stopped the
bench synth_release at typical with "no whole high and low time of CLK_OUT after the release at
1.3262 ns", so the row reset_release had no value. Every other bench and all four planted faults
passed.

## Cause

Two changes met for the first time in that tree. The release decks start their transient from zero
(`uic`, doc/failures/release-operating-point.md), and the synthesizer cells now run from VDD through
50 ohm and 100 pF (doc/failures/synth-supply-step.md). The filter's node starts at 0 V under `uic`
and needs several of its 5 ns time constants to reach VDD, so at the first release, 1.33 ns into
the run, the pointer, mux and toggle were still on a few hundred millivolts. Each change had passed
the bench on its own.

## Fix

The release deck sets the filter's node to VDD at the start (`.ic v(xsynth.vcells)`), since on chip
the filter has settled long before any release, with a unit test of the line. The bench then passed
at typical with no fault and a release margin of 150.89 ps (`signoff sim signoff/gazfa.toml
synth_release --corner typical` on the tree of commit 4ee2ee9, 2.14 CPU minutes, schematic).
