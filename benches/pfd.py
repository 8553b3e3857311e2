#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, phase_errors  # noqa: E402
from pump import loads, net_charge  # noqa: E402
from simulate import SimulationError, corner_parameter, folder, header_lines, read_wrdata, run_deck  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 1e-9
CYCLES = 3
OFFSETS_PS = (-100, -20, -5, 0, 5, 20, 100)
CENTRE_PS = 5
OUTPUTS = ("up", "upb", "dn", "dnb")
SWEEP_PS = (-8, -4, 0, 4, 8)  # pin offsets about the measured driver skew
WARM_UP = 2                   # cycles before the sweep, at the skew
VCTRL_V = 0.425
REFERENCE_OHMS = 200          # the reference as the loop bench drives it
REFERENCE_EDGE = 15e-12


# PULSE FIGURES
def pulse_after(time, signal, level, start, active_high=True):
    """Start and end of the first pulse that begins at or after start."""
    begin_edge, end_edge = ("rise", "fall") if active_high else ("fall", "rise")
    begins = crossings(time, signal, level, begin_edge)
    begins = begins[begins >= start]
    if begins.size == 0:
        raise MeasureError("no pulse after the reference edge")
    ends = crossings(time, signal, level, end_edge)
    ends = ends[ends > begins[0]]
    if ends.size == 0:
        raise MeasureError("a pulse never ends")
    return begins[0], ends[0]


def pulse_figures(pulses):
    """Widths, overlap and true-to-complement skew from the (begin, end) times of the four outputs."""
    up, upb, dn, dnb = (pulses[name] for name in OUTPUTS)
    width_up, width_dn = up[1] - up[0], dn[1] - dn[0]
    return {
        "up": width_up,
        "dn": width_dn,
        "difference": width_up - width_dn,
        "reset": min(up[1], dn[1]) - max(up[0], dn[0]),
        "skew": max(abs(up[0] - upb[0]), abs(up[1] - upb[1]), abs(dn[0] - dnb[0]), abs(dn[1] - dnb[1])),
    }


def gain_figures(offsets, differences, centre=CENTRE_PS * 1e-12):
    """Slope of UP minus DN against offset, overall and across the centre, and the worst departure from the fit."""
    offsets, differences = np.asarray(offsets, dtype=float), np.asarray(differences, dtype=float)
    if offsets.size < 3 or offsets.shape != differences.shape:
        raise MeasureError("a gain needs three or more offsets with their widths")
    slope, intercept = np.polyfit(offsets, differences, 1)
    inner = np.abs(offsets) <= centre * 1.01
    if np.count_nonzero(inner) < 2 or np.ptp(offsets[inner]) == 0:
        raise MeasureError("the centre needs two offsets within it")
    centre_slope = np.polyfit(offsets[inner], differences[inner], 1)[0]
    departure = np.max(np.abs(differences - (slope * offsets + intercept)))
    return {"gain": slope, "gain_centre": centre_slope, "offset": intercept, "linearity": departure}


# CHARGE FIGURES
def zero_offset(offsets, charges):
    """Offset at which the net charge per cycle is zero, interpolated between the two points either side."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("a zero crossing needs two or more offsets with their charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasureError("two points share an offset")
    sign = np.sign(charges)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(sign == 0)[0]
    if changes.size + zeros.size == 0:
        raise MeasureError("the net charge does not cross zero inside the sweep")
    if changes.size + zeros.size > 1:
        raise MeasureError("the net charge crosses zero more than once")
    if zeros.size:
        return float(offsets[zeros[0]])
    k = changes[0]
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def charge_gain(offsets, charges):
    """Slope of the net charge against the offset, a current."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.ptp(offsets) == 0:
        raise MeasureError("a charge gain needs two distinct offsets")
    return float(np.polyfit(offsets, charges, 1)[0])


