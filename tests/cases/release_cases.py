"""Writes the reset release test waveforms (release_*.txt) in ngspice wrdata layout."""

from pathlib import Path

import numpy as np

VDD = 0.7
EDGE = 10e-12
STOP = 6e-9
HERE = Path(__file__).resolve().parent

# The mux output passes P0. RSTB rises at 1.32 ns with the mux output low, and the toggle starts on
# the second mux edge after it; it falls at 3.3 ns and rises again at 4.3 ns with the mux output
# high, where CLK_OUT rises at once, as the toggle did with its flops cleared by RSTB itself.
MUX_RISES = 0.13e-9 + 0.4e-9 * np.arange(15)
RELEASES, ASSERT = (1.32e-9, 4.3e-9), 3.3e-9
CLOCK = [(1.77e-9, 2.17e-9), (2.57e-9, 2.97e-9), (4.34e-9, 4.57e-9), (4.97e-9, 5.37e-9), (5.77e-9, STOP)]

# Gated data of the h and m flops, and their clocks ch and ck 20 and 25 ps after each mux rise. The
# first release's data rises in the mux low time, 150 ps (dh) and 140 ps (dm) before the next clock
# rise. The second's rises 170 ps (dh) and 185 ps (dm) after the clock rise before it.
DATA_H = [(1.60e-9, 1.79e-9), (4.32e-9, 4.36e-9)]
DATA_M = [(1.615e-9, 2.5e-9), (4.34e-9, 5.0e-9)]


def pulses(intervals):
    """Breakpoints of trapezoids crossing half the supply at each (rise, fall) pair."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
        if fall < STOP:
            points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points + [(STOP, points[-1][1])]


def waves():
    signals = [
        pulses([(rise, rise + 200e-12) for rise in MUX_RISES]),
        pulses(CLOCK),
        pulses([(RELEASES[0], ASSERT), (RELEASES[1], STOP)]),
        pulses(DATA_H),
        pulses([(rise + 20e-12, rise + 220e-12) for rise in MUX_RISES]),
        pulses(DATA_M),
        pulses([(rise + 25e-12, rise + 225e-12) for rise in MUX_RISES]),
    ]
    time = np.unique(np.concatenate([[when for when, _ in signal] for signal in signals]))
    columns = []
    for signal in signals:
        columns += [time, np.interp(time, *zip(*signal))]
    return np.column_stack(columns)


def main():
    np.savetxt(HERE / "release_two_points.txt", waves(), fmt="%.9e")
    lines = (HERE / "release_two_points.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:40] + " 0.7e-9x"
    (HERE / "release_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
