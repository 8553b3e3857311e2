import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import band_curves  # noqa: E402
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


LABEL = "band 0 at VCTRL 0.3500 V"


def differential(frequency, stop, step=2e-12, envelope=None, supply=0.42):
    """P0, P4, VREG and ring current of a ring at a frequency (Hz, or a function of time), full swing
    unless an envelope is given."""
    time = np.arange(0, stop, step)
    rate = frequency(time) if callable(frequency) else np.full_like(time, frequency)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    amplitude = envelope(time) if envelope else 1.0
    p0 = supply / 2 * (1 + amplitude * np.tanh(3 * np.sin(phase)) / np.tanh(3))
    p4 = supply - p0
    return time, [p0, p4, np.full_like(time, supply), np.full_like(time, 1e-3)]


def settled(time, columns, start, length, allow_stopped=False):
    return ring.settled_frequency(time, columns[0] - columns[1], columns[2], start, length, LABEL, allow_stopped)


def test_settled_oscillation_passes_with_its_frequency_and_power():
    time, columns = differential(2.5 * GHZ, 6e-9)
    found = ring.band_frequencies(time, columns, [1e-9, 3e-9], [1.5e-9, 1.5e-9], [LABEL, LABEL])
    assert found[0][0] == pytest.approx(2.5 * GHZ, rel=1e-3)
    assert found[1][1] == pytest.approx(0.42e-3, rel=1e-3)


def test_growing_oscillation_in_the_first_window_fails_naming_band_and_control():
    time, columns = differential(1.255 * GHZ, 12e-9, envelope=lambda t: 1 - np.exp(-t / 2e-9))
    with pytest.raises(ring.BenchError, match="band 0 at VCTRL 0.3500 V.*full swing"):
        settled(time, columns, 0.2e-9, 3.5e-9)
    assert settled(time, columns, 8e-9, 3.5e-9) == pytest.approx(1.255 * GHZ, rel=1e-3)


def test_slow_first_period_of_a_start_fails():
    # The slow-cold case: a full-swing ring that speeds up from half its frequency as VREG recovers,
    # so the window read 0.634 GHz where the band runs at 1.255 GHz.
    time, columns = differential(lambda t: 1.255 * GHZ * (1 - 0.5 * np.exp(-t / 2e-9)), 20e-9)
    with pytest.raises(ring.BenchError, match="not settled"):
        settled(time, columns, 0.0, 4e-9)
    assert settled(time, columns, 16e-9, 3.5e-9) == pytest.approx(1.255 * GHZ * (1 - 0.5 * np.exp(-8)), rel=1e-3)


def test_periods_must_agree_to_half_a_percent():
    def ramp(change):
        return lambda t: 2.0 * GHZ * (1 + change * t / 2e-9)
    time, columns = differential(ramp(0.01), 2e-9)
    with pytest.raises(ring.BenchError, match="not settled"):
        settled(time, columns, 0.0, 2e-9)
    time, columns = differential(ramp(0.002), 2e-9)
    assert settled(time, columns, 0.0, 2e-9) == pytest.approx(2.002 * GHZ, rel=2e-3)


def test_window_with_too_few_periods_fails():
    time, columns = differential(1.2 * GHZ, 6e-9)
    with pytest.raises(ring.BenchError, match="half periods"):
        settled(time, columns, 1e-9, 1.6e-9)
    assert settled(time, columns, 1e-9, 2.4e-9) == pytest.approx(1.2 * GHZ, rel=1e-3)


def test_stopped_ring_reads_zero_only_when_allowed():
    time, columns = differential(1.0 * GHZ, 6e-9, envelope=lambda t: np.full_like(t, 0.02))
    assert settled(time, columns, 1e-9, 4e-9, allow_stopped=True) == 0.0
    with pytest.raises(ring.BenchError, match="does not oscillate"):
        settled(time, columns, 1e-9, 4e-9)
    found = ring.band_frequencies(time, columns, [1e-9], [4e-9], [LABEL], allow_stopped=True)
    assert found[0] == (0.0, pytest.approx(0.42e-3, rel=1e-3))


def test_partial_swing_fails_even_when_a_stopped_ring_is_allowed():
    time, columns = differential(1.0 * GHZ, 6e-9, envelope=lambda t: np.full_like(t, 0.3))
    with pytest.raises(ring.BenchError, match="full swing"):
        settled(time, columns, 1e-9, 4e-9, allow_stopped=True)


def test_settled_check_refuses_a_missing_or_garbled_record():
    time, columns = differential(2.5 * GHZ, 4e-9)
    with pytest.raises(ring.BenchError, match="does not cover"):
        settled(time, columns, 5e-9, 2e-9)
    columns[0][100] = np.nan
    with pytest.raises((ring.BenchError, measure.MeasureError)):
        settled(time, columns, 0.0, 4e-9)


