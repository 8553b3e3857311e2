#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import resource
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import gazfa_model  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

REFERENCE = 250e6
RATIO = 10
TARGET = REFERENCE * RATIO
PHASE_STEP = 30e-12          # FB late by this much at the first reference edge
EDGE = 15e-12                # reference source edges
SOURCE_OHMS = 200            # reference source impedance
RELEASE = 6e-9               # divider reset released once the kicked ring has settled
STEPS = {"ff": (3e-12, 2e-12)}  # 100 steps a ring cycle, 133 at the fast corner, then finer where ngspice gives up
DEFAULT_STEPS = (4e-12, 3e-12)
# The bench's own decks run at 3.5 ps at the fast corner, which got through the kicked start where
# 4 ps stopped, and fall back on 3 ps. The other benches that build on this deck keep STEPS.
OWN_STEPS = {"ff": (3.5e-12, 3e-12)}
RUN = 136e-9                 # settled by 48 ns, then three spare cycles and the 20-cycle lock window
OPEN_LOOP = 10e-9            # after the release, pump off, ring frequency over the second half
TRIM_STEP = 0.005
TRIM_ATTEMPTS = 3
TRIM_TOLERANCE = 3e-5       # a residual frequency error decays with the filter zero, 0.18 us
TRIM_LIMIT = 1e-4
PROBE = 20e-9                # CPU-time probe of the deck
LOCK_CYCLES = 20             # locked: this many last cycles within the tolerance
TOLERANCE = 5e-12


class BenchError(RuntimeError):
    pass


# NETLIST
def loop_netlist(vdd, band, reference_delay, pump_on=True):
    """The PLL on transistors: bias, PFD, pump, filter, regulator, ring, eight loaded buffers and the divider."""
    period = 1 / REFERENCE
    if reference_delay is None:
        reference = "vreference reference_source 0 0"
    else:
        reference = (f"vreference reference_source 0 pulse(0 {{vdd}} {reference_delay:.6g} {EDGE:.3g} {EDGE:.3g} "
                     f"{period / 2 - EDGE:.6g} {period:.6g})")
    lines = [
        "* SUPPLIES AND CONTROLS",
        "vsupply vdd 0 {vdd}",
        "vbuffers vdd_buffers 0 {vdd}",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "rpump_en en pump_en 1k" if pump_on else "rpump_en 0 pump_en 1k",
        "vhold hold_source 0 0",
        "rhold hold_source hold 1k",
        f"vrstb rstb_source 0 pwl(0 0 {RELEASE:.3g} 0 {RELEASE + 20e-12:.4g} {{vdd}})",
        "rrstb rstb_source rstb 1k",
        reference,
        f"rreference reference_source ref {SOURCE_OHMS}",
    ]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_source 0 {vdd if band >> bit & 1 else 0}",
                  f"rband{bit} band{bit}_source b{bit} 1k"]
    lines += [f"cwire_{net} {net} 0 {{cwire}}" for net in ("en", "pump_en", "hold", "rstb", "ref", "b0", "b1", "b2", "b3")]
    lines += [
        "",
        "* LOOP",
        "xbias vdd 0 en ipump ireg ibuf vhold bias",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xpump vdd 0 pump_en ipump up upb dn dnb vctrl pump",
        "xfilter 0 vctrl hold vhold filter",
        "xregulator vdd 0 en ireg vctrl vreg regulator",
        "xring vreg 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "xdivider vdd 0 iso0 rstb fb divider",
        "",
    ] + ring.phase_buffers("vdd_buffers 0 0 0 0 0 0 0")
    return "\n".join(lines)


def steps(table=STEPS):
    return table.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_STEPS)


