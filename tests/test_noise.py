import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import interleaving  # noqa: E402
import isf  # noqa: E402
import noise  # noqa: E402

CARRIER = 2.5e9


# INTEGRAL
def first_order(frequency, level, corner):
    """White frequency noise level / f^2 of a free oscillator through a first-order loop of corner fc."""
    return level / frequency**2 * frequency**2 / (frequency**2 + corner**2)


@pytest.mark.parametrize("corner", [1e6, 5e6])
def test_jitter_of_first_order_loop_matches_closed_form(corner):
    level = 1e3                                   # rad^2 Hz, -93 dBc/Hz at 1 MHz offset
    low, high = noise.BAND
    exact = math.sqrt(level / corner * (math.atan(high / corner) - math.atan(low / corner))) / (2 * math.pi * CARRIER)
    found = noise.integrated_jitter(noise.GRID, first_order(noise.GRID, level, corner))
    assert found == pytest.approx(exact, rel=2e-3)


def test_jitter_uses_only_the_band():
    grid = np.logspace(3, 9, 1201)
    inside = noise.integrated_jitter(grid, np.where((grid >= 1e4) & (grid <= 1e8), 1e-12, 0.0))
    whole = noise.integrated_jitter(grid, np.full(grid.size, 1e-12))
    assert whole == pytest.approx(math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * CARRIER), rel=1e-3)
    assert inside == pytest.approx(whole, rel=2e-2)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(5, 8, 100), np.ones(100)),              # starts above 10 kHz
    (np.logspace(4, 7, 100), np.ones(100)),              # stops below 100 MHz
    (np.logspace(4, 8, 100), -np.ones(100)),             # negative density
    (np.logspace(4, 8, 100)[::-1], np.ones(100)),        # falling frequencies
    (np.logspace(4, 8, 100), np.r_[np.ones(99), np.nan]),
    (np.logspace(4, 8, 100), np.ones(99)),
])
def test_jitter_refuses_bad_spectra(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, density)


# LOOP SHAPING AND SOURCES
def test_loop_shapes_track_inside_and_pass_outside():
    shapes = noise.loop_shapes(np.array([1e3, 1e9]), 40e-6, 15e9, 526, 343e-12, 11e-12, regulator_pole=100e6)
    assert shapes["tracking"][0] == pytest.approx(1, abs=1e-3)
    assert shapes["error"][0] < 1e-6
    assert shapes["error"][1] == pytest.approx(1, abs=2e-2)
    assert shapes["tracking"][1] < 1e-3
    assert shapes["regulator"][1] == pytest.approx(1 / 101)


def test_sources_scale_as_derived():
    frequency = np.array([1e5, 1e6])
    shapes = {"error": np.ones(2), "tracking": np.ones(2), "regulator": np.full(2, 0.5), "kvco": 10e9, "icp": 40e-6, "n": 10}
    assert noise.at_vreg(frequency, np.full(2, 1e-18), shapes) == pytest.approx(1e-18 * (1e10 / frequency) ** 2)
    assert noise.at_vctrl(frequency, np.full(2, 1e-18), shapes) == pytest.approx(0.5e-18 * (1e10 / frequency) ** 2)
    assert noise.at_pump(np.full(2, 1e-22), shapes) == pytest.approx(1e-22 * (2 * math.pi * 10 / 40e-6) ** 2)
    assert noise.at_reference(np.full(2, 1e-14), shapes) == pytest.approx(1e-12)


