# Wire shares: negative capacitance from a driving-point probe

## What failed

The first share bench took each net's capacitance as the imaginary part of its driving-point admittance over omega at 2.5 GHz, from an AC current into the net with every other net free. Ten nets came out negative, among them the source node of the bias cell's beta multiplier (-22 fF), the tail of the hold buffer (-1.1 fF) and the diode side of every phase buffer (-6.8 fF), and the bench stopped. The same probe swept from 1 GHz to 10 THz on that deck read the ring's phase node P0 as 746 fF at 1 GHz, 66 fF at 10 GHz and 38 fF from 1 THz up.

## Cause

A driving-point admittance holds more than capacitance. A source or diode node looks inductive above the pole of the node that drives its gate, and the ring at its balanced point resonates near its own frequency. A high probe frequency removes the transconductance but also hides every capacitor behind a switch, such as the band capacitors.

## Fix

The AC deck ties every free net to a DC source at its operating-point voltage, and switches one source at a time to 1 V AC. The current drawn is the net's admittance to every other net with all of them at AC ground, and its imaginary part over omega is the net's whole capacitance, the figure an extraction reports. Transconductance only enters the real part. Every net is then positive, and the phase node reads 86 fF.

## Run

`python3 tools/wire_loads.py shares --out build/wires/scratch` with the driving-point probe, stopped at "xbias.src does not look capacitive at 2.5 GHz". The sweep was a copy of its AC deck with `ac dec 1 1e9 1e13`, run with `ngspice -b` in the same folder.
