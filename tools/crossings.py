#!/usr/bin/env python3
"""Run the block benches at the crossings of the specification's ranges, and write doc/crossings.rst from the runs."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

BUILD = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
FAILURES = ROOT / "doc" / "failures"
BASELINE = ROOT / "build" / "baseline" / "values_6439132.csv"
BASELINE_RUN = "``bash .ci/run`` at commit 6439132"
LIMITS = ("signoff/gazfa.limits.toml", "signoff/gazfa.toml")
WATCHED = ("spice", "benches", "model", "tools/hand_run.py")   # paths whose local changes a run records
TAIL = 12                     # lines of a failed run's stderr kept in its record
PYTHON = "python3"


class CrossingError(RuntimeError):
    pass


# CASES
@dataclass(frozen=True)
class Case:
    corner: str
    options: tuple
    about: str


CASES = {
    "slow-cold": Case("slow", ("--temp", "-20"), "ss, 0.665 V, -20 C, passives +15% / +10%"),
    "fast-hot-low": Case("fast", ("--vdd", "0.665", "--temp", "110"), "ff, 0.665 V, 110 C, passives -15% / -10%"),
    "fast-hot-high": Case("fast", ("--temp", "110"), "ff, 0.735 V, 110 C, passives -15% / -10% (highest VHOLD)"),
    "slow-transistors-fast-passives": Case("slow", ("--param", "rscale=0.85", "--param", "cscale=0.90"),
                                           "ss, 0.665 V, 110 C, passives -15% / -10%"),
    "fast-transistors-slow-passives": Case("fast", ("--param", "rscale=1.15", "--param", "cscale=1.10"),
                                           "ff, 0.735 V, -20 C, passives +15% / +10%"),
}

# The sign-off corners themselves, for the block figures that no row holds
CORNERS = {
    "typical": Case("typical", (), "tt, 0.70 V, 25 C"),
    "slow": Case("slow", (), "ss, 0.665 V, 110 C, passives +15% / +10%"),
    "fast": Case("fast", (), "ff, 0.735 V, -20 C, passives -15% / -10%"),
}

# BENCHES
# In queue order, the loop last since it is the longest run. The ring's start-up subcommand is not
# among them, since it costs about 160 CPU minutes a case; only its stopped runs are read.
BENCHES = {
    "ring": ("benches/ring.py",),
    "regulator": ("benches/regulator.py",),
    "pfd": ("benches/pfd.py",),
    "synth_cells": ("benches/synth_cells.py",),
    "divider": ("benches/divider.py",),
    "pump": ("benches/pump.py",),
    "loop": ("benches/loop.py",),
}


# Printed under a bench's table where remarks() finds that they apply
REMARKS = {
    "synth_cells": "The runs at the crossings picked up a version of the bench, changed in the working tree while "
                   "they went, that ends with a sweep of an asynchronous SAFE edge across the pointer's LOAD edge "
                   "and takes hours a run. Each run was stopped once its ordinary figures had printed, so the "
                   "figures above stand and that sweep was not run at the crossings.",
    "ring": "The ring runs used the first version of the phase buffer (see Netlist versions). With the second, "
            "the operating point of the ring bench's band sweep at slow-cold is not found, with or without KLU, "
            "while 1 Gohm shunts on every node (rshunt=1e9) find it (doc/failures/crossing-regulator-slow-cold.md). "
            "The ring bench was not run again at slow-cold with that buffer.",
    "pump": "The pump current follows the bias cell's beta multiplier, whose rise with temperature offsets the "
            "resistor spread at the sign-off corners but adds to it at the crossings (spice/bias.sp), so the "
            "crossings hold the lowest and the highest pump currents.",
    "loop": "The loop bench (about 35 to 45 CPU minutes a run) was not run at the crossings. The machine's cores "
            "were shared with other benches, and the runs were ended before the loops were reached, so the "
            "lock, reference spur and model agreement rows stand unchecked at every crossing.",
}


def remarks(results, versions):
    """The remarks that hold for these runs, by bench."""
    runs = {bench: [results.get((bench, case)) for case in CASES] for bench in BENCHES}
    found = {"pump": REMARKS["pump"]}
    if any(result is not None and result.state == "stopped" for result in runs["synth_cells"]):
        found["synth_cells"] = REMARKS["synth_cells"]
    if all(result is None for result in runs["loop"]):
        found["loop"] = REMARKS["loop"]
    earlier = [bench for _, used in versions[:-1] for _, bench, _ in used]
    latest = [bench for _, bench, _ in versions[-1][1]] if versions else []
    if "ring" in earlier and "ring" not in latest and any("buffer" in changed for changed, _ in versions):
        found["ring"] = REMARKS["ring"]
    return found


def folder_of(bench, case, build=BUILD):
    return Path(build) / f"{bench}_{case}"


def case_of(name):
    if name in CASES:
        return CASES[name]
    if name in CORNERS:
        return CORNERS[name]
    raise CrossingError(f"no case named {name!r}")


def command_of(bench, case, build=BUILD):
    """The hand_run command line of one run, with the folder relative to the project."""
    setting = case_of(case)
    folder = os.path.relpath(folder_of(bench, case, build), ROOT)
    return [PYTHON, "tools/hand_run.py", setting.corner, folder, *setting.options, "--", PYTHON, *BENCHES[bench]]


# RUNS
def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
    return result.stdout if result.returncode == 0 else ""


def tree_state():
    # Porcelain lines start with two status letters and a space, the first of which may be blank.
    changed = [line[3:] for line in git("status", "--porcelain", "--", *WATCHED).splitlines() if len(line) > 3]
    return {"commit": git("rev-parse", "--short", "HEAD").strip() or "unknown", "changed": changed}


def tail(text, count=TAIL):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-count:]


def quiet_end(code):
    # hand_run passes on the bench's status, so a bench ended by signal N exits with 256 - N.
    if 256 - 64 < code < 256:
        return f"exit code {code} with no message, so the bench was ended by signal {256 - code}"
    return f"exit code {code} with no message"


def run_one(bench, case, build=BUILD, workers=1):
    """Run one bench at one case in a fresh folder, and record how it ended, a failure too."""
    folder = folder_of(bench, case, build)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = command_of(bench, case, build)
    record = {"bench": bench, "case": case, "command": shlex.join(command), "workers": workers,
              "invocation": shlex.join([PYTHON, "tools/crossings.py", *sys.argv[1:]])} | tree_state()

    with open(folder / "figures.txt", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    record["returncode"] = process.returncode
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    cells = folder / "cells.spice"
    record["cells_sha"] = hashlib.sha256(cells.read_bytes()).hexdigest()[:12] if cells.is_file() else ""
    if process.returncode != 0:
        record["error"] = tail((folder / "bench.err").read_text(errors="replace")) or [quiet_end(process.returncode)]
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run(cases, benches, workers, build=BUILD, missing_only=False):
    jobs = [(bench, case) for bench in BENCHES if bench in benches for case in cases]
    if missing_only:
        jobs = [(bench, case) for bench, case in jobs if not (folder_of(bench, case, build) / "run.json").is_file()]
    print(f"crossings: {len(jobs)} runs on {workers} workers", file=sys.stderr)

    def one(job):
        record = run_one(*job, build, workers)
        state = "ok" if record["returncode"] == 0 else f"FAILED ({record['returncode']})"
        print(f"crossings: {job[0]} at {job[1]}: {state}, {record['cpu_s'] / 60:.1f} CPU minutes", file=sys.stderr)
        return record

    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = list(pool.map(one, jobs))
    failed = [record for record in records if record["returncode"] != 0]
    total = sum(record["cpu_s"] for record in records) / 60
    print(f"crossings: {len(records)} runs, {len(failed)} failed, {total:.0f} CPU minutes", file=sys.stderr)
    for record in failed:
        print(f"  {record['bench']} at {record['case']}: {record['error'][-1]}", file=sys.stderr)
    return records


# FIGURES
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(path):
    """The `name = number` lines of a bench's stdout, in order. Any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{shown(path)} is missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise CrossingError(f"{shown(path)}:{number} is not a `name = number` line: {line.strip()[:80]!r}")
        if match[1] in figures:
            raise CrossingError(f"{shown(path)}:{number} gives {match[1]} a second time")
        figures[match[1]] = float(match[2])
    return figures


