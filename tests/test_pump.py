import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
from pump import (REFERENCE_NS, clock_edges, mismatch_pct, net_charge, period_charges, settle_time,  # noqa: E402
                  start_time)


# MISMATCH
def test_mismatch_known_value():
    # 42 against 38 is 4 over a mean of 40
    assert mismatch_pct([40.0, 42.0], [40.0, 38.0]) == pytest.approx(10.0)


def test_mismatch_picks_worst_in_either_order():
    up, down = [40.0, 41.0, 44.0], [40.0, 40.0, 40.0]
    assert mismatch_pct(up, down) == pytest.approx(400 / 42)
    assert mismatch_pct(up[::-1], down) == pytest.approx(400 / 42)
    assert mismatch_pct(down, up) == pytest.approx(400 / 42)


def test_mismatch_is_not_halved_or_doubled():
    assert mismatch_pct([41.0], [39.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("up, down", [([], []), ([40.0], [40.0, 40.0]), ([40.0], [-40.0]),
                                      ([0.0], [40.0]), ([np.nan], [40.0])])
def test_mismatch_rejects_bad_input(up, down):
    with pytest.raises(MeasureError):
        mismatch_pct(up, down)


# CHARGE
def test_charge_of_a_rectangle():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 2e-9) & (time < 2.04e-9), 40e-6, 0.0)
    assert net_charge(time, current, 0, 4e-9) == pytest.approx(1.6e-15, rel=0.03)


def test_charge_keeps_sign_and_cancels():
    time = np.linspace(0, 4e-9, 4001)
    up = np.where((time >= 1e-9) & (time < 1.04e-9), 40e-6, 0.0)
    down = np.where((time >= 3e-9) & (time < 3.02e-9), -40e-6, 0.0)
    assert net_charge(time, up + down, 0, 4e-9) == pytest.approx(0.8e-15, rel=0.05)
    assert net_charge(time, -(up + down), 0, 4e-9) == pytest.approx(-0.8e-15, rel=0.05)


def test_charge_window_cuts_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.ones(4)
    assert net_charge(time, current, 0.5, 2.25) == pytest.approx(1.75)


@pytest.mark.parametrize("start, stop", [(1.0, 0.5), (-1.0, 2.0), (0.0, 5.0)])
def test_charge_rejects_window_outside(start, stop):
    with pytest.raises(MeasureError):
        net_charge([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, stop)


def test_charge_rejects_garbled_waveform():
    with pytest.raises(MeasureError):
        net_charge([0.0, 1.0], [1.0], 0.0, 1.0)


def test_period_charges_split_by_period():
    period = REFERENCE_NS * 1e-9
    time = np.linspace(0, 3 * period, 30001)
    current = np.zeros_like(time)
    for k, width in enumerate((40e-12, 60e-12, 20e-12)):
        centre = (k + 0.5) * period
        current[(time >= centre) & (time < centre + width)] = 40e-6
    charges = period_charges(time, -current, 3)
    assert charges == pytest.approx([-1.6e-15, -2.4e-15, -0.8e-15], rel=0.03)


def test_period_charges_refuse_a_short_run():
    time = np.linspace(0, REFERENCE_NS * 1e-9, 101)
    with pytest.raises(MeasureError):
        period_charges(time, np.zeros_like(time), 2)


def test_clock_edges_move_only_the_offset_edge():
    text = clock_edges([0, 20], high="1", low="0")
    pairs = text[len("PWL("):-1].split()
    times = [float(value) for value in pairs[0::2]]
    levels = pairs[1::2]
    rises = [times[i] for i in range(1, len(times)) if levels[i - 1] == "0" and levels[i] == "1"]
    assert rises[0] == pytest.approx(0.5 * REFERENCE_NS * 1e-9 + 10e-12)
    assert rises[1] - rises[0] == pytest.approx(REFERENCE_NS * 1e-9 + 20e-12)


# SETTLING
def exponential(tau, time):
    return 0.425 * (1 - np.exp(-time / tau))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    # within 5 mV of 0.425 V after tau * ln(85)
    assert settle_time(time, [exponential(30e-9, time)], 0.425, 5e-3) == pytest.approx(30e-9 * np.log(85), rel=0.01)


def test_settle_time_takes_the_slower_signal_and_the_start():
    time = np.linspace(0, 1e-6, 100001)
    fast, slow = exponential(20e-9, time), exponential(40e-9, time)
    expected = 40e-9 * np.log(85)
    assert settle_time(time, [fast, slow], 0.425, 5e-3) == pytest.approx(expected, rel=0.01)
    assert settle_time(time, [slow, fast], 0.425, 5e-3) == pytest.approx(expected, rel=0.01)
    assert settle_time(time, [slow, fast], 0.425, 5e-3, start=5e-9) == pytest.approx(expected - 5e-9, rel=0.01)


def test_settle_time_sees_an_overshoot():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.where(time < 500e-9, 0.425 + 0.02 * (time > 100e-9), 0.425)
    assert settle_time(time, [signal], 0.425, 5e-3) == pytest.approx(500e-9, abs=2e-10)


def test_settle_time_rejects_unsettled_or_missing():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(time, [exponential(1e-6, time)], 0.425, 5e-3)
    with pytest.raises(MeasureError):
        settle_time(time, [], 0.425, 5e-3)
    with pytest.raises(MeasureError):
        settle_time(time, [np.full(1000, 0.425)], 0.425, 5e-3)


# BIAS START
def test_start_time_of_a_rising_line():
    time = np.linspace(0, 100e-9, 100001)
    line = np.where(time < 5e-9, 0.0, 0.3 * (1 - np.exp(-(time - 5e-9) / 2e-9)))
    # within 1 mV of 0.3 V after tau * ln(300), counted from the enable at 5 ns
    assert start_time(time, line, 0.3, 5e-9) == pytest.approx(2e-9 * np.log(300), rel=0.01)


def test_start_time_fails_when_the_cell_stays_off_or_elsewhere():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        start_time(time, np.zeros_like(time), 0.3)
    with pytest.raises(MeasureError):
        start_time(time, 0.25 * (1 - np.exp(-time / 2e-9)), 0.3)


def test_start_time_rejects_a_missing_waveform():
    with pytest.raises(MeasureError):
        start_time(np.array([0.0]), np.array([0.3]), 0.3)
    with pytest.raises(MeasureError):
        start_time(np.linspace(0, 1e-9, 11), np.full(11, np.nan), 0.3)
