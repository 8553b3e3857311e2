import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import regulator  # noqa: E402
import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(2, 9, 141)
PERIOD = 0.4e-9


def density(white, corner, frequency=FREQUENCY):
    return white * np.sqrt(1 + corner / frequency)


# FLICKER CORNER
@pytest.mark.parametrize("white, corner", [(2.5e-9, 360e3), (7.3e-9, 40e3)])
def test_fit_finds_a_known_floor_and_corner(white, corner):
    found_white, found_corner = regulator.flicker_fit(FREQUENCY, density(white, corner))
    assert found_white == pytest.approx(white, rel=1e-3)
    assert found_corner == pytest.approx(corner, rel=1e-3)


def test_fit_ignores_the_rise_above_its_band():
    shaped = density(2.5e-9, 100e3) * np.sqrt(1 + (FREQUENCY / 200e6) ** 2)
    assert regulator.flicker_fit(FREQUENCY, shaped)[1] == pytest.approx(100e3, rel=0.02)


def test_fit_refuses_a_flat_density():
    with pytest.raises(regulator.BenchError):
        regulator.flicker_fit(FREQUENCY, np.full(FREQUENCY.size, 2.5e-9))


def test_fit_refuses_a_density_that_is_not_flicker_over_white():
    steep = 2.5e-9 * (1 + (1e5 / FREQUENCY) ** 2)
    with pytest.raises(regulator.BenchError):
        regulator.flicker_fit(FREQUENCY, steep)


def test_density_is_interpolated_on_log_scales():
    pink = 1e-6 / np.sqrt(FREQUENCY)
    assert regulator.density_at(FREQUENCY, pink, 3.3e5) == pytest.approx(1e-6 / math.sqrt(3.3e5), rel=1e-6)
    with pytest.raises(regulator.BenchError):
        regulator.density_at(FREQUENCY, pink, 2e9)


# NOISE FILE
def test_reader_takes_a_noise_table():
    frequency, found = regulator.read_noise(CASES / "regulator_noise.txt")
    assert frequency.size == 36
    assert frequency[0] == pytest.approx(100.0)
    assert found[0] == pytest.approx(1.3419761548e-07)
    assert regulator.flicker_fit(frequency, found)[1] == pytest.approx(2e5, rel=1e-3)


def test_reader_refuses_a_garbled_table():
    with pytest.raises(regulator.BenchError):
        regulator.read_noise(CASES / "regulator_noise_garbled.txt")


def test_reader_refuses_a_missing_table(tmp_path):
    with pytest.raises(simulate.SimulationError):
        regulator.read_noise(tmp_path / "noise.txt")


@pytest.mark.parametrize("change", ["falling", "negative", "pairs"])
def test_reader_refuses_a_bad_column(tmp_path, change):
    frequency, found = FREQUENCY[:20].copy(), density(3e-9, 1e5, FREQUENCY[:20])
    columns = [frequency, found]
    if change == "falling":
        columns[0] = frequency[::-1]
    elif change == "negative":
        found[5] = -found[5]
    else:
        columns += [frequency, found]
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(regulator.BenchError):
        regulator.read_noise(path)


# JITTER
def test_jitter_without_loop_gain_is_the_open_oscillator():
    # With a negligible pump current the loop is open above 10 kHz, so the phase is Kvco w / f integrated.
    white, kvco = 2.5e-9, 15e9
    loop = dict(regulator.LOOP, icp=1e-15)
    found = regulator.jitter_estimate(FREQUENCY, np.full(FREQUENCY.size, white), kvco, 50e6, loop=loop)
    phase = kvco * white * math.sqrt(1 / 1e4 - 1 / 1e8)
    assert found == pytest.approx(phase / (2 * math.pi * 2.5e9), rel=1e-3)


def test_jitter_of_the_first_regulator_at_typical():
    # 7.3 nV/rtHz with a 360 kHz corner at 15 GHz/V gave 4.98 ps through the fitted loop
    found = regulator.jitter_estimate(FREQUENCY, density(7.3e-9, 360e3), 15e9, 50e6)
    assert found == pytest.approx(4.98e-12, rel=0.02)


def test_jitter_rises_with_gain_and_noise():
    low = regulator.jitter_estimate(FREQUENCY, density(2.5e-9, 360e3), 12.2e9, 50e6)
    high = regulator.jitter_estimate(FREQUENCY, density(2.5e-9, 360e3), 17.6e9, 50e6)
    assert low < high < 2e-12
    assert regulator.jitter_estimate(FREQUENCY, density(5e-9, 360e3), 12.2e9, 50e6) == pytest.approx(2 * low)