@dataclass
class Result:
    bench: str
    case: str
    state: str                # "ok", "failed", "stopped" or "unreadable"
    figures: dict
    record: dict
    problem: str = ""


def load_run(bench, case, build=BUILD):
    """The figures and record of one run folder, or None where it never ran."""
    folder = folder_of(bench, case, build)
    if not folder.exists():
        return None
    if not (folder / "run.json").is_file():
        return Result(bench, case, "unreadable", {}, {}, "the folder holds no run.json, so the run never finished")
    record = json.loads((folder / "run.json").read_text())
    header = folder / "header.spice"
    record.setdefault("start", header.stat().st_mtime if header.is_file() else 0.0)
    try:
        figures = read_figures(folder / "figures.txt")
    except CrossingError as failure:
        return Result(bench, case, "unreadable", {}, record, str(failure))
    code = record.get("returncode")
    if code != 0:
        lines = record.get("error") or [quiet_end(code)]
        if lines == [quiet_end(code)] and "signal" in lines[0]:
            return Result(bench, case, "stopped", figures, record, f"ended by signal {256 - code} before it finished")
        return Result(bench, case, "failed", figures, record, lines[-1].replace(f"{ROOT}/", ""))
    if not figures:
        return Result(bench, case, "unreadable", {}, record, f"{shown(folder / 'figures.txt')} holds no figure")
    return Result(bench, case, "ok", figures, record)


