# Precharge bench: the model fit moved under it

## What failed

`make precharge CORNER=fast` ran its 60 ns transistor ramp and then stopped twice. First the model fit raised "fit() missing 1 required positional argument: 'steps'". Once that was mended, the bench stopped on "the fit's lock point is missing".

## Cause

The model bench began running its decks on a pool of workers. Its fit then took the pool as an argument, and the lock point moved out of the fit into a step of its own. The precharge bench imports the model bench's fit and reads the regulator offset from the fit's lock deck, so both changes reached it. Its unit tests use saved fits and never call the fit, so they did not fail.

## Fix

The precharge bench fits through the model bench's steps with one worker (commit fbe24c6), then runs the model's lock point into the fit folder (commit 3a495a6). The second fast run used `--analyse` on the same transistor waves and gave -0.11%.