def average_power(time, current, start, stop, vdd):
    """Power drawn from a supply source over a window (ngspice gives its branch current flowing in)."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return -np.trapezoid(np.interp(grid, time, current), grid) / (stop - start) * vdd


# DECKS
def load_lines(netlist_text):
    """The pump's switch inputs when the pump exists, otherwise one inverter's gates on each output."""
    if ".subckt pump " in netlist_text.lower():
        return ["* pump switch inputs, the pump biased by the bias cell",
                "Vpump_en en 0 {vdd}",
                "Xbias vdd 0 en ipump ireg ibuf vhold bias", loads(),
                f"Vctrl vctrl 0 {VCTRL_V}",
                "Xpump vdd 0 en ipump up upb dn dnb vctrl pump"]
    lines = ["* switch gate loads, one 2-fin pair on each output"]
    for name in OUTPUTS:
        lines += [f"Npl_{name} l_{name} {name} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nnl_{name} l_{name} {name} 0 0 nmos_lvt l=20n nfin=2",
                  f"Cl_{name} l_{name} 0 {{cwire}}"]
    return lines


def source(name, node, delay):
    """A clock with real edges through a source impedance."""
    edge = 20e-12
    return [f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
            f"R{name} {name}_src {node} 1k",
            f"C{name} {node} 0 10f"]


def idle_state(vdd):
    """Initial condition of the detector at rest with both inputs low.

    The NAND latches give the operating point several solutions, and at the slow
    corner and -20 C with the pump attached Newton finds none of them unaided."""
    high = {"upi", "ul", "dni", "dl", "rstd"}
    internal = ("ua", "upi", "ul", "ulb", "da", "dni", "dl", "dlb", "rstd")
    nodes = [f"v(xpfd.{node})={vdd if node in high else 0}" for node in internal]
    nodes += [f"v({name})={vdd if name.endswith('b') else 0}" for name in OUTPUTS]
    return ".ic " + " ".join(nodes)


def deck(offset, vdd):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    stop = FIRST_EDGE + CYCLES * PERIOD - PERIOD / 2 + 0.5e-9
    lines = ["* pfd bench", header_lines(), ".options method=trap", "Vdd vdd 0 {vdd}", "Vpfd vpfd 0 {vdd}", ""]
    lines += ["* reference", *source("ref", "ref", FIRST_EDGE)]
    lines += ["", "* feedback through the divider's output driver",
              *source("fb", "fb_in", FIRST_EDGE + offset),
              "Npd1 fb_mid fb_in vdd vdd pmos_lvt l=20n nfin=1",
              "Nnd1 fb_mid fb_in 0 0 nmos_lvt l=20n nfin=1",
              "Npd2 fb fb_mid vdd vdd pmos_lvt l=20n nfin=3",
              "Nnd2 fb fb_mid 0 0 nmos_lvt l=20n nfin=3",
              "Cw1 fb_mid 0 {cwire}", "Cw2 fb 0 {cwire}", "Cw3 ref 0 {cwire}"]
    lines += ["", "Xpfd vpfd 0 ref fb up upb dn dnb pfd", *load_lines(netlist)]
    lines += ["", idle_state(vdd), f".tran 0.5p {stop} 0 1p", ".control", "run", "rusage time",
              "wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vpfd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def simulate(offset, tag, vdd):
    where = folder()
    text, stop = deck(offset, vdd)
    name = f"pfd_{tag}"
    run_deck(text, where, name)
    (where / "pfd.dat").replace(where / f"{name}.dat")
    time, columns = read_wrdata(where / f"{name}.dat")
    if time[-1] < 0.99 * stop:
        raise SimulationError(f"{name} stopped at {time[-1] * 1e9:.2f} ns")
    return time, columns


def measure(offset, tag, vdd):
    """Pin offset and pulse figures in the last reference cycle."""
    time, (ref, fb, *outputs, current) = simulate(offset, tag, vdd)
    level = vdd / 2
    ref_edges = crossings(time, ref, level, "rise")
    if ref_edges.size < 2:
        raise MeasureError("the reference has fewer than two rising edges")
    ref_edge = ref_edges[-1]
    fb_edges = crossings(time, fb, level, "rise")
    fb_edge = fb_edges[np.argmin(np.abs(fb_edges - ref_edge))]
    start = min(ref_edge, fb_edge)
    pulses = {name: pulse_after(time, signal, level, start, active_high=not name.endswith("b"))
              for name, signal in zip(OUTPUTS, outputs)}
    figures = pulse_figures(pulses)
    figures["power"] = average_power(time, current, ref_edges[-2] - PERIOD / 8, ref_edges[-1] - PERIOD / 8, vdd)
    return fb_edge - ref_edge, figures


# STATIC OFFSET
def clock_pwl(rises, edge, inverted=False):
    """A 50% clock whose rising edges start at the given times, upside down for an inverting driver."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [(0.0, low)]
    for rise in rises:
        points += [(rise, low), (rise + edge, high), (rise + PERIOD / 2, high), (rise + PERIOD / 2 + edge, low)]
    return "PWL(" + " ".join(f"{t:.6e} {level}" for t, level in points) + ")"