# RING START-UP
STARTUP_DECK = re.compile(r"startup_(\d+\.\d)mV_band(\d+)")


def startup_decks(folder):
    """Start-up time (s) of each finished deck of a ring start-up run, by (VCTRL, band).

    A deck whose log shows neither a finished analysis nor an error is one that the run stopped
    inside, and is left out. A deck that failed, or whose oscillation has not settled, gives its
    message in place of a time."""
    found = {}
    for deck in sorted(Path(folder).glob("startup_*mV_band*")):
        match = STARTUP_DECK.fullmatch(deck.name)
        if not match or not deck.is_dir():
            continue
        vctrl, band = round(float(match[1]) / 1000, 4), int(match[2])
        log = deck / f"{deck.name}.log"
        report = log.read_text(errors="replace") if log.is_file() else ""
        if not (simulate.FINISHED.search(report) or simulate.TROUBLE.search(report)):
            continue
        try:
            simulate.check_log(report, deck.name)
            time, columns = simulate.read_wrdata(deck / "startup.txt")
            if len(columns) != 3:
                raise ring.BenchError(f"{deck.name}: startup.txt holds {len(columns)} waveforms, not 3")
            found[vctrl, band] = ring.startup_time(time, columns[0] - columns[1], columns[2],
                                                   f"band {band} at VCTRL {vctrl:.4f} V")
        except (ring.BenchError, simulate.SimulationError, measure.MeasureError, ValueError) as failure:
            found[vctrl, band] = str(failure)
    return found