def test_resistor_noise_is_4ktr_divided_by_the_capacitors():
    low = noise.resistor_psd(np.array([1.0]), 526, 343e-12, 11e-12, 25.0)[0]
    assert low == pytest.approx(4 * 1.380649e-23 * 298.15 * 526 * (343 / 354) ** 2, rel=1e-6)
    hot = noise.resistor_psd(np.array([1.0]), 526, 343e-12, 11e-12, 110.0)[0]
    assert hot / low == pytest.approx(383.15 / 298.15)
    pole = 1 / (2 * math.pi * 526 * 343e-12 * 11e-12 / 354e-12)
    assert noise.resistor_psd(np.array([pole]), 526, 343e-12, 11e-12, 25.0)[0] == pytest.approx(low / 2, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.resistor_psd(np.array([1.0]), -526, 343e-12, 11e-12, 25.0)


def test_reference_profile_has_its_floor_and_corner():
    level = noise.reference_psd(np.array([1e4, 1e6, 1e9]), -140.0, 1e6)
    assert 10 * np.log10(level / 2) == pytest.approx([-140 + 10 * math.log10(101), -140 + 10 * math.log10(2), -140],
                                                      abs=0.01)


def test_switched_pump_keeps_duty_of_white_and_duty_squared_of_flicker():
    assert noise.switched(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert noise.switched(0.0, 1.0, 0.01) == pytest.approx(1e-4)
    for duty in (0.0, 1.5):
        with pytest.raises(noise.NoiseError):
            noise.switched(1.0, 1.0, duty)


def test_pump_overlap_is_measured_only_when_not_given(monkeypatch):
    calls = []

    def measured(offset, tag, vdd):
        calls.append(tag)
        return 0.0, {"reset": 53.4e-12}
    monkeypatch.setattr(noise.pfd, "measure", measured)
    assert noise.pump_overlap(0.7, 250e6, 39.6e-12) == pytest.approx(39.6e-12) and calls == []
    assert noise.pump_overlap(0.7, 250e6) == pytest.approx(53.4e-12) and len(calls) == 1


@pytest.mark.parametrize("reset", [None, -5e-12, 0.0, float("nan"), 3e-9])
def test_missing_or_garbled_pump_overlap_fails(monkeypatch, reset):
    monkeypatch.setattr(noise.pfd, "measure", lambda offset, tag, vdd: (0.0, {} if reset is None else {"reset": reset}))
    with pytest.raises(noise.NoiseError):
        noise.pump_overlap(0.7, 250e6)


def test_device_groups_add_up_and_catch_a_missing_device():
    vectors = {"onoise_spectrum": np.array([5.0, 5.0]),
               "onoise_n.xpump.nsn": np.array([3.0, 3.0]), "onoise_n.xpump.nsn_1overf": np.array([1.0, 0.0]),
               "onoise_n.xbias.npd": np.array([4.0, 4.0]), "onoise_n.xbias.npd_1overf": np.array([2.0, 0.0])}
    totals, flickers = noise.device_groups(vectors, lambda path: path.split(".")[0])
    assert totals["xpump"] == pytest.approx([9, 9]) and totals["xbias"] == pytest.approx([16, 16])
    assert flickers["xbias"] == pytest.approx([4, 0])
    del vectors["onoise_n.xbias.npd"]
    with pytest.raises(noise.NoiseError):
        noise.device_groups(vectors, lambda path: path.split(".")[0])


# RAW FILES
def raw_text(names, rows, plot="Noise Spectral Density Curves"):
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_raw_file_is_read_with_repeated_names_added_in_power(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum", "onoise_n.x.m_id", "onoise_n.x.m_id"],
                             [(1e3, 5.0, 3.0, 4.0), (1e4, 2.0, 0.0, 2.0)]))
    frequency, vectors = isf.read_raw(path)
    assert frequency == pytest.approx([1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx([5.0, 2.0])
    assert vectors["onoise_n.x.m_id"] == pytest.approx([5.0, 2.0])


@pytest.mark.parametrize("text", [
    raw_text(["frequency", "onoise_spectrum"], [(1e3, 1.0), (1e4, 1.0)], plot="Integrated Noise"),
    raw_text(["frequency", "onoise_spectrum"], [(1e3, 1.0), (1e4, 1.0)]).replace("No. Points: 2", "No. Points: 3"),
    raw_text(["frequency", "onoise_spectrum"], [(1e3, 1.0), (1e4, 1.0)]).replace("1.000000e+00", "nan", 1),
    raw_text(["frequency", "onoise_spectrum"], [(1e3, 1.0), (1e4, 1.0)]).replace("1.000000e+04", "1.0e+04x"),
    "Title: test\nnothing else\n",
])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "sweep.raw"
    path.write_text(text)
    with pytest.raises(isf.IsfError):
        isf.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.read_raw(tmp_path / "absent.raw")


# IMPULSE SENSITIVITY
def synthetic_kicks(sensitivity, charge=0.3e-15, period=400e-12, kicks=24, lag=30e-12):
    """Edges of a quiet and a kicked ideal oscillator, each kick moving every edge after it (lag later) by h q."""
    start = 2e-9
    times = isf.kick_times(start, period, kicks)
    stop = times[-1] + 3 * period
    base = np.arange(0, stop, period)
    quiet = [base + k * period / 8 for k in range(8)]
    kicked = [edges.copy() for edges in quiet]
    moved, positions = 0.0, []
    for time in times:
        positions.append(((time - moved) % period) / period)
        shift = sensitivity(positions[-1]) * charge
        for edges, shifted in zip(quiet, kicked):
            shifted[edges > time + lag] += shift
        moved += shift
    return times, quiet, kicked, period, charge, np.array(positions)


def test_kick_response_recovers_a_known_sensitivity():
    def sensitivity(x):
        return 900 * np.sin(2 * np.pi * x) - 120
    times, quiet, kicked, period, charge, expected = synthetic_kicks(sensitivity)
    edge_times, shifts = isf.edge_shifts(quiet, kicked, period)
    positions, found = isf.kick_response(edge_times, shifts, times, kicked[0], period, charge)
    assert positions == pytest.approx(expected, abs=1e-9)
    assert found == pytest.approx(sensitivity(positions), rel=1e-6, abs=1e-6)


def test_kick_response_sign_follows_the_edges():
    times, quiet, kicked, period, charge, _ = synthetic_kicks(lambda x: 500.0)
    edge_times, shifts = isf.edge_shifts(quiet, kicked, period)
    _, later = isf.kick_response(edge_times, shifts, times, kicked[0], period, charge)
    edge_times, shifts = isf.edge_shifts(kicked, quiet, period)
    _, earlier = isf.kick_response(edge_times, shifts, times, quiet[0], period, charge)
    assert later == pytest.approx(500.0) and earlier == pytest.approx(-500.0)


def test_kick_response_needs_the_whole_run_and_spaced_kicks():
    times, quiet, kicked, period, charge, _ = synthetic_kicks(lambda x: 500.0)
    edge_times, shifts = isf.edge_shifts(quiet, kicked, period)
    early = edge_times < times[-1]
    with pytest.raises(isf.IsfError):
        isf.kick_response(edge_times[early], shifts[early], times, kicked[0], period, charge)
    with pytest.raises(isf.IsfError):
        isf.kick_response(edge_times, shifts, times[0] + np.arange(times.size) * period, kicked[0], period, charge)
    with pytest.raises(isf.IsfError):
        isf.kick_response(edge_times, shifts, times, kicked[0], period, 0.0)


def test_large_kick_is_refused():
    times, quiet, kicked, period, charge, _ = synthetic_kicks(lambda x: 1e6)
    with pytest.raises(isf.IsfError):
        isf.edge_shifts(quiet, kicked, period)


def test_start_up_crossings_before_the_window_are_not_paired():
    def sensitivity(x):
        return 900 * np.sin(2 * np.pi * x) - 120
    times, quiet, kicked, period, charge, expected = synthetic_kicks(sensitivity)
    noisy = [np.sort(np.r_[250e-12, edges]) if k == 1 else edges for k, edges in enumerate(quiet)]
    with pytest.raises(isf.IsfError):
        isf.edge_shifts(noisy, kicked, period)
    edge_times, shifts = isf.edge_shifts(noisy, kicked, period, times[0] - 2 * period)
    positions, found = isf.kick_response(edge_times, shifts, times, kicked[0], period, charge)
    assert found == pytest.approx(sensitivity(positions), rel=1e-6, abs=1e-6)


def test_first_kick_sits_at_a_fixed_place_after_the_settling_time():
    rises = np.array([5.2e-9, 5.6e-9, 6.0004e-9, 6.4e-9])
    assert isf.first_kick(rises, 400e-12, settle=6e-9, phase=1 / 48) == pytest.approx(6.0004e-9 + 400e-12 / 48)
    assert isf.first_kick(rises, 400e-12, settle=5.3e-9, phase=0.25) == pytest.approx(5.7e-9)
    with pytest.raises(isf.IsfError):
        isf.first_kick(rises, 400e-12, settle=7e-9)


def test_copies_in_step_pass_and_a_phase_offset_fails():
    times, quiet, kicked, period, charge, _ = synthetic_kicks(lambda x: 500.0)
    assert isf.copy_offset(quiet, kicked, times[0], period) == 0.0
    apart = [edges + 70e-12 for edges in kicked]
    with pytest.raises(isf.IsfError):
        isf.copy_offset(quiet, apart, times[0], period)


@pytest.mark.parametrize("large", [0, 5])
def test_copy_offset_is_the_largest_of_any_edge_set(large):
    times, quiet, kicked, period, charge, _ = synthetic_kicks(lambda x: 500.0)
    small = 5 - large
    kicked[large] = kicked[large] + 8e-15
    kicked[small] = kicked[small] - 3e-15
    assert isf.copy_offset(quiet, kicked, times[0], period) == pytest.approx(8e-15)
    with pytest.raises(isf.IsfError):
        isf.copy_offset(quiet, kicked, times[0], period, tolerance=5e-15)


def test_copy_offset_needs_edges_before_the_first_kick():
    times, quiet, kicked, period, charge, _ = synthetic_kicks(lambda x: 500.0)
    with pytest.raises(isf.IsfError):
        isf.copy_offset(quiet, kicked, quiet[0][0], period)
    with pytest.raises(isf.IsfError):
        isf.copy_offset(quiet, kicked[:7], times[0], period)


# RING DECKS AND RETRIES
@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))
    return tmp_path


def deck_parts(text):
    """Options, copy body, step and the tokens that name each copy (renamed to COPY), of an oscillator deck."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    body = lines[first:lines.index(".ends oscillator_copy") + 1]
    tran = next(line.split() for line in lines if line.startswith("tran "))
    tokens = {"quiet": [], "kicked": []}
    for line in lines[1:first] + lines[first + len(body):]:
        if line.startswith("wrdata"):
            continue
        for token in line.split():
            for copy in tokens:
                if copy in token:
                    tokens[copy].append(token.replace(copy, "COPY"))
    return {"options": [line for line in lines if line.startswith((".include", ".options"))], "body": body,
            "step": (tran[1], tran[3], tran[4]), "quiet": sorted(tokens["quiet"]), "kicked": sorted(tokens["kicked"])}


@pytest.mark.parametrize("start", isf.STARTS)
def test_copies_differ_only_in_the_kicks_and_share_the_period_run(bench, start):
    times = isf.kick_times(isf.SETTLE, 400e-12)
    kicked = deck_parts(isf.kick_deck(0.7, 0.43, 7, times, 30e-9, start))
    period = deck_parts(isf.period_deck(0.7, 0.43, 7, start, 8e-9))
    extra = list(kicked["kicked"])
    for token in kicked["quiet"]:
        extra.remove(token)
    assert extra == ["COPY_p0"]                   # the kick source
    assert period["quiet"] == kicked["quiet"] and period["kicked"] == []
    assert period["step"] == kicked["step"] and period["options"] == kicked["options"]
    assert period["body"] == kicked["body"]


def test_every_start_sets_both_copies():
    for start in isf.STARTS:
        quiet, kicked = isf.start_lines(start, 0.43, ("quiet",)), isf.start_lines(start, 0.43, ("kicked",))
        assert quiet and [line.replace("kicked", "quiet") for line in kicked] == quiet
    with pytest.raises(isf.IsfError):
        isf.start_lines("unkicked", 0.43, ("quiet", "kicked"))


def tran_step(text):
    return float(next(line.split()[1] for line in text.splitlines() if line.startswith("tran ")))


class FakeNgspice:
    """Stands in for simulate.run_deck: a 400 ps ring in every period run, and a give-up or an error where told.

    coarse lists time steps at which every run gives up."""

    def __init__(self, gives_up=(), breaks=(), coarse=()):
        self.gives_up, self.breaks, self.coarse = set(gives_up), set(breaks), set(coarse)
        self.runs, self.folders = [], []

    def __call__(self, text, where, name, minutes=30):
        where = Path(where)
        where.mkdir(parents=True, exist_ok=True)
        self.runs.append((name, text))
        self.folders.append(where)
        gives_up = name in self.gives_up or tran_step(text) in self.coarse
        if gives_up or name in self.breaks:
            message = "Error: Transient op failed, timestep too small" if gives_up else "Error: no such model"
            (where / f"{name}.log").write_text(message + "\n")
            raise isf.simulate.SimulationError(f"{name}.log: {message}")
        if name.startswith("period_"):
            stop = float(next(line.split()[2] for line in text.splitlines() if line.startswith("tran ")))
            time = np.arange(0, stop + 2e-12, 2e-12)
            wave = np.sin(2 * np.pi * time / 400e-12)
            np.savetxt(where / f"{name}.txt", np.column_stack([time, wave, time, -wave]))
        return "No. of Data Rows : 1"


def test_a_give_up_reruns_the_period_and_the_kicked_run_with_the_next_start(bench, monkeypatch):
    fake = FakeNgspice(gives_up={f"kicks_{isf.STARTS[0]}"})
    monkeypatch.setattr(isf.simulate, "run_deck", fake)
    run = isf.kicked_run(0.7, 0.43, 7, bench / "ring")
    first, second = isf.STARTS
    assert [name for name, _ in fake.runs] == [f"period_{first}", f"kicks_{first}", f"period_{second}",
                                               f"kicks_{second}"]
    assert run["start"] == second and run["data"].name == f"kicks_{second}.txt"
    cycles = (run["times"][0] - isf.KICK_PHASE * 400e-12) / 400e-12
    assert cycles == pytest.approx(round(cycles), abs=1e-6) and 0 <= cycles * 400e-12 - isf.SETTLE < 400e-12
    assert np.diff(run["times"]) == pytest.approx((2 + 1 / 24) * 400e-12, rel=1e-6)
    period, kicked = (deck_parts(text) for _, text in fake.runs[2:])
    assert period["quiet"] == kicked["quiet"] and period["step"] == kicked["step"]
    assert isf.start_lines(second, 0.43, ("quiet",))[0] in fake.runs[2][1]


def test_the_last_give_up_and_any_other_error_fail(bench, monkeypatch):
    monkeypatch.setattr(isf.simulate, "run_deck", FakeNgspice(gives_up={f"kicks_{start}" for start in isf.STARTS}))
    with pytest.raises(isf.IsfError):
        isf.kicked_run(0.7, 0.43, 7, bench / "ring")
    fake = FakeNgspice(breaks={f"period_{isf.STARTS[0]}"})
    monkeypatch.setattr(isf.simulate, "run_deck", fake)
    with pytest.raises(isf.simulate.SimulationError):
        isf.kicked_run(0.7, 0.43, 7, bench / "ring")
    assert len(fake.runs) == 1


def test_a_give_up_at_every_start_reruns_at_the_next_step_in_its_own_folder(bench, monkeypatch):
    fake = FakeNgspice(coarse={4e-12})
    monkeypatch.setattr(isf.simulate, "run_deck", fake)
    run = isf.stepped_run(0.7, 0.43, 7, bench / "ring", (4e-12, 2e-12))
    first, second = isf.STARTS
    assert [(name, tran_step(text)) for name, text in fake.runs] == [
        (f"period_{first}", 4e-12), (f"period_{second}", 4e-12), (f"period_{first}", 2e-12), (f"kicks_{first}", 2e-12)]
    assert fake.folders[:2] == [bench / "ring"] * 2 and fake.folders[2:] == [bench / "ring" / "step_2ps"] * 2
    assert run["step"] == 2e-12 and run["start"] == first
    assert run["data"] == bench / "ring" / "step_2ps" / f"kicks_{first}.txt"


def test_the_first_step_that_runs_is_kept(bench, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(isf.simulate, "run_deck", fake)
    run = isf.stepped_run(0.7, 0.43, 7, bench / "ring", (4e-12, 2e-12))
    assert [tran_step(text) for _, text in fake.runs] == [4e-12, 4e-12]
    assert run["step"] == 4e-12 and run["data"].parent == bench / "ring"


def test_a_give_up_at_the_last_step_or_any_other_error_fails(bench, monkeypatch):
    monkeypatch.setattr(isf.simulate, "run_deck", FakeNgspice(coarse={4e-12, 2e-12}))
    with pytest.raises(isf.GaveUp):
        isf.stepped_run(0.7, 0.43, 7, bench / "ring", (4e-12, 2e-12))
    fake = FakeNgspice(breaks={f"kicks_{isf.STARTS[0]}"})
    monkeypatch.setattr(isf.simulate, "run_deck", fake)
    with pytest.raises(isf.simulate.SimulationError):
        isf.stepped_run(0.7, 0.43, 7, bench / "ring", (4e-12, 2e-12))
    assert len(fake.runs) == 2
    with pytest.raises(isf.IsfError):
        isf.stepped_run(0.7, 0.43, 7, bench / "ring", ())


def test_periodic_interpolation_wraps():
    found = isf.periodic_interpolate([0.1, 0.5, 0.9], [1.0, 5.0, 3.0], [0.0, 0.95, 0.3])
    assert found == pytest.approx([2.0, 2.5, 3.0])


# RING PHASE NOISE
def test_white_noise_through_a_constant_sensitivity():
    frequency = np.array([1e5, 1e6])
    positions, bias = np.linspace(0, 1, 16, endpoint=False), np.linspace(0, 1, 32, endpoint=False)
    white, flicker = np.full((1, 32), 1e-22), np.zeros((1, 32, 2))
    total, white_part, flicker_part = isf.ring_phase_psd(frequency, positions, np.full(16, 500.0), bias, white,
                                                         flicker, CARRIER, gates=8)
    assert total == pytest.approx((CARRIER / frequency) ** 2 * 8 * 500.0**2 * 1e-22)
    assert flicker_part == pytest.approx([0, 0])


def test_flicker_needs_a_mean_sensitivity():
    frequency = np.array([1e5, 1e6])
    positions = np.linspace(0, 1, 64, endpoint=False)
    white, flicker = np.zeros((1, 64)), np.broadcast_to(1e-18 / frequency, (1, 64, 2)).copy()
    odd = isf.ring_phase_psd(frequency, positions, 500 * np.sin(2 * np.pi * positions), positions, white, flicker, CARRIER)
    even = isf.ring_phase_psd(frequency, positions, np.full(64, 100.0), positions, white, flicker, CARRIER)
    assert np.max(odd[0] / even[0]) < 1e-20
    assert even[2] == pytest.approx((CARRIER / frequency) ** 2 * 8 * 100.0**2 * 1e-18 / frequency)
    # Flicker only while the sensitivity is positive gives the mean of h over that half
    gated = np.where(np.sin(2 * np.pi * positions) > 0, 1e-18, 0.0)[None, :, None] / frequency
    half = isf.ring_phase_psd(frequency, positions, 500 * np.sin(2 * np.pi * positions), positions, white, gated, CARRIER)
    mean = np.mean(500 * np.sin(2 * np.pi * positions) * (np.sin(2 * np.pi * positions) > 0))
    assert half[2] == pytest.approx((CARRIER / frequency) ** 2 * 8 * mean**2 * 1e-18 / frequency, rel=1e-9)


def test_ring_phase_noise_refuses_bad_noise():
    frequency = np.array([1e5, 1e6])
    positions = np.linspace(0, 1, 8, endpoint=False)
    with pytest.raises(isf.IsfError):
        isf.ring_phase_psd(frequency, positions, np.ones(8), positions, -np.ones((1, 8)), np.zeros((1, 8, 2)), CARRIER)
    with pytest.raises(isf.IsfError):
        isf.ring_phase_psd(frequency, positions, np.ones(8), positions, np.ones((1, 8)), np.zeros((1, 8, 3)), CARRIER)


# DETERMINISTIC BOOK
def test_spur_of_a_sinusoidal_time_error():
    period = 505e-12
    n = np.arange(1 << 14)
    for amplitude, cycles in ((1e-12, 0.0931), (4e-12, 0.2117)):
        error = amplitude * np.sin(2 * np.pi * cycles * n)
        level, offset = interleaving.largest_spur(error, period)
        assert level == pytest.approx(20 * math.log10(math.pi * amplitude / period), abs=0.05)
        assert offset == pytest.approx(cycles / period, rel=1e-3)


@pytest.mark.parametrize("first, second", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_largest_of_two_spurs_in_either_order(first, second):
    n = np.arange(1 << 14)
    error = first * np.sin(2 * np.pi * 0.1 * n) + second * np.sin(2 * np.pi * 0.3 * n)
    level, offset = interleaving.largest_spur(error, 505e-12)
    assert level == pytest.approx(20 * math.log10(math.pi * max(first, second) / 505e-12), abs=0.05)
    assert offset == pytest.approx((0.1 if first > second else 0.3) / 505e-12, rel=1e-3)


def test_interleaving_at_10_1_is_a_sawtooth_of_one_phase_step():
    word = interleaving.word_of(10.1)
    steps = interleaving.mirror_steps(word, 1 << 14)
    assert set(np.unique(steps)) == {10, 11}
    assert np.mean(steps) == pytest.approx(10.1, abs=1e-3)
    error = interleaving.time_error(steps, interleaving.value_of(word))
    assert np.ptp(error) == pytest.approx(45e-12, abs=1.5e-12)
    level, offset = interleaving.largest_spur(error, interleaving.value_of(word) * 50e-12)
    fundamental = 5e-12 / math.sin(math.pi / 10)                  # first harmonic of a 10-step sawtooth of 5 ps steps
    assert level == pytest.approx(20 * math.log10(math.pi * fundamental / (10.1 * 50e-12)), abs=0.1)
    assert offset == pytest.approx(0.1 / (10.1 * 50e-12), rel=1e-3)


def test_dither_noise_is_not_taken_for_a_spur():
    rng = np.random.default_rng(3)
    period, n = 505e-12, np.arange(1 << 14)
    line = 1e-12 * np.sin(2 * np.pi * 0.1 * n)
    noisy = 0.1e-12 * line / 1e-12 + 0.5e-12 * rng.standard_normal(n.size)
    level, _ = interleaving.largest_spur(noisy, period, lines_of=line)
    assert level == pytest.approx(20 * math.log10(math.pi * 0.1e-12 / period), abs=1.5)
    louder = noisy + 2e-12 * np.sin(2 * np.pi * 0.3 * n)
    level, offset = interleaving.largest_spur(louder, period, lines_of=line)
    assert offset == pytest.approx(0.3 / period, rel=1e-3)


def test_rtl_matches_the_accumulator(tmp_path):
    word = interleaving.word_of(10.1)
    steps = interleaving.rtl_steps(word, tmp_path, 256)
    assert np.array_equal(steps, interleaving.mirror_steps(word, 256))
    assert np.array_equal(steps, interleaving.replay_steps(word, 256))


@pytest.mark.parametrize("mode", interleaving.MODES)
def test_rtl_matches_the_replay_in_either_mode(tmp_path, mode):
    word = interleaving.word_of(10.1)
    plain = interleaving.mirror_steps(word, 4096)
    dithered = interleaving.rtl_steps(word, tmp_path, 4096, dither=0.1, mode=mode)
    assert np.array_equal(dithered, interleaving.replay_steps(word, 4096, 0.1, mode))
    assert set(np.unique(dithered)) == {10, 11}
    assert np.count_nonzero(dithered != plain) > 0


def test_paired_dither_keeps_each_group_and_independent_does_not():
    word = interleaving.word_of(10.1)
    plain = interleaving.mirror_steps(word, 4096).reshape(-1, 4).sum(axis=1)
    paired = interleaving.replay_steps(word, 4096, 0.1, "paired").reshape(-1, 4).sum(axis=1)
    independent = interleaving.replay_steps(word, 4096, 0.1, "independent").reshape(-1, 4).sum(axis=1)
    assert np.array_equal(paired, plain)
    assert np.count_nonzero(independent != plain) > 100


def test_independent_dither_breaks_the_fractional_line():
    word = interleaving.word_of(10.1)
    exact = interleaving.value_of(word)
    plain = interleaving.time_error(interleaving.mirror_steps(word, 1 << 14), exact)
    levels = {}
    for mode in interleaving.MODES:
        error = interleaving.time_error(interleaving.replay_steps(word, 1 << 14, 0.1, mode), exact)
        levels[mode], _ = interleaving.largest_spur(error, exact * 50e-12, lines_of=plain)
    assert levels["paired"] > -21
    assert levels["independent"] < -35


def test_dither_mean_and_bound():
    # 64 records of 4096 cycles at 10.1: each record's mean wanders by b / sqrt(3N), and no step leaves I or I + 1
    word = interleaving.word_of(10.1)
    steps = interleaving.replay_steps(word, 64 * 4096, 0.1, "independent")
    assert set(np.unique(steps)) == {10, 11}
    spread = np.std(steps.reshape(64, 4096).mean(axis=1))
    assert spread == pytest.approx(0.1 / math.sqrt(3 * 4096), rel=0.3)
    assert abs(np.mean(steps) - interleaving.value_of(word)) < 4 * 0.1 / math.sqrt(3 * steps.size)
    whole = interleaving.word_of(12.0)
    assert np.array_equal(interleaving.replay_steps(whole, 4096, 0.1), np.full(4096, 12))


def berlekamp_massey(bits):
    """Connection polynomial (bit k is the coefficient of x^k) of the shortest LFSR that gives the bits."""
    connection, previous, length, shift = 1, 1, 0, 1
    for n, _ in enumerate(bits):
        discrepancy = bits[n]
        for k in range(1, length + 1):
            discrepancy ^= (connection >> k & 1) & bits[n - k]
        if discrepancy == 0:
            shift += 1
        elif 2 * length <= n:
            connection, previous, length, shift = connection ^ (previous << shift), connection, n + 1 - length, 1
        else:
            connection ^= previous << shift
            shift += 1
    return connection, length


def multiply_mod(a, b, modulus, degree):
    product = 0
    while b:
        if b & 1:
            product ^= a
        b >>= 1
        a <<= 1
        if a >> degree & 1:
            a ^= modulus
    return product


def power_mod(exponent, modulus, degree):
    result, base = 1, 2
    while exponent:
        if exponent & 1:
            result = multiply_mod(result, base, modulus, degree)
        base = multiply_mod(base, base, modulus, degree)
        exponent >>= 1
    return result


def test_dither_lfsr_is_maximal():
    state, bits = interleaving.SEED, []
    for _ in range(256):
        bits.append(state & 1)
        state = (state >> 1) ^ (interleaving.LFSR_MASK if state & 1 else 0)
    connection, length = berlekamp_massey(bits)
    assert length == 64 and connection >> 64 == 1
    order = (1 << 64) - 1
    assert power_mod(order, connection, 64) == 1
    for factor in (3, 5, 17, 257, 641, 65537, 6700417):
        assert power_mod(order // factor, connection, 64) != 1, factor
    # one advance is a whole register of shifts
    shifted = interleaving.SEED
    for _ in range(64):
        shifted = (shifted >> 1) ^ (interleaving.LFSR_MASK if shifted & 1 else 0)
    assert interleaving.advance(interleaving.SEED) == shifted


def test_unknown_dither_mode_fails(tmp_path):
    with pytest.raises(interleaving.InterleavingError):
        interleaving.replay_steps(interleaving.word_of(10.1), 64, 0.1, "pairs")
    with pytest.raises(interleaving.InterleavingError):
        interleaving.rtl_steps(interleaving.word_of(10.1), tmp_path, 64, 0.1, mode="")


@pytest.mark.parametrize("freq", [9.99, 16.0, -1.0])
def test_word_outside_the_range_fails(freq):
    with pytest.raises(interleaving.InterleavingError):
        interleaving.word_of(freq)


def test_driver_refuses_unknown_ports(tmp_path):
    source = tmp_path / "synth.sv"
    source.write_text("module synth (input logic QUARTER, input logic RSTB, input logic [23:0] FREQ,\n"
                      "              output logic [3:0] I, output logic [3:0] C);\nendmodule\n")
    with pytest.raises(interleaving.InterleavingError):
        interleaving.rtl_steps(interleaving.word_of(10.1), tmp_path, 64, source=source)


@pytest.mark.parametrize("error", [np.zeros(10), np.r_[np.zeros(100), np.inf]])
def test_spectrum_refuses_short_or_garbled_errors(error):
    with pytest.raises(interleaving.InterleavingError):
        interleaving.line_spectrum(error, 505e-12)
