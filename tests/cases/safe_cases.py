"""Writes the SAFE sweep test waveforms (safe_*.txt) in ngspice wrdata layout."""

from pathlib import Path

import numpy as np

VDD = 0.7
EDGE = 10e-12
STOP = 10e-9
HERE = Path(__file__).resolve().parent

# LOAD rises: a settled one, a rising point at -20 ps, a falling point at +10 ps, its late take by the
# first SAFE flop, and the second flop's take of that
LOAD_RISES = (1.0e-9, 2.5e-9, 4.5e-9, 6.5e-9, 8.5e-9)
SAFE_RISE, SAFE_FALL = 2.48e-9, 4.51e-9
FIRST_RISE, FIRST_FALL = 2.53e-9, 6.55e-9
HELD_RISE, HELD_FALL = 4.54e-9, 8.54e-9


def pulses(intervals):
    """Breakpoints of trapezoids crossing half the supply at each (rise, fall) pair."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points + [(STOP, points[-1][1])]


def clock_edges(short_in_first, short_in_second):
    """CLK_OUT rising edges every 500 ps, with one short period ending in each point's window."""
    periods = [500e-12] * 19
    periods[6] = short_in_first
    periods[12] = short_in_second
    return 0.2e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def waves(short_in_first, short_in_second):
    mux = 0.23e-9 + 0.25e-9 * np.arange(39)
    clock = clock_edges(short_in_first, short_in_second)
    load = [(rise, rise + 270e-12) for rise in LOAD_RISES]
    signals = [
        pulses([(edge, edge + 100e-12) for edge in mux]),
        pulses([(edge, edge + 200e-12) for edge in clock]),
        pulses(load),
        pulses([(SAFE_RISE, SAFE_FALL)]),
        pulses([(FIRST_RISE, FIRST_FALL)]),
        pulses([(HELD_RISE, HELD_FALL)]),
        [(0.0, VDD), (STOP, VDD)],
    ] + [[(0.0, 0.0), (STOP, 0.0)]] * 7
    time = np.unique(np.concatenate([[when for when, _ in signal] for signal in signals]))
    columns = []
    for signal in signals:
        columns += [time, np.interp(time, *zip(*signal))]
    return np.column_stack(columns)


def main():
    np.savetxt(HERE / "safe_short_after_fall.txt", waves(470e-12, 430e-12), fmt="%.9e")
    np.savetxt(HERE / "safe_short_after_rise.txt", waves(430e-12, 470e-12), fmt="%.9e")
    lines = (HERE / "safe_short_after_rise.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:40] + " 0.7e-9x"
    (HERE / "safe_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
