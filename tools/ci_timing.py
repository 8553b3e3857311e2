#!/usr/bin/env python3
"""Write doc/ci_timing.rst: each sign-off run's wall time beside its time-out, and the load plan of make check."""
import argparse
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
HEADROOM = 2.5                # least time-out over quiet wall time
CORES = 8
RUNNABLE = 2 * CORES          # most runnable processes that make check may hold
CI_MINUTES = 60
CPU_BUDGET = 240              # CPU minutes of the whole sign-off, 30 minutes of the 8 cores
NORMAL_WEIGHT = 1024          # scheduler weights at nice 0 and at nice 5, where the seed pools run
SEED_WEIGHT = 335
STEP = 0.02                   # minutes, of the load plan


class TimingError(RuntimeError):
    pass


# WALL TIMES
def run_minutes(spec):
    """Wall minutes of each (bench, corner) run, from its command line's file to the last write of its log."""
    found = {}
    # A command bench logs to command.log, a deck bench to run.log
    for command in sorted([*Path(spec).glob("*/*/command.log.cmd"), *Path(spec).glob("*/*/run.log.cmd")]):
        log = command.with_suffix("")
        if not log.is_file():
            raise TimingError(f"{log} is missing")
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60
        if minutes < 0:
            raise TimingError(f"{log} is older than its command line")
        # A copy that did not keep the files' times reads every run as taking no time
        if minutes == 0:
            raise TimingError(f"{log} was written at the same moment as its command line")
        found[command.parent.parent.name, command.parent.name] = minutes
    if not found:
        raise TimingError(f"no run folder with a command log under {spec}")
    return found


def fault_minutes(faults):
    """Wall minutes of each planted fault's runs: (fault, bench, corner) for a rerun bench, (fault, "command", "")
    for a fault caught by a command of its own, from its patch to the last write of its log."""
    found = {}
    folders = sorted(path for path in Path(faults).glob("*") if path.is_dir())
    if not folders:
        raise TimingError(f"no fault folder under {faults}")
    for folder in folders:
        if (folder / "run" / "spec").is_dir():
            for (bench, corner), minutes in run_minutes(folder / "run" / "spec").items():
                found[folder.name, bench, corner] = minutes
        elif (folder / "command.log").is_file():
            start = [path.stat().st_mtime for path in (folder / "patch.log", folder / "build.log") if path.is_file()]
            if not start:
                raise TimingError(f"{folder} has no patch or build log to start from")
            minutes = ((folder / "command.log").stat().st_mtime - min(start)) / 60
            if minutes < 0:
                raise TimingError(f"{folder / 'command.log'} is older than its patch")
            found[folder.name, "command", ""] = minutes
        else:
            raise TimingError(f"{folder} holds neither a rerun sign-off nor a command log")
    return found


# CPU MINUTES
BENCH_CPU = re.compile(r"(?m)^bench_cpu_min\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DECK_CPU = re.compile(r"(?m)^Total analysis time \(seconds\)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def log_cpu(log):
    """CPU minutes of one run from its log: the last bench_cpu_min that a command bench printed as it
    exited, or for a deck bench ngspice's own analysis time, which is its user CPU time."""
    log = Path(log)
    if not log.is_file():
        raise TimingError(f"{log} is missing")
    text = log.read_text(errors="replace")
    found = BENCH_CPU.findall(text) if log.name == "command.log" else [str(float(value) / 60) for value in DECK_CPU.findall(text)]
    if not found:
        raise TimingError(f"{log} gives no CPU time")
    minutes = float(found[-1])
    if not minutes > 0:
        raise TimingError(f"{log} gives {minutes} CPU minutes")
    return minutes


def run_cpu(spec):
    """CPU minutes of each (bench, corner) run, from its log."""
    found = {}
    for command in sorted([*Path(spec).glob("*/*/command.log.cmd"), *Path(spec).glob("*/*/run.log.cmd")]):
        found[command.parent.parent.name, command.parent.name] = log_cpu(command.with_suffix(""))
    if not found:
        raise TimingError(f"no run folder with a command log under {spec}")
    return found


def fault_cpu(faults):
    """CPU minutes of each planted fault's runs, keyed as fault_minutes keys them."""
    found = {}
    folders = sorted(path for path in Path(faults).glob("*") if path.is_dir())
    if not folders:
        raise TimingError(f"no fault folder under {faults}")
    for folder in folders:
        if (folder / "run" / "spec").is_dir():
            for (bench, corner), minutes in run_cpu(folder / "run" / "spec").items():
                found[folder.name, bench, corner] = minutes
        else:
            found[folder.name, "command", ""] = log_cpu(folder / "command.log")
    return found


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+))"
TIMED = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*$")