def startup_lines(build=BUILD):
    """One line a (case, VCTRL) of the stopped start-up runs: bands finished, the slowest and any failure."""
    lines = []
    for case in CASES:
        folder = folder_of("ring_startup", case, build)
        if not folder.is_dir():
            continue
        found = startup_decks(folder)
        if not found:
            lines.append([case, "", "none", "", ""])
        for vctrl in sorted({vctrl for vctrl, _ in found}):
            times = {band: value for (level, band), value in found.items() if level == vctrl}
            good = {band: value for band, value in times.items() if not isinstance(value, str)}
            bad = [f"band {band}: {value}" for band, value in sorted(times.items()) if isinstance(value, str)]
            slowest = max(good, key=good.get) if good else None
            worst = f"{good[slowest] * 1e9:.1f} (band {slowest})" if good else ""
            judged = ("within" if good and good[slowest] <= ring.STARTUP_LIMIT else "over") + \
                f" {ring.STARTUP_LIMIT * 1e9:.0f} ns"
            lines.append([case, f"{vctrl:.4f}", f"{len(times)} of {len(ring.BANDS)}", worst, "; ".join(bad) or judged])
    return lines


# NETLIST VERSIONS
def netlist_blocks(text):
    """Lines of each subcircuit of a netlist with comments and spacing taken out, by name."""
    blocks, name = {}, None
    for line in text.splitlines():
        code = " ".join(line.split(";")[0].split())
        if not code or code.startswith("*"):
            continue
        words = code.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            name = words[1]
            blocks[name] = []
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            blocks[name].append(code.lower())
    return blocks


def netlist_versions(build=BUILD):
    """Versions of the block netlists that the runs used, in the order of their first run.

    Each is (blocks changed from the version before, [(start time, bench, case)]). A change in a
    comment alone makes no new version."""
    versions = []
    for folder in sorted(Path(build).glob("*_*")):
        cells, header = folder / "cells.spice", folder / "header.spice"
        if not (cells.is_file() and header.is_file() and (folder / "run.json").is_file()):
            continue
        record = json.loads((folder / "run.json").read_text())
        blocks = netlist_blocks(cells.read_text(errors="replace"))
        run = (header.stat().st_mtime, record.get("bench", ""), record.get("case", ""))
        for version in versions:
            if version[0] == blocks:
                version[1].append(run)
                break
        else:
            versions.append((blocks, [run]))
    versions.sort(key=lambda version: min(version[1]))
    found, before = [], None
    for blocks, runs in versions:
        changed = [] if before is None else sorted(name for name in set(blocks) | set(before)
                                                   if blocks.get(name) != before.get(name))
        found.append((changed, sorted(runs)))
        before = blocks
    return found


# ROWS
@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""


def rows(root=ROOT):
    """Rows that hold at every corner and whose figure comes from a bench of the list."""
    found = []
    for name in LIMITS:
        for spec in tomllib.loads((Path(root) / name).read_text()).get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench in BENCHES and "corners" not in spec and not spec.get("stretch"):
                found.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return found


def meets(value, row):
    """True where the value lies within the row's limits. A missing or non-finite value never does."""
    if value is None or not math.isfinite(value):
        return False
    if row.low is not None and value < row.low:
        return False
    if row.high is not None and value > row.high:
        return False
    return True


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    return f">= {row.low:g}{unit}" if row.low is not None else f"<= {row.high:g}{unit}"


def baseline(path=BASELINE):
    """Sign-off values by (row, corner)."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise CrossingError(f"{path} has no row, where and value columns")
        return {(line["row"], line["where"]): float(line["value"]) for line in reader}


def failure_cause(bench, case, folder=FAILURES):
    """First paragraph of the Cause section of the crossing's failure note, if there is one."""
    note = Path(folder) / f"crossing-{bench}-{case}.md"
    if not note.is_file():
        return ""
    match = re.search(r"(?ms)^## Cause\s*\n+(.+?)(?:\n\s*\n|\Z)", note.read_text())
    # Markdown code spans become reStructuredText literals.
    return re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", " ".join(match[1].split())) if match else ""


# DOCUMENT
def number(value):
    if value is None:
        return ""
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.4g}"
    return f"{value:.4g}" if abs(value) < 10 else f"{value:.5g}" if abs(value) < 1000 else f"{value:.0f}"


def cell(result):
    if result is None:
        return "not run"
    return "" if result.state == "ok" else result.state


