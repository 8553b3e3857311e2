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


def jobs(config, benches=None):
    """(bench, corner) runs for the listed benches, or for every bench with a wire, longest first."""
    corners = bench_corners(config)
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
                                     "--", *command]), "exit": None}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")

    # Seed pools inside a bench get seed_workers threads (one unless told), so the simulator count is
    # the worker count times that.
    environment = dict(os.environ, GAZFA_WORKERS=str(seed_workers), OPENBLAS_NUM_THREADS="1")
    with open(folder / "figures.txt", "w") as stdout, open(folder / "bench.err", "w") as stderr:
        process = subprocess.Popen(line, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record |= {"exit": process.returncode, "cpu_minutes": round((usage.ru_utime + usage.ru_stime) / 60, 2)}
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


def run_benches(config, benches, workers, out, cwire=DOUBLED, seed_workers=1):
    todo = [(bench, corner, shlex.split(config["benches"][bench]["command"])) for bench, corner in jobs(config, benches)]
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
BLOCKS = ["bias", "pfd", "pump", "filter", "regulator", "ring", "buffer", "divider", "pointer", "mux", "toggle"]
ROUTES = "routes"             # wires placed outside the blocks, by the parents or the deck
SHARE_FREQUENCY = 2.5e9
SHARE_BAND = 7                # band in use at typical
GROUNDS = {"0", "vss"}
COMMENT = re.compile(r"(^|\s)[;$].*")
NODE_VOLTAGE = re.compile(r"(?m)^([A-Za-z_][\w.]*) = ([-+]?\d\S*)$")
PROBED = re.compile(r"(?m)^node(\d+) = ([-+]?\d\S*)$")


def subcircuits(texts):
    """Ports, instances and wire loads of every subcircuit in the SPICE texts, names in lower case.

    Lines outside any subcircuit go to the subcircuit named "", the deck's top level."""
    found = {"": {"ports": [], "instances": [], "wires": []}}
    for text in texts:
        current = found[""]
        for number, raw in enumerate(text.splitlines(), 1):
            line = COMMENT.sub("", raw).strip().lower()
            if not line or line.startswith("*"):
                continue
            tokens = line.split()
            if tokens[0] == ".subckt":
                current = found.setdefault(tokens[1], {"ports": tokens[2:], "instances": [], "wires": []})
            elif tokens[0] == ".ends":
                current = found[""]
            elif tokens[0].startswith("x"):
                nodes = [token for token in tokens[1:] if "=" not in token]
                current["instances"].append((tokens[0], nodes[:-1], nodes[-1]))
            elif tokens[0].startswith("c") and len(tokens) >= 4 and tokens[3] == "{cwire}":
                if tokens[2] not in GROUNDS:
                    raise WireError(f"line {number}: wire load {tokens[0]} does not go to VSS")
                current["wires"].append(tokens[1])
    return found


def wired_nets(cells, top=""):
    """Flattened net of every wire load under top: {net: (wire count, owners)}.

    An owner is the leaf block whose file places the wire, or ROUTES for a wire of a parent or of
    the deck. A port net of a block is the parent's net, so a net loaded in two places counts both."""
    if top not in cells:
        raise WireError(f"no subcircuit {top}")
    nets = {}

    def walk(cell, mapping, path, block):
        definition = cells[cell]

        def net(node):
            if node in mapping or node == "0":
                return mapping.get(node, "0")
            return f"{path}.{node}" if path else node

        for node in definition["wires"]:
            count, owners = nets.get(net(node), (0, set()))
            nets[net(node)] = (count + 1, owners | {block or ROUTES})
        for name, nodes, child in definition["instances"]:
            if child not in cells:
                raise WireError(f"{path or 'top'}: {name} calls for {child}, which is not defined")
            ports = cells[child]["ports"]
            if len(ports) != len(nodes):
                raise WireError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {child}")
            walk(child, dict(zip(ports, map(net, nodes))), f"{path}.{name}" if path else name,
                 block or (child if child in BLOCKS else None))

    walk(top, {}, "", None)
    return nets


def node_voltages(log):
    """Node voltages of an operating point printed by `print all`, device-internal nodes left out."""
    found = {name: float(value) for name, value in NODE_VOLTAGE.findall(log) if "#" not in name}
    if not found:
        raise WireError("the operating point printed no node voltage")
    return found


def capacitances(log, names):
    """Capacitance (F) of each probed net, from the node<k> lines of the AC log, in the order of names."""
    found = {int(k): float(value) for k, value in PROBED.findall(log)}
    missing = [names[k] for k in range(len(names)) if k not in found]
    if missing:
        raise WireError(f"no capacitance for {len(missing)} nets, first {missing[0]}")
    values = [found[k] for k in range(len(names))]
    if bad := [name for name, value in zip(names, values) if not value > 0]:
        raise WireError(f"{bad[0]} has a capacitance of {values[names.index(bad[0])]:.3g} F")
    return values


def driven(body):
    """Nets tied to an independent voltage source in the deck body."""
    nets = set()
    for line in body.lower().splitlines():
        tokens = COMMENT.sub("", line).split()
        if tokens and tokens[0].startswith("v") and len(tokens) >= 3:
            nets.update(tokens[1:3])
    return nets - {"0"}


def share_decks(title, body, nets, start="", voltages=None, frequency=SHARE_FREQUENCY):
    """Operating point deck, or with the voltages of one, the AC deck of the wired nets.

    The AC deck ties every free net to a DC source at its operating point, so each net's AC ground
    is exact. Switching one source to 1 V AC then draws the net's admittance to every other net,
    and minus its imaginary part over omega is the net's whole capacitance, as an extraction would
    give it. A capacitor to a floating node (an idle band capacitor) therefore counts in full."""
    head = [title, simulate.header_lines(), f'.include "{ROOT / "spice" / "synthesizer.sp"}"',
            ".options klu reltol=1e-4 rshunt=1e9", body]
    if voltages is None:
        return "\n".join(head + [start, ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]) + "\n"
    names = sorted(nets)
    fixed = driven(body)
    if clash := [name for name in names if name in fixed or name not in voltages]:
        raise WireError(f"wired net {clash[0]} is driven by a source or has no operating point")
    free = sorted(name for name in voltages if name not in fixed)
    index = {name: k for k, name in enumerate(free)}
    lines = head + ["", "* EVERY FREE NET HELD AT ITS OPERATING POINT"]
    lines += [f"vforce{k} {name} 0 dc {voltages[name]:.10g} ac 0" for k, name in enumerate(free)]
    lines += [".control", "set num_threads=1"]
    for k, name in enumerate(names):
        source = f"vforce{index[name]}"
        lines += [f"alter @{source}[acmag]=1", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  f"let node{k} = -imag(i({source})) / (2 * pi * {frequency:.6g})", f"print node{k}",
                  f"alter @{source}[acmag]=0", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def loop_share_netlist(vdd):
    """The loop bench's PLL held still: REF low, pump off, HOLD high so VCTRL sits at VHOLD, divider in reset."""
    sys.path.insert(0, str(ROOT / "model"))
    import loop
    body = loop.loop_netlist(vdd, SHARE_BAND, None, pump_on=False)
    held = body.replace("vhold hold_source 0 0", "vhold hold_source 0 {vdd}")
    if held == body:
        raise WireError("the loop netlist has no HOLD source to raise")
    # The PFD's idle state, as the loop bench starts it; without it ngspice finds no operating point at slow-cold.
    idle = [f"v(xpfd.{node})=0" for node in ("ua", "da", "ulb", "dlb")] + ["v(up)=0", "v(dn)=0"]
    idle += [f"v(xpfd.{node})={vdd}" for node in ("upi", "dni", "ul", "dl", "rstd")] + [f"v(upb)={vdd}", f"v(dnb)={vdd}"]
    return held, ".nodeset " + " ".join(idle)


def synthesizer_share_netlist():
    """The synthesizer in reset with SAFE high and I = 10, its phases frozen with P0 to P3 high."""
    lines = ["* SUPPLY AND PINS", "vsupply vdd 0 {vdd}"]
    pins = {f"ph{k}": int(k < 4) for k in range(8)} | {"rstb": 0, "safe": 1, "i0": 0, "i1": 1, "i2": 0, "i3": 1}
    pins |= {f"c{k}": 0 for k in range(4)}
    for pin, level in pins.items():
        lines += [f"v{pin} {pin}_source 0 {{{level}*vdd}}", f"r{pin} {pin}_source {pin} 1k", f"cwire_{pin} {pin} 0 {{cwire}}"]
    lines += ["", "* SYNTHESIZER AND ITS LOADS",
              "xsynthesizer vdd 0 rstb safe " + " ".join(f"ph{k}" for k in range(8)) + " i0 i1 i2 i3 c0 c1 c2 c3 "
              "clk_out quarter synthesizer"]
    for net in ("clk_out", "quarter"):
        lines += [f"Nload_p_{net} {net}_load {net} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nload_n_{net} {net}_load {net} 0 0 nmos_lvt l=20n nfin=2",
                  f"cwire_{net} {net} 0 {{cwire}}"]
    return "\n".join(lines)


def measure_shares(where, name, body, start, blocks, cells):
    """Capacitance of every net that a wire of the listed blocks loads, in one deck's operating point."""
    nets = {net: value for net, value in wired_nets(subcircuits([*cells, body])).items() if value[1] & set(blocks)}
    title = f"wire shares: {', '.join(blocks)}"
    log = simulate.run_deck(share_decks(title + ", operating point", body, nets, start), where / name, "op")
    voltages = node_voltages(log)
    text = share_decks(title + f", node capacitance at {SHARE_FREQUENCY / 1e9:g} GHz", body, nets, voltages=voltages)
    log = simulate.run_deck(text, where / name, "ac")
    names = sorted(nets)
    return [(net, nets[net][0], sorted(nets[net][1]), value) for net, value in zip(names, capacitances(log, names))]


def share_summary(rows, cwire):
    """Per owner: wired nets, median, least and largest share (%) of wire in the net's capacitance."""
    found = {}
    for net, count, owners, capacitance in rows:
        for owner in owners:
            found.setdefault(owner, []).append((100 * count * cwire / capacitance, net))
    summary = {}
    for owner, shares in found.items():
        values = np.array([share for share, _ in shares])
        summary[owner] = {"nets": len(shares), "median_pct": float(np.median(values)), "least_pct": float(values.min()),
                          "largest_pct": float(values.max()), "largest_net": max(shares)[1]}
    return summary


def share_bench():
    """Command bench of the wire shares, run through tools/hand_run.py at one corner."""
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    cwire = simulate.corner_parameter("cwire")
    cells = [(ROOT / "spice" / f"{name}.sp").read_text() for name in BLOCKS + ["synthesizer"]]
    loop_body, loop_start = loop_share_netlist(vdd)
    rows = measure_shares(where, "loop", loop_body, loop_start,
                          ["bias", "pfd", "pump", "filter", "regulator", "ring", "buffer", "divider", ROUTES], cells)
    rows += measure_shares(where, "synthesizer", synthesizer_share_netlist(), "", ["pointer", "mux", "toggle", ROUTES],
                           cells)
    with open(where / "shares.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "wires", "owners", "capacitance_f", "share_pct"])
        for net, count, owners, capacitance in rows:
            writer.writerow([net, count, " ".join(owners), f"{capacitance:.5g}", f"{100 * count * cwire / capacitance:.5g}"])
    summary = share_summary(rows, cwire)
    for owner in BLOCKS + [ROUTES]:
        if owner not in summary:
            raise WireError(f"no wired net of {owner} was measured")
        entry = summary[owner]
        print(f"{owner}_nets = {entry['nets']}")
        for key in ("median_pct", "least_pct", "largest_pct"):
            print(f"{owner}_{key} = {entry[key]:.4g}")
    return 0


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


def share_text(value):
    return f"{value:.3g}%" if value >= 0.01 else "under 0.01%"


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


def share_section(out):
    folder = run_folder(out, "shares", "typical")
    figures, reason = run_state(folder)
    if figures is None:
        return [f"The wire shares are missing: {reason}."]
    least, largest = {}, {}
    try:
        with open(folder / "shares.csv", newline="") as handle:
            for entry in csv.DictReader(handle):
                share = float(entry["share_pct"])
                for owner in entry["owners"].split():
                    if share > largest.get(owner, (-1.0, ""))[0]:
                        largest[owner] = (share, entry["net"])
                    if share < least.get(owner, (math.inf, ""))[0]:
                        least[owner] = (share, entry["net"])
    except (OSError, KeyError, ValueError) as failure:
        return [f"The wire shares are unreadable: shares.csv of {folder.name} ({failure})."]
    rows = []
    for owner in BLOCKS + [ROUTES]:
        keys = [f"{owner}_{key}" for key in ("nets", "median_pct", "least_pct", "largest_pct")]
        if any(key not in figures for key in keys):
            rows.append([owner, "missing", "", "", ""])
            continue
        count, median, low, high = (figures[key][0] for key in keys)
        rows.append([owner, f"{count:.0f}", share_text(median), f"{share_text(low)} ({least.get(owner, (0, '?'))[1]})",
                     f"{share_text(high)} ({largest.get(owner, (0, '?'))[1]})"])
    medians = {owner: figures[f"{owner}_median_pct"][0] for owner in BLOCKS if f"{owner}_median_pct" in figures}
    text = [list_table(["Block", "Wired nets", "Median share", "Least share (net)", "Largest share (net)"], rows)]
    if medians:
        low, high = min(medians, key=medians.get), max(medians, key=medians.get)
        text += ["", f"The median share runs from {share_text(medians[low])} ({low}) to {share_text(medians[high])} ({high}). "
                 "A doubled wire adds its share again to a net's capacitance, so a block with a small share "
                 "barely moves, while one near 50% sees its nets about half as heavy again."]
    return text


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
        "The share of a net is its wire load over the net's whole capacitance, at typical with cwire = 0.15 fF",
        "(schematic). Every free net is tied to a DC source at its operating point and one source at a time is",
        "switched to 1 V AC at 2.5 GHz, so the net's capacitance to every other net is minus the imaginary part",
        "of the current over omega, as an extraction would report it. A capacitor to a floating node, such as",
        "an idle band capacitor, therefore counts in full. The loop blocks sit in the loop bench's netlist held",
        "still, with REF low, the pump off, VCTRL held at VHOLD, band 7 in and the divider in reset, so the ring",
        "is at its balanced point. The pointer, mux and toggle sit in the synthesizer in reset with SAFE high",
        "and its phases frozen at the rails. A net that carries wire loads from two levels (such as IBUF) counts",
        "all of them and belongs to each block that loads it, and routes are the wires that the parents and",
        "the decks place between the blocks. The run is ``python3 tools/wire_loads.py shares``.",
        "",
        *share_section(out),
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
    except (WireError, ring.BenchError, simulate.SimulationError, ring.measure.MeasureError) as failure:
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
    shares = modes.add_parser("shares", help="wire share of every block's nets at typical")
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
    modes.add_parser("share-bench", help="(under hand_run) measure the wire shares")
    modes.add_parser("band-search", help="(under hand_run) search the phase-node load")
    plan = modes.add_parser("band-plan", help="(under hand_run) every band with the phase-node load")
    plan.add_argument("load", type=float)
    args = parser.parse_args(argv)

    if args.mode == "share-bench":
        return inside(share_bench)
    if args.mode == "band-search":
        return inside(band_search)
    if args.mode == "band-plan":
        return inside(band_plan, args.load)
    try:
        config = configuration()
        if args.mode == "run":
            return run_benches(config, args.benches, args.workers, args.out, args.cwire, args.seed_workers)
        if args.mode == "shares":
            records = run_pool([("shares", "typical", tool_command("share-bench"))], 1, args.out, NOMINAL)
            return 0 if records[0]["exit"] == 0 else 1
        if args.mode == "bands":
            return run_bands(config, args.workers, args.out, args.load)
        return report(config, args.out, args.baseline, references_from(args.reference, config), args.document,
                      args.baseline_run, args.note)
    except WireError as failure:
        print(f"wire_loads: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