def signoff_cpu(path):
    """Wall and CPU minutes of the whole sign-off from GNU time's "%e %U %S" line, which counts every
    process that signoff waited for, and every process that those waited for in turn."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    match = TIMED.match(lines[-1]) if lines else None
    if not match:
        raise TimingError(f"{path} does not end in a line of wall, user and system seconds")
    wall, user, system = (float(value) for value in match.groups())
    return wall / 60, (user + system) / 60


def cpu_line(wall, cpu, budget=CPU_BUDGET):
    verdict = "within" if cpu <= budget else f"{cpu - budget:.1f} over"
    return f"Sign-off: {cpu:.1f} CPU minutes ({verdict} the budget of {budget}) in {wall:.1f} minutes of wall"


ROW = re.compile(r"^   \* - (.*)$")
CELL = re.compile(r"^     - (.*)$")


def list_tables(text):
    """Every list-table of an reST text as a list of rows, each a list of cells."""
    tables, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and (match := ROW.match(line)):
            rows.append([match.group(1)])
        elif rows is not None and rows and (match := CELL.match(line)):
            rows[-1].append(match.group(1))
    return tables


def recorded_minutes(path):
    """Wall minutes of each run as an earlier doc/ci_timing.rst gives them, in either of its layouts:
    a bench a row with a column for each corner, or a run a row (Bench, Corner, Wall minutes, ...)."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    for table in list_tables(path.read_text()):
        if not table:
            continue
        header = table[0]
        found = {}
        try:
            if header[:3] == ["Bench", "Corner", "Wall minutes"]:
                for row in table[1:]:
                    found[row[0], row[1]] = float(row[2])
            elif header[0] == "Bench" and set(header[1:]) <= set(CORNERS) and len(header) > 1:
                for row in table[1:]:
                    if len(row) != len(header):
                        raise TimingError(f"{path}: the row of {row[0]} has {len(row)} cells for {len(header)} columns")
                    for corner, cell in zip(header[1:], row[1:]):
                        if cell != "no run":
                            found[row[0], corner] = float(cell)
            else:
                continue
        except (ValueError, IndexError):
            raise TimingError(f"{path}: a wall time of the run table is not a number") from None
        if not found:
            raise TimingError(f"{path}: the run table holds no run")
        return found
    raise TimingError(f"{path} holds no run table")


# TIME-OUTS
def time_outs(path=ROOT / "signoff" / "gazfa.toml"):
    """Minutes that signoff allows each bench, from the configuration and the files that it includes."""
    path = Path(path)
    try:
        top = tomllib.loads(path.read_text())
        includes = top.get("include", [])
        parts = [tomllib.loads((ROOT / name).read_text()) for name in ([includes] if isinstance(includes, str) else includes)]
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise TimingError(f"{path}: {failure}") from None
    found = {}
    for part in parts + [top]:
        for bench in part.get("bench", []):
            minutes = bench.get("minutes")
            if not isinstance(minutes, (int, float)) or minutes <= 0:
                raise TimingError(f"{path}: bench {bench.get('name')} has no time-out in minutes")
            found[bench["name"]] = float(minutes)
    if not found:
        raise TimingError(f"{path}: no bench")
    return found


def headroom(found, limits, cpu=None):
    """(bench, corner, wall, time-out, time-out over wall, CPU) of every run, the least headroom first.
    CPU is None where no CPU minutes are given."""
    rows = []
    for (bench, corner), wall in found.items():
        if bench not in limits:
            raise TimingError(f"bench {bench} ran but has no time-out in the configuration")
        if not wall > 0:
            raise TimingError(f"{bench} at {corner} has a wall time of {wall}")
        if cpu is not None and (bench, corner) not in cpu:
            raise TimingError(f"{bench} at {corner} has no CPU minutes")
        rows.append((bench, corner, wall, limits[bench], limits[bench] / wall, cpu[bench, corner] if cpu else None))
    order = {corner: k for k, corner in enumerate(CORNERS)}
    return sorted(rows, key=lambda row: (row[4], row[0], order.get(row[1], len(order))))


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def run_table(rows):
    cells = [[bench, corner, f"{wall:.1f}", "" if cpu is None else f"{cpu:.1f}", f"{limit:.0f}", f"{ratio:.2f}",
              "yes" if ratio < HEADROOM else ""]
             for bench, corner, wall, limit, ratio, cpu in rows]
    return list_table(["Bench", "Corner", "Wall minutes", "CPU minutes", "Time-out minutes", "Time-out over wall",
                       f"Under {HEADROOM:g}x"], cells)