def test_jitter_needs_the_whole_band():
    short = FREQUENCY[FREQUENCY >= 1e5]
    with pytest.raises(regulator.BenchError):
        regulator.jitter_estimate(short, density(2.5e-9, 360e3, short), 15e9, 50e6)


# RESPONSE
def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(3, 10, 701)
    response = 0.98 / (1 + 1j * frequency / 200e6)
    corner, peaking = regulator.bandwidth(frequency, response)
    assert corner == pytest.approx(200e6, rel=0.01)
    assert peaking == 0


def test_peaking_of_a_second_order_response():
    frequency = np.logspace(3, 10, 2001)
    s = 1j * frequency / 300e6
    response = 1 / (1 + s + s**2)                     # Q = 1
    corner, peaking = regulator.bandwidth(frequency, response)
    assert peaking == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)
    assert corner == pytest.approx(300e6 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


def test_bandwidth_refuses_a_response_that_never_falls():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(regulator.BenchError):
        regulator.bandwidth(frequency, np.ones(frequency.size))


# STEP RECORDS
def step_record(size, damping=0.5, natural=150e6, start=4e-9, level=0.425, ripple=2e-3):
    """Second-order step at start, with a ripple at the ring period that the bench averages out."""
    time = np.arange(0, 40e-9, 2e-12)
    t = np.clip(time - start, 0, None)
    w = 2 * math.pi * natural
    wd = w * math.sqrt(1 - damping**2)
    shape = 1 - np.exp(-damping * w * t) * (np.cos(wd * t) + damping / math.sqrt(1 - damping**2) * np.sin(wd * t))
    return time, level + size * shape + ripple * np.sin(2 * math.pi * time / PERIOD)


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_overshoot_of_a_known_second_order_step(size):
    time, vreg = step_record(size)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))   # 16.3%
    assert regulator.overshoot(time, vreg, PERIOD, 4e-9) == pytest.approx(expected, abs=0.5)


def test_overshoot_of_a_damped_step_is_zero():
    time, vreg = step_record(0.02, damping=1.0 - 1e-9)
    assert regulator.overshoot(time, vreg, PERIOD, 4e-9) == pytest.approx(0.0, abs=0.2)


def test_overshoot_needs_a_step():
    time, vreg = step_record(0.0)
    with pytest.raises(regulator.BenchError):
        regulator.overshoot(time, vreg, PERIOD, 4e-9)


def test_band_step_dip_and_recovery():
    time = np.arange(0, 20e-9, 2e-12)
    start, tau, dip, shift = 4e-9, 2e-9, -0.012, -0.002
    late = np.clip(time - start, 0, None)
    vreg = 0.425 + np.where(time > start, shift + (dip - shift) * np.exp(-late / tau), 0.0)
    found_dip, recovery = regulator.band_step(time, vreg + 1e-3 * np.sin(2 * math.pi * time / PERIOD), PERIOD, start)
    # VREG is averaged over a ring period, so the deepest point is the mean of the first period
    averaged = shift + (dip - shift) * tau / PERIOD * (1 - math.exp(-PERIOD / tau))
    assert found_dip == pytest.approx(averaged, abs=0.1e-3)
    settled = start + tau * math.log(abs(dip - shift) / 1e-3)
    assert recovery == pytest.approx(settled - start + PERIOD / 2, abs=0.1e-9)


def test_band_step_that_never_settles_fails():
    time = np.arange(0, 14e-9, 2e-12)
    vreg = 0.425 - 0.05 * np.clip(time - 4e-9, 0, None) / 10e-9
    with pytest.raises(regulator.BenchError):
        regulator.band_step(time, vreg, PERIOD, 4e-9)


def test_incremental_load_from_a_step():
    time = np.arange(0, 12e-9, 2e-12)
    step = (time > 4e-9).astype(float)
    vreg = 0.425 + 0.02 * step
    current = 0.7e-3 + 0.02 / 150 * step
    assert regulator.small_signal(time, vreg, current, PERIOD, 4e-9, 11e-9) == pytest.approx(150, rel=0.01)
    with pytest.raises(regulator.BenchError):
        regulator.small_signal(time, vreg, 0.7e-3 - 0.02 / 150 * step, PERIOD, 4e-9, 11e-9)


def test_small_signal_load_must_sit_below_the_dc_load():
    assert "rsmall vreg small 200 noisy=0" in regulator.load_lines(600, 150)
    with pytest.raises(regulator.BenchError):
        regulator.load_lines(600, 900)
    with pytest.raises(regulator.BenchError):
        regulator.load_lines(0)


