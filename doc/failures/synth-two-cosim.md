# Second Icarus instance in one deck

## What failed

The first plan for the synth bench used two d_cosim instances with `simulation="ivlng"`, one for the synth logic and one for the FREQ stimulus. ngspice stopped the second instance with "This VVP simulation has already run and can not be reused", and its outputs never moved.

## Cause

ivlng runs the Icarus engine from its shared library, which holds one simulation a process. Every d_cosim instance of a deck that uses Icarus must therefore live in one compiled image.

## Fix

The bench writes one Verilog top (`synth_bench`) that instantiates the `synth_cosim` wrapper and applies the FREQ schedule itself, and the deck has a single d_cosim instance. The FREQ writes are timed from the QUARTER edges that the top sees, so every hand-off lands in the output cycle of its group that the schedule asks for.

## Run

A two-instance probe deck in build/synth/probe (ngspice 45, Icarus 13), typical supply.
