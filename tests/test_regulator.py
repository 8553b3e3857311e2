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