# LOAD PLAN
def shares(weights, cores=CORES):
    """Cores that each runnable process gets when the scheduler splits the cores by weight, none more than one."""
    shares, free, left = [0.0] * len(weights), list(range(len(weights))), float(cores)
    while free:
        total = sum(weights[k] for k in free)
        capped = [k for k in free if weights[k] / total * left >= 1]
        if not capped:
            for k in free:
                shares[k] = weights[k] / total * left
            break
        for k in capped:
            shares[k] = 1.0
            free.remove(k)
            left -= 1
    return shares


def load_plan(runs, slots, cores=CORES, step=STEP):
    """Start and end (minutes) of each run, the end of the whole, and the most runnable processes, for runs
    queued in order on slots.

    A run is (name, CPU minutes of its single part, CPU minutes of each seed, seed workers). Its seeds start
    after the single part, at the seed weight, and a run ends with its last seed."""
    if slots < 1 or cores < 1:
        raise TimingError("at least one slot and one core are needed")
    for name, single, seeds, workers in runs:
        if single < 0 or any(seed <= 0 for seed in seeds) or (seeds and workers < 1):
            raise TimingError(f"run {name}: CPU minutes must be positive and a seed pool needs a worker")
    queue = list(runs)
    active, ended, now, peak = [], {}, 0.0, 0
    while queue or active:
        while queue and len(active) < slots:
            name, single, seeds, workers = queue.pop(0)
            active.append({"name": name, "single": single, "waiting": list(seeds), "running": [], "workers": workers,
                           "start": now})
        processes = []
        for run in active:
            if run["single"] > 0:
                processes.append((run, None, NORMAL_WEIGHT))
            else:
                while run["waiting"] and len(run["running"]) < run["workers"]:
                    run["running"].append(run["waiting"].pop(0))
                processes += [(run, k, SEED_WEIGHT) for k in range(len(run["running"]))]
        peak = max(peak, len(processes))
        for (run, k, _), share in zip(processes, shares([weight for _, _, weight in processes], cores)):
            if k is None:
                run["single"] = max(run["single"] - share * step, 0.0)
            else:
                run["running"][k] -= share * step
        now += step
        for run in active:
            run["running"] = [left for left in run["running"] if left > 0]
            if run["single"] == 0 and not run["waiting"] and not run["running"]:
                ended[run["name"]] = (run["start"], now)
        active = [run for run in active if run["name"] not in ended]
    return ended, max(end for _, end in ended.values()), peak


def read_plan(path):
    """Runs (in signoff's queue order, the unit tests first) and settings of a load plan file."""
    path = Path(path)
    try:
        plan = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise TimingError(f"{path}: {failure}") from None
    runs, settings = plan.get("run", []), plan.get("setting", [])
    if not runs or not settings:
        raise TimingError(f"{path}: a plan needs runs and settings")
    for run in runs:
        missing = [key for key in ("name", "single", "source") if key not in run]
        if missing or ("seeds" in run) != ("seed_minutes" in run) or ("seeds" in run) != ("pool" in run):
            raise TimingError(f"{path}: run {run.get('name')} needs a name, single, source, and seeds, seed_minutes "
                              f"and pool together")
    for setting in settings:
        pools = {run["pool"] for run in runs if "pool" in run}
        if "name" not in setting or "slots" not in setting or any(pool not in setting for pool in pools):
            raise TimingError(f"{path}: setting {setting.get('name')} needs a name, slots and a worker count for "
                              f"{', '.join(sorted(pools))}")
    return {"runs": runs, "settings": settings, "path": path}


def plan_runs(plan, setting, new=True, after=False):
    """load_plan's runs and slots for a setting, the unit tests in a slot of their own. With after, the
    planted faults' runs, which signoff starts once every bench has ended."""
    runs = [run for run in plan["runs"] if (new or not run.get("new")) and bool(run.get("after")) == after]
    outside = [run for run in runs if run.get("outside")]
    queued = outside + [run for run in runs if not run.get("outside")]
    return ([(run["name"], run["single"], [run.get("seed_minutes", 0)] * run.get("seeds", 0), setting.get(run.get("pool"), 0))
             for run in queued], setting["slots"] + len(outside))