# START-UP
def test_startup_time_of_a_growing_oscillation():
    # Numerical noise first, then growth with a 1 ns time constant from 2 ns: full swing (80%) at 2 + ln 5 ns.
    def envelope(t):
        return np.where(t < 2e-9, 1e-6, np.minimum(1.0, 1e-6 + 1 - np.exp(-(t - 2e-9) / 1e-9)))
    time, columns = differential(2.5 * GHZ, 12e-9, envelope=envelope)
    found = ring.startup_time(time, columns[0] - columns[1], columns[2], LABEL)
    assert found == pytest.approx(2e-9 + np.log(5) * 1e-9, abs=0.25e-9)


def test_startup_fails_when_the_ring_never_reaches_full_swing():
    time, columns = differential(2.5 * GHZ, 12e-9, envelope=lambda t: 0.5 * (1 - np.exp(-t / 1e-9)))
    with pytest.raises(ring.BenchError, match="not settled"):
        ring.startup_time(time, columns[0] - columns[1], columns[2], LABEL)
    flat = np.zeros_like(time)
    with pytest.raises(ring.BenchError, match="did not start"):
        ring.startup_time(time, flat, columns[2], LABEL)


# SWEEP TIMING
def test_schedule_waits_longer_for_a_higher_bit_and_doubles_when_stretched():
    changes, starts = ring.schedule([0, 1, 9], [1e-9, 2e-9, 1e-9], 0.50)
    assert starts[0] == pytest.approx(ring.START_SETTLE)
    assert changes[1] == pytest.approx(ring.START_SETTLE + 1e-9)
    assert starts[1] - changes[1] == pytest.approx(ring.EDGE + ring.BAND_SETTLE)
    assert starts[2] - changes[2] == pytest.approx(ring.EDGE + ring.BAND_SETTLE + 3 * ring.BIT_SETTLE)
    _, stretched = ring.schedule([0, 1, 9], [1e-9, 2e-9, 1e-9], 0.50, stretch=2.0)
    assert stretched[0] == pytest.approx(2 * ring.START_SETTLE)


def test_settling_is_longer_at_a_low_control_voltage():
    assert ring.settling(0, 0.50) == pytest.approx(ring.BAND_SETTLE)
    assert ring.settling(0, 0.35) == pytest.approx(ring.BAND_SETTLE * np.exp(0.15 * ring.SLOWING))
    assert ring.settling(2, 0.425) > ring.settling(1, 0.425) > ring.settling(1, 0.4461)


def test_band_code_follows_the_schedule():
    lines = ring.band_sources(0.7, [0, 1, 3], [0.0, 5e-9, 8e-9])
    assert lines[0] == "vband0 band0_source 0 pwl(0 0 5e-09 0 5.2e-09 0.7)"
    assert lines[1] == "vband1 band1_source 0 pwl(0 0 8e-09 0 8.2e-09 0.7)"
    assert lines[3] == "vband3 band3_source 0 pwl(0 0)"


def test_each_kick_carries_its_charge():
    line = ring.kicks([20e-12, 5e-9])
    values = np.array([float(value) for value in line[line.index("(") + 1:-1].split()]).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(2 * ring.KICK_CHARGE)
    assert np.all(np.diff(values[:, 0]) >= 0)


def test_windows_follow_the_lowest_expected_frequency():
    assert ring.window_for(0.35, 1e9) == pytest.approx(ring.WINDOW_PERIODS / 1e9)
    assert ring.window_for(0.35) == pytest.approx(ring.WINDOW_PERIODS / ring.SLOWEST[0.35])
    assert ring.slowest(0.30) < ring.slowest(0.35) < ring.slowest(0.4037) < ring.slowest(0.50)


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


def test_reach_down_and_up_of_each_band():
    found = ring.reaches([(2.0e9, 3.0e9), (1.9e9, 2.6e9)], [2.5e9, 2.3e9])
    assert found[0] == pytest.approx((20.0, 20.0))
    assert found[1] == pytest.approx((100 * 0.4 / 2.3, 100 * 0.3 / 2.3))


def test_count_error_is_positive_for_a_fast_band():
    assert ring.count_error(2.833e9) == pytest.approx(13.32)
    assert ring.count_error(2.0e9) == pytest.approx(-20.0)
    with pytest.raises(ring.BenchError):
        ring.count_error(0.0)


def test_frequency_at_a_real_vhold():
    controls, values = ring.CONTROLS, [1.0e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9]
    assert ring.frequency_at(controls, values, ring.HOLDS[0]) == pytest.approx(1.5e9)
    middle = ring.frequency_at(controls, values, (ring.VHOLD + ring.HOLDS[1]) / 2)
    assert middle == pytest.approx(np.sqrt(2.0e9 * 2.5e9))
    with pytest.raises(ring.BenchError):
        ring.frequency_at(controls, values, 0.30)
    with pytest.raises(ring.BenchError):
        ring.frequency_at(controls[::-1], values, 0.40)


