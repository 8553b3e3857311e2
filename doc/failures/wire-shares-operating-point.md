# Wire shares: no operating point of the held loop

## What failed

`python3 tools/wire_loads.py shares` at commit a5dbe73 (build/wire_loads/shares_typical) failed in its first deck: the operating point of the loop bench's netlist held still (REF low, pump off, HOLD high so that VCTRL sits at VHOLD, band 7, divider in reset), which the share bench needs before it ties every net to its DC level. ngspice reported "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping had all failed, with singular-matrix warnings at the PFD's FB input, the pump's switch nodes and a ring stage's stack node.

## What was tried

Each on the same deck, at typical, each failing the same way:

1. ngspice's default sparse solver instead of KLU.
2. Node sets of VCTRL, the filter's C1 node and VREG at VHOLD (0.425 V), on both solvers.
3. The same with the eight ring phases at 0.21 V, half of VREG, where the balanced ring sits.
4. The same with the ring's kicked start (P0 and P1 at 0 V, P4 and P5 at VHOLD) as node sets.
5. itl1=1000 with 100 gmin and 100 source steps, on both solvers; gmin raised to 1e-9 S; gear integration for the transient step.
6. The deck without its eight phase buffers (a diagnosis only): it failed too, so the buffer's long mirrors alone do not explain it.
7. Continuation: a DC sweep of the main supply from 0.3 V (where the point solved) up to 0.7 V in 2 mV steps before the operating point, on both solvers; the sweep lost the point on the way up.

## Cause

Not found. The share bench needs the ring's balanced operating point, which is unstable: while ngspice ramps the sources or steps in time to reach it, the ring starts to oscillate, so neither source stepping nor the transient operating point can settle, and Newton from the default start does not reach it. The earlier share run, on the circuits before the phase buffer's mirrors were lengthened, had found it.

## Fix

The shares no longer need an operating point. Doubling every wire load adds the wires' capacitance again to each node, so a delay set by those nodes moves by the share of their capacitance that the wires hold. `python3 tools/wire_loads.py shares` runs each block's timing at cwire = 0.15 fF and 0.30 fF (the ring period and the buffer delay from a kicked run of the ring bench's oscillator, the divider and PFD benches, a pump pulse, and the synthesizer cells bench's word run), and the Wire shares section of doc/wire_loads.rst gives each share. The AC share bench was removed.

