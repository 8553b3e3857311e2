#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import gate_level
import simulate  # noqa: F401, prints the bench's CPU minutes as it exits

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "gazfa_logic"
CORNERS = ["slow", "fast"]
THREADS = int(os.environ.get("GAZFA_FLOW_THREADS", "6"))  # NUM_CORES of the routing stages

# Placement and the clock tree run on one thread, because global placement on six gained a sixth of
# its wall time for 2.3 times its CPU time, while the router's passes scale with their threads.
STAGES = [(["cts"], 1), (["finish", "timing"], None)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMING_KEYS = ["setup_slack_ps", "hold_slack_ps", "setup_tns_ps", "hold_tns_ps"]


class FlowError(RuntimeError):
    pass


def results_dir(work=WORK):
    return Path(work) / "results" / "asap7" / DESIGN / "base"


def reports_dir(work=WORK):
    return Path(work) / "reports" / "asap7" / DESIGN / "base"


def logs_dir(work=WORK):
    return Path(work) / "logs" / "asap7" / DESIGN / "base"


# BUILD
MAKE_VARIABLES = {"MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL", "GNUMAKEFLAGS", "MAKEFILES"}


def make_command(targets, threads, work):
    """The project's flow Makefile on these targets, in a work folder of the caller's run."""
    return ["make", "-C", str(ROOT / "flow"), *targets, f"NUM_CORES={threads}", f"WORK_HOME={work}"]


def make_environment(environment=None):
    """The environment without the variables of a make that runs this script.

    `make flow CORNER=typical` passes CORNER=typical down to every sub-make in MAKEFLAGS, where it
    overrides the CORNER of the flow's config.mk and leaves the flow with no libraries."""
    environment = os.environ if environment is None else environment
    return {name: value for name, value in environment.items() if name not in MAKE_VARIABLES}


def build(log_path, work):
    """Route the logic through the flow in a work folder of this run, from the RTL. Returns the wall
    time in seconds."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for name in ("openroad", "yosys", "klayout"):
        if not shutil.which(name):
            raise FlowError(f"{name} is not installed")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    started = time.monotonic()
    with open(log_path, "w") as log:
        for targets, threads in STAGES:
            result = subprocess.run(make_command(targets, threads or THREADS, work), cwd=ROOT, env=make_environment(),
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=False)
            if result.returncode != 0:
                raise FlowError(f"the flow failed with code {result.returncode} in {' '.join(targets)}, see {log_path}")
    return time.monotonic() - started


# REPORTS
def parse_timing(text, corner):
    """Slack and TNS (ps) from one corner's timing report, which must end with its closing line."""
    if not text.rstrip().endswith("end of timing report"):
        raise FlowError(f"the {corner} timing report is incomplete")
    found = {}
    for line in text.splitlines()[:-1]:
        parts = line.split()
        if len(parts) != 2:
            raise FlowError(f"unparsed line in the {corner} timing report: {line!r}")
        key, value = parts
        if key == "corner":
            if value != corner:
                raise FlowError(f"the {corner} timing report is for the {value} corner")
            continue
        if key not in TIMING_KEYS or not re.fullmatch(NUMBER, value):
            raise FlowError(f"unparsed line in the {corner} timing report: {line!r}")
        found[key] = float(value)
    missing = [key for key in TIMING_KEYS if key not in found]
    if missing:
        raise FlowError(f"the {corner} timing report lacks {', '.join(missing)}")
    if abs(found["setup_slack_ps"]) > 1e6 or abs(found["hold_slack_ps"]) > 1e6:
        raise FlowError(f"the {corner} timing report has no constrained path")
    return found


def worst(reports, key):
    """The least value of a figure over the corners' reports, with the corner that gave it."""
    if not reports:
        raise FlowError("no corner was timed")
    corner = min(reports, key=lambda name: reports[name][key])
    return reports[corner][key], corner


def parse_route_drc(text):
    """Violations in the detailed router's DRC report, one `violation type:` block each."""
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise FlowError("the router's DRC report holds text but no violation")
    return count


def route_metric(text):
    """The router's own violation count from the metrics of the routing step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError:
        raise FlowError("the routing metrics are not JSON") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError("the routing metrics give no violation count")
    return value


def parse_synthesis_cells(text):
    found = re.findall(r"(?m)^\s*(\d+)\s+(?:[\d.Ee+-]+\s+)?cells\s*$", text)
    if not found:
        raise FlowError("the synthesis statistics give no cell count")
    return int(found[-1])


def parse_final_design(text):
    """Instance count and standard-cell area (um2) from the final report's design-area line."""
    found = re.findall(rf"(?m)^Design area ({NUMBER}) um?\^2 ({NUMBER})% utilization\.\s*$", text)
    if not found:
        raise FlowError("the final report gives no design area")
    area, utilization = found[-1]
    return float(area), float(utilization)


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no {what} ({path})")
    return path.read_text(errors="replace")


def figures(work=WORK):
    reports, results, logs = reports_dir(work), results_dir(work), logs_dir(work)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    timing = {corner: parse_timing(read(reports / f"timing_{corner}.rpt", f"{corner} timing report"), corner)
              for corner in CORNERS}
    router = parse_route_drc(read(reports / "5_route_drc.rpt", "router DRC report"))
    metric = route_metric(read(logs / "5_2_route.json", "routing metrics"))
    if metric != router:
        raise FlowError(f"the router reports {metric} violations and its DRC report holds {router}")
    # The flow writes the design-area line to the final report log only, not to 6_finish.rpt
    area, utilization = parse_final_design(read(logs / "6_report.log", "final report log"))
    return {"timing": timing, "router": router, "area": area, "utilization": utilization,
            "synthesis_cells": parse_synthesis_cells(read(reports / "synth_stat.txt", "synthesis statistics"))}


# GATE-LEVEL RESET TEST
def gate_reset(where, work):
    """The gate-level reset test on this run's routed netlist, and the CPU minutes that it took."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = gate_level.reset_test(results_dir(work) / "6_final.v", where / "gates", THREADS)
    except gate_level.GateLevelError as failure:
        raise FlowError(f"gate-level reset test: {failure}") from None
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_min"] = (ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime) / 60
    return found


def print_gate_figures(found):
    print(f"gate_unknown_outputs = {found['unknown_outputs']}")
    print(f"gate_reset_mismatches = {found['reset_mismatches']}")
    print(f"gate_word_errors = {found['word_errors']}")
    print(f"gate_lock_us = {found['lock_us']:.3f}")
    print(f"gate_runs = {found['runs']}")
    print(f"gate_cpu_min = {found['cpu_min']:.2f}")


def main():
    where = Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1]).resolve()
    where.mkdir(parents=True, exist_ok=True)
    work = where / "flow"
    wall = build(where / "flow.log", work)
    found = figures(work)

    setup, setup_corner = worst(found["timing"], "setup_slack_ps")
    hold, hold_corner = worst(found["timing"], "hold_slack_ps")
    print(f"setup_slack_ns = {setup / 1000:.4f}")
    print(f"hold_slack_ns = {hold / 1000:.4f}")
    print(f"violations = {found['router']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found['timing'][corner]['setup_slack_ps'] / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {found['timing'][corner]['hold_slack_ps'] / 1000:.4f}")
        print(f"setup_tns_{corner}_ns = {found['timing'][corner]['setup_tns_ps'] / 1000:.4f}")
    print(f"synthesis_cells = {found['synthesis_cells']}")
    print(f"cell_area_um2 = {found['area']:.1f}")
    print(f"utilization_pct = {found['utilization']:.1f}")
    print(f"flow_wall_min = {wall / 60:.2f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)

    # A gate-level run that fails leaves its figures out, so their row fails and the flow's rows still stand
    try:
        print_gate_figures(gate_reset(where, work))
    except FlowError as failure:
        print(f"flow bench: {failure}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