def wrap(paragraph, width=100):
    lines, line = [], ""
    for word in paragraph.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def clock(seconds):
    return time.strftime("%H:%M", time.localtime(seconds))


def version_lines(versions):
    lines = []
    for number, (changed, runs) in enumerate(versions, 1):
        what = "as first used" if number == 1 else ", ".join(f"``{name}``" for name in changed) + " changed"
        names = ", ".join(f"{bench} at {case}" for _, bench, case in runs)
        lines.append([str(number), what, f"{clock(runs[0][0])} to {clock(runs[-1][0])}", names])
    return lines


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {entry}" if entry != "" else "     -" for entry in line[1:]]
    return text


def bench_table(bench, results, columns):
    names = []
    for column in columns:
        result = results.get((bench, column))
        if result is not None:
            names += [name for name in result.figures if name not in names]
    lines = [["state"] + [cell(results.get((bench, column))) or "ok" for column in columns]]
    for name in names:
        line = [f"``{name}``"]
        for column in columns:
            result = results.get((bench, column))
            value = result.figures.get(name) if result is not None else None
            line.append(number(value) if value is not None else "")
        lines.append(line)
    return list_table(["Figure"] + list(columns), lines)


def row_value(row, column, results, signed):
    """Value of a row at a column and where it comes from: a run of this tool, else the sign-off values."""
    result = results.get((row.bench, column))
    if result is not None and result.state != "unreadable":
        return result.figures.get(row.figure), "run"
    if (row.name, column) in signed:
        return signed[row.name, column], "sign-off"
    return None, "none"


def row_table(table_rows, columns, results, signed):
    lines = []
    for row in table_rows:
        line = [f"{row.name} (``{row.bench}.{row.figure}``, {limit_text(row)})"]
        for column in columns:
            value, source = row_value(row, column, results, signed)
            if source == "none" and results.get((row.bench, column)) is None:
                line.append("not run")
            elif value is None:
                line.append("missed, no figure")
            else:
                mark = "met" if meets(value, row) else "MISSED"
                line.append(f"{number(value)}, {mark}" + (" [s]" if source == "sign-off" else ""))
        lines.append(line)
    return list_table(["Row"] + list(columns), lines)


def misses(table_rows, results):
    """Every crossing run that failed, or that gives a row's figure outside its limits or not at all."""
    found = []
    for (bench, case), result in sorted(results.items()):
        if case not in CASES or result is None:
            continue
        if result.state in ("failed", "unreadable"):
            state = "failed" if result.state == "failed" else "left no readable figures"
            found.append((bench, case, f"the run {state}: {result.problem}"))
        for row in table_rows:
            if row.bench == bench and result.state != "unreadable":
                value = result.figures.get(row.figure)
                if not meets(value, row):
                    shown_value = "no figure" if value is None else number(value)
                    found.append((bench, case, f"row {row.name} missed: {shown_value} against {limit_text(row)}"))
    return found


def tree_text(records):
    commits = []
    for record in sorted(records, key=lambda record: record.get("start", 0.0)):
        if record.get("commit", "unknown") not in commits:
            commits.append(record.get("commit", "unknown"))
    changed = sorted({path for record in records for path in record.get("changed", [])})
    if len(commits) == 1:
        text = f"the tree of commit {commits[0]}"
    else:
        text = "the tree of commits " + ", ".join(commits[:-1]) + f" and {commits[-1]}, in that order, as commits landed"
    if changed:
        text += (", with local changes in the working tree to " + ", ".join(f"``{path}``" for path in changed))
    return text


def run_commands(records):
    """The crossings.py command lines that made the runs, from their records, in the order first used."""
    found = []
    for record in sorted(records, key=lambda record: record.get("start", 0.0)):
        cases = " --cases typical slow fast" if record.get("case") in CORNERS else ""
        line = record.get("invocation") or f"python3 tools/crossings.py run --workers {record.get('workers', 1)}{cases}"
        if line not in found:
            found.append(line)
    return found