def test_secant_loads_take_the_chord_above_and_the_last_from_below():
    points = {0.50: (0.50, 1.2e-3), 0.35: (0.35, 0.3e-3), 0.425: (0.425, 0.7e-3)}
    found = regulator.secant_loads(points)
    assert found[0.35] == pytest.approx(0.075 / 0.4e-3)
    assert found[0.425] == pytest.approx(0.075 / 0.5e-3)
    assert found[0.50] == pytest.approx(0.075 / 0.5e-3)


def test_secant_loads_refuse_a_current_that_falls():
    with pytest.raises(regulator.BenchError):
        regulator.secant_loads({0.35: (0.35, 0.7e-3), 0.425: (0.425, 0.3e-3)})


# BROKEN LOOP
def test_broken_cell_brings_the_feedback_gate_out():
    text = (ROOT / "spice" / "regulator.sp").read_text()
    broken = regulator.broken_cell("* other cells\n.subckt ring A B\nNfb x VREG y z nmos_lvt\n.ends ring\n" + text)
    lines = broken.splitlines()
    assert lines[0] == ".subckt regulator_broken VDD VSS EN IREG VCTRL VREG FEEDBACK"
    assert lines[-1] == ".ends regulator_broken"
    feedback = [line for line in lines if "FEEDBACK" in line.split()[1:] and not line.startswith(".subckt")]
    assert len(feedback) == 1 and feedback[0].split()[:5] == ["Nfb", "da", "FEEDBACK", "tail", "VSS"]
    assert "Npass VREG gate VDD VDD" in broken
    assert len(lines) == len(text.strip().splitlines())


@pytest.mark.parametrize("text", [
    ".subckt bias VDD VSS\n.ends bias\n",
    ".subckt regulator VDD VSS EN IREG VCTRL VREG\nNrf gate VCTRL tail VSS nmos_lvt\n.ends regulator\n",
    ".subckt regulator VDD VSS EN IREG VCTRL VREG\nNfb da VCTRL tail VSS nmos_lvt\n.ends regulator\n",
    ".subckt regulator VDD VSS EN IREG VCTRL VREG\nNfb da VREG tail VSS nmos_lvt\n",
])
def test_broken_cell_refuses_a_netlist_it_cannot_break(text):
    with pytest.raises(regulator.BenchError):
        regulator.broken_cell(text)


def test_middlebrook_recovers_the_loop_gain_of_a_loaded_break():
    # Amplifier of gain A and output impedance Zo driving an input impedance Zi: T = A Zi / (Zi + Zo).
    frequency = np.logspace(4, 10, 121)
    s = 2j * np.pi * frequency
    amplifier = 1e3 / (1 + s / (2 * np.pi * 1e6))
    inward, outward = 1 / (s * 1e-12) + 2e3, 300 / (1 + s * 300 * 1e-12)
    found = regulator.middlebrook(-(amplifier + outward / inward), np.ones(frequency.size),
                                  (1 + amplifier) * inward / outward, np.ones(frequency.size))
    expected = amplifier * inward / (inward + outward)
    assert np.allclose(found, expected, rtol=1e-9)
    # Voltage injection alone reads high where the input impedance comes down to the output's
    assert not np.allclose(amplifier + outward / inward, expected, rtol=0.01)


# PHASE MARGIN
def two_pole(frequency, dc=1e3, first=1e6, second=100e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_margin_of_a_known_two_pole_loop():
    frequency = np.logspace(4, 10, 241)
    fine = np.logspace(7, 9, 200001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole(fine)) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 1e6) + math.atan(unity / 100e6))
    crossing, margin = regulator.phase_margin(frequency, two_pole(frequency))
    assert crossing == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 10 < margin < 30


def test_margin_of_a_single_pole_loop_is_ninety_degrees():
    frequency = np.logspace(3, 10, 281)
    crossing, margin = regulator.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e6))
    assert crossing == pytest.approx(1e6 * math.sqrt(100**2 - 1), rel=0.01)
    assert margin == pytest.approx(90.6, abs=0.2)


def crossing_twice(margins):
    """Loop gain that falls through 0 dB at 10 MHz, rises again and falls at 1 GHz, with the given margins."""
    frequency = np.logspace(5, 10, 501)
    level = np.interp(np.log10(frequency), [5, 7, 8, 9, 10], [2, 0, 0.5, 0, -1])
    phase = np.interp(np.log10(frequency), [5, 7, 8, 9, 10], [-90, margins[0] - 180, -150, margins[1] - 180, -200])
    return frequency, 10**level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(40, 70), (70, 40)])
