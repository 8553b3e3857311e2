import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

TESTBENCH = [ROOT / "tests" / "rtl" / "gate_reset_tb.sv", ROOT / "tests" / "rtl" / "loop_model.sv"]
CURVES = ROOT / "tests" / "cases" / "band_curves_typical.csv"
FLOOR = 0.5e9                 # Hz, least ring frequency of the loop model here
SEEDS = [0, 11, 23, 37, 41, 53, 67, 71, 83, 97, 101]  # 0 starts from X only
RUN_MINUTES = 30              # one vvp run, a guard against a hung simulator
PHYSICAL_CELLS = ("TAPCELL", "FILLER", "DECAP")
COUNTS = ["locked", "unknown_outputs", "interval_checks", "quarter_checks", "load_unknowns", "reset_mismatches",
          "groups_checked", "word_errors"]
LEAST_INTERVAL_CHECKS = 400   # 4 us after the release
LEAST_GROUPS = 500            # the four words give about 1100, and 750 at steps of 16
INSTANCE = re.compile(r"(?m)^\s*(\w+)\s+(\\\S+|\w+)\s*\(")
MODULE = re.compile(r"(?ms)^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;")


class GateLevelError(RuntimeError):
    pass


# NETLIST
def sequential_cells(model_texts):
    """Names of the cells with a D pin in the sequential cell models."""
    found = set()
    for text in model_texts:
        for name, ports in MODULE.findall(text):
            if "D" in [port.strip() for port in ports.split(",")]:
                found.add(name)
    if not found:
        raise GateLevelError("the sequential cell models define no cell with a D pin")
    return found


def instances(netlist_text):
    """(master, instance name) of every cell instance in a flat netlist, the name as the netlist spells it."""
    keywords = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
    return [(master, name) for master, name in INSTANCE.findall(netlist_text) if master not in keywords]


def flops(netlist_text, sequential):
    names = [name for master, name in instances(netlist_text) if master in sequential]
    if not names:
        raise GateLevelError("the netlist holds no flip-flop")
    return names


def physical_modules(netlist_text):
    """Empty modules for the physical-only cells that the netlist places, which have no Verilog model."""
    masters = sorted({master for master, _ in instances(netlist_text) if master.startswith(PHYSICAL_CELLS)})
    return "".join(f"module {master};\nendmodule\n" for master in masters)


def flop_tasks(names):
    """Text of gate_flops.svh: every flip-flop's D forced to its bit of scramble_bits, and released."""
    if not names:
        raise GateLevelError("no flip-flop to scramble")
    lines = [f"localparam int FLOPS = {len(names)};", "logic [FLOPS - 1:0] scramble_bits;", "", "task force_flops;"]
    lines += [f"    force dut.{name} .D = scramble_bits[{index}];" for index, name in enumerate(names)]
    lines += ["endtask", "", "task release_flops;"]
    lines += [f"    release dut.{name} .D;" for name in names]
    lines += ["endtask", ""]
    return "\n".join(lines)


# RESULTS
def run_counts(output, label):
    """The count lines of one run, each exactly once, and lock_ns when it locked."""
    values = {}
    for name in COUNTS + ["lock_ns"]:
        found = re.findall(rf"(?m)^{name} = (.*)$", output)
        if name == "lock_ns" and values.get("locked") == 0 and not found:
            continue
        if len(found) != 1:
            raise GateLevelError(f"{label}: {name} appears {len(found)} times in the output")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise GateLevelError(f"{label}: {name} = {found[0]!r} is not a count")
        values[name] = int(found[0])
    if values["locked"] not in (0, 1):
        raise GateLevelError(f"{label}: locked = {values['locked']}")
    return values


def checked(values, label):
    """A run's counts, failing when the run never reached the checks that it is for."""
    if values["locked"] != 1:
        raise GateLevelError(f"{label}: the loop did not lock, or SAFE did not fall, within 4 us of the release")
    if values["interval_checks"] < LEAST_INTERVAL_CHECKS:
        raise GateLevelError(f"{label}: only {values['interval_checks']} output checks after the release")
    if values["groups_checked"] < LEAST_GROUPS:
        raise GateLevelError(f"{label}: only {values['groups_checked']} launched groups checked")
    return values