def loop_deck(vdd, band, vctrl, reference_delay, stop, saved, pump_on=True, step=None):
    # The PFD starts idle, since at slow and cold the operating point of PFD and pump has no other solution.
    idle = " ".join([f"v(xpfd.{node})=0" for node in ("ua", "da", "ulb", "dlb")] + ["v(up)=0", "v(dn)=0"]
                    + [f"v(xpfd.{node})={vdd}" for node in ("upi", "dni", "ul", "dl", "rstd")] + [f"v(upb)={vdd}", f"v(dnb)={vdd}"])
    start = (f".ic v(p0)=0 v(p4)={vctrl:.5f} v(p1)=0 v(p5)={vctrl:.5f} "
             f"v(vctrl)={vctrl:.5f} v(xfilter.vc1)={vctrl:.5f} v(vreg)={vctrl:.5f} {idle}")
    # At the fast corner ngspice stalls on the smallest nodes at a 4 ps step, and finds no operating
    # point of the whole loop without the 1 Gohm shunts (1 nA a volt, 0.04 ps of static phase error).
    step = step or steps(OWN_STEPS)[0]
    control = ["set num_threads=1", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
               "wrdata waves.txt " + " ".join(saved)]
    return "\n\n".join([f"loop bench: PLL on transistors, band {band}", simulate.header_lines(),
                        ".options method=trap reltol=1e-4 rshunt=1e9", loop_netlist(vdd, band, reference_delay, pump_on), start,
                        ".control\n" + "\n".join(control) + "\n.endc\n.end"])


def waves(where, count):
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != count:
        raise BenchError(f"{where / 'waves.txt'} holds {len(columns)} waveforms, not {count}")
    return time, columns


# RUNS
def run_steps(deck_at, where, name, minutes=30, table=STEPS):
    """Run a deck at the corner's step, and once more at the finer one where ngspice gives up on a step."""
    choices = steps(table)
    for step in choices:
        if ring.run_with_retry(deck_at(step), where, name, step == choices[-1], minutes):
            return