def test_margin_is_the_worst_crossing(margins):
    crossing, margin = regulator.phase_margin(*crossing_twice(margins))
    assert margin == pytest.approx(40, abs=0.5)
    assert crossing == pytest.approx(1e7 if margins[0] < margins[1] else 1e9, rel=0.02)


def test_margin_refuses_a_bad_loop_gain():
    frequency = np.logspace(4, 10, 121)
    with pytest.raises(regulator.BenchError):
        regulator.phase_margin(frequency, two_pole(frequency, dc=1e-3 * 1e6, first=1e12))   # never falls through 0 dB
    with pytest.raises(regulator.BenchError):
        regulator.phase_margin(frequency, two_pole(frequency, dc=0.5))                      # below 0 dB from the start
    with pytest.raises(regulator.BenchError):
        regulator.phase_margin(frequency, -two_pole(frequency))                              # positive feedback
    broken = two_pole(frequency)
    broken[50] = np.nan
    with pytest.raises(regulator.BenchError):
        regulator.phase_margin(frequency, broken)
    with pytest.raises(regulator.BenchError):
        regulator.phase_margin(frequency[::-1], two_pole(frequency[::-1]))
    with pytest.raises(regulator.BenchError):
        regulator.phase_margin(frequency[:-1], two_pole(frequency))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_load_in_both_orders(order):
    values = {"a": {"margin": 48.0, "peaking": 3.0}, "b": {"margin": 61.0, "peaking": 0.5}}
    figures = {name: values[name] for name in order}
    assert regulator.worst(figures, "margin") == ("a", 48.0)
    assert regulator.worst(figures, "peaking", highest=True) == ("a", 3.0)
    with pytest.raises(regulator.BenchError):
        regulator.worst({}, "margin")


def test_peaking_of_a_resonant_second_order_response():
    frequency = np.logspace(3, 10, 2001)
    s = 1j * frequency / 300e6
    quality = 2.0
    _, peaking = regulator.bandwidth(frequency, 1 / (1 + s / quality + s**2))
    assert peaking == pytest.approx(20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2))), abs=0.02)


# START-UP
def startup_record(ringing=0.0, damping=1e-9, tail=2e-3):
    """VCTRL ramped 5 to 157 ns, VREG closing at 90 ns with an 8 mV overshoot, a 3 mV dip as the ring starts, a tail after the ramp."""
    time = np.arange(0, 180e-9, 5e-12)
    ramp_end = 5e-9 + 0.425 / 2.8e6
    vctrl = np.clip((time - 5e-9) * 2.8e6, 0, 0.425)
    closing = np.clip(time - 90e-9, 0, None)
    vreg = np.where(time < 90e-9, 0.0, vctrl + 8e-3 * np.exp(-closing / 1e-9) * (time >= 90e-9))
    vreg -= 3e-3 * np.exp(-((time - 110e-9) / 1e-9) ** 2)
    after = np.clip(time - ramp_end, 0, None)
    vreg += np.where(time > ramp_end, tail * np.exp(-after / 1e-9), 0.0)
    vreg += ringing * np.sin(2 * np.pi * 120e6 * time) * np.exp(-damping * after) * (time > ramp_end)
    vreg += 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    return time, vreg, vctrl, ramp_end


def test_startup_overshoot_dip_and_settling():
    time, vreg, vctrl, ramp_end = startup_record()
    found = regulator.startup(time, vreg, vctrl, PERIOD, ramp_end)
    # VREG is averaged over a ring period, which takes a little off the 1 ns overshoot
    assert found["overshoot"] == pytest.approx(8e-3 * 1e-9 / PERIOD * (1 - math.exp(-PERIOD / 1e-9)), rel=0.05)
    assert found["dip"] == pytest.approx(3e-3, rel=0.1)
    assert found["settle"] == pytest.approx(1e-9 * math.log(2) + PERIOD / 2, abs=0.1e-9)
    assert found["offset"] == pytest.approx(0.0, abs=0.1e-3)


def test_startup_that_keeps_ringing_fails():
    time, vreg, vctrl, ramp_end = startup_record(ringing=5e-3)
    with pytest.raises(regulator.BenchError):
        regulator.startup(time, vreg, vctrl, PERIOD, ramp_end)


