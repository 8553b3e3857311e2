import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import corner  # noqa: E402
from behavioural import LoopParameters  # noqa: E402
from corner import FitError  # noqa: E402

GHZ = 1e9


# RUNNING CURVE
def test_running_curve_keeps_points_down_to_the_first_stop():
    vctrl = [0.50, 0.425, 0.35, 0.31, 0.27, 0.23, 0.20]
    frequency = [3.6 * GHZ, 2.5 * GHZ, 1.35 * GHZ, 0.9 * GHZ, 0.45 * GHZ, 0.0, 0.1 * GHZ]
    v, f, slope = corner.running_curve(vctrl, frequency)
    assert v == pytest.approx((0.27, 0.31, 0.35, 0.425, 0.50))
    assert f[0] == pytest.approx(0.45 * GHZ) and f[-1] == pytest.approx(3.6 * GHZ)
    assert all(value > 0 for value in slope)
    shuffled = corner.running_curve(vctrl[::-1], frequency[::-1])
    assert shuffled == (v, f, slope)


def test_running_curve_slopes_of_a_straight_line():
    vctrl = np.array([0.30, 0.35, 0.40, 0.45, 0.50])
    v, f, slope = corner.running_curve(vctrl, 1 * GHZ + 10 * GHZ * (vctrl - 0.30))
    assert slope == pytest.approx([10 * GHZ] * 5, rel=1e-9)


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.35, 0.425, 0.50], [2.5 * GHZ, 2.4 * GHZ, 3.6 * GHZ]),          # falls
    ([0.35, 0.425, 0.50], [1.3 * GHZ, 0.0, 3.6 * GHZ]),                # one point above the stop
    ([0.35, 0.425], [1.3 * GHZ, math.nan]),
    ([0.35, 0.35, 0.50], [1.3 * GHZ, 1.4 * GHZ, 3.6 * GHZ]),
    ([0.35, 0.425, 0.50], [1.3 * GHZ, -2.5 * GHZ, 3.6 * GHZ]),
    ([0.35, 0.425], [1.3 * GHZ]),
    ("abc", [1.0]),
    (np.linspace(0.2, 0.5, 9), np.linspace(1, 3, 9) * GHZ),          # more points than the model takes
])
def test_running_curve_refuses_bad_input(vctrl, frequency):
    with pytest.raises(FitError):
        corner.running_curve(vctrl, frequency)


# BAND RATIOS
def test_band_ratios_of_known_bands():
    hold = [2.5 * GHZ * 1.05 ** (8 - code) for code in range(16)]
    low = [None] * 16
    high = [None] * 16
    low[8], low[9] = 1.5 * GHZ, 1.5 * GHZ / 1.04
    high[8], high[9] = 3.5 * GHZ, 3.5 * GHZ / 1.06
    at_low, at_hold, at_high = corner.band_ratios(low, hold, high, 8)
    assert at_hold[8] == 1 and at_hold[0] == pytest.approx(1.05**8)
    assert at_low[9] == pytest.approx(1 / 1.04) and at_high[9] == pytest.approx(1 / 1.06)
    assert at_low[3] == pytest.approx(1.05**5) and at_high[3] == pytest.approx(1.05**5)


@pytest.mark.parametrize("change", ["missing_band", "dead_band", "short", "hold_zero"])
def test_band_ratios_refuse_bad_input(change):
    hold = [2.5 * GHZ] * 16
    low, high = [None] * 16, [None] * 16
    low[8], high[8] = 1.5 * GHZ, 3.5 * GHZ
    if change == "missing_band":
        low[8] = None
    elif change == "dead_band":
        high[9] = 0.0
    elif change == "short":
        low = low[:15]
    else:
        hold[3] = 0.0
    with pytest.raises(FitError):
        corner.band_ratios(low, hold, high, 8)


# DRIFT
def test_drift_ratios_in_both_directions():
    cold, hot = corner.drift_ratios(25.0, 2.5 * GHZ, {-20.0: 2.3 * GHZ, 110.0: 2.8 * GHZ})
    assert cold == pytest.approx(0.92) and hot == pytest.approx(1.12)
    cold, hot = corner.drift_ratios(110.0, 2.5 * GHZ, {-20.0: 2.2 * GHZ})
    assert cold == pytest.approx(0.88) and hot == 1.0
    cold, hot = corner.drift_ratios(-20.0, 2.5 * GHZ, {110.0: 2.9 * GHZ})
    assert cold == 1.0 and hot == pytest.approx(1.16)


@pytest.mark.parametrize("nominal, frequency, measured", [(25.0, 2.5 * GHZ, {-20.0: 2.3 * GHZ}),
                                                          (25.0, 2.5 * GHZ, {-20.0: 0.0, 110.0: 2.8 * GHZ}),
                                                          (25.0, 0.0, {-20.0: 2.3 * GHZ, 110.0: 2.8 * GHZ})])
def test_drift_ratios_refuse_bad_input(nominal, frequency, measured):
    with pytest.raises(FitError):
        corner.drift_ratios(nominal, frequency, measured)


