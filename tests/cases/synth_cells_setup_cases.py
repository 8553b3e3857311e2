"""Writes the pointer setup test waveforms (synth_cells_setup_*.txt) in ngspice wrdata layout."""

from pathlib import Path

import numpy as np

VDD = 0.7
EDGE = 10e-12
PHASE = 50e-12
FIRST_RISE = 1e-9
LAG = 20e-12              # CLK_OUT rise to QUARTER rise
MUX_LEAD = 30e-12         # mux edge to CLK_OUT edge
LOAD_DELAY = 20e-12       # CLK_OUT fall to LOAD rise
LOAD_HOLD = 40e-12        # CLK_OUT rise to LOAD fall
HERE = Path(__file__).resolve().parent

# Two groups under SAFE, the base word (I = 15, C0 set), then I1 falls 410 ps after QUARTER 2 and is
# taken, and rises 610 ps after QUARTER 3 and is late, so the word without I1 runs two groups.
BASE, AWAY = (16, 15, 15, 15), (14, 13, 13, 13)
GROUPS = [(16,) * 4, (16,) * 4, BASE, AWAY, AWAY, BASE]
I1_FALL, I1_RISE = (2, 410e-12), (3, 610e-12)


def pulses(intervals, stop):
    """Breakpoints of trapezoids crossing half the supply at each (rise, fall) pair."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points + [(stop, points[-1][1])]


def level(changes, start, stop):
    """A level that starts at `start` and flips at each change time."""
    points, value = [(0.0, start * VDD)], start
    for when in changes:
        points += [(when - EDGE / 2, value * VDD), (when + EDGE / 2, (1 - value) * VDD)]
        value = 1 - value
    return points + [(stop, value * VDD)]


def waves():
    periods = np.array([step for group in GROUPS for step in group], dtype=float) * PHASE
    rises = FIRST_RISE + np.concatenate([[0.0], np.cumsum(periods)])
    stop = rises[-1] + 300e-12
    clock = [(rise, rise + period / 2) for rise, period in zip(rises, periods)]
    mux = [(rise - MUX_LEAD, rise - MUX_LEAD + period / 4) for rise, period in zip(rises, periods)]
    mux += [(fall - MUX_LEAD, fall - MUX_LEAD + period / 4) for (_, fall), period in zip(clock, periods)]
    last = [4 * n + 3 for n in range(len(GROUPS))]
    quarter = [(rises[k] + LAG, rises[k + 2] + LAG) for k in last[:-1]]
    load = [(clock[k][1] + LOAD_DELAY, rises[k + 1] + LOAD_HOLD) for k in last[:-1]]
    i1 = [rises[last[n]] + LAG + delay for n, delay in (I1_FALL, I1_RISE)]
    signals = [pulses(sorted(mux), stop), pulses(clock, stop), pulses(quarter, stop), pulses(load, stop)]
    for bit, start in zip(("i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3"), (1, 1, 1, 1, 1, 0, 0, 0)):
        signals.append(level(i1 if bit == "i1" else [], start, stop))
    time = np.unique(np.concatenate([[when for when, _ in signal] for signal in signals]))
    columns = []
    for signal in signals:
        columns += [time, np.interp(time, *zip(*signal))]
    return np.column_stack(columns), rises


def main():
    data, rises = waves()
    np.savetxt(HERE / "synth_cells_setup_two_points.txt", data, fmt="%.9e")
    np.savetxt(HERE / "synth_cells_setup_truncated.txt", data[data[:, 0] < rises[-5] - 100e-12], fmt="%.9e")
    lines = (HERE / "synth_cells_setup_two_points.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:40] + " 0.7e-9x"
    (HERE / "synth_cells_setup_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