def reference_driver(name, node, rises):
    """The reference as the loop bench drives it, 15 ps edges through 200 ohm."""
    return [f"V{name} {name}_s 0 {clock_pwl(rises, REFERENCE_EDGE)}",
            f"R{name} {name}_s {node} {REFERENCE_OHMS}",
            f"Cw_{name} {node} 0 {{cwire}}"]


def divider_driver(name, node, rises):
    """The divider's last three inverters: the 1-fin Q inverter of its last stage, then its 1-fin and 3-fin
    output stages. The source edge stands for QB, which the stage's own 1-fin devices drive."""
    lines = [f"V{name} {name}_s 0 {clock_pwl(rises, REFERENCE_EDGE, inverted=True)}",
             f"R{name} {name}_s {name}_qb 1k",
             f"Cw_{name} {name}_qb 0 {{cwire}}"]
    stages = ((f"{name}_qb", f"{name}_q", 1), (f"{name}_q", f"{name}_ob", 1), (f"{name}_ob", node, 3))
    for k, (gate, drain, fins) in enumerate(stages):
        lines += [f"Np_{name}{k} {drain} {gate} vdd vdd pmos_lvt l=20n nfin={fins}",
                  f"Nn_{name}{k} {drain} {gate} 0 0 nmos_lvt l=20n nfin={fins}",
                  f"Cw_{name}{k} {drain} 0 {{cwire}}"]
    return lines