def document(results, table_rows, signed, startup=(), versions=()):
    columns = list(CORNERS) + list(CASES)
    done = [result for result in results.values() if result is not None and result.record]
    crossing = [result.record for result in done if result.case in CASES]
    corner = [result.record for result in done if result.case in CORNERS]
    text = [
        "Crossings",
        "=========",
        "",
        ".. Generated by tools/crossings.py from the run folders under build/crossings; edit the generator, not this file.",
        "",
        "The sign-off corners pair slow transistors with heat, the low supply and high passives, and fast",
        "transistors with cold, the high supply and low passives. The specification's ranges (0.7 V +-5%,",
        "-20 C to 110 C and the passive spread) also allow the crossings below. Before the corners count",
        "as closed, the shortest bench of every block runs once at each crossing, outside CI, and its",
        "figures and failures are recorded here.",
        "",
    ]
    text += list_table(["Case", "Corner and overrides (tools/hand_run.py)", "Transistors, supply, temperature, passives"],
                       [[name, "``" + " ".join((case.corner,) + case.options) + "``", case.about]
                        for name, case in CASES.items()])
    text += ["", "Runs", "----", ""]
    if crossing:
        text += ["The benches were run at the cases by", ""]
        text += [f"   ``{line}``" for line in run_commands(crossing)]
        text += [
            "",
            "which gives each run a folder of its own (``build/crossings/BENCH_CASE``) and saves the",
            "bench's stdout there as figures.txt and its stderr as bench.err. The slow-cold ring run, for",
            f"example, is ``{shlex.join(command_of('ring', 'slow-cold'))}``.",
            "This document is written without running anything, from the run folders, the sign-off values",
            "and the failure notes, by ``python3 tools/crossings.py write``.",
            "",
        ]
        text += wrap(f"The runs used {tree_text(crossing)}. They took "
                     f"{sum(record.get('cpu_s', 0.0) for record in crossing) / 60:.0f} CPU minutes in all, "
                     "one ngspice thread a run.") + [""]
    else:
        text += ["No crossing run has been made yet.", ""]
    if corner:
        text += ["The columns of the sign-off corners come from the same benches run at the corners by", ""]
        text += [f"   ``{line}``" for line in run_commands(corner)]
        text += [
            "",
            f"on {tree_text(corner)}. Where no such run exists, a row of the specification",
            f"shows the sign-off value of {BASELINE_RUN}, marked [s].",
            "",
        ]
    else:
        text += wrap(f"This tool made no runs at the sign-off corners. In the table of rows the corners show the "
                     f"sign-off values of {BASELINE_RUN}, marked [s], and the main block figures at the corners "
                     "are in the block table of the README's Results section.") + [""]
    text += [
        "Every figure comes from the schematic, that is the transistor benches at the case. The loop's",
        "``model_error_pct`` compares the behavioural model, fitted at the case, with the transistor loop.",
        "",
        "Rows",
        "----",
        "",
        "Rows of the specification and of the project that hold at every corner and whose figure comes",
        "from one of these benches.",
        "",
    ]
    text += row_table(table_rows, columns, results, signed)
    found = misses(table_rows, results)
    text += ["", "Failures and misses", "-------------------", ""]
    if not found:
        text.append("Every crossing run finished and met every row above.")
    for bench, case, what in found:
        cause = failure_cause(bench, case)
        note = f" {cause} (doc/failures/crossing-{bench}-{case}.md)" if cause else " The cause is not known yet."
        text.append(f"* {bench} at {case}: {what}.{note}")
    stopped = [(bench, case, result.problem) for (bench, case), result in results.items()
               if case in CASES and result is not None and result.state == "stopped"]
    if stopped:
        text += ["", "These runs were stopped on purpose before they finished, not by a fault of the circuit. What",
                 "they had printed is in the tables below, with the reason under each bench's table, and the rest",
                 "of each bench was not run there:", ""]
        text += [f"* {bench} at {case}, {problem}." for bench, case, problem in sorted(stopped)]
    absent = sorted(bench for bench in BENCHES if all(results.get((bench, case)) is None for case in CASES))
    if absent:
        text += ["", "Not run at any crossing: " + ", ".join(absent) + " (see the bench's section below)."]
    if len(versions) > 1:
        text += ["", "Netlist versions", "----------------", "",
                 "The block netlists changed in the working tree while the runs went. Each run copies the",
                 "netlists at its start, so the runs used these versions (start times on the machine's clock):", ""]
        text += list_table(["Version", "Blocks", "Runs started", "Runs"], version_lines(versions))
    text += [
        "",
        "Ring start-up",
        "-------------",
        "",
        "The ring's start-up from the balanced state with no kick (``python3 benches/ring.py startup``) is",
        "not among the benches here, because every band at every window voltage costs about 160 CPU",
        "minutes a case. The start-up at slow-cold at all five window voltages is recorded in the design",
        "review (case F3).",
    ]
    if startup:
        text += [
            "Runs of it were started at the crossings (``build/crossings/ring_startup_CASE``) and stopped",
            "before they finished. The decks that had finished give the times below, in ns from the start",
            "of the run until the oscillation stays settled.",
            "",
        ]
        text += list_table(["Case", "VCTRL (V)", "Bands finished", "Slowest start (ns)", "Against the bench's limit"],
                           [list(line) for line in startup])
    text += ["", "Run times", "---------", "", "CPU minutes of each run, the bench and its ngspice runs together.", ""]
    times = []
    for bench in BENCHES:
        line = [bench]
        for column in columns:
            result = results.get((bench, column))
            line.append(f"{result.record['cpu_s'] / 60:.1f}" if result is not None and "cpu_s" in result.record else "")
        times.append(line)
    ran = [column for column in columns if column in CASES or any(results.get((bench, column)) for bench in BENCHES)]
    times = [[line[0]] + [entry for column, entry in zip(columns, line[1:]) if column in ran] for line in times]
    text += list_table(["Bench"] + ran, times)
    notes = remarks(results, versions)
    text += ["", "Figures by bench", "----------------", ""]
    for bench in BENCHES:
        text += [bench, "~" * len(bench), "", f"``python3 {' '.join(BENCHES[bench])}``, figures as the bench prints them.", ""]
        text += bench_table(bench, results, ran)
        text.append("")
        if bench in notes:
            text += wrap(notes[bench]) + [""]
    return "\n".join(text) + "\n"