def totals(runs):
    """Figures over the runs: unknown bits, reset mismatches and word errors summed, the latest lock."""
    if not runs:
        raise GateLevelError("no gate-level run")
    return {"unknown_outputs": sum(run["unknown_outputs"] for run in runs.values()),
            "reset_mismatches": sum(run["reset_mismatches"] for run in runs.values()),
            "word_errors": sum(run["word_errors"] for run in runs.values()),
            "lock_us": max(run["lock_ns"] for run in runs.values()) / 1000.0,
            "runs": len(runs)}


# LOOP MODEL
def floored_table(vhold, curves, floor=FLOOR):
    """The loop model's curve table with every band held at or above floor.

    The loop model fixes each output cycle's length from the ring frequency at its start, so a cycle that
    starts while a precharging ring barely runs holds QUARTER for microseconds, or for the rest of the run.
    The floor lies far below every band at 0.35 V (1.04 GHz and up at typical), so the band search and the
    loop near lock see the same ring."""
    if not floor > 0:
        raise GateLevelError(f"a floor of {floor} Hz is no frequency")
    lines = logic.curve_table(vhold, curves).splitlines()
    rows = [" ".join(f"{max(float(value), floor):.6e}" for value in line.split()) for line in lines[1:]]
    return "\n".join([lines[0], *rows]) + "\n"


# RUNS
def cell_models(where):
    import power_logic
    try:
        return power_logic.cell_models(where)
    except power_logic.LogicPowerError as failure:
        raise GateLevelError(str(failure)) from None


def compile_bench(netlist, where):
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise GateLevelError(f"no netlist {netlist}")
    text = netlist.read_text(errors="replace")
    models = cell_models(where)
    sequential = sequential_cells(path.read_text(errors="replace") for path in models if "_SEQ_" in path.name)
    (where / "gate_flops.svh").write_text(flop_tasks(flops(text, sequential)))
    physical = where / "physical_cells.v"
    physical.write_text(physical_modules(text))

    try:
        vhold, curves = logic.read_curves(CURVES)
    except logic.BenchError as failure:
        raise GateLevelError(str(failure)) from None
    (where / "curves.txt").write_text(floored_table(vhold, curves))

    # The run folder's own files are named relative to it, so that a path with spaces never reaches a plusarg
    image = where / "gate_reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "gate_reset_tb", "-I", ".", "-o", image.name, *map(str, TESTBENCH),
               str(netlist), physical.name, *map(str, models)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=where)
    except FileNotFoundError:
        raise GateLevelError("iverilog is not installed") from None
    (where / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise GateLevelError(f"iverilog failed on the gate-level bench, see {where / 'iverilog.log'}")
    return image


def simulate(image, seed, where, arguments=()):
    """Output of one vvp run of the bench at a seed. A non-zero exit, an error line or a time-out fails."""
    label = f"gate_reset_{seed}"
    try:
        result = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}", "+curves=curves.txt", *arguments],
                                capture_output=True, text=True, cwd=where, timeout=RUN_MINUTES * 60)
    except FileNotFoundError:
        raise GateLevelError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise GateLevelError(f"{label} ran past {RUN_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    (Path(where) / f"{label}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR|.*\berror\b:)", output):
        raise GateLevelError(f"vvp failed on {label} (exit {result.returncode}), see {where}/{label}.log")
    return output


def run_seed(image, seed, where):
    label = f"gate_reset_{seed}"
    return checked(run_counts(simulate(image, seed, where), label), label)


def reset_test(netlist, where, workers, seeds=SEEDS):
    """The gate-level reset test of a netlist of gazfa_logic at each seed, and its figures."""
    image = compile_bench(netlist, where)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = dict(zip(seeds, pool.map(lambda seed: run_seed(image, seed, where), seeds)))
    return totals(runs)
