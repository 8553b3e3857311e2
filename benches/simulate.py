"""ngspice runs for the command benches, with the checks that a batch run needs."""

import atexit
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# A deck with a .control section prints no analysis time, only the rows of each finished analysis.
FINISHED = re.compile(r"(?m)^\s*(Total analysis time|No\. of Data Rows)")
TROUBLE = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|.*interrupted due to error"
                     r"|.*unable to open input file|.*no such command|.*is not a valid .* line)")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SimulationError(RuntimeError):
    pass


# CPU ACCOUNT
def cpu_minutes():
    """CPU minutes of this process and of every child process that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_cpu_minutes():
    print(f"bench_cpu_min = {cpu_minutes():.3f}", flush=True)


def started_as_bench(script):
    return script.endswith(".py") and Path(script).resolve().parent == Path(__file__).resolve().parent


# A bench started as a script prints its CPU minutes as it exits, failed or not, so that every
# run's minutes stand in its log. A bench started by another one is counted in the other's minutes.
if started_as_bench(sys.argv[0] if sys.argv else "") and "GAZFA_BENCH_PID" not in os.environ:
    os.environ["GAZFA_BENCH_PID"] = str(os.getpid())
    atexit.register(print_cpu_minutes)


def header_lines():
    """The .include lines of the corner's header and the leaf blocks, from the bench's environment."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set to a file; run the bench through signoff or tools/hand_run.py")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff or tools/hand_run.py")
    return Path(path)


def cosim_image(image, where):
    """Path of a co-simulation image from the run folder where, as a deck run there names it.

    ngspice lowercases the sim_args of a d_cosim model, quoted or not, so a capital letter in the path
    names a file that does not exist. Build the image in the bench's own run folder to keep the path
    clear of whatever folder holds the project."""
    relative = os.path.relpath(Path(image).resolve(), Path(where).resolve())
    if relative != relative.lower() or re.search(r'[\s"]', relative):
        raise SimulationError(f"the co-simulation image {relative}, named from {where}, holds a capital letter, "
                              "a space or a quote, which d_cosim's arguments cannot carry")
    return relative


def corner_parameter(name):
    """A corner parameter as a float, read from the environment that signoff sets."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def run_deck(text, where, name, minutes=30, benign=None):
    """Write the deck, run ngspice in batch, and return the log once it shows a finished, clean analysis.

    benign, where given, is told each line that would fail the run and returns True for one that the
    bench has judged harmless and checks in its own way."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    deck, log = where / f"{name}.sp", where / f"{name}.log"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    try:
        subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=where, stdin=subprocess.DEVNULL,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=minutes * 60, check=False)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    report = log.read_text(errors="replace") if log.exists() else ""
    check_log(report, str(log), benign)
    return report


def check_log(report, where="log", benign=None):
    """Raise unless the log finished its analysis with no error and no failed measure."""
    for trouble in TROUBLE.finditer(report):
        start = report.rfind("\n", 0, trouble.end()) + 1
        end = report.find("\n", trouble.end())
        line = report[start:end if end >= 0 else len(report)].strip()
        if benign is None or not benign(line):
            raise SimulationError(f"{where}: {line[:160]}")
    if failed := FAILED_MEASURE.search(report):
        raise SimulationError(f"{where}: measure {failed.group(1) or failed.group(2)} failed")
    if not FINISHED.search(report):
        raise SimulationError(f"{where}: the analysis did not finish")


def values(report):
    """Every `name = number` line of a log, the last value of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(report)}


def read_wrdata(path):
    """Time and columns of an ngspice wrdata file (pairs of x and y columns, one pair a vector)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise SimulationError(f"{path} does not hold x and y pairs")
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]
