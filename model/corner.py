import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
from behavioural import LoopParameters  # noqa: E402

WINDOW = (0.35, 0.50)
STOP_WIDTH = 0.3e-3                     # V, the model's stop is 1 mV wide and ends at the lowest running point


class FitError(ValueError):
    pass


def _finite(name, values, shape=None):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} must be numbers") from None
    if values.ndim != 1 or (shape is not None and values.shape != shape):
        raise FitError(f"{name} must be a list of {shape[0] if shape else 'one or more'} numbers")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds a value that is not finite")
    return values


# TUNING CURVE
def running_curve(vctrl, frequency):
    """The band in use from the window's top down to the lowest VCTRL at which it still runs.

    A frequency of 0 marks a ring that stopped. Points below the highest stopped one are dropped,
    since the model is stopped everywhere below its lowest running point. Returns the running points
    in rising VCTRL with the slopes of a monotone cubic through them."""
    vctrl, frequency = _finite("VCTRL", vctrl), _finite("frequency", frequency)
    if vctrl.shape != frequency.shape:
        raise FitError("every VCTRL needs one frequency")
    if np.any(frequency < 0):
        raise FitError("a frequency is negative")
    order = np.argsort(vctrl)[::-1]
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) == 0):
        raise FitError("a VCTRL appears twice")
    stopped = np.nonzero(frequency == 0)[0]
    keep = slice(0, stopped[0]) if stopped.size else slice(None)
    vctrl, frequency = vctrl[keep][::-1], frequency[keep][::-1]
    if vctrl.size < 2:
        raise FitError("the band runs at fewer than two points from the window's top down")
    if vctrl.size > 8:
        raise FitError("the oscillator model takes at most eight points")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("the tuning curve does not rise with VCTRL")
    slopes = PchipInterpolator(vctrl, frequency).derivative()(vctrl)
    return tuple(map(float, vctrl)), tuple(map(float, frequency)), tuple(map(float, slopes))


def band_ratios(at_low, at_hold, at_high, band):
    """Each band's frequency over the band in use's at 0.35 V, VHOLD and 0.50 V.

    A band not measured at a window end (None) keeps its VHOLD ratio there."""
    at_hold = _finite("VHOLD frequencies", at_hold, (16,))
    if np.any(at_hold <= 0):
        raise FitError("a band does not run at VHOLD")
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= 15):
        raise FitError(f"the band in use must be a code from 0 to 15, not {band!r}")
    hold = at_hold / at_hold[band]
    ends = []
    for name, values in (("0.35 V", at_low), ("0.50 V", at_high)):
        if len(values) != 16:
            raise FitError(f"the {name} frequencies need sixteen entries")
        if values[band] is None:
            raise FitError(f"the band in use is not measured at {name}")
        ratios = []
        for code, value in enumerate(values):
            if value is None:
                ratios.append(hold[code])
                continue
            value = float(value)
            if not math.isfinite(value) or value <= 0:
                raise FitError(f"band {code} does not run at {name}")
            ratios.append(value / float(values[band]))
        ends.append(tuple(ratios))
    return ends[0], tuple(map(float, hold)), ends[1]


def drift_ratios(nominal_temperature, nominal_frequency, measured, cold=-20.0, hot=110.0):
    """Frequency at the cold and the hot end over the frequency at the corner's own temperature.

    measured maps a temperature to the band in use's frequency at VHOLD there. An end that is the
    corner's own temperature needs no run and has a ratio of 1."""
    if not nominal_frequency > 0:
        raise FitError("the frequency at the corner's temperature must be positive")
    ratios = []
    for end in (cold, hot):
        if end == nominal_temperature:
            ratios.append(1.0)
            continue
        if end not in measured:
            raise FitError(f"no frequency at {end:g} C")
        value = float(measured[end])
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"the frequency at {end:g} C is not positive")
        ratios.append(value / nominal_frequency)
    return tuple(ratios)


