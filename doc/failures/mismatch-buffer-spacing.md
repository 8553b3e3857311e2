# Adjacent spacing error under mismatch, set by the buffers

## What failed

The spacing bench at typical with 30 threshold-offset seeds, on the phase buffer whose mirror loads were 8 fins at 20 nm and whose bias mirrors were 1 to 16 fins at 40 nm, reads a worst adjacent-phase error of 12.23 ps (seed spacing-01, ph2 to ph3) against the 4 ps of the phase_spacing row. The systematic part is 0.004 ps, and the spread of one spacing over the seeds is 3.19 ps at one sigma, almost four times the 0.85 ps that the budget gives ring and buffer together.

## Cause

Seed spacing-01 was run again with the offsets of all but one group of devices set to zero, so that each group's share of the error shows with the same draw.

| Devices with offsets | Devices | Worst error (ps) |
|---|---|---|
| every IP device | 371 | 12.23 |
| ring | 96 | 0.89 |
| buffers, all devices | 80 | 6.47 |
| buffer mirror loads (Nld, Nlo, 8 fins) | 16 | 3.53 |
| buffer bias mirrors (Ndi, Nmr, Npb, Ntl) | 32 | 1.55 |
| buffer input pairs (Nin, Nip, 32 fins) | 16 | 1.06 |
| buffer output inverters (Npo, Nno, 8 fins) | 16 | 0.52 |
| bias, regulator, mux and divider | 195 | 0.02 |

The ring stays near its 0.6 ps share. The buffer's input pair was sized for a 5 mV offset, but its mirror load and output inverter had 8 fins each (10.6 mV sigma), and its bias mirrors 1 to 16 fins. The offsets do not add in quadrature. The buffer's devices together give 6.5 ps, and with the ring's and the rest the error doubles again. We read this as an amplifier output node with a slow edge, on which every offset of the load and of the inverter threshold turns into delay.

## Fix

None within the bench, which judges the circuits as they are. The buffer needs an offset budget for its load, bias mirrors and output stage as well as for its input pair. Larger and longer mirror load devices, larger bias mirrors and a faster edge at the amplifier output are the directions that the table points to. Each change must then be checked against the buffer's delay, power and the ring's load. The buffer now has long, wide mirrors (load 16 fins at 160 nm, bias mirrors 160 nm with four times the fins, same ratios and currents), and the spacing bench reads 2.97 ps over the 30 seeds (the phase_spacing attempts, attempt 2).

## Run

`python3 tools/hand_run.py typical build/mismatch/spacing_typical -- python3 benches/spacing.py` for the 30 seeds. The table comes from `python3 tools/hand_run.py typical build/mismatch/dev/partial_tt -- python3 build/mismatch/dev/partial.py spacing-01 PATTERN`, a scratch driver that runs seed spacing-01 at band 7 and 0.4242 V with delvtrand set to 0 on every device whose instance path does not match PATTERN (for example `'^xbuffer\d\.n(ld|lo)$'`).
