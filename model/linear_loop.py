#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np
from scipy import signal
from scipy.optimize import brentq

N = 10
F_REF = 250e6
F_CROSS = 5e6
X_FIRST_CUT = math.tan(math.radians(80))     # 70-degree filter peak
REGULATOR_POLE = 50e6
PFD_DELAY = 0.5 / F_REF


def _positive(**named):
    for name, value in named.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} must be a number, not {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value!r}")


# FILTER
def filter_values(icp, kvco, fc=F_CROSS, x=X_FIRST_CUT, n=N):
    """Series R and C1 with C2 across them, for crossover fc with the zero at fc/x and the pole at fc*x.

    icp in A, kvco in Hz/V. Returns R (ohm), C1, C2 and their sum (F)."""
    _positive(icp=icp, kvco=kvco, fc=fc, x=x, n=n)
    if x <= 1:
        raise ValueError(f"x must exceed 1, not {x!r}")
    wc = 2 * math.pi * fc
    ctot = icp * kvco * x / (n * wc**2)
    c2 = ctot / x**2                          # C1/C2 = x^2 - 1
    c1 = ctot - c2
    r = x / (wc * c1)
    return {"r": r, "c1": c1, "c2": c2, "ctot": ctot}


def impedance(s, r, c1, c2):
    """Filter impedance seen by the pump."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


# OPEN LOOP
def open_loop(f, icp, kvco, r, c1, c2, n=N, regulator_pole=REGULATOR_POLE, delay=PFD_DELAY):
    """Open-loop gain at frequency f (Hz). Kvco in Hz/V, so the 2 pi of the pump and the VCO cancel.

    regulator_pole=None leaves the regulator out, and delay=0 the PFD's sampling delay."""
    _positive(icp=icp, kvco=kvco, r=r, c1=c1, c2=c2, n=n)
    if delay < 0 or not math.isfinite(delay):
        raise ValueError(f"delay must be zero or positive, not {delay!r}")
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp * kvco * impedance(s, r, c1, c2) / (n * s) * np.exp(-s * delay)
    if regulator_pole is not None:
        _positive(regulator_pole=regulator_pole)
        gain = gain / (1 + s / (2 * np.pi * regulator_pole))
    return gain


def margin_and_bandwidth(icp, kvco, r, c1, c2, n=N, regulator_pole=REGULATOR_POLE, delay=PFD_DELAY):
    """Phase margin (degrees) and open-loop unity-gain frequency (Hz)."""
    def excess(log_f):
        return np.log(abs(open_loop(10**log_f, icp, kvco, r, c1, c2, n, regulator_pole, delay)))

    low, high = 3.0, 10.0                     # 1 kHz to 10 GHz
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    unity = 10 ** brentq(excess, low, high, xtol=1e-12)
    gain = open_loop(unity, icp, kvco, r, c1, c2, n, regulator_pole, delay)
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    return 180 + phase, unity


# CLOSED LOOP
def _polynomials(icp, kvco, r, c1, c2, n, regulator_pole, delay):
    """Numerator and denominator of the open loop, with the delay as a second-order Pade section."""
    ctot = c1 + c2
    numerator = icp * kvco / n * np.array([r * c1, 1.0])
    denominator = np.array([r * c1 * c2, ctot, 0.0, 0.0])
    if regulator_pole is not None:
        denominator = np.polymul(denominator, [1 / (2 * np.pi * regulator_pole), 1.0])
    if delay > 0:
        numerator = np.polymul(numerator, [delay**2 / 12, -delay / 2, 1.0])
        denominator = np.polymul(denominator, [delay**2 / 12, delay / 2, 1.0])
    return numerator, denominator


def phase_step_response(time, step, icp, kvco, r, c1, c2, n=N, regulator_pole=REGULATOR_POLE, delay=PFD_DELAY):
    """Phase error (REF to FB, s) when FB falls behind REF by step (s) at t = 0.

    The sampled loop is taken as continuous, which holds while the bandwidth is far below F_REF."""
    _positive(icp=icp, kvco=kvco, r=r, c1=c1, c2=c2, n=n)
    numerator, denominator = _polynomials(icp, kvco, r, c1, c2, n, regulator_pole, delay)
    closed = signal.TransferFunction(denominator, np.polyadd(denominator, numerator))
    time = np.asarray(time, dtype=float)
    if np.any(time < 0) or not np.all(np.isfinite(time)):
        raise ValueError("time must be finite and start at the step or after it")
    grid = np.linspace(0, max(time.max(), 1e-9), 20001)
    _, response = signal.step(closed, T=grid)
    return step * np.interp(time, grid, response)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop filter for a pump current and VCO gain, with its margin and bandwidth.")
    parser.add_argument("--icp", type=float, required=True, help="pump current (A)")
    parser.add_argument("--kvco", type=float, required=True, help="VCO gain (Hz/V)")
    parser.add_argument("--fc", type=float, default=F_CROSS, help="crossover (Hz)")
    parser.add_argument("--x", type=float, default=X_FIRST_CUT, help="pole over crossover, and crossover over zero")
    parser.add_argument("--pole", type=float, default=REGULATOR_POLE, help="regulator pole (Hz)")
    parser.add_argument("--delay", type=float, default=PFD_DELAY, help="PFD sampling delay (s)")
    args = parser.parse_args(argv)
    try:
        values = filter_values(args.icp, args.kvco, args.fc, args.x)
        margin, bandwidth = margin_and_bandwidth(args.icp, args.kvco, values["r"], values["c1"], values["c2"],
                                                 regulator_pole=args.pole, delay=args.delay)
    except ValueError as problem:
        sys.exit(f"linear_loop: {problem}")
    print(f"filter.r_kohm = {values['r'] / 1e3:.4g}")
    print(f"filter.c1_pf = {values['c1'] * 1e12:.4g}")
    print(f"filter.c2_pf = {values['c2'] * 1e12:.4g}")
    print(f"filter.ctot_pf = {values['ctot'] * 1e12:.4g}")
    print(f"linear.phase_margin_deg = {margin:.2f}")
    print(f"linear.bandwidth_mhz = {bandwidth / 1e6:.3f}")


if __name__ == "__main__":
    main()
