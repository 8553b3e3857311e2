# Power bench: the flow found no libraries under make

## What failed

The first `make power CORNER=typical` after the power bench began to run the flow stopped 20 seconds
in, at the flow's first Yosys step, with "read_liberty -overwrite -setattr liberty_cell -lib" and no
file name. The bench failed as it should, with no power figure. The same flow command had run to
5_1_grt.odb from a shell.

## Cause

The make that runs the bench passes its command-line variables down to every sub-make in MAKEFLAGS,
and a command-line variable overrides an assignment in a makefile. CORNER=typical thus replaced the
CORNER = WC of flow/config.mk, and the platform's LIB_FILES, which it builds from
$(CORNER)_NLDM_LIB_FILES, came out empty. Under signoff no make is in between, so the sign-off run
would not have met this.

## Fix

The bench starts the flow with MAKEFLAGS, MFLAGS, MAKEOVERRIDES, MAKELEVEL, GNUMAKEFLAGS and MAKEFILES
taken out of its environment. tests/test_power.py checks that these variables are dropped and others
kept. The flow bench starts `make -C flow all` with the environment it was given, so `make flow
CORNER=...` should meet the same failure. That was not run, but with " -- CORNER=typical" in MAKEFLAGS
the ORFS Makefile prints an empty LIB_FILES for this design.

## Run

`make power CORNER=typical` at commit 1a0b295 (run folder build/power/typical, log logic/flow.log),
then again at commit e784de1, which ran to the end with the flow's figures.