def test_hold_points_of_both_supply_ends():
    assert ring.HOLDS == (0.4037, 0.4461)
    assert ring.CONTROLS == (0.35, 0.4037, 0.425, 0.4461, 0.50)


# BAND CURVE FILES
def run_folder(tmp_path, process="SS", temp=-20.0, vdd=0.665, skip=None, extra=None):
    folder = tmp_path / "ring_slow_cold"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f".include /pdk/models/7nm_{process}.pm\n.option seed=1\n.temp {temp}\n"
                                         f".param vdd={vdd}\n")
    table = {(band, vctrl): 1e9 * (1 + vctrl - 0.02 * band) for band in ring.BANDS for vctrl in ring.CONTROLS}
    if skip:
        del table[skip]
        rows = [f"{band},{vctrl:.4f},{value:.6e}" for (band, vctrl), value in table.items()]
        (folder / "tuning.csv").write_text("# vhold_v = 0.4039\nband,vctrl_v,frequency_hz\n" + "\n".join(rows) + "\n")
    else:
        ring.write_tuning(folder, table, 0.4039)
    if extra:
        with open(folder / "tuning.csv", "a") as handle:
            handle.write(extra)
    return folder


def test_band_curve_file_from_a_run(tmp_path):
    text = band_curves.render("slow_cold", run_folder(tmp_path))
    lines = text.splitlines()
    assert "from the schematic" in lines[0]
    assert lines[1].startswith("# Run: python3 tools/hand_run.py slow ")
    assert lines[1].endswith(" --temp -20 -- python3 benches/ring.py")
    assert "# vhold_v = 0.4039" in lines
    rows = lines[lines.index("band,vctrl_v,frequency_hz") + 1:]
    assert len(rows) == 16 * 5
    assert rows[0] == "0,0.3500,1.350000e+09"
    assert rows[-1] == "15,0.5000,1.200000e+09"


def test_band_curve_command_of_the_fast_hot_settings(tmp_path):
    folder = run_folder(tmp_path, process="FF", temp=110.0, vdd=0.665)
    assert " --vdd 0.665 --temp 110 -- " in band_curves.render("fast_hot_low", folder)
    with pytest.raises(band_curves.CurveError, match="not at fast_hot_high"):
        band_curves.render("fast_hot_high", folder)


def test_band_curve_file_refuses_a_bad_run(tmp_path):
    with pytest.raises(band_curves.CurveError, match="missing"):
        band_curves.render("slow_cold", tmp_path)
    with pytest.raises(band_curves.CurveError, match="every band"):
        band_curves.render("slow_cold", run_folder(tmp_path / "a", skip=(3, 0.425)))
    with pytest.raises(band_curves.CurveError, match="cannot read"):
        band_curves.render("slow_cold", run_folder(tmp_path / "b", extra="4,0.35,fast\n"))
    with pytest.raises(band_curves.CurveError, match="repeated"):
        band_curves.render("slow_cold", run_folder(tmp_path / "c", extra="4,0.3500,1e9\n"))


def test_setting_gain_is_the_slope_of_the_chosen_band(monkeypatch):
    # Band b runs at (2 + 0.1 b) GHz + 10 GHz/V x (VCTRL - 0.425 V) + 20 GHz/V^2 x (VCTRL - 0.425 V)^2.
    def frequencies(points, folder=None):
        values = [(2e9 + 0.1e9 * band) + 10e9 * (v - 0.425) + 20e9 * (v - 0.425) ** 2 for band, v in points]
        return values, [0.0] * len(values)

    monkeypatch.setattr(ring, "frequencies", frequencies)
    band, vctrl, gain = ring.setting_with_gain(2.5e9)
    assert band == 5
    assert vctrl == pytest.approx(0.425, abs=1e-5)
    assert gain == pytest.approx(10e9, rel=1e-3)
    band, vctrl, gain = ring.setting_with_gain(2.52e9)
    assert band == 5
    expected = 0.425 + (-10 + 101.6 ** 0.5) / 40  # root of 20 x^2 + 10 x = 0.02
    assert vctrl == pytest.approx(expected, abs=1e-5)
    assert gain == pytest.approx(10e9 + 40e9 * (expected - 0.425), rel=1e-3)
    assert ring.setting_for(2.52e9) == (band, pytest.approx(vctrl))


def test_setting_fails_on_a_band_that_falls_with_control(monkeypatch):
    def frequencies(points, folder=None):
        values = [(2e9 + 0.1e9 * band) - 10e9 * (v - 0.425) for band, v in points]
        return values, [0.0] * len(values)

    monkeypatch.setattr(ring, "frequencies", frequencies)
    with pytest.raises(ring.BenchError, match="does not rise"):
        ring.setting_with_gain(2.5e9)


