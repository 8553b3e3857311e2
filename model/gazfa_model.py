#!/usr/bin/env python3

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import behavioural  # noqa: E402
import linear_loop  # noqa: E402
from behavioural import LoopParameters, LoopRun  # noqa: E402,F401

ROOT = behavioural.ROOT


# FILTER, MARGIN AND BANDWIDTH
def filter_for(icp, kvco, fc=linear_loop.F_CROSS, x=linear_loop.X_FIRST_CUT):
    """R (ohm), C1 and C2 (F) for a pump current (A) and VCO gain (Hz/V)."""
    values = linear_loop.filter_values(icp, kvco, fc, x)
    return {"r": values["r"], "c1": values["c1"], "c2": values["c2"]}


def lock_gain(parameters):
    """VCO gain (Hz/V) at the control voltage where the oscillator runs at N times the reference."""
    p = parameters
    target = p.n * p.f_ref - p.f_hold
    if p.kvco2 == 0:
        return p.kvco
    discriminant = p.kvco**2 + 4 * p.kvco2 * target
    if discriminant < 0:
        raise ValueError("the tuning curve never reaches N times the reference")
    offset = (-p.kvco + math.sqrt(discriminant)) / (2 * p.kvco2)
    return p.kvco + 2 * p.kvco2 * offset


def margin_and_bandwidth(parameters):
    """Phase margin (degrees) and open-loop unity-gain frequency (Hz) of fitted loop parameters."""
    p = parameters
    return linear_loop.margin_and_bandwidth(p.icp, lock_gain(p), p.r, p.c1, p.c2, n=p.n,
                                            regulator_pole=p.regulator_pole, delay=0.5 / p.f_ref)


# TUNING CURVE
def fit_tuning_curve(vctrl, frequency, vhold=0.425, window=(0.35, 0.50)):
    """f_hold (Hz), kvco (Hz/V) and kvco2 (Hz/V^2) of a quadratic fitted to one band's curve in the control window."""
    vctrl, frequency = np.asarray(vctrl, dtype=float), np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape:
        raise ValueError("control voltages and frequencies must be equal 1-D arrays")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("a point of the tuning curve is not finite")
    inside = (vctrl >= window[0]) & (vctrl <= window[1])
    if np.unique(vctrl[inside]).size < 3:
        raise ValueError("the tuning curve needs three distinct points in the control window")
    kvco2, kvco, f_hold = np.polyfit(vctrl[inside] - vhold, frequency[inside], 2)
    if kvco <= 0 or f_hold <= 0:
        raise ValueError("the fitted tuning curve does not rise with VCTRL")
    return {"f_hold": float(f_hold), "kvco": float(kvco), "kvco2": float(kvco2)}