def offset_deck(vdd, reference, feedback, real):
    stop = reference[-1] + PERIOD
    driver = reference_driver if real else divider_driver
    lines = ["* pfd static offset", header_lines(),
             # Gear, because trap leaves a false current in the VCTRL source after each pump edge
             ".options method=gear chgtol=1e-17",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "Xbias vdd 0 en ipump ireg ibuf vhold bias", loads(),
             "Xpfd vdd 0 ref fb up upb dn dnb pfd",
             "Xpump vdd 0 en ipump up upb dn dnb vctrl pump",
             f"Vctrl vctrl 0 {VCTRL_V}",
             *driver("ref", "ref", reference),
             *divider_driver("fb", "fb", feedback),
             idle_state(vdd), f".tran 1p {stop:.6e} 0 1p",
             ".control", "run", "rusage time", "wrdata offset.dat v(ref) v(fb) i(Vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def offset_run(vdd, name, real, offsets):
    """Pin offset (FB minus REF) and net pump charge of each reference cycle, FB's source moved by offsets."""
    reference = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
    feedback = [edge + offset for edge, offset in zip(reference, offsets)]
    where = folder()
    text, stop = offset_deck(vdd, reference, feedback, real)
    run_deck(text, where, name)
    (where / "offset.dat").replace(where / f"{name}.dat")
    time, (ref, fb, current) = read_wrdata(where / f"{name}.dat")
    if time[-1] < 0.99 * stop:
        raise SimulationError(f"{name} stopped at {time[-1] * 1e9:.2f} ns")
    level = vdd / 2
    _, pins = phase_errors(crossings(time, ref, level, "rise"), crossings(time, fb, level, "rise"))
    if pins.size != len(offsets):
        raise MeasureError(f"{name}: {pins.size} pairs of edges for {len(offsets)} cycles")
    # Each window holds one rising and one falling edge of both inputs
    charges = [net_charge(time, current, edge - PERIOD / 4, edge + 3 * PERIOD / 4) for edge in reference]
    return pins, np.array(charges)


def static_offset(vdd, name, real):
    """Pin offset at zero net charge, and the charge gain, from a sweep placed about the drivers' skew."""
    pins, _ = offset_run(vdd, f"{name}_skew", real, [0.0] * (WARM_UP + 1))
    skew = pins[-1]
    sweep = [-skew] * WARM_UP + [offset * 1e-12 - skew for offset in SWEEP_PS]
    pins, charges = offset_run(vdd, name, real, sweep)
    pins, charges = pins[WARM_UP:], charges[WARM_UP:]
    return zero_offset(pins, charges), charge_gain(pins, charges)


def tag_of(offset_ps):
    return ("m" if offset_ps < 0 else "p" if offset_ps > 0 else "") + str(abs(offset_ps))


def main():
    vdd = corner_parameter("vdd")
    try:
        # The feedback driver delays FB, so a first run at zero finds the pin skew and
        # every later source is moved by it.
        skew, _ = measure(0.0, "calibrate", vdd)
        results = {offset: measure(offset * 1e-12 - skew, tag_of(offset), vdd) for offset in OFFSETS_PS}
        offsets = [results[offset][0] for offset in OFFSETS_PS]
        gains = gain_figures(offsets, [results[offset][1]["difference"] for offset in OFFSETS_PS])
        equal, equal_gain = static_offset(vdd, "offset_equal", real=False)
        real, real_gain = static_offset(vdd, "offset_real", real=True)
        if min(equal_gain, real_gain) <= 0:
            raise MeasureError("the net charge falls as FB gets later, so UP and DN are swapped")
    except (SimulationError, MeasureError) as problem:
        print(f"pfd bench failed: {problem}", file=sys.stderr)
        return 1

    for offset in OFFSETS_PS:
        pin, figures = results[offset]
        tag = tag_of(offset)
        print(f"offset_ps_{tag} = {pin * 1e12:.2f}")
        print(f"updn_ps_{tag} = {figures['difference'] * 1e12:.2f}")
    zero = results[0][1]
    print(f"reset_ps = {min(figures['reset'] for _, figures in results.values()) * 1e12:.2f}")
    print(f"up_ps_zero = {zero['up'] * 1e12:.2f}")
    print(f"dn_ps_zero = {zero['dn'] * 1e12:.2f}")
    print(f"gain = {gains['gain']:.4f}")
    print(f"gain_centre = {gains['gain_centre']:.4f}")
    print(f"width_offset_ps = {gains['offset'] * 1e12:.2f}")
    print(f"linearity_ps = {gains['linearity'] * 1e12:.2f}")
    print(f"power_uw = {results[0][1]['power'] * 1e6:.2f}")
    print(f"skew_ps = {max(figures['skew'] for _, figures in results.values()) * 1e12:.2f}")
    print(f"static_offset_ps = {equal * 1e12:.3f}")
    print(f"static_offset_real_ps = {real * 1e12:.3f}")
    print(f"static_offset_reference_edge_ps = {(real - equal) * 1e12:.3f}")
    print(f"charge_gain_ua = {equal_gain * 1e6:.2f}")
    print(f"charge_gain_real_ua = {real_gain * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