def write(build=BUILD, out=DOCUMENT, baseline_path=BASELINE):
    results = {(bench, case): load_run(bench, case, build) for bench in BENCHES for case in list(CORNERS) + list(CASES)}
    table_rows = rows()
    out.write_text(document(results, table_rows, baseline(baseline_path), startup_lines(build), netlist_versions(build)))
    absent = [f"{bench} at {case}" for (bench, case), result in results.items() if case in CASES and result is None]
    unreadable = [f"{bench} at {case}: {result.problem}" for (bench, case), result in results.items()
                  if case in CASES and result is not None and result.state in ("unreadable", "stopped")]
    for line in absent:
        print(f"crossings: no run of {line}", file=sys.stderr)
    for line in unreadable:
        print(f"crossings: {line}", file=sys.stderr)
    return not (absent or unreadable)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    running = modes.add_parser("run", help="run the benches at the cases")
    running.add_argument("--workers", type=int, required=True, help="benches run at once, each one ngspice thread")
    running.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES) + list(CORNERS))
    running.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    running.add_argument("--missing", action="store_true", help="only the runs whose folder holds no run.json")
    writing = modes.add_parser("write", help="write doc/crossings.rst from the run folders")
    writing.add_argument("--out", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)

    try:
        if args.mode == "run":
            if args.workers < 1:
                raise CrossingError("--workers must be 1 or more")
            run(args.cases, args.benches, args.workers, missing_only=args.missing)
            return 0
        return 0 if write(out=args.out) else 1
    except CrossingError as failure:
        print(f"crossings: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