def whole_plan(plan, setting, new=True):
    """Start and end of every run, the end of the whole and the most runnable processes, the faults'
    runs queued on the same slots once the benches have ended."""
    jobs, slots = plan_runs(plan, setting, new)
    ended, whole, peak = load_plan(jobs, slots)
    late, _ = plan_runs(plan, setting, new, after=True)
    if late:
        after, end, most = load_plan(late, setting["slots"])
        ended.update({name: (start + whole, stop + whole) for name, (start, stop) in after.items()})
        whole, peak = whole + end, max(peak, most)
    return ended, whole, peak


def plan_cpu(plan):
    """Planned CPU minutes of the benches' runs and of the faults' runs, the unit tests left out."""
    benches = faults = 0.0
    for run in plan["runs"]:
        if run.get("outside"):
            continue
        minutes = run["single"] + run.get("seeds", 0) * run.get("seed_minutes", 0)
        if run.get("after"):
            faults += minutes
        else:
            benches += minutes
    return benches, faults


def plan_section(plan, recorded=None, limits=None):
    runs = plan["runs"]
    benches, faults = plan_cpu(plan)
    text = ["Load plan", "---------", "",
            f"``make check`` must finish under {CI_MINUTES} minutes on {CORES} cores and hold no more than "
            f"{RUNNABLE} runnable processes,",
            "so that a busy machine does not stretch its runs past their time-outs. We plan the slots and seed",
            "workers with a model of the sign-off: runs start in signoff's queue order as slots free, a seed pool",
            "starts after its bench's single part and runs its seeds at nice 5, and the cores are shared by",
            "scheduler weight (1024 at nice 0, 335 at nice 5), no process getting more than one core. The unit",
            "tests run beside the sign-off, and the planted faults' runs start once every bench has ended. The CPU",
            "minutes of each run on one core:",
            "",
            list_table(["Run", "Single part", "Seeds", "CPU minutes a seed", "Source"],
                       [[run["name"] + (" (new)" if run.get("new") else ""), f"{run['single']:g}",
                         str(run.get("seeds", "")), f"{run['seed_minutes']:g}" if "seed_minutes" in run else "",
                         run["source"]] for run in runs]),
            "",
            "Runs marked new are not in the recorded sign-off, and their minutes are estimates. Each setting",
            "is planned with every run and, to check the model against the recorded run, without the new ones.",
            "",
            f"By this plan the benches need {benches:.1f} CPU minutes and the planted faults {faults:.1f}, "
            f"{benches + faults:.1f} in all",
            f"against the sign-off's budget of {CPU_BUDGET}"
            + (" (within it)." if benches + faults <= CPU_BUDGET else f", {benches + faults - CPU_BUDGET:.1f} over it."),
            ""]
    rows, walls, ends = [], {}, {}
    for setting in plan["settings"]:
        pools = ", ".join(f"{pool} {count}" for pool, count in setting.items() if pool not in ("name", "slots", "proposed"))
        results = []
        for new in (False, True):
            ended, whole, peak = whole_plan(plan, setting, new)
            results.append((whole, peak))
            ends[setting["name"]] = whole
            walls[setting["name"], new] = {name: end - start for name, (start, end) in ended.items()}
        rows.append([setting["name"], str(setting["slots"]), pools, f"{results[0][0]:.0f}", str(results[0][1]),
                     f"{results[1][0]:.0f}", str(results[1][1]),
                     "yes" if results[1][0] < CI_MINUTES and results[1][1] <= RUNNABLE else "no"])
    text += [list_table(["Setting", "Slots", "Seed workers", "Minutes, recorded runs", "Most runnable, recorded runs",
                         "Minutes, every run", "Most runnable, every run", "Fits"], rows), "",
             "A setting fits where the planned sign-off with every run ends under "
             f"{CI_MINUTES} minutes and holds no more than {RUNNABLE}",
             "runnable processes.", ""]
    landed = plan["settings"][0]["name"]
    columns = [(landed, False)] + [(setting["name"], True) for setting in plan["settings"]]
    header = ["Run", "Recorded"] + [f"{name}, {'every run' if new else 'recorded runs'}" for name, new in columns]
    body = []
    for run in runs:
        wall = recorded.get(recorded_key(run)) if recorded and recorded_key(run) else None
        body.append([run["name"], f"{wall:.1f}" if wall else ""]
                    + [f"{walls[column][run['name']]:.1f}" if run["name"] in walls[column] else "" for column in columns])
    text += ["Wall minutes of each run from its start, recorded and planned. The first setting is the",
             "recorded run's own, so its column of recorded runs checks the model:", "", list_table(header, body), ""]
    proposed = [setting["name"] for setting in plan["settings"] if setting.get("proposed")]
    if proposed and recorded:
        factor = calibration(plan, walls[landed, False], recorded)
        needed = needed_time_outs(plan, walls[proposed[0], True], recorded, factor)
        text += [f"On the recorded runs the model comes out short by up to a factor of {factor:.2f}. Scaled by it, the",
                 f"{proposed[0]} setting's sign-off takes about {factor * ends[proposed[0]]:.0f} minutes, to which .ci/run adds its setup.",
                 "The planned wall times below are scaled the same way. Every time-out must be at least "
                 f"{HEADROOM:g} times the longer of",
                 "the recorded and the scaled planned wall time of the bench's slowest run, rounded up to 5",
                 f"minutes, for the {proposed[0]} setting:", "",
                 list_table(["Bench", "Recorded wall", "Planned wall, scaled", "Least time-out", "Time-out now"],
                            [[bench, f"{wall:.1f}" if wall else "no run", f"{planned:.1f}", f"{least:.0f}",
                              f"{limits[bench]:.0f}" if limits and bench in limits else "none"]
                             for bench, (wall, planned, least) in needed.items()]), ""]
    return text


