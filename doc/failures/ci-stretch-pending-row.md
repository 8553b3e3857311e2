# Sign-off: a pending row under a stretch row failed the run

## What failed

The first sign-off run with the model bench ended SIGNOFF FAIL. Every row that the run did not meet was covered by its pending row, but the spec check failed the item pending/fractional_spur with "nothing fails under the pending row gazfa:spec:fractional_spur: remove the row".

## Cause

fractional_spur is a stretch row. signoff prints a missed stretch row as a note and fails nothing on it, so a pending row NAME:spec:fractional_spur covers nothing, and signoff counts an idle pending row as a fault of the list.

## Fix

The miss stays in signoff/pending, with its figure and its attempt, under the key stretch.fractional_spur, which has no colon and is not a row that signoff judges. The next run ended SIGNOFF OPEN.

## Run

`bash .ci/run` in a fresh clone of commit 1623699 (49 minutes, SIGNOFF FAIL), then of commit abb7cd9 (50 minutes, SIGNOFF OPEN).
