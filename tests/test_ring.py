import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ring  # noqa: E402

GHZ = 1e9


# BAND OVERLAP
def test_overlap_is_the_least_distance_to_an_edge_of_the_best_pair():
    ranges = [(2.6 * GHZ, 3.2 * GHZ), (2.4 * GHZ, 2.9 * GHZ), (2.2 * GHZ, 2.7 * GHZ), (2.0 * GHZ, 2.45 * GHZ)]
    # pair 1-2: edges 2.4, 2.9, 2.2, 2.7 give 0.1 GHz, 4% of 2.5 GHz
    assert ring.band_overlap(ranges) == pytest.approx(4.0)


def test_overlap_picks_the_best_pair_in_either_order():
    good = [(2.2 * GHZ, 2.8 * GHZ), (2.1 * GHZ, 2.9 * GHZ)]
    poor = [(2.45 * GHZ, 3.0 * GHZ), (2.4 * GHZ, 2.6 * GHZ)]
    assert ring.band_overlap(good + poor) == pytest.approx(12.0)
    assert ring.band_overlap(poor + good) == pytest.approx(12.0)


def test_overlap_is_negative_when_no_pair_holds_the_target():
    ranges = [(2.6 * GHZ, 3.0 * GHZ), (2.55 * GHZ, 2.9 * GHZ), (2.1 * GHZ, 2.4 * GHZ)]
    assert ring.band_overlap(ranges) < 0


def test_overlap_refuses_a_reversed_or_single_range():
    with pytest.raises(ring.BenchError):
        ring.band_overlap([(2.6 * GHZ, 2.4 * GHZ), (2.2 * GHZ, 2.8 * GHZ)])
    with pytest.raises(ring.BenchError):
        ring.band_overlap([(2.2 * GHZ, 2.8 * GHZ)])


# BAND SPACING
def test_spacing_is_the_largest_step_in_either_order():
    falling = [3.0 * GHZ, 2.9 * GHZ, 2.6 * GHZ, 2.5 * GHZ]
    assert ring.band_spacing(falling) == pytest.approx(100 * 0.3 / 2.6)
    assert ring.band_spacing(falling[::-1]) == pytest.approx(100 * 0.3 / 2.6)


def test_spacing_refuses_a_missing_frequency():
    with pytest.raises(ring.BenchError):
        ring.band_spacing([2.5 * GHZ, 0.0, 2.4 * GHZ])


# TUNING CURVE
def test_control_for_a_known_line():
    controls = [0.35, 0.425, 0.50]
    curve = ring.fit(controls, [2.0 * GHZ + 4 * GHZ * (v - 0.35) for v in controls])
    assert ring.control_for(curve, 2.5 * GHZ) == pytest.approx(0.475, abs=1e-4)


def test_control_for_refuses_a_band_that_misses():
    curve = ring.fit([0.35, 0.425, 0.50], [1.0 * GHZ, 1.2 * GHZ, 1.4 * GHZ])
    with pytest.raises(ring.BenchError):
        ring.control_for(curve, 2.5 * GHZ)


def differential(frequency, stop, step=2e-12):
    time = np.arange(0, stop, step)
    p0 = 0.2 + 0.2 * np.sin(2 * np.pi * frequency * time)
    p4 = 0.4 - p0
    return time, [p0, p4, np.full_like(time, 0.42), np.full_like(time, 1e-3)]


def test_band_frequency_and_power_from_half_periods():
    time, columns = differential(2.5 * GHZ, 6e-9)
    found = ring.band_frequencies(time, columns, [1e-9, 3e-9], 1.5e-9)
    assert found[0][0] == pytest.approx(2.5 * GHZ, rel=1e-3)
    assert found[1][1] == pytest.approx(0.42e-3, rel=1e-3)


def test_band_frequency_refuses_a_window_without_two_half_periods():
    time, columns = differential(0.5 * GHZ, 6e-9)
    with pytest.raises(ring.BenchError):
        ring.band_frequencies(time, columns, [1e-9], 0.5e-9)


# PHASE SPACING
def phase_edges(spacing, period=400e-12, cycles=6):
    starts = np.cumsum([0.0] + list(spacing[:-1]))
    return [start + period * np.arange(cycles) for start in starts]


def test_adjacent_spacing_of_known_phases():
    spacing = [50e-12, 52e-12, 48e-12, 50e-12, 50e-12, 49e-12, 51e-12, 50e-12]
    found = ring.adjacent_spacing(phase_edges(spacing), 400e-12)
    assert found == pytest.approx(spacing, abs=1e-15)


def test_swapped_phases_show_as_a_large_error():
    edges = phase_edges([50e-12] * 8)
    edges[3], edges[4] = edges[4], edges[3]
    found = ring.adjacent_spacing(edges, 400e-12)
    assert found[3] == pytest.approx(350e-12)
    assert ring.worst_error(found) == pytest.approx(300e-12)


def test_adjacent_spacing_refuses_seven_phases():
    with pytest.raises(ring.BenchError):
        ring.adjacent_spacing(phase_edges([50e-12] * 8)[:7], 400e-12)


def test_worst_error_in_either_order():
    spacing = [50e-12, 53e-12, 48e-12, 50e-12, 50e-12, 49e-12, 50e-12, 50e-12]
    assert ring.worst_error(spacing) == pytest.approx(3e-12)
    assert ring.worst_error(spacing[::-1]) == pytest.approx(3e-12)


def test_spacing_scaled_to_the_target():
    assert ring.at_target([50.2e-12], 2.49 * GHZ) == pytest.approx([50.2e-12 * 2.49 / 2.5])
    with pytest.raises(ring.BenchError):
        ring.at_target([50e-12], 0.0)


# REGULATOR RESPONSE
def test_step_response_of_a_first_order_supply():
    period, start, tau = 400e-12, 2e-9, 1e-9
    time = np.arange(0, 12e-9, 1e-12)
    vreg = 0.42 + 0.02 * (time > start) * (1 - np.exp(-(time - start) / tau))
    vreg = vreg + 0.005 * np.sin(2 * np.pi * time / period)
    assert ring.step_response(time, vreg, period, start) == pytest.approx(np.log(9) * tau, rel=0.05)


def test_step_response_refuses_a_flat_supply():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(ring.BenchError):
        ring.step_response(time, np.full_like(time, 0.42), 400e-12, 2e-9)


def test_crossings_refuse_a_garbled_record():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)


def test_band_reach_is_the_least_side_of_the_worst_band():
    ranges = [(2.0e9, 3.0e9), (1.9e9, 2.6e9)]
    at_hold = [2.5e9, 2.3e9]
    assert ring.band_reach(ranges, at_hold) == pytest.approx(100 * 0.3 / 2.3)
    assert ring.band_reach(ranges[::-1], at_hold[::-1]) == pytest.approx(100 * 0.3 / 2.3)


def test_band_reach_fails_on_a_band_that_does_not_hold_vhold():
    with pytest.raises(ring.BenchError):
        ring.band_reach([(2.0e9, 2.4e9)], [2.5e9])
    with pytest.raises(ring.BenchError):
        ring.band_reach([(2.0e9, 3.0e9)], [])