def calibration(plan, planned, recorded):
    """Largest recorded over planned wall time of the runs that the recorded sign-off made, at least 1."""
    ratios = [recorded[recorded_key(run)] / planned[run["name"]] for run in plan["runs"]
              if recorded_key(run) in recorded and planned.get(run["name"], 0) > 0]
    if not ratios:
        raise TimingError("no planned run was recorded, so the model can't be checked")
    return max(1.0, max(ratios))


def recorded_key(run):
    """(bench, corner) of a planned run, from its bench and the last word of its name."""
    corner = run["name"].split()[-1]
    return (run["bench"], corner) if "bench" in run and corner in CORNERS and not run.get("after") else None


def needed_time_outs(plan, planned, recorded, factor=1.0):
    """Per bench: worst recorded wall (or None), worst planned wall times factor, and the least time-out for both."""
    found = {}
    for run in plan["runs"]:
        if "bench" not in run:
            continue
        bench = run["bench"]
        wall = max([minutes for (name, _), minutes in recorded.items() if name == bench], default=None)
        _, worst, _ = found.get(bench, (None, 0.0, 0.0))
        worst = max(worst, factor * planned[run["name"]])
        found[bench] = (wall, worst, 5 * math.ceil(HEADROOM * max(worst, wall or 0.0) / 5))
    return found


# DOCUMENT
def fault_table(found, limits, cpu=None):
    """The faults' runs with the time-out of the bench that each reruns; a command of its own has signoff's."""
    cells = []
    for key, wall in sorted(found.items()):
        fault, bench, corner = key
        if cpu is not None and key not in cpu:
            raise TimingError(f"fault {fault} at {corner or 'its command'} has no CPU minutes")
        minutes = f"{cpu[key]:.1f}" if cpu is not None else ""
        if bench == "command":
            cells.append([fault, "own command", "", f"{wall:.1f}", minutes, "signoff's", ""])
            continue
        if bench not in limits:
            raise TimingError(f"fault {fault} reran bench {bench}, which has no time-out in the configuration")
        ratio = limits[bench] / wall if wall > 0 else math.inf
        cells.append([fault, bench, corner, f"{wall:.1f}", minutes, f"{limits[bench]:.0f}", f"{ratio:.2f}"])
    return list_table(["Fault", "Rerun", "Corner", "Wall minutes", "CPU minutes", "Time-out minutes",
                       "Time-out over wall"], cells)


def cpu_text(benches, faults=None, whole=None, budget=CPU_BUDGET):
    """Sentences on the CPU minutes of the benches and the faults against the budget. Without the faults'
    minutes the benches alone are set against it."""
    total = benches + (faults or 0.0)
    verdict = (f"within the budget of {budget}" if total <= budget
               else f"{total - budget:.1f} over the budget of {budget}")
    if faults is None:
        text = f"The benches' runs took {benches:.1f} CPU minutes, {verdict}, with no planted fault counted."
    else:
        text = (f"The benches' runs took {benches:.1f} CPU minutes and the planted faults' runs {faults:.1f}, "
                f"{total:.1f} in all, {verdict}.")
    if whole is not None:
        text += (f" GNU time counted {whole:.1f} CPU minutes for the whole of ``signoff run``, its own process and "
                 f"every process that it ran.")
    return text