# FILTER AND HOLD
def switch_resistances(vhold, vctrl, vc1, current, r):
    """Hold switch resistances (ohm) from a DC point with VHOLD and VCTRL forced and HOLD high.

    current flows from the VHOLD source into the filter. Through the R-C1 switch it goes on through
    R to VCTRL, which the capacitors can't carry in DC, so R sets its share."""
    for name, value in (("VHOLD", vhold), ("VCTRL", vctrl), ("C1 node", vc1), ("current", current), ("R", r)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name} must be a finite number")
    if not r > 0:
        raise FitError("R must be positive")
    if not vhold > vc1 > vctrl:
        raise FitError("the C1 node must lie between VHOLD and VCTRL")
    through_r = (vc1 - vctrl) / r
    direct = current - through_r
    if not direct > 0:
        raise FitError("the VCTRL switch carries no current")
    return (vhold - vc1) / through_r, (vhold - vctrl) / direct


# CORNER MODEL
@dataclass
class CornerModel:
    """Every value of the behavioural loop that the corner's block measurements set."""
    loop: LoopParameters
    curve_v: tuple                      # band in use, rising VCTRL, the first point the lowest that runs
    curve_f: tuple                      # Hz
    curve_slope: tuple                  # Hz/V
    band_low: tuple                     # each band's frequency over the band in use's at 0.35 V
    band_hold: tuple                    # at VHOLD
    band_high: tuple                    # at 0.50 V
    pump_v: tuple                       # V
    pump_up: tuple                      # A into VCTRL
    pump_down: tuple                    # A out of VCTRL
    pump_leak: float                    # A into VCTRL with PUMP_EN low
    switch_c1: float                    # ohm, hold switch on the R-C1 node
    switch_vctrl: float                 # ohm, hold switch on VCTRL
    buffer_v: tuple                     # VHOLD buffer output, V
    buffer_i: tuple                     # and the current that it sources there, A
    temp_nominal: float = 25.0
    temp_cold: float = -20.0
    temp_hot: float = 110.0
    ratio_cold: float = 1.0
    ratio_hot: float = 1.0
    table_low: float = WINDOW[0]
    table_high: float = WINDOW[1]

    def __post_init__(self):
        v, f, slope = (np.asarray(values, dtype=float) for values in (self.curve_v, self.curve_f, self.curve_slope))
        if not 1 <= v.size <= 8 or v.shape != f.shape or v.shape != slope.shape:
            raise FitError("the tuning curve needs one to eight points with a frequency and a slope each")
        if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(slope < 0):
            raise FitError("the tuning curve must rise with VCTRL from a positive frequency")
        for name in ("band_low", "band_hold", "band_high"):
            ratios = np.asarray(getattr(self, name), dtype=float)
            if ratios.shape != (16,) or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
                raise FitError(f"{name} needs sixteen positive ratios")
        pump = [np.asarray(values, dtype=float) for values in (self.pump_v, self.pump_up, self.pump_down)]
        if pump[0].size < 1 or any(values.shape != pump[0].shape for values in pump) or np.any(np.diff(pump[0]) <= 0):
            raise FitError("the pump table needs rising voltages with an up and a down current each")
        if np.any(pump[1] <= 0) or np.any(pump[2] <= 0):
            raise FitError("pump currents must be positive")
        buffer_v, buffer_i = np.asarray(self.buffer_v, dtype=float), np.asarray(self.buffer_i, dtype=float)
        if buffer_v.size < 2 or buffer_v.shape != buffer_i.shape or np.any(np.diff(buffer_v) <= 0):
            raise FitError("the VHOLD buffer table needs two or more rising voltages")
        for name in ("switch_c1", "switch_vctrl", "ratio_cold", "ratio_hot"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise FitError(f"{name} must be positive")
        if not (self.table_low < self.loop.vhold < self.table_high):
            raise FitError("VHOLD must lie inside the control window")

    @property
    def stop(self):
        """Lowest VCTRL at which the band in use still runs."""
        return float(self.curve_v[0])

    def curve(self, vctrl):
        """Band in use at the corner's temperature, as the Verilog-A model computes it."""
        vctrl = np.asarray(vctrl, dtype=float)
        v, f, slope = (np.asarray(values, dtype=float) for values in (self.curve_v, self.curve_f, self.curve_slope))
        inside = CubicHermiteSpline(v, f, slope)(np.clip(vctrl, v[0], v[-1])) if v.size > 1 else np.full(vctrl.shape, f[0])
        above = f[-1] + slope[-1] * (vctrl - v[-1])
        running = 0.5 * (1 + np.tanh((vctrl - (self.stop - 3 * STOP_WIDTH)) / STOP_WIDTH))
        return np.where(vctrl > v[-1], above, inside) * running

    def ratio(self, vctrl, band):
        knots = [self.table_low, self.loop.vhold, self.table_high]
        ratios = [self.band_low[band], self.band_hold[band], self.band_high[band]]
        return np.interp(np.asarray(vctrl, dtype=float), knots, ratios)

    def heat(self, temperature):
        if temperature < self.temp_nominal and self.temp_nominal > self.temp_cold:
            share = (self.temp_nominal - max(temperature, self.temp_cold)) / (self.temp_nominal - self.temp_cold)
            return 1 + (self.ratio_cold - 1) * share
        if temperature > self.temp_nominal and self.temp_hot > self.temp_nominal:
            share = (min(temperature, self.temp_hot) - self.temp_nominal) / (self.temp_hot - self.temp_nominal)
            return 1 + (self.ratio_hot - 1) * share
        return 1.0

    def frequency(self, vctrl, band=None, temperature=None):
        band = self.loop.band if band is None else band
        heat = 1.0 if temperature is None else self.heat(temperature)
        return self.ratio(vctrl, band) * self.curve(vctrl) * heat

    def lock_voltage(self, target, band=None, temperature=None):
        """VCTRL at which a band runs at the target, searched from the stop to the window's top."""
        grid = np.linspace(self.stop, self.table_high, 3001)
        offset = self.frequency(grid, band, temperature) - target
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
        if index.size == 0:
            raise FitError(f"the band does not reach {target / 1e9:.4g} GHz below the window's top")
        k = index[0]
        return float(grid[k] - offset[k] * (grid[k + 1] - grid[k]) / (offset[k + 1] - offset[k]))

    def kvco(self, vctrl, band=None, temperature=None, span=1e-3):
        """Gain (Hz/V) about a VCTRL, by a central difference."""
        return float((self.frequency(vctrl + span, band, temperature)
                      - self.frequency(vctrl - span, band, temperature)) / (2 * span))


def model_card(model, phase0=0.75, edge_step=1e-12):
    """The .model line of gazfa_vco for a corner model."""
    p = model.loop
    entries = {"f_hold": p.f_hold, "kvco": p.kvco, "kvco2": p.kvco2, "band_fit": int(p.band), "vhold": p.vhold,
               "phase0": phase0, "vdd": p.vdd, "points": len(model.curve_v), "edge_step": edge_step,
               "v_stop": model.stop - 3 * STOP_WIDTH, "stop_width": STOP_WIDTH, "band_table": 1,
               "table_low": model.table_low, "table_high": model.table_high,
               "temp_nominal": model.temp_nominal, "temp_cold": model.temp_cold, "temp_hot": model.temp_hot,
               "ratio_cold": model.ratio_cold, "ratio_hot": model.ratio_hot}
    for k, (v, f, slope) in enumerate(zip(model.curve_v, model.curve_f, model.curve_slope), start=1):
        entries |= {f"v{k}": v, f"f{k}": f, f"d{k}": slope}
    for band in range(16):
        entries |= {f"band{band}_low": model.band_low[band], f"band{band}_hold": model.band_hold[band],
                    f"band{band}_high": model.band_high[band]}
    text = " ".join(f"{name}={value}" if isinstance(value, int) else f"{name}={value:.10g}"
                    for name, value in entries.items())
    return f".model vco gazfa_vco {text}"
