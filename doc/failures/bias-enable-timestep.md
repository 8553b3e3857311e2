# Bias: time step collapses at the enable edge

## What failed

Transient runs that raise the bias EN aborted with "Timestep too small" at node enb, 5 to 70 ps into the edge, at typical, fast and the slow-cold crossing. The inverter alone runs cleanly.

## Cause

We did not find a circuit fault. Gear integration, trtol, gmin and rshunt did not help, while a tighter charge tolerance did. The local truncation error estimate of the BSIM-CMG charges seems to stall on the 0.15 fF node.

## Fix

Every deck that moves EN uses `.options chgtol=1e-17` and drives EN through 1 kohm. All five corners and crossings then run.

## Run

`build/pump/h_fast/s.log` from the scratch start-up deck `build/pump/bt.cir` at the fast corner.