def test_startup_that_rings_down_passes():
    time, vreg, vctrl, ramp_end = startup_record(ringing=5e-3, damping=1 / 2e-9)
    found = regulator.startup(time, vreg, vctrl, PERIOD, ramp_end)
    assert 2e-9 < found["settle"] < 10e-9


def test_startup_refuses_a_garbled_record():
    time, vreg, vctrl, ramp_end = startup_record()
    with pytest.raises(regulator.BenchError):
        regulator.startup(time, vreg[:-1], vctrl, PERIOD, ramp_end)
    vreg[1000] = np.nan
    with pytest.raises(regulator.BenchError):
        regulator.startup(time, vreg, vctrl, PERIOD, ramp_end)
    with pytest.raises(regulator.BenchError):
        regulator.startup(time, np.zeros(time.size), vctrl, PERIOD, ramp_end)          # never closes
    with pytest.raises(regulator.BenchError):
        regulator.startup(time, *startup_record()[1:3], PERIOD, time[-1] - 1e-9)      # record ends at the ramp


# TONES
def test_tone_amplitudes_are_read_through_the_ring_ripple():
    time = np.arange(0, 40e-9, 2e-12)
    tones = (100e6, 300e6, 1500e6)
    amplitudes = (2e-3 * np.exp(0.3j), 1e-3 * np.exp(-2.0j), 0.5e-3 * np.exp(1.0j))
    wave = 0.425 + 4e-3 * np.sin(2 * np.pi * 2.53e9 * time)
    for tone, amplitude in zip(tones, amplitudes):
        wave += np.real(amplitude * np.exp(2j * np.pi * tone * (time - 10e-9)))
    found = regulator.tone_amplitudes(time, wave, tones, 10e-9, 20e-9)
    assert np.allclose(found, amplitudes, rtol=0.01, atol=2e-6)
    with pytest.raises(regulator.BenchError):
        regulator.tone_amplitudes(time, wave, (125e6,), 10e-9, 20e-9)          # 2.5 periods in the window
    with pytest.raises(regulator.BenchError):
        regulator.tone_amplitudes(time, wave, tones, 30e-9, 20e-9)             # past the record


# RUN LENGTHS
def bench_files(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def stop_time(text):
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    return float(line.split()[2])


def test_load_run_without_the_band_step_stops_at_it(tmp_path, monkeypatch):
    bench_files(tmp_path, monkeypatch)
    whole, windows, step_at, band_at = regulator.load_deck(0.7, 0, regulator.FASTEST_LEVELS, True)
    short, windows_short, step_short, band_short = regulator.load_deck(0.7, 0, regulator.FASTEST_LEVELS, True,
                                                                       with_band_step=False)
    assert (windows_short, step_short, band_short) == (windows, step_at, band_at)
    assert stop_time(whole) == pytest.approx(band_at + regulator.RESPONSE)
    assert stop_time(short) == pytest.approx(band_at)
    assert band_at - step_at == pytest.approx(regulator.RESPONSE)



def test_load_deck_runs_at_four_ps_with_the_ring_benchs_inverter_loads(tmp_path, monkeypatch):
    bench_files(tmp_path, monkeypatch)
    text, *_ = regulator.load_deck(0.7, 7, regulator.LOAD_ORDER, True)
    assert "\ntran 4e-12 " in text and text.count("cload_iso") == 8
    assert "\ntran 2e-12 " in regulator.load_deck(0.7, 7, regulator.LOAD_ORDER, True, step=2e-12)[0]


def test_load_run_falls_back_on_two_ps_and_then_on_an_unkicked_start(tmp_path, monkeypatch):
    bench_files(tmp_path, monkeypatch)
    tried = []

    class Stop(Exception):
        pass

    def run(text, where, name, last, minutes=30):
        tried.append((text.split("\ntran ", 1)[1].split()[0], ".ic v(p0)" in text, last))
        if len(tried) == 4:
            raise Stop
        return False

    monkeypatch.setattr(regulator.ring, "run_with_retry", run)
    with pytest.raises(Stop):
        regulator.load_run(0.7, 7, tmp_path)
    assert tried == [("4e-12", True, False), ("2e-12", True, False), ("4e-12", False, False), ("2e-12", False, True)]
    tried.clear()
    with pytest.raises(Stop):
        regulator.load_run(0.7, 0, tmp_path, regulator.FASTEST_LEVELS, steps=(1e-12, 2e-12, 3e-12, 4e-12))
    assert [(step, kick) for step, kick, _ in tried] == [("1e-12", True), ("2e-12", True), ("3e-12", True), ("4e-12", True)]
