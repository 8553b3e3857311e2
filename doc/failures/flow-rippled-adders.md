# Flow: synth carries a nanosecond late at the slow corner

## What failed

The first run of the logic through the OpenROAD flow reached clock-tree synthesis with a worst setup
slack of -968 ps at the slow corner after the post-CTS repair, on 19 endpoints of the synth logic
(C[3:0] and the accumulator). Repair had only moved it from -1106 ps on the Yosys netlist, so the
run was stopped during detailed routing.

## Cause

Two things added up on the path from the launch word to the carries:

- The platform's synthesis script extracts full adders and maps them to the kit's FA and HA cells,
  which left ripple carry chains of 15 to 20 cells where Yosys would have built a parallel-prefix
  adder.
- The RTL summed the four dithered fractions as a chain of four adders, and each offset waited for
  two comparisons in a row (size against D, then the result against the fraction's room).

## Fix

- flow/config.mk clears ADDER_MAP_FILE, so no full adders are extracted and the carries stay
  parallel-prefix. On the unchanged RTL this alone moved the Yosys netlist from -1106 ps to -474 ps.
- rtl/synth.sv builds each partial sum as an adder tree of its own, and picks the offset
  min(size, D, room) from three comparisons made side by side. The change keeps every register,
  port and cycle of the logic. A random test of the old and new datapath in Icarus (150000 vectors
  weighted to the ends of the fraction, D and the sizes, 84280 of them with a non-zero offset) found
  no difference in the offsets, the four sums or the carries.

## Run

`make -C flow finish NUM_CORES=2` at commit b55fd62 (figures from the CTS log
4_1_cts.log), and `make synth` of the same flow with each RTL variant in its own work folder under
build/, timed at the slow corner in OpenSTA with ideal clocks.
