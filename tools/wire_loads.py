#!/usr/bin/env python3
"""Doubled wire loads: bench runs at cwire = 0.30 fF, wire shares, the band plan at 0.8 speed, and doc/wire_loads.rst."""

import argparse
import csv
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import simulate  # noqa: E402

CONFIG = ROOT / "signoff" / "gazfa.toml"
OUT = ROOT / "build" / "wire_loads"
BASELINE = ROOT / "build" / "signoff" / "gazfa" / "spec" / "values.csv"
BASELINE_RUN = "``bash .ci/run`` in this tree"
DOCUMENT = ROOT / "doc" / "wire_loads.rst"
NOMINAL = 0.15e-15
DOUBLED = 0.30e-15

# Benches whose figures do not depend on cwire, with the reason that stands in the report
NO_WIRE = {
    "logic": "RTL run in Icarus, which carries no wire load",
    "flow": "OpenROAD flow of the logic, which takes its wire parasitics from its own routing",
}


class WireError(RuntimeError):
    pass


# CONFIGURATION
def configuration(path=CONFIG):
    """Corners, rows and benches of a sign-off configuration and the files that it includes."""
    path = Path(path)
    try:
        top = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise WireError(f"{path}: {failure}") from None
    parts = []
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = ROOT / name if not Path(name).is_absolute() else Path(name)
        try:
            parts.append(tomllib.loads(included.read_text()))
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise WireError(f"{included}: {failure}") from None
    parts.append(top)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise WireError(f"{path}: no corner")
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise WireError(f"row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
            if "min" not in spec and "max" not in spec:
                raise WireError(f"row {spec['name']}: no limit")
            rows.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                         "max": spec.get("max"), "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch")),
                         "corners": list(spec.get("corners", corners)), "about": spec.get("about", "")})
    return {"corners": corners, "benches": benches, "rows": rows}


def bench_corners(config):
    """Corners at which each bench's rows stand, in the order of the configuration's corners."""
    found = {}
    for row in config["rows"]:
        found.setdefault(row["bench"], set()).update(row["corners"])
    return {bench: [corner for corner in config["corners"] if corner in wanted] for bench, wanted in found.items()}


def skipped(config, bench):
    """Why a bench is not run with doubled wires, or None when it is."""
    if bench in NO_WIRE:
        return NO_WIRE[bench]
    if bench not in config["benches"]:
        return "no such bench in the sign-off configuration yet"
    if "no_corners" in config["benches"][bench]:
        return config["benches"][bench]["no_corners"]
    return None


# RUNS
def run_folder(out, name, corner):
    return Path(out) / f"{name}_{corner}"


def jobs(config, benches=None, only=None):
    """(bench, corner) runs for the listed benches, or for every bench with a wire, longest first, at
    every corner of their rows or at those of only."""
    corners = bench_corners(config)
    if only:
        if unknown := [corner for corner in only if corner not in config["corners"]]:
            raise WireError(f"no corner {unknown[0]!r} in the configuration")
        corners = {bench: [corner for corner in wanted if corner in only] for bench, wanted in corners.items()}
    if benches:
        for bench in benches:
            if bench not in corners:
                raise WireError(f"no row of the configuration reads bench {bench!r}")
            if reason := skipped(config, bench):
                raise WireError(f"{bench} is not run with doubled wires: {reason}")
    else:
        benches = [bench for bench in corners if not skipped(config, bench)]
    order = sorted(benches, key=lambda bench: -config["benches"][bench].get("minutes", 0))
    return [(bench, corner) for bench in order for corner in corners[bench]]