# HOLD SWITCHES
def test_switch_resistances_of_known_network():
    r, r1, r2, vhold, vctrl = 526.0, 120.0, 1500.0, 0.425, 0.420
    through_r = (vhold - vctrl) / (r1 + r)
    vc1 = vhold - through_r * r1
    current = through_r + (vhold - vctrl) / r2
    assert corner.switch_resistances(vhold, vctrl, vc1, current, r) == pytest.approx((r1, r2), rel=1e-9)


@pytest.mark.parametrize("arguments", [(0.425, 0.420, 0.426, 1e-5, 526.0), (0.425, 0.420, 0.424, 1e-6, 526.0),
                                       (0.425, 0.420, 0.424, 1e-5, 0.0), (0.425, math.nan, 0.424, 1e-5, 526.0),
                                       (0.425, 0.420, "0.424", 1e-5, 526.0)])
def test_switch_resistances_refuse_bad_input(arguments):
    with pytest.raises(FitError):
        corner.switch_resistances(*arguments)


# CORNER MODEL
def straight_model(**change):
    vctrl = (0.25, 0.35, 0.425, 0.50)
    frequency = tuple(0.5 * GHZ + 16 * GHZ * (v - 0.25) for v in vctrl)
    values = dict(loop=LoopParameters(band=8, vhold=0.425), curve_v=vctrl, curve_f=frequency,
                  curve_slope=(16 * GHZ,) * 4, band_low=(1.0,) * 16, band_hold=tuple(1.05 ** (8 - b) for b in range(16)),
                  band_high=(1.0,) * 16, pump_v=(0.35, 0.425, 0.50), pump_up=(40e-6,) * 3, pump_down=(40e-6,) * 3,
                  pump_leak=1e-9, switch_c1=100.0, switch_vctrl=1500.0, buffer_v=(0.0, 0.425, 0.5),
                  buffer_i=(1e-3, 0.0, -1e-4))
    values.update(change)
    return corner.CornerModel(**values)


def test_model_lock_voltage_and_gain_of_a_straight_curve():
    model = straight_model()
    assert model.lock_voltage(2.5 * GHZ) == pytest.approx(0.375, abs=1e-6)
    assert model.kvco(0.375) == pytest.approx(16 * GHZ, rel=1e-6)
    assert model.frequency(0.45) == pytest.approx(0.5 * GHZ + 16 * GHZ * 0.2, rel=1e-9)
    assert model.frequency(0.55) == pytest.approx(0.5 * GHZ + 16 * GHZ * 0.3, rel=1e-9)


def test_model_is_stopped_below_its_lowest_running_point():
    model = straight_model()
    assert model.frequency(0.2480) < 1e-3 * GHZ
    assert model.frequency(0.2500) == pytest.approx(0.5 * GHZ, rel=0.01)
    assert model.frequency(0.0) == 0.0


def test_model_band_and_temperature_ratios():
    model = straight_model(ratio_cold=0.9, ratio_hot=1.1, temp_nominal=25.0)
    assert model.frequency(0.425, band=6) == pytest.approx(model.frequency(0.425) * 1.05**2, rel=1e-9)
    assert model.frequency(0.35, band=6) == pytest.approx(model.frequency(0.35), rel=1e-9)
    assert model.heat(-20.0) == pytest.approx(0.9) and model.heat(110.0) == pytest.approx(1.1)
    assert model.heat(67.5) == pytest.approx(1.05)
    assert model.heat(2.5) == pytest.approx(0.95)
    assert model.lock_voltage(2.5 * GHZ, temperature=110.0) < model.lock_voltage(2.5 * GHZ) < \
        model.lock_voltage(2.5 * GHZ, temperature=-20.0)


@pytest.mark.parametrize("change", [{"curve_f": (2e9, 1e9, 3e9, 4e9)}, {"band_low": (1.0,) * 15},
                                    {"pump_up": (40e-6, 0.0, 40e-6)}, {"switch_c1": -1.0},
                                    {"buffer_v": (0.0, 0.5, 0.425)}, {"ratio_hot": math.nan},
                                    {"loop": LoopParameters(vhold=0.30)}])
def test_model_refuses_bad_input(change):
    with pytest.raises(FitError):
        straight_model(**change)


def test_model_card_carries_the_fit():
    model = straight_model(ratio_cold=0.9)
    card = corner.model_card(replace(model, loop=replace(model.loop, band=7)))
    assert card.startswith(".model vco gazfa_vco ")
    entries = dict(item.split("=") for item in card.split()[3:])
    assert entries["points"] == "4" and entries["band_fit"] == "7" and entries["band_table"] == "1"
    assert float(entries["v1"]) == 0.25 and float(entries["f4"]) == pytest.approx(4.5e9, rel=1e-9)
    assert float(entries["d2"]) == pytest.approx(16e9, rel=1e-9) and float(entries["ratio_cold"]) == 0.9
    assert float(entries["band0_hold"]) == pytest.approx(1.05**8, rel=1e-9)
    assert float(entries["edge_step"]) == 1e-12 and float(entries["v_stop"]) == pytest.approx(0.2491, abs=1e-6)
