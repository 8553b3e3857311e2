import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
from pfd import (average_power, charge_gain, clock_pwl, gain_figures, pulse_after, pulse_figures,  # noqa: E402
                 tag_of, zero_offset)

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


# STATIC OFFSET
SWEEP = np.array([-8, -4, 0, 4, 8]) * PS


def charges_for(zero, gain=40e-6, offsets=SWEEP):
    return gain * (offsets - zero)


@pytest.mark.parametrize("zero", [-2.6 * PS, 3.1 * PS, 0.0])
def test_zero_of_a_straight_charge_curve(zero):
    assert zero_offset(SWEEP, charges_for(zero)) == pytest.approx(zero, abs=1e-16)


def test_zero_does_not_depend_on_slope_sign_or_order():
    charges = charges_for(-2.6 * PS)
    assert zero_offset(SWEEP, -charges) == pytest.approx(-2.6 * PS, abs=1e-16)
    assert zero_offset(SWEEP[::-1], charges[::-1]) == pytest.approx(-2.6 * PS, abs=1e-16)


def test_zero_interpolates_only_between_its_neighbours():
    # A bent curve: the far points must not pull the answer
    charges = np.array([-900e-18, -200e-18, -40e-18, 120e-18, 800e-18])
    assert zero_offset(SWEEP, charges) == pytest.approx(1 * PS, abs=1e-16)


def test_zero_on_a_sample_point():
    assert zero_offset(SWEEP, charges_for(4 * PS)) == pytest.approx(4 * PS, abs=1e-16)


@pytest.mark.parametrize("charges", [charges_for(-12 * PS), charges_for(12 * PS), np.zeros(5) + 1e-18])
def test_zero_outside_the_sweep_fails(charges):
    with pytest.raises(MeasureError):
        zero_offset(SWEEP, charges)


def test_two_crossings_fail():
    with pytest.raises(MeasureError):
        zero_offset(SWEEP, np.array([1.0, -1.0, -1.0, 1.0, 1.0]) * 1e-16)


@pytest.mark.parametrize("offsets, charges", [(SWEEP[:1], charges_for(0.0)[:1]), (SWEEP, charges_for(0.0)[:-1]),
                                              (SWEEP, np.where(SWEEP > 0, np.nan, -1e-16)),
                                              (np.array([-4, 0, 0, 4]) * PS, np.array([-1.0, -0.5, 0.5, 1.0]) * 1e-16)])
def test_zero_rejects_garbled_input(offsets, charges):
    with pytest.raises(MeasureError):
        zero_offset(offsets, charges)


def test_charge_gain_is_the_pump_current():
    assert charge_gain(SWEEP, charges_for(-2.6 * PS)) == pytest.approx(40e-6)
    assert charge_gain(SWEEP, -charges_for(-2.6 * PS)) == pytest.approx(-40e-6)
    with pytest.raises(MeasureError):
        charge_gain(np.zeros(3), np.ones(3))


def test_clock_rises_where_asked_and_inverts():
    rises = [1e-9, 5e-9 + 3 * PS]
    for inverted, before, after in ((False, "0", "{vdd}"), (True, "{vdd}", "0")):
        pairs = clock_pwl(rises, 15 * PS, inverted)[len("PWL("):-1].split()
        times, levels = [float(t) for t in pairs[0::2]], pairs[1::2]
        starts = [times[k - 1] for k in range(1, len(times)) if levels[k - 1] == before and levels[k] == after]
        assert starts == pytest.approx(rises, abs=1e-16)
        assert all(b >= a for a, b in zip(times, times[1:]))