def source_commit():
    """Short hash of HEAD, marked where the circuits, benches or tools differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "spice", "benches", "tools", "model"], cwd=ROOT,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def run_one(out, name, corner, command, cwire, seed_workers=1):
    """One command at one corner through tools/hand_run.py. Returns the record that run.json keeps.

    The folder is emptied first. stdout goes to figures.txt and stderr to bench.err, and run.json
    holds the exit code, which stays null if the run never ends."""
    folder = run_folder(out, name, corner)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    line = [sys.executable, str(ROOT / "tools" / "hand_run.py"), corner, str(folder), "--param",
            f"cwire={cwire:.6g}", "--"] + list(command)
    record = {"name": name, "corner": corner, "cwire": cwire, "seed_workers": seed_workers,
              "command": shlex.join(["python3", "tools/hand_run.py", corner, str(folder.relative_to(ROOT))
                                     if folder.is_relative_to(ROOT) else str(folder), "--param", f"cwire={cwire:.6g}",
                                     "--", *command]), "commit": source_commit(), "exit": None}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")

    # Seed pools inside a bench get seed_workers threads (one unless told), so the simulator count is
    # the worker count times that.
    environment = dict(os.environ, GAZFA_WORKERS=str(seed_workers), OPENBLAS_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "figures.txt", "w") as stdout, open(folder / "bench.err", "w") as stderr:
        process = subprocess.Popen(line, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record |= {"exit": process.returncode, "cpu_minutes": round((usage.ru_utime + usage.ru_stime) / 60, 2),
               "wall_minutes": round((time.monotonic() - started) / 60, 2)}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_pool(todo, workers, out, cwire, seed_workers=1):
    """Run (name, corner, command) items on a pool of workers. Returns the records in order."""
    if workers < 1 or seed_workers < 1:
        raise WireError("at least one worker, and one seed worker, are needed")
    lock = threading.Lock()

    def job(item):
        record = run_one(out, *item, cwire, seed_workers)
        with lock:
            state = "finished" if record["exit"] == 0 else f"FAILED (exit {record['exit']})"
            print(f"{item[0]} at {item[1]}: {state}, {record['cpu_minutes']:.1f} CPU minutes", flush=True)
        return record

    print(f"{len(todo)} runs on {workers} workers: " + ", ".join(f"{n}_{c}" for n, c, _ in todo), flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, todo))


def run_benches(config, benches, workers, out, cwire=DOUBLED, seed_workers=1, corners=None):
    todo = [(bench, corner, shlex.split(config["benches"][bench]["command"]))
            for bench, corner in jobs(config, benches, corners)]
    if not todo:
        raise WireError("no bench has a row at the corners asked for")
    records = run_pool(todo, workers, out, cwire, seed_workers)
    return 0 if all(record["exit"] == 0 for record in records) else 1


def tool_command(mode, *arguments):
    return ["python3", "tools/wire_loads.py", mode, *arguments]


# BAND PLAN
SPEED = 0.8                   # extracted rings run at 0.45 to 0.8 of their schematic speed
SPEED_TOLERANCE = 0.005
SEARCH_TRIES = 6
FIRST_LOAD = 10e-15           # per phase node, about a quarter of its capacitance
PLAN_CONTROLS = (ring.WINDOW[0], ring.VHOLD, ring.WINDOW[1])


def next_load(loads, periods, target_period):
    """Secant step on the period against the extra load, which is close to linear."""
    slope = (periods[-1] - periods[-2]) / (loads[-1] - loads[-2])
    if not slope > 0:
        raise WireError("the ring did not slow down as its load rose")
    return loads[-1] + (target_period - periods[-1]) / slope


def band_search():
    """Band nearest 2.5 GHz at VHOLD, then the phase-node load that slows it to SPEED of itself."""
    where = simulate.folder()
    at_hold, _ = ring.frequencies([(band, ring.VHOLD) for band in ring.BANDS], where / "schematic")
    band = int(np.argmin(np.abs(np.asarray(at_hold) - ring.TARGET)))
    schematic = at_hold[band]
    loads, periods, load = [0.0], [1 / schematic], FIRST_LOAD
    for attempt in range(1, SEARCH_TRIES + 1):
        found, _ = ring.frequencies([(band, ring.VHOLD)], where / f"load_{attempt}", phase_load=load)
        loads.append(load)
        periods.append(1 / found[0])
        speed = found[0] / schematic
        print(f"try {attempt}: {load * 1e15:.3f} fF a phase node, {found[0] / 1e9:.4f} GHz, {speed:.4f} of the schematic",
              file=sys.stderr)
        if abs(speed - SPEED) <= SPEED_TOLERANCE:
            break
        load = next_load(loads, periods, 1 / (SPEED * schematic))
        if not load > 0:
            raise WireError(f"the search asked for a load of {load * 1e15:.3f} fF")
    else:
        raise WireError(f"no load gave {SPEED} of the schematic speed within {SEARCH_TRIES} tries")
    print(f"band_in_use = {band}")
    print(f"schematic_ghz = {schematic / 1e9:.5f}")
    print(f"slowed_ghz = {found[0] / 1e9:.5f}")
    print(f"speed = {speed:.4f}")
    print(f"phase_load_ff = {loads[-1] * 1e15:.4f}")
    print(f"tries = {attempt}")
    return 0


def band_plan(load):
    """Every band at both window ends and at VHOLD with the extra phase load, and the band figures."""
    where = simulate.folder()
    points = [(band, vctrl) for vctrl in PLAN_CONTROLS for band in ring.BANDS]
    found, _ = ring.frequencies(points, where, phase_load=load)
    table = dict(zip(points, found))
    ranges = [tuple(sorted((table[band, ring.WINDOW[0]], table[band, ring.WINDOW[1]]))) for band in ring.BANDS]
    at_hold = [table[band, ring.VHOLD] for band in ring.BANDS]
    with open(where / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"ghz_at_{vctrl * 1000:.0f}mv" for vctrl in PLAN_CONTROLS])
        for band in ring.BANDS:
            writer.writerow([band] + [f"{table[band, vctrl] / 1e9:.5f}" for vctrl in PLAN_CONTROLS])
    nearest = int(np.argmin(np.abs(np.asarray(at_hold) - ring.TARGET)))
    print(f"phase_load_ff = {load * 1e15:.4f}")
    print(f"band_overlap_pct = {ring.band_overlap(ranges):.3f}")
    print(f"band_reach_pct = {ring.band_reach(ranges, at_hold):.3f}")
    print(f"band_spacing_pct = {ring.band_spacing(at_hold):.3f}")
    print(f"band_in_use = {nearest}")
    print(f"slowest_ghz = {min(low for low, _ in ranges) / 1e9:.4f}")
    print(f"fastest_ghz = {max(high for _, high in ranges) / 1e9:.4f}")
    return 0


def run_bands(config, workers, out, load=None):
    """The search at typical, then the band plan with its load at every corner."""
    if load is None:
        record = run_pool([("band_search", "typical", tool_command("band-search"))], 1, out, NOMINAL)[0]
        if record["exit"] != 0:
            return 1
        load = read_figures(run_folder(out, "band_search", "typical") / "figures.txt")["phase_load_ff"][0] * 1e-15
    todo = [("band_plan", corner, tool_command("band-plan", f"{load:.6g}")) for corner in config["corners"]]
    records = run_pool(todo, workers, out, NOMINAL)
    return 0 if all(record["exit"] == 0 for record in records) else 1


# WIRE SHARES
# Doubling every wire load adds the wires' capacitance again to each node, so a delay that is
# proportional to its node capacitance moves by the share of that capacitance that the wires hold.
SHARE_BAND = 7                # band nearest 2.5 GHz at VHOLD at typical
SHARE_LOADS = (NOMINAL, DOUBLED)
SETTLE_PERIODS = 16           # ring periods after the kick before the timing window
TIMING_PERIODS = 12
TIMING_STEP = 1e-12
PERIOD_SPREAD = 0.001         # of the mean period, across the timing window
PUMP_PULSE = 300e-12
PUMP_EDGE_AT = 1e-9
PUMP_STEP = 0.2e-12
PUMP_SETTLE = 0.01            # of the pulse current

# block, run, figure, what the figure times
SHARE_FIGURES = [
    ("ring", "ring_timing", "ring_period_ps", f"ring period, band {SHARE_BAND} at VHOLD"),
    ("buffer", "ring_timing", "buffer_delay_ps", "ring phase crossing to buffer output"),
    ("divider", "divider", "delay_ps", "clock rise to output rise at 2.5 GHz"),
    ("pfd", "pfd", "reset_ps", "reset pulse (overlap of UP and DN)"),
    ("pfd", "pfd", "up_ps_zero", "UP pulse with REF and FB in step"),
    ("pump", "pump_timing", "turn_on_ps", "UP rise to the current within 1%"),
    ("pump", "pump_timing", "turn_off_ps", "UP fall to the current within 1% of zero"),
    ("mux and toggle", "synthesizer_timing", "clk_out_delay_ps", "mux output rise to CLK_OUT"),
    ("toggle", "synthesizer_timing", "quarter_lag_ps", "CLK_OUT rise to QUARTER"),
    ("pointer", "synthesizer_timing", "select_delay_ps", "mux output rise to the next select"),
]
SHARE_RUNS = {
    "ring_timing": tool_command("ring-timing"),
    "synthesizer_timing": tool_command("synthesizer-timing"),
    "pfd": ["python3", "benches/pfd.py"],
    "divider": ["python3", "benches/divider.py"],
    "pump_timing": tool_command("pump-timing"),
}


def load_tag(cwire):
    return f"{cwire * 1e15:.2f}".replace(".", "p") + "ff"


def share_run_name(run, cwire):
    return f"share_{run}_{load_tag(cwire)}"


def wire_share(nominal, doubled):
    """Share (%) of a delay's node capacitance held by the wires, from the delay at 0.15 fF and at 0.30 fF."""
    for value in (nominal, doubled):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise WireError(f"delay {value!r} is not a positive number")
    return 100 * (doubled - nominal) / nominal


def last_before(later, earlier, limit):
    """Each later edge's time after the last earlier edge before it, none of them past limit."""
    later, earlier = np.asarray(later, dtype=float), np.asarray(earlier, dtype=float)
    found = []
    for edge in later:
        before = earlier[earlier < edge]
        if before.size:
            found.append(edge - before[-1])
    if not found:
        raise WireError("no edge follows an earlier one")
    found = np.array(found)
    if np.any(found > limit):
        raise WireError(f"a delay of {found.max() * 1e12:.1f} ps is past its limit of {limit * 1e12:.1f} ps")
    return found


