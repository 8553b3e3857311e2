#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings  # noqa: E402
from simulate import SimulationError, corner_parameter, folder, header_lines, read_wrdata, run_deck  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 1e-9
CYCLES = 3
OFFSETS_PS = (-100, -20, -5, 0, 5, 20, 100)
CENTRE_PS = 5
OUTPUTS = ("up", "upb", "dn", "dnb")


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
        return ["* pump switch inputs",
                "Vpump_en en 0 {vdd}",
                "Ipump vdd ipump 10u",
                "Vctrl vctrl 0 0.425",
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
    print(f"static_offset_ps = {gains['offset'] * 1e12:.2f}")
    print(f"linearity_ps = {gains['linearity'] * 1e12:.2f}")
    print(f"power_uw = {results[0][1]['power'] * 1e6:.2f}")
    print(f"skew_ps = {max(figures['skew'] for _, figures in results.values()) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
