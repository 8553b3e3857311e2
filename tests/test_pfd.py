import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
from pfd import average_power, gain_figures, pulse_after, pulse_figures, tag_of  # noqa: E402

PS = 1e-12


def pulse(time, begin, end, vdd=0.7, active_high=True):
    high = (time >= begin) & (time < end)
    return np.where(high if active_high else ~high, vdd, 0.0)


# PULSES
def test_pulse_after_finds_the_first_whole_pulse():
    time = np.arange(0, 2000) * PS
    signal = pulse(time, 100 * PS, 140 * PS) + pulse(time, 1100 * PS, 1180 * PS)
    begin, end = pulse_after(time, signal, 0.35, 500 * PS)
    assert begin == pytest.approx(1100 * PS, abs=1 * PS)
    assert end - begin == pytest.approx(80 * PS, abs=0.5 * PS)


def test_pulse_after_reads_an_active_low_pulse():
    time = np.arange(0, 1000) * PS
    signal = pulse(time, 300 * PS, 345 * PS, active_high=False)
    begin, end = pulse_after(time, signal, 0.35, 0.0, active_high=False)
    assert end - begin == pytest.approx(45 * PS, abs=0.5 * PS)


def test_pulse_after_fails_with_no_pulse():
    time = np.arange(0, 1000) * PS
    with pytest.raises(MeasureError):
        pulse_after(time, np.zeros_like(time), 0.35, 0.0)
    with pytest.raises(MeasureError):
        pulse_after(time, pulse(time, 900 * PS, 2000 * PS), 0.35, 0.0)


def figures_for(up, dn, complement_lag=0.0):
    return pulse_figures({"up": up, "upb": (up[0] + complement_lag, up[1]),
                          "dn": dn, "dnb": dn})


def test_widths_and_reset_of_a_leading_reference():
    figures = figures_for((100 * PS, 160 * PS), (120 * PS, 160 * PS))
    assert figures["up"] == pytest.approx(60 * PS)
    assert figures["dn"] == pytest.approx(40 * PS)
    assert figures["difference"] == pytest.approx(20 * PS)
    assert figures["reset"] == pytest.approx(40 * PS)


def test_difference_changes_sign_with_the_leading_input():
    figures = figures_for((120 * PS, 160 * PS), (100 * PS, 160 * PS))
    assert figures["difference"] == pytest.approx(-20 * PS)
    assert figures["reset"] == pytest.approx(40 * PS)


def test_skew_takes_the_worst_edge_of_either_sign():
    assert figures_for((100 * PS, 140 * PS), (100 * PS, 140 * PS), 3 * PS)["skew"] == pytest.approx(3 * PS)
    assert figures_for((100 * PS, 140 * PS), (100 * PS, 140 * PS), -3 * PS)["skew"] == pytest.approx(3 * PS)


# GAIN
OFFSETS = np.array([-100, -20, -5, 0, 5, 20, 100]) * PS


def test_unit_gain_with_a_static_offset():
    figures = gain_figures(OFFSETS, OFFSETS - 3 * PS)
    assert figures["gain"] == pytest.approx(1.0)
    assert figures["gain_centre"] == pytest.approx(1.0)
    assert figures["offset"] == pytest.approx(-3 * PS)
    assert figures["linearity"] == pytest.approx(0.0, abs=1e-15)


def test_double_gain_is_seen():
    assert gain_figures(OFFSETS, 2 * OFFSETS)["gain"] == pytest.approx(2.0)


def test_dead_zone_shows_in_the_centre_gain():
    differences = np.where(np.abs(OFFSETS) <= 5 * PS, 0.0, OFFSETS - np.sign(OFFSETS) * 5 * PS)
    figures = gain_figures(OFFSETS, differences)
    assert figures["gain_centre"] == pytest.approx(0.0)
    assert figures["linearity"] > 2 * PS


def test_gain_rejects_missing_points():
    with pytest.raises(MeasureError):
        gain_figures(OFFSETS[:2], OFFSETS[:2])
    with pytest.raises(MeasureError):
        gain_figures(OFFSETS, OFFSETS[:-1])
    with pytest.raises(MeasureError):
        gain_figures(np.array([-100, -20, 20, 100]) * PS, np.array([-100, -20, 20, 100]) * PS)


def test_offset_tags():
    assert [tag_of(offset) for offset in (-100, 0, 5)] == ["m100", "0", "p5"]


# POWER
def test_power_of_a_pulsed_supply_current():
    # 100 uA drawn for a tenth of each 4 ns period at 0.7 V is 7 uW
    time = np.linspace(0, 12e-9, 120001)
    current = np.where(np.mod(time, 4e-9) < 0.4e-9, -100e-6, 0.0)
    assert average_power(time, current, 2e-9, 6e-9, 0.7) == pytest.approx(7e-6, rel=0.01)
    assert average_power(time, -current, 2e-9, 6e-9, 0.7) == pytest.approx(-7e-6, rel=0.01)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasureError):
        average_power(time, np.zeros_like(time), 3e-9, 5e-9, 0.7)
    with pytest.raises(MeasureError):
        average_power(time, np.zeros_like(time), 2e-9, 1e-9, 0.7)