def ring_timing_figures(time, phases, outputs, vdd, start):
    """Mean ring period from buffer output 0, and the mean delay from each differential ring crossing
    (P[k] against P[k+4]) to buffer output k, both edges, over the window from start."""
    window = time >= start
    time = time[window]
    phases = [wave[window] for wave in phases]
    outputs = [wave[window] for wave in outputs]
    rises = ring.measure.crossings(time, outputs[0], vdd / 2)
    periods = ring.measure.periods(rises)
    if periods.size < TIMING_PERIODS // 2:
        raise WireError(f"{periods.size} ring periods in the timing window")
    period = float(np.mean(periods))
    if np.ptp(periods) > PERIOD_SPREAD * period:
        raise WireError(f"the ring periods spread {np.ptp(periods) / period:.3%} in the timing window")
    delays = []
    for k in range(8):
        difference = phases[k] - phases[(k + 4) % 8]
        inputs = np.sort(np.concatenate([ring.measure.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")]))
        edges = np.concatenate([ring.measure.crossings(time, outputs[k], vdd / 2, edge) for edge in ("rise", "fall")])
        delays.append(last_before(edges, inputs, period / 4))
    half = periods.size // 2
    drift = (np.mean(periods[half:]) - np.mean(periods[:half])) / period
    return {"ring_period_ps": period * 1e12, "buffer_delay_ps": float(np.mean(np.concatenate(delays))) * 1e12,
            "period_drift_pct": 100 * drift, "periods": periods.size}


def ring_timing():
    """Command bench: the ring bench's oscillator at band SHARE_BAND and VHOLD, kicked, and timed once settled."""
    where = simulate.folder() / "ring_timing"
    vdd = simulate.corner_parameter("vdd")
    body = ring.oscillator_netlist(vdd, ring.VHOLD, SHARE_BAND, loaded=True)
    start = SETTLE_PERIODS / ring.TARGET * ring.slowing(ring.VHOLD)
    stop = start + TIMING_PERIODS / ring.TARGET * 1.3
    waves = " ".join([f"v(p{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)])
    control = [f"tran {TIMING_STEP:.3g} {stop:.5g} 0 {TIMING_STEP:.3g}", f"wrdata waves.txt {waves}"]
    text = ring.deck(f"ring timing, band {SHARE_BAND} at VHOLD", body, control, ring.VHOLD)
    ring.run_with_retry(text, where, "ring_timing", last=True)
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != 16:
        raise WireError(f"waves.txt holds {len(columns)} waveforms, not 16")
    figures = ring_timing_figures(time, columns[:8], columns[8:], vdd, start)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def settled_after(time, signal, target, tolerance, start, end):
    """Time after start from which the signal stays within tolerance of target up to end, interpolated."""
    inside = (time >= start) & (time <= end)
    time, error = time[inside], np.abs(signal[inside] - target) - tolerance
    if time.size < 3 or error[-1] > 0:
        raise WireError(f"the pump current has not settled {(end - start) * 1e12:.0f} ps after the edge")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        raise WireError("the pump current was already settled at the edge")
    k = outside[-1]
    return float(time[k] + error[k] / (error[k] - error[k + 1]) * (time[k + 1] - time[k]) - start)


def pump_timing_figures(time, up, current, vdd):
    """Time from the UP input's rise to the pump current settling within PUMP_SETTLE of its pulse top, and
    from its fall to the current settling within PUMP_SETTLE of zero. The top is the mean current over
    the last fifth of the pulse."""
    time, up, current = (np.asarray(values, dtype=float) for values in (time, up, current))
    rise = ring.measure.crossings(time, up, vdd / 2, "rise")
    fall = ring.measure.crossings(time, up, vdd / 2, "fall")
    if rise.size != 1 or fall.size != 1 or not fall[0] > rise[0]:
        raise WireError("the UP input does not hold exactly one pulse")
    flat = (time > fall[0] - PUMP_PULSE / 5) & (time < fall[0] - PUMP_PULSE / 20)
    if np.count_nonzero(flat) < 10:
        raise WireError("too few points on the pulse top")
    top = float(np.mean(current[flat]))
    if not top > 1e-6:
        raise WireError(f"the pump gave {top * 1e6:.3f} uA into VCTRL during UP")
    tolerance = PUMP_SETTLE * top
    return {"turn_on_ps": settled_after(time, current, top, tolerance, rise[0], fall[0] - PUMP_PULSE / 20) * 1e12,
            "turn_off_ps": settled_after(time, current, 0.0, tolerance, fall[0], time[-1]) * 1e12,
            "pulse_current_ua": top * 1e6}


def pump_timing():
    """Command bench: one UP pulse into the pump, biased and driven as in the pump bench, VCTRL held."""
    sys.path.insert(0, str(ROOT / "benches"))
    import pump
    where = simulate.folder() / "pump_timing"
    vdd = simulate.corner_parameter("vdd")
    start, end = PUMP_EDGE_AT, PUMP_EDGE_AT + PUMP_PULSE
    # The drivers invert, so UP's source pulses low
    up = f"PWL(0 {{vdd}} {start:.4g} {{vdd}} {start + 10e-12:.4g} 0 {end:.4g} 0 {end + 10e-12:.4g} {{vdd}})"
    upb = f"PWL(0 0 {start:.4g} 0 {start + 10e-12:.4g} {{vdd}} {end:.4g} {{vdd}} {end + 10e-12:.4g} 0)"
    stop = end + 0.5e-9
    # Gear, as in the pump bench, because trap leaves a false current in the VCTRL source after an edge
    lines = [".title pump switch timing", simulate.header_lines(), ".options method=gear chgtol=1e-17",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias vdd 0 en ipump ireg ibuf vhold bias", pump.loads(),
             "Xpump vdd 0 en ipump up upb dn dnb vctrl pump", f"Vctrl vctrl 0 {ring.VHOLD}",
             pump.driver("up", up), pump.driver("upb", upb), "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f".tran {PUMP_STEP:.3g} {stop:.4g} 0 {PUMP_STEP:.3g}",
             ".control", "run", "wrdata waves.txt v(up) i(Vctrl)", "rusage", ".endc", ".end"]
    simulate.run_deck("\n".join(lines), where, "pump_timing")
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != 2:
        raise WireError(f"waves.txt holds {len(columns)} waveforms, not 2")
    figures = pump_timing_figures(time, columns[0], columns[1], vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def synthesizer_timing():
    """Command bench: the synthesizer cells bench's word run, with the mux-to-CLK_OUT delay added."""
    import synth_cells
    where = simulate.folder() / "synthesizer_timing"
    vdd = simulate.corner_parameter("vdd")
    groups = synth_cells.GROUPS
    quarter = synth_cells.predicted_quarter_edges(groups)
    stop = quarter[len(groups)] + 2e-9
    text = synth_cells.deck(groups, quarter, vdd, stop, synth_cells.power_window(groups, quarter))
    simulate.run_deck(text, where, "synth_cells", minutes=40)
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != 29:
        raise WireError(f"waves.txt holds {len(columns)} waveforms, not 29")
    figures = synth_cells.analyse(time, columns, vdd, groups)
    start = synth_cells.RESET + 1e-9
    mux = ring.measure.crossings(time, columns[0], vdd / 2)
    clock = np.concatenate([ring.measure.crossings(time, columns[1], vdd / 2, edge) for edge in ("rise", "fall")])
    delays = last_before(clock[clock > start], mux, 4 * synth_cells.PHASE)
    print(f"clk_out_delay_ps = {float(np.mean(delays)) * 1e12:.6g}")
    print(f"clk_out_delay_spread_ps = {float(np.ptp(delays)) * 1e12:.6g}")
    print(f"quarter_lag_ps = {figures['quarter_lag_ps']:.6g}")
    print(f"select_delay_ps = {figures['select_delay_ps']:.6g}")
    return 0


def run_shares(corners, workers, out, runs=None):
    """The timing runs (every one unless listed) at both wire loads and each corner."""
    if unknown := [run for run in runs or () if run not in SHARE_RUNS]:
        raise WireError(f"no timing run {unknown[0]!r} (there are {', '.join(SHARE_RUNS)})")
    todo = {cwire: [(share_run_name(run, cwire), corner, command) for corner in corners
                    for run, command in SHARE_RUNS.items() if not runs or run in runs]
            for cwire in SHARE_LOADS}
    status = 0
    for cwire, items in todo.items():
        records = run_pool(items, workers, out, cwire)
        status |= any(record["exit"] != 0 for record in records)
    return int(status)


def share_figure(out, run, cwire, corner, figure):
    """One timing figure of one run, or None and the reason that there is none."""
    figures, reason = run_state(run_folder(out, share_run_name(run, cwire), corner))
    if figures is None:
        return None, reason
    values = figures.get(figure)
    if not values:
        return None, f"no {figure} in figures.txt"
    if len(values) != 1 or not math.isfinite(values[0]):
        return None, f"{figure} is not one number"
    return values[0], None


def share_rows(out, corners):
    """Block, figure, corner, both delays and the share, or the reason that a share is missing."""
    rows = []
    for corner in corners:
        for block, run, figure, what in SHARE_FIGURES:
            nominal, why_nominal = share_figure(out, run, NOMINAL, corner, figure)
            doubled, why_doubled = share_figure(out, run, DOUBLED, corner, figure)
            entry = {"block": block, "run": run, "figure": figure, "what": what, "corner": corner,
                     "nominal": nominal, "doubled": doubled, "share": None,
                     "reason": why_nominal or why_doubled}
            if entry["reason"] is None:
                try:
                    entry["share"] = wire_share(nominal, doubled)
                except WireError as failure:
                    entry["reason"] = str(failure)
            rows.append(entry)
    return rows


RECORD_HEADER = ["Run", "cwire", "State", "Wall minutes", "CPU minutes", "Command"]


def record_row(folder, cwire=None):
    """A row of a run-record table from the run's run.json; cwire, where given, stands in for the record's."""
    try:
        record = json.loads((folder / "run.json").read_text())
    except (OSError, json.JSONDecodeError):
        return [folder.name, f"{cwire * 1e15:.2f} fF" if cwire is not None else "", "no readable run.json", "", "", ""]
    state = "did not finish" if record.get("exit") is None else (
        "passed" if record["exit"] == 0 else f"exit {record['exit']}")
    minutes = [f"{record[key]:.1f}" if key in record else "" for key in ("wall_minutes", "cpu_minutes")]
    load = cwire if cwire is not None else record["cwire"]
    return [folder.name, f"{load * 1e15:.2f} fF", state, *minutes, f"``{record['command']}``"]


def run_commits(out, corners):
    """Commits named in the run records of the timing runs, each once."""
    found = []
    for corner in corners:
        for run in SHARE_RUNS:
            for cwire in SHARE_LOADS:
                try:
                    record = json.loads((run_folder(out, share_run_name(run, cwire), corner) / "run.json").read_text())
                except (OSError, json.JSONDecodeError):
                    continue
                if record.get("commit") and record["commit"] not in found:
                    found.append(record["commit"])
    return found


def circuit_commit(commit):
    """The last commit up to commit that changed spice/, or None where git can't tell."""
    try:
        result = subprocess.run(["git", "log", "-1", "--format=%h", commit.split()[0], "--", "spice"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout.strip() or None


def share_corners(out, corners=("typical", "slow", "fast")):
    """Corners with at least one timing run folder, in the usual order."""
    return [corner for corner in corners
            if any(run_folder(out, share_run_name(run, cwire), corner).is_dir() for run in SHARE_RUNS for cwire in SHARE_LOADS)]


def share_runs_table(out, corners):
    rows = []
    for corner in corners:
        for run in SHARE_RUNS:
            for cwire in SHARE_LOADS:
                rows.append(record_row(run_folder(out, share_run_name(run, cwire), corner), cwire))
    return list_table(RECORD_HEADER, rows)


def share_section(out, corners=("typical",)):
    rows = share_rows(out, corners)
    measured = [entry for entry in rows if entry["share"] is not None]
    commits = run_commits(out, corners)
    circuits = sorted({circuit_commit(commit) or "unknown" for commit in commits})
    commit_text = (f"The runs' records name commit {spoken(commits)}, and the circuits of each are those of commit "
                   f"{spoken(circuits)}." if commits else "The runs' records name no commit.")
    text = [
        "We read each block's wire share from a delay that its own nodes set. When every wire load doubles,",
        "the wires' capacitance is added again to each node, so a delay that is proportional to its node",
        "capacitance moves by the share of that capacitance that the wires hold at 0.15 fF. The share is",
        "therefore the delay at 0.30 fF less the delay at 0.15 fF, over the delay at 0.15 fF. A delay that",
        "also carries a fixed part (a slew through a source resistor, a bias that settles) gives a share",
        "below the node's own, so each share is a lower bound for the nodes on that path. A share also",
        "counts the wires that the bench places on the block's own inputs and outputs.",
        "",
        "- Ring and buffer: the ring bench's oscillator (bias, regulator, ring, eight buffers with their mux",
        f"  and isolating inverter loads) at band {SHARE_BAND} and VHOLD, kicked and timed over {TIMING_PERIODS} periods",
        f"  after {SETTLE_PERIODS} (``python3 tools/wire_loads.py ring-timing``).",
        "- Divider and PFD: their own benches (``python3 benches/divider.py``, ``python3 benches/pfd.py``).",
        "- Pump: one 300 ps UP pulse into the pump, biased and driven as in the pump bench, with VCTRL",
        "  held at VHOLD (``python3 tools/wire_loads.py pump-timing``).",
        "- Mux, toggle and pointer: the word run of the synthesizer cells bench on ideal phases, without",
        "  its SAFE sweep (``python3 tools/wire_loads.py synthesizer-timing``).",
        "",
        "Each ran on the schematic through tools/hand_run.py with ``--param cwire=1.5e-16`` and",
        "``--param cwire=3e-16``, from ``python3 tools/wire_loads.py shares``. " + commit_text,
        "The folders and commands are listed below the shares.",
        "",
    ]
    table = []
    for entry in rows:
        if entry["share"] is None:
            table.append([entry["block"], entry["what"], entry["corner"], "", "", f"missing: {entry['reason']}"])
        else:
            table.append([entry["block"], entry["what"], entry["corner"], f"{entry['nominal']:.3f}",
                          f"{entry['doubled']:.3f}", f"{entry['share']:.2f}%"])
    text.append(list_table(["Block", "Delay", "Corner", "At 0.15 fF (ps)", "At 0.30 fF (ps)", "Wire share"], table))
    text.append("")
    if not measured:
        return text + ["No share was measured.", "", share_runs_table(out, corners)]
    label = lambda entry: f"{entry['block']}, {entry['what']}, {entry['corner']}"  # noqa: E731
    growing = [entry for entry in measured if entry["share"] >= 0]
    if growing:
        largest = max(growing, key=lambda entry: entry["share"])
        least = min(growing, key=lambda entry: entry["share"])
        text.append(f"The shares run from {least['share']:.2f}% ({label(least)}) to {largest['share']:.2f}% "
                    f"({label(largest)}).")
    if falling := [entry for entry in measured if entry["share"] < 0]:
        text.append("A delay that fell with the doubled wires does not grow with its node capacitance, so it gives "
                    "no share: " + spoken(f"{label(entry)} ({entry['share']:.2f}%)" for entry in falling) + ".")
    if missing := [entry for entry in rows if entry["share"] is None]:
        text.append(f"{len(missing)} of {len(rows)} shares are missing, for the reason that the table gives.")
    return text + ["", "Timing runs:", "", share_runs_table(out, corners)]


SECTION = re.compile(r"(?ms)^Wire shares\n-----------\n.*?(?=^\S[^\n]*\n-+\n)")
# A note of the report's source list that spoke for the shares before they had a section of their own
SHARE_NOTE = re.compile(r"(?m)^- The wire shares .*\n(?:  \S.*\n)*")


def replace_share_section(document, out, corners):
    """Rewrite the Wire shares section of an existing report in place, leaving every other section."""
    path = Path(document)
    try:
        text = path.read_text()
    except OSError as failure:
        raise WireError(f"{path}: {failure}") from None
    if len(SECTION.findall(text)) != 1:
        raise WireError(f"{path} has no single Wire shares section followed by another section")
    lines = ["Wire shares", "-----------", "", *share_section(out, corners), "",
             "This section is written on its own by ``python3 tools/wire_loads.py shares-report``, because the run",
             "folders of the other sections were not kept.", "", ""]
    path.write_text(SHARE_NOTE.sub("", SECTION.sub(lambda _: "\n".join(lines), text)))
    missing = [entry for entry in share_rows(out, corners) if entry["share"] is None]
    print(f"wrote the Wire shares section of {path}; {len(missing)} shares missing")
    return 1 if missing else 0


# RERUNS
# The Rows table keeps the circuits of its own runs. Benches run again at both loads on later circuits
# get a section of their own, written without the other sections' run folders.
RERUN_TITLE = "Rows rerun on the present circuits"
RERUN_SECTION = re.compile(r"(?ms)^" + re.escape(RERUN_TITLE) + r"\n-+\n.*?(?=^\S[^\n]*\n-+\n)")
SHARES_HEADING = "Wire shares\n-----------\n"
ROWS_NOTE = re.compile(r"(?m)^- Every run at 0\.30 fF,")
NOMINAL_OUT = ROOT / "build" / "wire_loads_nominal"


def rerun_entries(config, benches, corners, out, nominal_out):
    """Entries of every row of the benches at the corners, both figures from runs in out and nominal_out."""
    rows = [dict(row, corners=[corner for corner in row["corners"] if corner in corners])
            for row in config["rows"] if row["bench"] in benches]
    rows = [row for row in rows if row["corners"]]
    if not rows:
        raise WireError("no row of those benches stands at those corners")
    references = {(row["bench"], corner): run_folder(nominal_out, row["bench"], corner)
                  for row in rows for corner in row["corners"]}
    found = entries(dict(config, rows=rows), out, {}, references)
    for entry in found:
        if entry["nominal"] is None and entry["nominal_reason"].startswith("no figures.txt"):
            entry["nominal_reason"] = "not run yet"
    return found


def rerun_runs_table(folders):
    rows = []
    for folder in folders:
        rows.append(record_row(folder))
    return list_table(RECORD_HEADER, rows)


def rerun_section(config, benches, corners, out, nominal_out, earlier="a5dbe73"):
    found = rerun_entries(config, benches, corners, out, nominal_out)
    keys = sorted({(entry["row"]["bench"], entry["corner"]) for entry in found})
    folders = [run_folder(place, bench, corner) for bench, corner in keys for place in (nominal_out, out)]
    commits = []
    for folder in folders:
        try:
            commit = json.loads((folder / "run.json").read_text()).get("commit")
        except (OSError, json.JSONDecodeError):
            continue
        if commit and commit not in commits:
            commits.append(commit)
    circuits = sorted({circuit_commit(commit) or "unknown" for commit in commits})
    commit_text = (f"The runs' records name commit {spoken(commits)}, and the circuits of each are those of commit "
                   f"{spoken(circuits)}." if commits else "The runs' records name no commit.")
    names = spoken(sorted(benches))
    missing = [entry for entry in found if entry["nominal"] is None or entry["doubled"] is None]
    text = [
        f"The Rows table above and its runs are of the circuits of commit {earlier}. The regulator, toggle and",
        f"pointer have changed since, so we ran the {names} bench{'es' if len(benches) > 1 else ''} again at "
        f"{spoken(corners)} at both loads on the present circuits.",
        f"Each ran through tools/hand_run.py from ``python3 tools/wire_loads.py run {' '.join(sorted(benches))}",
        f"--corners {' '.join(corners)} --workers 1``, once with ``--cwire 1.5e-16 --out {display(nominal_out)}``",
        "and once at the default 0.30 fF. " + commit_text,
        "Both figures of each row below come from these runs.",
        "",
        row_table(found),
        "",
        summary(found),
        *([f"{len(missing)} row entries lack a figure at one load, for the reason that the table gives."]
          if missing else []),
        "",
        "Runs:",
        "",
        rerun_runs_table(folders),
    ]
    return text, missing


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def replace_rerun_section(document, config, benches, corners, out, nominal_out):
    """Write the section of reruns into an existing report, in place of its earlier one or ahead of the
    Wire shares, leaving every other section as it is."""
    path = Path(document)
    try:
        text = path.read_text()
    except OSError as failure:
        raise WireError(f"{path}: {failure}") from None
    body, missing = rerun_section(config, benches, corners, out, nominal_out)
    lines = "\n".join([RERUN_TITLE, "-" * len(RERUN_TITLE), "", *body, "", ""])
    found = RERUN_SECTION.findall(text)
    if len(found) > 1:
        raise WireError(f"{path} has more than one section of reruns")
    if found:
        text = RERUN_SECTION.sub(lambda _: lines, text)
    elif text.count(SHARES_HEADING) == 1:
        text = text.replace(SHARES_HEADING, lines + SHARES_HEADING)
    else:
        raise WireError(f"{path} has no single Wire shares section to write the reruns ahead of")
    path.write_text(ROWS_NOTE.sub("- Every run of the Rows table at 0.30 fF,", text))
    print(f"wrote the section of reruns of {path}; {len(missing)} row entries lack a figure")
    return 1 if missing else 0


# FIGURES
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
BASELINE_COLUMNS = ("row", "where", "value")


def read_figures(path):
    """Every `name = number` line of a bench's stdout: {name: [values in order]}. Any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise WireError(f"{path}, line {number}: {line.strip()[:60]!r} is not `name = number`")
        found.setdefault(match.group(1), []).append(value)
    return found


def read_values(path):
    """Figures of a sign-off values.csv: {(row, corner): value}. A short or unreadable table fails."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in BASELINE_COLUMNS):
            raise WireError(f"{path}: the header is not row,where,value,...")
        found = {}
        for number, entry in enumerate(reader, 2):
            if None in entry or any(entry[column] is None for column in BASELINE_COLUMNS):
                raise WireError(f"{path}, line {number}: wrong number of columns")
            try:
                value = float(entry["value"])
            except ValueError:
                raise WireError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
            key = (entry["row"], entry["where"])
            if key in found:
                raise WireError(f"{path}, line {number}: {key[0]} at {key[1]} is given twice")
            found[key] = value
    if not found:
        raise WireError(f"{path} holds no figure")
    return found


def run_state(folder):
    """Figures of one run folder, or the reason that it has none."""
    folder = Path(folder)
    if not folder.is_dir():
        return None, "not run yet"
    try:
        record = json.loads((folder / "run.json").read_text())
    except (OSError, json.JSONDecodeError):
        return None, "run folder has no readable run.json"
    if record.get("exit") is None:
        return None, "run did not finish"
    if record["exit"] != 0:
        return None, f"run failed (exit {record['exit']})"
    try:
        return read_figures(folder / "figures.txt"), None
    except WireError as failure:
        where = re.search(r"line \d+", str(failure))
        return None, f"garbled figures.txt ({where.group(0) if where else 'missing'})"


def reference_state(folder):
    """Figures of a reference run that another tool made: a figures.txt, with or without run.json."""
    folder = Path(folder)
    if (folder / "run.json").is_file():
        return run_state(folder)
    if not (folder / "figures.txt").is_file():
        return None, f"no figures.txt in {folder}"
    try:
        return read_figures(folder / "figures.txt"), None
    except WireError as failure:
        where = re.search(r"line \d+", str(failure))
        return None, f"garbled figures.txt ({where.group(0) if where else 'unread'})"


# MARGINS
def margin(value, low=None, high=None):
    """Distance to the nearer limit in the row's unit, and as a share (%) of that limit, negative when missed.

    The share is None for a limit of zero."""
    if low is None and high is None:
        raise WireError("a row needs a min or a max")
    if not math.isfinite(value):
        raise WireError(f"figure {value} is not a number")
    sides = []
    if low is not None:
        sides.append((value - low, low))
    if high is not None:
        sides.append((high - value, high))
    distance, limit = min(sides, key=lambda side: side[0])
    return distance, (100 * distance / abs(limit) if limit != 0 else None)


def worst(values, row):
    """The value of a row's figure with the least margin, where a bench printed it more than once."""
    if not values:
        raise WireError(f"no value of {row['figure']}")
    return min(values, key=lambda value: margin(value, row["min"], row["max"])[0])


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f">= {row['min']:g}" if row["min"] is not None else f"<= {row['max']:g}") + unit


def figure_text(value, unit):
    return f"{value:.4g}" + (f" {unit}" if unit else "")


def margin_text(value, row):
    distance, share = margin(value, row["min"], row["max"])
    unit = f" {row['unit']}" if row["unit"] else ""
    return f"{distance:+.4g}{unit}" + (f" ({share:+.1f}%)" if share is not None else "")


# REPORT
SOURCE = {"ring": "schematic", "spacing": "schematic", "synth": "schematic", "power": "schematic", "model": "model",
          "loop": "schematic", "loop.model_error_pct": "schematic and model", "logic": "RTL", "flow": "routed logic"}


def pick(figures, row):
    """A row's figure from a run's figures and None, or None and the reason that there is none."""
    values = figures.get(row["figure"])
    if not values:
        return None, f"no {row['figure']} in figures.txt"
    if not all(math.isfinite(value) for value in values):
        return None, f"{row['figure']} is not a number"
    return worst(values, row), None


def entries(config, out, baseline, references):
    """One entry per row and corner, with the figure at each wire load or the reason for none."""
    doubled_runs, reference_runs = {}, {}
    found = []
    for row in config["rows"]:
        for corner in row["corners"]:
            key = (row["bench"], corner)
            entry = {"row": row, "corner": corner, "nominal": None, "doubled": None}

            # 0.15 fF
            if key in references:
                if key not in reference_runs:
                    reference_runs[key] = reference_state(references[key])
                figures, reason = reference_runs[key]
                entry["nominal_source"] = str(references[key])
            else:
                figures, reason = None, None
                entry["nominal_source"] = "baseline"
                if (row["name"], corner) in baseline:
                    entry["nominal"] = baseline[row["name"], corner]
                else:
                    reason = "not in the baseline run"
            if figures is not None:
                entry["nominal"], reason = pick(figures, row)
            entry["nominal_reason"] = reason

            # 0.30 fF
            if why := skipped(config, row["bench"]):
                entry["doubled_reason"] = f"not run: {why}"
                entry["skipped"] = True
            else:
                if key not in doubled_runs:
                    doubled_runs[key] = run_state(run_folder(out, *key))
                figures, reason = doubled_runs[key]
                if figures is not None:
                    entry["doubled"], reason = pick(figures, row)
                entry["doubled_reason"] = reason
            found.append(entry)
    return found


def spoken(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def row_table(found):
    header = ["Row", "Corner", "Limit", "0.15 fF", "Margin", "0.30 fF", "Margin", "Margin moved", "Source"]
    rows = []
    for entry in found:
        row = entry["row"]
        name = f"{row['name']} (stretch)" if row["stretch"] else row["name"]
        cells = [name, entry["corner"], limit_text(row)]
        for side in ("nominal", "doubled"):
            value = entry[side]
            if value is None:
                cells += [entry[f"{side}_reason"], ""]
            else:
                cells += [figure_text(value, row["unit"]), margin_text(value, row)]
        if entry["nominal"] is not None and entry["doubled"] is not None:
            moved = margin(entry["doubled"], row["min"], row["max"])[0] - margin(entry["nominal"], row["min"], row["max"])[0]
            cells.append(f"{moved:+.3g}" + (f" {row['unit']}" if row["unit"] else ""))
        else:
            cells.append("")
        cells.append(SOURCE.get(f"{row['bench']}.{row['figure']}", SOURCE.get(row["bench"], "schematic")))
        rows.append(cells)
    return list_table(header, rows)


def summary(found):
    """Sentences on what held and what moved most, from the entries with a figure at both loads."""
    both = [entry for entry in found if entry["nominal"] is not None and entry["doubled"] is not None]
    if not both:
        return "No row has a figure at both loads yet."
    label = lambda entry: f"{entry['row']['name']} at {entry['corner']}"  # noqa: E731
    missed = [entry for entry in both if margin(entry["doubled"], entry["row"]["min"], entry["row"]["max"])[0] < 0]
    binding = [entry for entry in missed if not entry["row"]["stretch"]]
    text = [f"{len(both)} row entries have a figure at both loads."]
    if binding:
        text.append("At 0.30 fF these binding rows are missed: " + spoken(map(label, binding)) + ".")
    else:
        text.append("Every binding row among them still holds at 0.30 fF.")
    if stretch := [entry for entry in missed if entry["row"]["stretch"]]:
        text.append("The stretch rows missed at 0.30 fF are " + spoken(map(label, stretch)) + ".")
    shares = []
    for entry in both:
        row = entry["row"]
        before, before_share = margin(entry["nominal"], row["min"], row["max"])
        after, after_share = margin(entry["doubled"], row["min"], row["max"])
        if before_share is not None:
            shares.append((after_share - before_share, entry, before, after))
    if shares:
        change, entry, before, after = min(shares, key=lambda item: item[0])
        unit = f" {entry['row']['unit']}" if entry["row"]["unit"] else ""
        if change < 0:
            text.append(f"The largest loss of margin as a share of the limit is {label(entry)}, from {before:+.4g}{unit} "
                        f"to {after:+.4g}{unit} ({change:+.1f}% of the limit).")
        else:
            text.append("No row lost margin.")
    return " ".join(text)


def band_section(out, corners, baseline):
    search, reason = run_state(run_folder(out, "band_search", "typical"))
    if search is None:
        return [f"The load search is missing: {reason}."]
    keys = ("band_in_use", "schematic_ghz", "slowed_ghz", "speed", "phase_load_ff", "tries")
    if any(key not in search for key in keys):
        return ["The load search printed too few figures."]
    band, schematic, slowed, speed, load, tries = (search[key][0] for key in keys)
    text = [f"At typical, band {band:.0f} is nearest 2.5 GHz at VHOLD and runs at {schematic:.4f} GHz on the "
            f"schematic. A load of {load:.3f} fF on each of the eight phase nodes slows it to {slowed:.4f} GHz, "
            f"{speed:.3f} of its schematic speed, found in {tries:.0f} tries.", ""]
    rows, tables, ends = [], {}, []
    for corner in corners:
        folder = run_folder(out, "band_plan", corner)
        figures, reason = run_state(folder)
        before = [f"{baseline[key, corner]:.1f}%" if (key, corner) in baseline else "missing"
                  for key in ("band_overlap", "band_reach")]
        if figures is None or any(key not in figures for key in ("band_overlap_pct", "band_reach_pct")):
            rows.append([corner, before[0], reason or "too few figures", before[1], "", "", ""])
            continue
        overlap, reach = figures["band_overlap_pct"][0], figures["band_reach_pct"][0]
        nearest = ""
        try:
            with open(folder / "bands.csv", newline="") as handle:
                tables[corner] = list(csv.reader(handle))[1:]
            at_hold = {int(entry[0]): float(entry[2]) for entry in tables[corner]}
            band = min(at_hold, key=lambda code: abs(at_hold[code] - 2.5))
            nearest = f"{band} ({at_hold[band]:.3f} GHz, {100 * (at_hold[band] / 2.5 - 1):+.1f}%)"
            if band in (min(at_hold), max(at_hold)):
                ends.append(f"{corner} (band {band}, {at_hold[band]:.3f} GHz)")
        except (OSError, IndexError, ValueError):
            tables.pop(corner, None)
            nearest = "bands.csv unreadable"
        rows.append([corner, before[0], f"{overlap:.1f}%", before[1], f"{reach:.1f}%", nearest,
                     "yes" if overlap >= 0 else "no"])
    text.append(list_table(["Corner", "Overlap, schematic", "Overlap at 0.8", "Reach, schematic", "Reach at 0.8",
                            "Band nearest 2.5 GHz at VHOLD", "2.5 GHz inside two adjacent bands"], rows))
    if ends:
        text += ["", "The band nearest 2.5 GHz at VHOLD is an end code at " + spoken(ends) + ". The band search "
                 "has no band beyond it, so there the loop depends on that band's reach from VHOLD and on the "
                 "calibration's REACH register."]
    if tables:
        header = ["Band"] + [f"{corner}, {label}" for corner in tables for label in ("0.35 V", "VHOLD", "0.50 V")]
        bands = sorted({int(entry[0]) for table in tables.values() for entry in table})
        body = [[str(band)] + [value for corner in tables for entry in tables[corner] if int(entry[0]) == band
                               for value in entry[1:]] for band in bands]
        text += ["", "Band frequencies (GHz) with the extra load, at the window ends and at VHOLD (0.425 V):", "",
                 list_table(header, body)]
    return text


def runs_section(out, names):
    rows = []
    for folder in sorted(Path(out).glob("*_*/run.json")):
        if folder.parent.name.startswith("share_"):
            continue
        try:
            record = json.loads(folder.read_text())
        except json.JSONDecodeError:
            rows.append([folder.parent.name, "", "unreadable run.json", "", ""])
            continue
        state = "did not finish" if record.get("exit") is None else ("passed" if record["exit"] == 0 else f"exit {record['exit']}")
        rows.append([folder.parent.name, f"{record['cwire'] * 1e15:.2f} fF", state,
                     f"{record['cpu_minutes']:.1f}" if "cpu_minutes" in record else "", f"``{record['command']}``"])
    rows += [[name, "0.15 fF", "reference", "", f"``{path}``"] for name, path in names]
    return list_table(["Run", "cwire", "State", "CPU minutes", "Command"], rows)


def document(config, out, baseline_path, references, baseline_run=BASELINE_RUN, notes=()):
    baseline = read_values(baseline_path)
    found = entries(config, out, baseline, references)
    missing = [entry for entry in found if entry["doubled"] is None and not entry.get("skipped")]
    names = [(f"{bench} at {corner}", path) for (bench, corner), path in sorted(references.items())]
    reference_text = ", ".join(f"{name} from ``{path}``" for name, path in names)
    lines = [
        "Doubled wire loads",
        "==================",
        "",
        ".. Generated by tools/wire_loads.py from the run folders under build/wire_loads; edit the generator, not this file.",
        "",
        "Nothing analog is drawn on ASAP7 here, so the wire load {cwire} on every local net stands in for layout.",
        "It is 0.15 fF at every corner. We ran every bench that has a wire load again with cwire = 0.30 fF and",
        "set each row of the specification and of the project beside its sign-off figure at 0.15 fF.",
        "",
        "- The 0.15 fF figures come from the sign-off run of " + baseline_run + f" (``{Path(baseline_path).name}``)"
        + (f", except {reference_text}, whose benches were rebuilt after it." if names else "."),
        "- The 0.30 fF figures come from ``python3 tools/wire_loads.py run --workers N``, one run of",
        "  tools/hand_run.py with ``--param cwire=3e-16`` for each bench and corner (the Runs table).",
        "- The margin is the distance to the limit in the row's unit, and in brackets as a share of the limit.",
        "  It is negative where the row is missed. For a two-sided row it is the distance to the nearer limit.",
        "- Margin moved is the margin at 0.30 fF less the margin at 0.15 fF, so a negative value is margin lost.",
        "- Stretch rows are marked and gate nothing.",
        *[f"- {note}" for note in notes],
        "",
        "Rows",
        "----",
        "",
        row_table(found),
        "",
    ]
    lines += [summary(found), ""]
    if missing:
        lines += [f"{len(missing)} row entries have no figure at 0.30 fF, for the reason that the table gives.", ""]
    lines += [
        "Wire shares",
        "-----------",
        "",
        *share_section(out, share_corners(out)),
        "",
        "Band plan at 0.8 of schematic speed",
        "-----------------------------------",
        "",
        "An extracted ring runs at 0.45 to 0.8 of its schematic speed, so we also show the band plan with the",
        "ring slowed to 0.8. The same capacitor is placed on every phase node (P0 to P7) of the schematic at",
        f"cwire = 0.15 fF. It is sized at typical by a secant search of at most {SEARCH_TRIES} tries and then kept",
        "at the slow and fast corners. The figures are the ring bench's own (band overlap and band reach,",
        "schematic), from ``python3 tools/wire_loads.py bands``.",
        "",
        *band_section(out, config["corners"], baseline),
        "",
        "Runs",
        "----",
        "",
        runs_section(out, names),
        "",
    ]
    return "\n".join(lines), missing


def report(config, out, baseline_path, references, destination, baseline_run=BASELINE_RUN, notes=()):
    text, missing = document(config, out, baseline_path, references, baseline_run, notes)
    Path(destination).write_text(text)
    print(f"wrote {destination}; {len(missing)} row entries without a figure at 0.30 fF")
    return 1 if missing else 0


def references_from(pairs, config):
    found = {}
    for bench, corner, folder in pairs:
        if corner not in config["corners"]:
            raise WireError(f"--reference {bench} {corner}: no such corner")
        if bench not in bench_corners(config):
            raise WireError(f"--reference {bench} {corner}: no row reads bench {bench}")
        found[bench, corner] = Path(folder)
    return found


# MAIN
def inside(function, *arguments):
    """A mode that runs as a command bench under tools/hand_run.py."""
    try:
        return function(*arguments)
    except (RuntimeError, ValueError) as failure:
        print(f"wire_loads: {failure}", file=sys.stderr)
        return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    run = modes.add_parser("run", help="benches at doubled wire loads, one folder a bench and corner")
    run.add_argument("benches", nargs="*", help="benches to run (default every bench with a wire load)")
    run.add_argument("--cwire", type=float, default=DOUBLED)
    run.add_argument("--seed-workers", type=int, default=1,
                     help="threads of a bench's own seed pool (GAZFA_WORKERS), each one simulator")
    run.add_argument("--corners", nargs="+", help="only these corners (default every corner of the bench's rows)")
    shares = modes.add_parser("shares", help="timing runs of every block at 0.15 and 0.30 fF")
    shares.add_argument("--corners", nargs="+", default=["typical"])
    shares.add_argument("--runs", nargs="+", help=f"timing runs to make (default all: {', '.join(SHARE_RUNS)})")
    bands = modes.add_parser("bands", help="band plan with the ring slowed to 0.8 of its schematic speed")
    bands.add_argument("--load", type=float, help="phase-node load (F), which skips the search")
    for mode in (run, shares, bands):
        mode.add_argument("--workers", type=int, required=mode is not shares, default=1,
                          help="simulator processes at once")
        mode.add_argument("--out", type=Path, default=OUT)
    document_mode = modes.add_parser("report", help="write doc/wire_loads.rst from the run folders")
    document_mode.add_argument("--out", type=Path, default=OUT)
    document_mode.add_argument("--baseline", type=Path, default=BASELINE)
    document_mode.add_argument("--reference", nargs=3, action="append", default=[], metavar=("BENCH", "CORNER", "FOLDER"),
                               help="a rebuilt bench's run at 0.15 fF, a folder with figures.txt (repeatable)")
    document_mode.add_argument("--document", type=Path, default=DOCUMENT)
    document_mode.add_argument("--baseline-run", default=BASELINE_RUN, help="the sign-off run that made --baseline")
    document_mode.add_argument("--note", action="append", default=[], help="a line for the report's list of sources")
    shares_report = modes.add_parser("shares-report", help="rewrite the Wire shares section of doc/wire_loads.rst alone")
    shares_report.add_argument("--out", type=Path, default=OUT)
    shares_report.add_argument("--document", type=Path, default=DOCUMENT)
    rerun = modes.add_parser("rerun-report", help="write the section of benches rerun on the present circuits")
    rerun.add_argument("benches", nargs="+")
    rerun.add_argument("--corners", nargs="+", default=["typical"])
    rerun.add_argument("--out", type=Path, default=OUT, help="the runs at 0.30 fF")
    rerun.add_argument("--nominal-out", type=Path, default=NOMINAL_OUT, help="the runs at 0.15 fF")
    rerun.add_argument("--document", type=Path, default=DOCUMENT)
    for name in ("ring-timing", "pump-timing", "synthesizer-timing"):
        modes.add_parser(name, help="(under hand_run) one timing run of the wire shares")
    modes.add_parser("band-search", help="(under hand_run) search the phase-node load")
    plan = modes.add_parser("band-plan", help="(under hand_run) every band with the phase-node load")
    plan.add_argument("load", type=float)
    args = parser.parse_args(argv)

    timing = {"ring-timing": ring_timing, "pump-timing": pump_timing, "synthesizer-timing": synthesizer_timing}
    if args.mode in timing:
        return inside(timing[args.mode])
    if args.mode == "band-search":
        return inside(band_search)
    if args.mode == "band-plan":
        return inside(band_plan, args.load)
    try:
        config = configuration()
        if args.mode == "run":
            return run_benches(config, args.benches, args.workers, args.out, args.cwire, args.seed_workers, args.corners)
        if args.mode == "rerun-report":
            return replace_rerun_section(args.document, config, args.benches, args.corners, args.out, args.nominal_out)
        if args.mode == "shares":
            return run_shares(args.corners, args.workers, args.out, args.runs)
        if args.mode == "shares-report":
            return replace_share_section(args.document, args.out, share_corners(args.out))
        if args.mode == "bands":
            return run_bands(config, args.workers, args.out, args.load)
        return report(config, args.out, args.baseline, references_from(args.reference, config), args.document,
                      args.baseline_run, args.note)
    except WireError as failure:
        print(f"wire_loads: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
