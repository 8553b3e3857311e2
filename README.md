# GAZFA

GAZFA is per-tile clock IP for a many-tile accelerator. An integer-N charge-pump PLL multiplies a
250 MHz reference by 10 to 2.5 GHz, and the eight phases of its ring oscillator, 50 ps apart, feed
a flying-adder synthesizer. The synthesizer gives each tile its own clock, with a period of
FREQ x 50 ps for FREQ from 10.0 to 15.99 (2.0 GHz down to 1.25 GHz), and a new FREQ takes effect
on the next output cycle while the PLL stays locked. The design is pre-layout, on the ASAP7
low-threshold FinFET models (nmos_lvt, pmos_lvt), at 0.7 V +-5% from -20 C to 110 C.

```
REF --> PFD -UP/DN-> PUMP --VCTRL--> REGULATOR --VREG--> RING (4 NAND stages, BAND[3:0])
         ^            ^  FILTER (R, C1, C2, HOLD)                 | P0..P7, 50 ps apart
         |           BIAS -> pump, regulator, buffers, VHOLD      v
         +---- DIVIDER /10 <-------------- BUFFER x8 (CML to CMOS)
                                               | eight phases
 CONTROL logic (REF domain)                    v
 sequencer, band search,       SYNTHESIZER: POINTER -> MUX 8:1 -> TOGGLE -> CLK_OUT
 lock detect, registers                  ^ I[3:0], C[3:0]          | CLK_OUT/4
                               SYNTH logic: ramp, fraction accumulator, dither
```

## Results

RESULTS_TABLE

## Use

Two commands do the whole set-up on a fresh machine (Python packages from requirements.txt, the
Verilog-A oscillator compiled by OpenVAF into build/osdi):

| Command | What it does |
|---|---|
| `make loop` | Runs the PLL on transistors at the typical corner from the lock point with a 40 ps phase step, and plots the lock transient into doc/plots/lock_typical.png (`CORNER=slow` or `fast` for the others) |
| `make check` | Runs the unit tests, then `signoff run signoff/gazfa.toml`, then prints the open items |

`make ring` and `make synth` run those benches at one corner (`CORNER=typical` by default), and
`make pending` prints the open items.

The project needs the `signoff` command, which is this design's sign-off. It runs the benches of
signoff/gazfa.toml at the typical, slow and fast corners and holds each figure to the limits in
signoff/gazfa.limits.toml, a copy of the locked limits of the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items,
signoff/pending, which also names every part of the specification that is not built yet.
It also needs ngspice 45 with the XSPICE code models and the Icarus co-simulation (d_cosim),
OpenVAF, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, and the parents synthesizer and gazfa |
| rtl/ | SystemVerilog of the synth logic and its co-simulation wrapper |
| benches/ | Command benches run by signoff, and the measurement code they share |
| model/ | Linear loop, behavioural loop with the Verilog-A oscillator, and the model's entry point |
| tests/ | Unit tests of the measurement code, the model and the logic |
| doc/ | Design review, loop timing, failure notes and design attempts |
| signoff/ | The sign-off configuration, the locked limits and the open items |