def regulator_pole(time, vreg, step_time=None):
    """Single-pole frequency (Hz) of VREG's response to a small VCTRL step, from its 63% point.

    The waveform must begin at the step (or step_time must say when it came) and end settled."""
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    if time.ndim != 1 or time.shape != vreg.shape or time.size < 3:
        raise ValueError("time and VREG must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vreg))) or np.any(np.diff(time) <= 0):
        raise ValueError("the response must be finite with rising time")
    start = time[0] if step_time is None else float(step_time)
    before = vreg[time <= start]
    initial = before[-1] if before.size else vreg[0]
    span = vreg[-1] - initial
    if span == 0:
        raise ValueError("VREG does not move")
    settled = (vreg - initial) / span
    index = np.nonzero((settled[:-1] < 1 - math.exp(-1)) & (settled[1:] >= 1 - math.exp(-1)) & (time[1:] > start))[0]
    if index.size == 0:
        raise ValueError("VREG never reaches 63% of its step")
    k = index[0]
    crossing = time[k] + (1 - math.exp(-1) - settled[k]) / (settled[k + 1] - settled[k]) * (time[k + 1] - time[k])
    return 1 / (2 * math.pi * (crossing - start))


# BEHAVIOURAL RUN
def run_loop(parameters, folder, cycles=250, max_step=1e-12):
    """Run the behavioural loop from parameters.vctrl0 and parameters.phase_error0.

    The result holds the REF rising edges (s) and, for each, the FB rising edge's time after it
    (s, positive when FB is late), with the FB count of each reference cycle."""
    return behavioural.run(parameters, folder, cycles=cycles, max_step=max_step)


def agreement_pct(reference, other):
    """Largest difference of two phase-error sequences, in percent of the reference's peak.

    Both start at the same REF edge and are compared over the shorter one."""
    reference, other = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if reference.ndim != 1 or other.ndim != 1 or min(reference.size, other.size) < 2:
        raise ValueError("agreement needs two sequences of two or more phase errors")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise ValueError("a phase error is not finite")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference response has no peak")
    length = min(reference.size, other.size)
    return float(100 * np.max(np.abs(reference[:length] - other[:length])) / peak)


def step_agreement(parameters, transistor_errors, folder, max_step=1e-12):
    """Run the model from the transistor run's first phase error for as many cycles, and compare.

    parameters carries the fitted values and the transistor run's starting VCTRL. Returns the
    largest difference in percent of the transistor response's peak, and the model run."""
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if transistor_errors.ndim != 1 or transistor_errors.size < behavioural.LOCK_WINDOW + 2:
        raise ValueError(f"the transistor run needs {behavioural.LOCK_WINDOW + 2} or more phase errors")
    if not np.all(np.isfinite(transistor_errors)):
        raise ValueError("a transistor phase error is not finite")
    start = replace(parameters, phase_error0=float(transistor_errors[0]))
    model = run_loop(start, folder, cycles=transistor_errors.size - 1, max_step=max_step)
    return agreement_pct(transistor_errors, model.errors), model


def linear_sequence(parameters, reference_edges, step):
    """The linear loop's phase error at each REF edge after a step that the first edge already sees.

    The first PFD sample sees the whole step, so the continuous response is read one reference
    period later (half a period for the sampling, and the half-period delay in the open loop)."""
    p = parameters
    time = np.asarray(reference_edges, dtype=float) - reference_edges[0] + 1 / p.f_ref
    return linear_loop.phase_step_response(time, step, p.icp, lock_gain(p), p.r, p.c1, p.c2, n=p.n,
                                           regulator_pole=p.regulator_pole, delay=0.5 / p.f_ref)


# TYPICAL FIRST CUT
def report(name, run):
    print(f"{name}.locked = {int(run.locked())}")
    if run.locked():
        print(f"{name}.lock_ns = {run.lock_time() * 1e9:.1f}")
    print(f"{name}.first_error_ps = {run.errors[0] * 1e12:.2f}")
    print(f"{name}.largest_error_ps = {run.errors[np.argmax(np.abs(run.errors))] * 1e12:.2f}")
    print(f"{name}.tail_largest_ps = {np.max(np.abs(run.errors[-behavioural.LOCK_WINDOW:])) * 1e12:.2f}")
    print(f"{name}.final_vctrl_v = {run.vctrl[-1]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="First-cut loop at typical: margin, bandwidth, lock and step response.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model" / "typical"))
    parser.add_argument("--cycles", type=int, default=250, help="reference cycles of the phase-step run")
    parser.add_argument("--frequency-cycles", type=int, default=400, help="reference cycles of the frequency-error run")
    parser.add_argument("--step", type=float, default=100e-12, help="phase step (s, FB late)")
    parser.add_argument("--offset", type=float, default=-0.03, help="free-running error at VHOLD, relative")
    parser.add_argument("--max-step", type=float, default=1e-12, help="largest time step (s)")
    args = parser.parse_args(argv)

    nominal = LoopParameters()
    margin, bandwidth = margin_and_bandwidth(nominal)
    print(f"first_cut.filter_r_kohm = {nominal.r / 1e3:.4g}")
    print(f"first_cut.filter_c1_pf = {nominal.c1 * 1e12:.4g}")
    print(f"first_cut.filter_c2_pf = {nominal.c2 * 1e12:.4g}")
    print(f"first_cut.phase_margin_deg = {margin:.2f}")
    print(f"first_cut.bandwidth_mhz = {bandwidth / 1e6:.3f}")

    # PHASE STEP
    step = run_loop(replace(nominal, phase_error0=args.step), Path(args.folder) / "step", args.cycles, args.max_step)
    report("step", step)
    overshoot = np.argmax(-np.sign(step.errors[0]) * step.errors)
    print(f"step.overshoot_ps = {step.errors[overshoot] * 1e12:.2f}")
    print(f"step.overshoot_ns = {(step.reference[overshoot] - step.reference[0]) * 1e9:.1f}")
    linear = linear_sequence(nominal, step.reference, step.errors[0])
    print(f"step.linear_difference_pct = {agreement_pct(step.errors, linear):.2f}")
    for cycle in range(0, min(args.cycles, 120), 5):
        print(f"step.error_ps_{cycle:03d} = {step.errors[cycle] * 1e12:.2f}")

    # FREQUENCY ERROR
    shifted = replace(nominal, f_hold=nominal.n * nominal.f_ref * (1 + args.offset), phase_error0=0.0)
    pull = run_loop(shifted, Path(args.folder) / "frequency", args.frequency_cycles, args.max_step)
    report("frequency", pull)

    if not (step.locked() and pull.locked()):
        sys.exit(1)


if __name__ == "__main__":
    main()