def open_loop(vdd, band, vctrl, where, name):
    """Ring frequency and the divider's first rising edge with the pump off and no reference."""
    folder = where / name
    stop = RELEASE + OPEN_LOOP
    run_steps(lambda step: loop_deck(vdd, band, vctrl, None, stop, ["v(fb)", "v(ph0)"], pump_on=False, step=step),
              folder, name, table=OWN_STEPS)
    time, (feedback, output) = waves(folder, 2)
    edges = measure.crossings(time, feedback, vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise BenchError(f"{name}: the divider gave no rising edge within {OPEN_LOOP * 1e9:.1f} ns")
    settled = measure.crossings(time, output, vdd / 2)
    delay = edges[0] - settled[settled < edges[0]][-1] if np.any(settled < edges[0]) else np.nan
    return measure.frequency(settled[settled > stop - OPEN_LOOP / 2]), float(edges[0]), float(delay)


def lock_point(vdd, band, vctrl, where):
    """Trim VCTRL on the loop deck itself, since the loads differ from the ring bench, by secant steps."""
    points = [(vctrl, *open_loop(vdd, band, vctrl, where, "open_loop_0"))]
    points.append((vctrl + TRIM_STEP, *open_loop(vdd, band, vctrl + TRIM_STEP, where, "open_loop_1")))
    if abs(points[0][1] / TARGET - 1) < TRIM_TOLERANCE:
        return points[::-1]
    for attempt in range(2, 2 + TRIM_ATTEMPTS):
        (v0, f0, *_), (v1, f1, *_) = points[-2:]
        if f1 == f0:
            raise BenchError("the ring frequency does not move with VCTRL")
        guess = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        # The deck gives VCTRL to 10 uV. A guess that rounds onto a point already run would only repeat that run.
        if any(round(guess, 5) == round(point[0], 5) for point in points):
            break
        points.append((guess, *open_loop(vdd, band, guess, where, f"open_loop_{attempt}")))
        if abs(points[-1][1] / TARGET - 1) < TRIM_TOLERANCE:
            return points
    best = min(points, key=lambda point: abs(point[1] - TARGET))
    if abs(best[1] / TARGET - 1) > TRIM_LIMIT:
        raise BenchError(f"VCTRL trim left the ring at {best[1] / 1e9:.5f} GHz")
    return [point for point in points if point is not best] + [best]


def lock_run(vdd, band, vctrl, reference_delay, where, stop=RUN):
    saved = ["v(ref)", "v(fb)", "v(ph0)", "v(vctrl)"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_steps(lambda step: loop_deck(vdd, band, vctrl, reference_delay, stop, saved, step=step), where, "loop", 50,
              table=OWN_STEPS)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    time, columns = waves(where, len(saved))
    if time[-1] < stop * 0.999:
        raise BenchError(f"the loop run stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return time, dict(zip(("ref", "fb", "ph0", "vctrl"), columns)), seconds


# FIGURES
def lock_figures(reference, feedback, output, tolerance=TOLERANCE, cycles=LOCK_CYCLES):
    """Lock, phase errors and reference spur from the edge times of REF, FB and the 2.5 GHz output."""
    times, errors = measure.phase_errors(reference, feedback)
    counts = measure.edge_counts(reference, feedback)
    if errors.size < cycles + 2 or counts.size < cycles:
        raise BenchError(f"only {errors.size} reference cycles were paired, {cycles + 2} or more are needed")
    settled = np.abs(errors[-cycles:]) <= tolerance
    locked = bool(np.all(settled) and np.all(counts[-cycles:] == 1))
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    settle_time = times[outside[-1] + 1] - times[0] if outside.size and outside[-1] + 1 < times.size else 0.0
    window = output[output >= times[-cycles]]
    return {"locked": locked, "times": times, "errors": errors, "settle": settle_time,
            "spur": measure.spur_dbc(window, REFERENCE)}


# MODEL
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALES.get(match[2] or "", 1.0)


def filter_values(netlist):
    """R, C1 and C2 of the filter in the netlist under test, scaled to the corner."""
    found = {}
    for name in ("rzero", "czero", "cpole"):
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", netlist)
        if not match:
            raise BenchError(f"the netlist gives no filter value {name}")
        found[name] = spice_number(match[1])
    rscale, cscale = simulate.corner_parameter("rscale"), simulate.corner_parameter("cscale")
    return found["rzero"] * rscale, found["czero"] * cscale, found["cpole"] * cscale


def pump_current(vdd, vctrl, where):
    """Mean pump current and its mismatch (up minus down, of the mean) at VCTRL, from the pump's DC bench deck."""
    got = simulate.values(simulate.run_deck(pump.static_deck(vdd), where, "pump_static"))
    levels = pump.WINDOW_V
    up = np.interp(vctrl, levels, [got[f"up_{round(level * 1000)}"] for level in levels])
    down = np.interp(vctrl, levels, [got[f"down_{round(level * 1000)}"] for level in levels])
    return (up + down) / 2, (up - down) / ((up + down) / 2)


def trim_gain(trim):
    """Oscillator gain and the VCTRL of the target, from a line through the trim points near the lock.

    The last secant steps lie a fraction of a millivolt apart, where the frequency's own error
    swamps their difference, so the line takes every point within two trim steps of the best one."""
    best = min(trim, key=lambda point: abs(point[1] - TARGET))
    near = [(vctrl, frequency) for vctrl, frequency, *_ in trim if abs(vctrl - best[0]) <= 2 * TRIM_STEP]
    controls = np.array([vctrl for vctrl, _ in near])
    if len(near) < 2 or np.ptp(controls) < TRIM_STEP / 2:
        raise BenchError(f"the trim points near the lock span {np.ptp(controls) * 1e3:.2f} mV, too little for a gain")
    kvco, offset = np.polyfit(controls, [frequency for _, frequency in near], 1)
    if not kvco > 0:
        raise BenchError("the ring frequency does not rise with VCTRL over the trim points")
    return float(kvco), float((TARGET - offset) / kvco)


def fitted_model(vdd, band, trim, where):
    """Loop parameters measured on the blocks at this corner, about the lock point."""
    kvco, vctrl = trim_gain(trim)
    (_, _, _, delay0), (_, _, _, delay1) = sorted(trim, key=lambda point: abs(point[1] - TARGET))[:2]
    icp, mismatch = pump_current(vdd, vctrl, where / "pump")
    response = ring.lock_run(vdd, band, vctrl, where / "regulator", steps=ring.STEPS)["response"]
    r, c1, c2 = filter_values(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    return gazfa_model.LoopParameters(kvco=kvco, f_hold=TARGET, vhold=vctrl, band=band, icp=icp, mismatch=mismatch,
                                      regulator_pole=0.35 / response, divider_delay=float(np.nanmean([delay0, delay1])),
                                      r=r, c1=c1, c2=c2, vctrl0=vctrl, vdd=vdd)


def model_agreement(vdd, band, trim, errors, where):
    parameters = fitted_model(vdd, band, trim, where)
    error_pct, run = gazfa_model.step_agreement(parameters, errors, where / "model")
    margin, bandwidth = gazfa_model.margin_and_bandwidth(parameters)
    np.savetxt(where / "model_errors.txt", np.column_stack([run.errors[:errors.size]]), header="model phase error (s)")
    return {"model_error_pct": error_pct, "model_kvco_ghz_per_v": parameters.kvco / 1e9,
            "model_icp_ua": parameters.icp * 1e6, "model_regulator_pole_mhz": parameters.regulator_pole / 1e6,
            "model_divider_delay_ps": parameters.divider_delay * 1e12, "model_margin_deg": margin,
            "model_bandwidth_mhz": bandwidth / 1e6}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--probe", action="store_true", help="time the first 20 ns of the deck and stop")
    args = parser.parse_args()
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")

    band, estimate = ring.setting_near(TARGET, where / "search")
    trim = lock_point(vdd, band, estimate, where)
    vctrl, frequency, first, _ = trim[-1]
    reference_delay = first - PHASE_STEP
    if args.probe:
        seconds = lock_run(vdd, band, vctrl, reference_delay, where, PROBE)[2]
        print(f"probe_ns = {PROBE * 1e9:.0f}")
        print(f"cpu_s_per_ns = {seconds / (PROBE * 1e9):.3f}")
        return
    time, wave, seconds = lock_run(vdd, band, vctrl, reference_delay, where)

    level = vdd / 2
    reference = measure.crossings(time, wave["ref"], level)
    feedback = measure.crossings(time, wave["fb"], level)
    output = measure.crossings(time, wave["ph0"], level)
    found = lock_figures(reference, feedback, output)

    with open(where / "phase_errors.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["time_s", "phase_error_s"])
        writer.writerows(zip(found["times"], found["errors"]))
    vctrl_grid = np.linspace(time[0], time[-1], 2000)
    np.savetxt(where / "vctrl.txt", np.column_stack([vctrl_grid, np.interp(vctrl_grid, time, wave["vctrl"])]),
               header="time_s vctrl_v")

    print(f"locked = {int(found['locked'])}")
    print(f"ref_spur_dbc = {found['spur']:.2f}")
    print(f"band_in_use = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"open_loop_ghz = {frequency / 1e9:.5f}")
    print(f"vctrl_end_v = {float(np.mean(wave['vctrl'][time > time[-1] - 20e-9])):.4f}")
    print(f"initial_error_ps = {found['errors'][0] * 1e12:.2f}")
    print(f"final_error_ps = {found['errors'][-1] * 1e12:.3f}")
    print(f"worst_locked_error_ps = {np.max(np.abs(found['errors'][-LOCK_CYCLES:])) * 1e12:.3f}")
    print(f"settle_ns = {found['settle'] * 1e9:.1f}")
    print(f"run_ns = {RUN * 1e9:.0f}")
    print(f"cpu_s_per_ns = {seconds / (RUN * 1e9):.3f}")

    # The comparison with the model gates only its own row, so a failure here leaves the lock figures standing.
    try:
        for name, value in model_agreement(vdd, band, trim, found["errors"], where).items():
            print(f"{name} = {value:.3f}")
    except (BenchError, ring.BenchError, simulate.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"loop bench: no model comparison, because {failure}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring.BenchError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
