import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
from behavioural import LoopParameters  # noqa: E402

SPEC = importlib.util.spec_from_file_location("precharge_bench", ROOT / "benches" / "precharge.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

GHZ = 1e9
VDD = 0.7


def tuning(level):
    """A ring that starts at 0.25 V and gains 10 GHz/V."""
    return 0.4 * GHZ + 10 * GHZ * (np.asarray(level) - 0.25)


# MODEL AGAINST TRANSISTORS
def test_model_three_percent_fast_gives_three_percent():
    levels = np.linspace(0.26, 0.42, 40)
    model_levels = np.linspace(0.25, 0.43, 200)
    excess, _, compared = bench.model_excess(levels, tuning(levels), model_levels, 1.03 * tuning(model_levels))
    assert excess == pytest.approx(3.0, abs=0.01)
    assert compared == 40


def test_model_slower_gives_a_negative_excess():
    levels = np.linspace(0.26, 0.42, 40)
    model_levels = np.linspace(0.25, 0.43, 200)
    excess, _, _ = bench.model_excess(levels, tuning(levels), model_levels, 0.97 * tuning(model_levels))
    assert excess == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_cycle_is_found_in_either_order(order):
    levels = np.array([0.30, 0.40])
    frequencies = np.array([1.0, 2.0]) * GHZ
    model_levels = np.array([0.30, 0.40])
    model_frequencies = np.array([1.02, 2.08]) * GHZ
    excess, level, _ = bench.model_excess(levels[order], frequencies[order], model_levels[order],
                                          model_frequencies[order])
    assert excess == pytest.approx(4.0)
    assert level == pytest.approx(0.40)


def test_cycles_outside_the_model_range_are_not_compared():
    levels = np.array([0.26, 0.30, 0.35, 0.50])
    model_levels = np.array([0.28, 0.45])
    excess, _, compared = bench.model_excess(levels, tuning(levels), model_levels, 1.01 * tuning(model_levels))
    assert compared == 2
    assert excess == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("levels, frequencies, model_levels, model_frequencies", [
    ([], [], [0.3, 0.4], [1e9, 2e9]),
    ([0.3], [1e9, 2e9], [0.3, 0.4], [1e9, 2e9]),
    ([0.3], [np.nan], [0.3, 0.4], [1e9, 2e9]),
    ([0.3], [1e9], [0.3], [1e9]),
    ([0.3], [0.0], [0.3, 0.4], [1e9, 2e9]),
    ([0.2], [1e9], [0.3, 0.4], [1e9, 2e9]),
])
def test_garbled_or_disjoint_cycles_fail(levels, frequencies, model_levels, model_frequencies):
    with pytest.raises(bench.BenchError):
        bench.model_excess(levels, frequencies, model_levels, model_frequencies)


# FULL SWING
def ring_waves(frequency, amplitude, vreg=0.4, length=10e-9, step=2e-12):
    time = np.arange(0.0, length, step)
    shape = np.tanh(6 * np.sin(2 * np.pi * frequency * time))
    p0 = vreg * (0.5 + 0.5 * amplitude(time) * shape)
    p4 = vreg * (0.5 - 0.5 * amplitude(time) * shape)
    return time, p0, p4, np.full(time.shape, vreg), np.full(time.shape, vreg + 0.01)


def test_full_swing_cycles_keep_their_frequency_and_level():
    time, p0, p4, vreg, vctrl = ring_waves(1 * GHZ, lambda t: np.ones_like(t))
    rows = bench.ring_cycles(time, p0, p4, vreg, vctrl)
    assert len(rows) >= 8
    assert all(row[5] for row in rows)
    assert [row[2] for row in rows] == pytest.approx([1 * GHZ] * len(rows), rel=1e-3)
    assert rows[0][3] == pytest.approx(0.4)
    assert rows[0][4] == pytest.approx(0.41)


def test_growing_swing_qualifies_only_once_full():
    time, p0, p4, vreg, vctrl = ring_waves(1 * GHZ, lambda t: np.where(t < 5e-9, 0.7, 1.0))
    rows = bench.ring_cycles(time, p0, p4, vreg, vctrl)
    assert not any(row[5] for row in rows if row[1] < 5e-9)
    assert all(row[5] for row in rows if row[0] > 5e-9)


def test_balanced_ring_noise_gives_no_cycle():
    time = np.arange(0.0, 10e-9, 2e-12)
    noise = 1e-4 * np.sin(2 * np.pi * 3 * GHZ * time)
    level = np.full(time.shape, 0.2)
    assert bench.ring_cycles(time, level + noise, level - noise, 2 * level, 2 * level) == []


def test_ring_waves_of_unequal_length_fail():
    time, p0, p4, vreg, vctrl = ring_waves(1 * GHZ, lambda t: np.ones_like(t))
    with pytest.raises(bench.BenchError):
        bench.ring_cycles(time, p0[:-1], p4, vreg, vctrl)


# RESET RELEASE
def clock_waves(extra=None, lead=30e-12, release=2e-9, length=12e-9, step=1e-12):
    """A mux output rising every 0.8 ns and CLK_OUT toggling lead after each rise from RSTB on, with an
    extra CLK_OUT pulse (start, width) where given."""
    time = np.arange(0.0, length, step)
    mux_rises = np.arange(0.5e-9, length, 0.8e-9)
    mux = np.zeros_like(time)
    for rise in mux_rises:
        mux[(time >= rise) & (time < rise + 0.2e-9)] = VDD
    toggles = [rise + lead for rise in mux_rises if rise > release]
    count = np.searchsorted(np.array(toggles), time, side="right")
    clock = np.where(count % 2 == 1, VDD, 0.0)
    if extra is not None:
        start, width = extra
        clock[(time >= start) & (time < start + width)] = VDD - clock[(time >= start) & (time < start + width)]
    rstb = np.where(time >= release, VDD, 0.0)
    return time, mux, clock, rstb


def test_clean_release_has_no_fault():
    found = bench.reset_release(*clock_waves(), VDD)
    assert found["faults"] == 0
    assert found["release"] == pytest.approx(2e-9, abs=1e-12)
    assert found["min_high"] == pytest.approx(0.8e-9, abs=2e-12)
    assert found["min_low"] == pytest.approx(0.8e-9, abs=2e-12)


def test_an_edge_of_its_own_after_release_is_counted():
    found = bench.reset_release(*clock_waves(extra=(3.2e-9, 0.12e-9)), VDD)
    assert found["faults"] == 3
    assert found["min_high"] == pytest.approx(0.12e-9, abs=2e-12)


def test_clock_ahead_of_the_mux_is_a_fault():
    found = bench.reset_release(*clock_waves(lead=-30e-12), VDD)
    assert found["faults"] >= 12


def test_short_low_time_is_counted():
    found = bench.reset_release(*clock_waves(extra=(6.5e-9, 0.2e-9)), VDD)
    assert found["faults"] >= 1
    assert min(found["min_high"], found["min_low"]) == pytest.approx(0.2e-9, abs=2e-12)


def test_no_release_fails():
    time, mux, clock, rstb = clock_waves()
    with pytest.raises(bench.BenchError):
        bench.reset_release(time, mux, clock, np.zeros_like(rstb), VDD)


# PERIODS AND SAVED MODELS
def test_shortest_period_keeps_to_its_span():
    edges = [1e-9, 1.8e-9, 2.2e-9, 3.0e-9, 3.8e-9]
    assert bench.shortest_period(edges, 0.0) == pytest.approx(0.4e-9)
    assert bench.shortest_period(edges, 2.0e-9) == pytest.approx(0.8e-9)
    assert bench.shortest_period(edges, 3.5e-9) is None


def small_model():
    curve_v, curve_f, curve_slope = corner.running_curve((0.27, 0.35, 0.425, 0.50), (0.45e9, 1.35e9, 2.5e9, 3.6e9))
    hold = tuple(1.05 ** (8 - code) for code in range(16))
    return corner.CornerModel(loop=LoopParameters(band=8, vhold=0.425), curve_v=curve_v, curve_f=curve_f,
                              curve_slope=curve_slope, band_low=hold, band_hold=hold, band_high=hold,
                              pump_v=(0.35, 0.50), pump_up=(40e-6,) * 2, pump_down=(40e-6,) * 2, pump_leak=0.0,
                              switch_c1=100.0, switch_vctrl=1500.0, buffer_v=(0.0, 0.5), buffer_i=(1e-3, -1e-4))


def test_saved_model_reads_back(tmp_path):
    model = small_model()
    bench.save_model(model, tmp_path / "corner_model.json")
    assert bench.load_model(tmp_path / "corner_model.json") == model


@pytest.mark.parametrize("text", ["", "{\"loop\": {}}", "not json"])
def test_garbled_saved_model_fails(tmp_path, text):
    (tmp_path / "corner_model.json").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.load_model(tmp_path / "corner_model.json")


def test_model_deck_records_the_ring_edges(tmp_path):
    text = bench.model_deck(small_model(), tmp_path / "image.vvp")
    assert "eprint " + " ".join(bench.MODEL_EVENTS) + " > events.txt" in text
    assert "p0_d" in bench.MODEL_EVENTS


def test_ramp_deck_starts_from_power_up(ip_environment):
    text = bench.ramp_deck(VDD, 200e-9)
    assert "ven en_source 0 pwl(0 0 1e-09 0" in text
    assert "vhold hold_source 0 {vdd}" in text and "vpump_en pump_en_source 0 0" in text
    assert "vsafe safe_source 0 {vdd}" in text
    assert ["vb0 b0_source 0 0", "vb3 b3_source 0 {vdd}"] == [line for line in text.splitlines()
                                                            if line.startswith(("vb0 ", "vb3 "))]
    assert ".ic v(vctrl)=0 v(xgazfa.xfilter.vc1)=0" in text
    assert "stop when v(vctrl) > v(finish)" in text
    assert " klu" not in text and ".options method=trap reltol=1e-4 rshunt=1e9 klu" in bench.ramp_deck(VDD, 200e-9, klu=True)


# REGULATOR OFFSET
def test_offset_places_the_model_at_the_vreg_of_its_curve():
    # The model's curve was taken 5 mV above its node, so placed there it matches the transistors.
    levels = np.linspace(0.27, 0.40, 30)
    nodes = np.linspace(0.25, 0.42, 200)
    cycles = [(0.0, 1.0, float(tuning(node + 0.005)), float(node), float(node), True) for node in nodes]
    placed = np.array([row[2:4] for row in bench.offset_cycles(cycles, [(0.24, 0.005), (0.40, 0.005)])])
    excess, _, _ = bench.model_excess(levels, tuning(levels), placed[:, 1], placed[:, 0])
    assert excess == pytest.approx(0.0, abs=0.01)
    at_node, level, _ = bench.model_excess(levels, tuning(levels), nodes, tuning(nodes + 0.005))
    assert at_node == pytest.approx(100 * 0.05 / (tuning(level) / GHZ), rel=0.02)


def test_offset_is_interpolated_and_held_at_the_ends():
    cycles = [(0.0, 1.0, 1e9, level, level, True) for level in (0.20, 0.28, 0.45)]
    placed = bench.offset_cycles(cycles, [(0.24, 0.002), (0.32, 0.004)])
    assert [row[3] for row in placed] == pytest.approx([0.202, 0.283, 0.454])
    assert [row[4] for row in placed] == pytest.approx([0.20, 0.28, 0.45])


@pytest.mark.parametrize("points", [[(0.3, 0.002)], [(0.3, 0.002), (0.3, 0.003)], [(0.3, np.nan), (0.4, 0.0)]])
def test_garbled_offsets_fail(points):
    with pytest.raises(bench.BenchError):
        bench.offset_cycles([(0.0, 1.0, 1e9, 0.3, 0.3, True)], points)


def test_window_offsets_of_known_stairs():
    time = np.linspace(0.0, 30e-9, 3001)
    vreg = np.where(time < 15e-9, 0.313, 0.2725)
    offsets = bench.window_offsets(time, vreg, [(5e-9, 10e-9), (20e-9, 25e-9)], (0.31, 0.27))
    assert offsets == pytest.approx([0.003, 0.0025])
    with pytest.raises(bench.BenchError):
        bench.window_offsets(time, vreg, [(5e-9, 10e-9), (25e-9, 35e-9)], (0.31, 0.27))


def fit_folder(where, vdd, band, offset=0.003, lock=0.40):
    stairs = bench.model_bench()
    text, windows = stairs.stair_deck(vdd, band, stairs.BELOW, kick=False, step=stairs.ring.STEPS[0])
    (where / "stairs").mkdir(parents=True)
    (where / "stairs" / "stairs.sp").write_text(text + "\n")
    time = np.linspace(0.0, windows[-1][1] + 1e-9, 4001)
    vreg = np.full(time.shape, stairs.BELOW[0] + offset)
    for (start, _), level in zip(windows, stairs.BELOW):
        vreg[time >= start - 1e-9] = level + offset
    rows = np.column_stack([time, np.zeros(time.shape), time, np.zeros(time.shape), time, vreg])
    np.savetxt(where / "stairs" / "stairs.txt", rows)
    (where / "lock").mkdir()
    (where / "lock" / "lock.sp").write_text(f"vcontrol control_source 0 pwl(0 {lock:.5f} 1e-08 {lock:.5f})\n")
    (where / "lock" / "lock.log").write_text(f"ring_supply = {lock + 2 * offset:.6e}\n")


def test_fitted_offsets_read_the_stairs_and_the_lock_point(ip_environment):
    fit_folder(ip_environment / "fit", VDD, 1)
    points = bench.fitted_offsets(VDD, 1, ip_environment / "fit")
    assert [level for level, _ in points] == pytest.approx([0.24, 0.27, 0.31, 0.40])
    assert [offset for _, offset in points] == pytest.approx([0.003, 0.003, 0.003, 0.006], abs=1e-6)


def test_fitted_offsets_refuse_another_deck_or_a_missing_lock(ip_environment):
    fit_folder(ip_environment / "fit", VDD, 1)
    with pytest.raises(bench.BenchError):
        bench.fitted_offsets(VDD, 2, ip_environment / "fit")
    (ip_environment / "fit" / "lock" / "lock.log").write_text("no figure\n")
    with pytest.raises(bench.BenchError):
        bench.fitted_offsets(VDD, 1, ip_environment / "fit")
    with pytest.raises(bench.BenchError):
        bench.fitted_offsets(VDD, 1, ip_environment / "missing")