def test_sparse_solver_drops_only_klu_from_the_options():
    text = "title\n.options method=trap reltol=1e-4 klu\nr1 a 0 1k\n.end\n"
    assert ring.with_solver(text, "klu") == text
    assert ring.with_solver(text, "sparse") == "title\n.options method=trap reltol=1e-4\nr1 a 0 1k\n.end\n"


def test_sparse_solver_needs_one_klu_options_line():
    with pytest.raises(ring.BenchError, match="no single"):
        ring.with_solver("title\n.options method=trap\n.end\n", "sparse")
    with pytest.raises(ring.BenchError, match="no solver"):
        ring.with_solver("title\n.options method=trap klu\n.end\n", "gear")


def test_a_sweep_falls_back_on_the_sparse_solver(tmp_path, monkeypatch):
    texts = []

    def refuse_klu(text, where, name, last, minutes=30):
        texts.append(text)
        if " klu" in text.split(".options", 1)[1].splitlines()[0]:
            assert not last
            return False
        (Path(where) / "sweep.txt").write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0 0 0 0\n")
        return True

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setattr(ring, "run_with_retry", refuse_klu)
    ring.run_sweep(0.7, 0.425, [0, 1], [1e-9, 1e-9], tmp_path, "sweep_425.0mV", temperature=-20)
    assert len(texts) == len(ring.SWEEP_STEPS) + 1
    assert f"tran {ring.SWEEP_STEPS[-1]:.3g} " in texts[-1] and " klu" not in texts[-1]


# SEARCH AROUND THE PROBE
def band_curve(band, vctrl=0.425):
    return 3.4e9 - 0.1e9 * band + 10e9 * (vctrl - 0.425)


def searched(monkeypatch, tmp_path, offset, target):
    """nearest_band on a falling band curve, with the probe's guesses shifted by offset bands."""
    swept = []

    def probe(vdd, vctrl, bands, where, temperature=None, phase_load=None):
        return {band: ring.PROBE_MARGIN * band_curve(band + offset) for band in bands}

    def frequencies(points, folder=None, temperature=None, allow_stopped=False, expected=None, phase_load=None):
        swept.append([band for band, _ in points])
        assert expected is None or set(expected) == {band for band, _ in points}
        return [band_curve(band, vctrl) for band, vctrl in points], [0.0] * len(points)

    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(ring, "probe", probe)
    monkeypatch.setattr(ring, "frequencies", frequencies)
    band, found = ring.nearest_band(target, tmp_path)
    return band, found, swept


@pytest.mark.parametrize("offset", [0, 3, -3])
def test_nearest_band_matches_a_sweep_of_every_band(monkeypatch, tmp_path, offset):
    band, found, swept = searched(monkeypatch, tmp_path, offset, 2.52e9)
    assert band == 9
    assert found[band] == pytest.approx(2.5e9)
    assert {8, 9, 10} <= set(found)
    assert sum(len(bands) for bands in swept) <= abs(offset) + 3


@pytest.mark.parametrize("target, expected", [(2.46e9, 9), (2.44e9, 10), (3.6e9, 0), (1.0e9, 15)])
def test_nearest_band_on_either_side_and_at_the_ends(monkeypatch, tmp_path, target, expected):
    band, found, _ = searched(monkeypatch, tmp_path, 0, target)
    assert band == expected
    assert all(near in found for near in (band - 1, band + 1) if near in ring.BANDS)


def test_nearest_band_sweeps_every_band_when_the_probe_reads_nothing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(ring, "probe", lambda *args, **kwargs: {})
    monkeypatch.setattr(ring, "frequencies", lambda points, folder=None, **kwargs: (
        [band_curve(band) for band, _ in points], [0.0] * len(points)))
    band, found = ring.nearest_band(2.5e9, tmp_path)
    assert band == 9 and sorted(found) == list(ring.BANDS)


def test_setting_near_gives_the_setting_of_the_whole_sweep(monkeypatch, tmp_path):
    band, vctrl, swept = None, None, []

    def frequencies(points, folder=None, **kwargs):
        swept.append(len(points))
        values = [band_curve(band, v) + 20e9 * (v - 0.425) ** 2 for band, v in points]
        return values, [0.0] * len(values)

    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(ring, "probe", lambda vdd, vctrl, bands, where, *args: {
        b: ring.PROBE_MARGIN * band_curve(b) for b in bands})
    monkeypatch.setattr(ring, "frequencies", frequencies)
    band, vctrl = ring.setting_near(2.52e9, tmp_path)
    assert (band, vctrl) == ring.setting_for(2.52e9, tmp_path)
    assert band == 9 and vctrl == pytest.approx(0.425 + (-10 + 101.6 ** 0.5) / 40, abs=1e-5)