def document(rows, run, elapsed, plan_text=(), command="python3 tools/ci_timing.py", faults=None, limits=None,
             fault_cpus=None, whole_cpu=None):
    least = rows[0]
    flagged = [row for row in rows if row[4] < HEADROOM]
    longest = max(rows, key=lambda row: row[2])
    lines = [
        "Sign-off run times",
        "==================",
        "",
        ".. Generated by tools/ci_timing.py; edit the generator or its plan, not this file.",
        "",
        "Every bench run of the sign-off is one ngspice thread, except the seed pools of the spacing and",
        "synth benches, and the runs share the machine's 8 cores. A run's wall time is taken from the start",
        "of the run to the last line of its log. Its time-out is the bench's minutes in signoff/gazfa.toml,",
        f"which must be at least {HEADROOM:g} times the wall time of the quiet run, because anything else on",
        "the machine stretches every run. A command bench prints its CPU minutes as it exits (bench_cpu_min,",
        "its own process and every child that it waited for), and a deck bench's CPU minutes are ngspice's own",
        "analysis time, its user CPU time. The sign-off is budgeted by its CPU minutes, at most "
        f"{CPU_BUDGET} ({CPU_BUDGET // CORES} minutes",
        f"of the {CORES} cores), since its wall time depends on whatever else the machine runs.",
        "",
        f"Run: {run}. The table is written by ``{command}``.",
        "",
        run_table(rows),
        "",
        f"The longest run was {longest[0]} at {longest[1]}, {longest[2]:.1f} minutes, and the whole of .ci/run took "
        f"{elapsed} minutes, as it printed. The least headroom is {least[0]} at {least[1]}, {least[4]:.2f} times its wall time.",
    ]
    if flagged:
        lines.append(f"{len(flagged)} of {len(rows)} runs have a time-out under {HEADROOM:g} times their wall time.")
    else:
        lines.append(f"Every time-out is at least {HEADROOM:g} times its run's wall time.")
    if faults:
        lines += ["", "Each planted fault runs once every bench has ended, in a copy of the project, and reruns the bench of",
                  "the row that must catch it at that row's corner, or a command of its own, so its wall time adds to",
                  "the sign-off's:", "", fault_table(faults, limits, fault_cpus), ""]
    if all(row[5] is not None for row in rows) and (not faults or fault_cpus is not None):
        lines += ["", cpu_text(sum(row[5] for row in rows), sum(fault_cpus.values()) if fault_cpus else None,
                               whole_cpu)]
    return "\n".join(lines + ["", *plan_text]).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["cpu"]:
        if len(argv) != 2:
            print("ci_timing: give GNU time's output file after cpu", file=sys.stderr)
            return 1
        try:
            print(cpu_line(*signoff_cpu(argv[1])))
        except TimingError as failure:
            print(f"ci_timing: {failure}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--spec", type=Path, help="the sign-off run's spec folder, build/signoff/gazfa/spec")
    source.add_argument("--recorded", type=Path, help="an earlier doc/ci_timing.rst whose wall times are to be kept")
    parser.add_argument("--run", required=True, help="what was run, for the text")
    parser.add_argument("--elapsed", required=True, type=int, help="minutes that .ci/run printed")
    parser.add_argument("--faults", type=Path, help="the sign-off run's faults folder, build/signoff/gazfa/faults")
    parser.add_argument("--signoff-time", type=Path, help="GNU time's output for the whole sign-off, build/signoff_time.txt")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "gazfa.toml")
    parser.add_argument("--plan", type=Path, help="a load plan (TOML) to compute and add")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ci_timing.rst")
    args = parser.parse_args(argv)
    try:
        found = run_minutes(args.spec) if args.spec else recorded_minutes(args.recorded)
        cpu = run_cpu(args.spec) if args.spec else None
        limits = time_outs(args.config)
        rows = headroom(found, limits, cpu)
        plan_text = plan_section(read_plan(args.plan), found, limits) if args.plan else ()
        command = shlex.join(["python3", "tools/ci_timing.py", *argv])
        faults = fault_minutes(args.faults) if args.faults else None
        fault_cpus = fault_cpu(args.faults) if args.faults and args.spec else None
        whole = signoff_cpu(args.signoff_time)[1] if args.signoff_time else None
        args.out.write_text(document(rows, args.run, args.elapsed, plan_text, command, faults, limits, fault_cpus, whole))
    except TimingError as failure:
        print(f"ci_timing: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
