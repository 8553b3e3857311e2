#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH_SOURCES = [ROOT / "tests" / "rtl" / name for name in ("logic_tb.sv", "loop_model.sv", "dither_replay.sv")]
RESET_SOURCES = [ROOT / "tests" / "rtl" / "logic_reset_tb.sv"]
SETTINGS = ["typical", "slow", "fast", "slow_cold", "fast_hot_low", "fast_hot_high"]
BANDS = 16
REQUIRED = (0.35, 0.50)       # VCTRL points every band must have
GRID = (0.0, 0.70, 1e-3)      # table handed to the testbench: first VCTRL, last, step
RESET_SEEDS = [0, 11, 23, 37, 41]  # 0 starts from X only
TARGET = 2.5e9
PAIR = 64                     # REF cycles of each window of the final pair
RUN_SECONDS = 300             # one vvp run
CASE_LINE = re.compile(r"(?m)^case_(\w+) = (.*)$")
COUNT_LINE = re.compile(r"(?m)^(\w+) = (.*)$")


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    label: str
    name: str
    curves: Path | None = None
    arguments: list = field(default_factory=list)
    missing: str = ""  # a measured file that is not there yet


# BAND CURVES
def read_curves(path):
    """VHOLD and each band's (VCTRL, frequency) points, sorted by VCTRL, from a band curve file.

    Comments start with #, one of them gives `# vhold_v = ...`, then the header band,vctrl_v,frequency_hz and a row
    for each band and VCTRL point. Every band needs three points or more, the window ends among them, and no
    frequency may be negative. VHOLD is the bias cell's own and need not be a point, but it must lie inside."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no band curve file {path}")
    vhold, header, rows = None, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            found = re.match(r"#\s*vhold_v\s*=\s*(\S+)\s*$", text)
            if found:
                try:
                    vhold = float(found.group(1))
                except ValueError:
                    raise BenchError(f"{path}:{number}: unreadable VHOLD {found.group(1)!r}") from None
            continue
        if header is None:
            header = [name.strip() for name in text.split(",")]
            if header != ["band", "vctrl_v", "frequency_hz"]:
                raise BenchError(f"{path}:{number}: header {text!r}, expected band,vctrl_v,frequency_hz")
            continue
        fields = [value.strip() for value in text.split(",")]
        try:
            band, vctrl, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: unreadable row {text!r}") from None
        if len(fields) != 3 or not 0 <= band < BANDS or not (math.isfinite(vctrl) and math.isfinite(frequency)):
            raise BenchError(f"{path}:{number}: bad row {text!r}")
        if frequency < 0:
            raise BenchError(f"{path}:{number}: negative frequency")
        rows.append((band, vctrl, frequency))
    if vhold is None or not 0.2 < vhold < 0.6:
        raise BenchError(f"{path}: no usable '# vhold_v =' line")
    if header is None:
        raise BenchError(f"{path}: no header line")

    curves = {}
    for band in range(BANDS):
        points = sorted((vctrl, frequency) for b, vctrl, frequency in rows if b == band)
        controls = np.array([vctrl for vctrl, _ in points])
        if controls.size < 3:
            raise BenchError(f"{path}: band {band} has {controls.size} points")
        if np.any(np.diff(controls) <= 0):
            raise BenchError(f"{path}: band {band} repeats a VCTRL point")
        for wanted in REQUIRED:
            if not np.any(np.abs(controls - wanted) < 5e-4):
                raise BenchError(f"{path}: band {band} has no point at {wanted:.4f} V")
        if not controls[0] < vhold < controls[-1]:
            raise BenchError(f"{path}: VHOLD {vhold:.4f} V lies outside band {band}'s points")
        curves[band] = (controls, np.array([frequency for _, frequency in points]))
    return vhold, curves


def band_frequency(controls, frequencies, grid):
    """One band's frequency on the grid: shape-preserving between the points, straight on past the ends with
    the end segments' slopes, and never below zero, since the ring stops rather than running backwards."""
    inside = PchipInterpolator(controls, frequencies, extrapolate=False)(grid)
    low_slope = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (controls[-1] - controls[-2])
    below = frequencies[0] + low_slope * (grid - controls[0])
    above = frequencies[-1] + high_slope * (grid - controls[-1])
    values = np.where(grid < controls[0], below, np.where(grid > controls[-1], above, inside))
    return np.clip(values, 0.0, None)


def curve_table(vhold, curves, grid=GRID):
    """Text of the table that loop_model reads: VHOLD, grid start, step and size, then every band's frequencies."""
    start, stop, step = grid
    points = int(round((stop - start) / step)) + 1
    controls = start + step * np.arange(points)
    lines = [f"{vhold:.6f} {start:.6f} {step:.6g} {points}"]
    for band in range(BANDS):
        values = band_frequency(*curves[band], controls)
        lines.append(" ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def expected_bands(vhold, curves, target=TARGET):
    """Lowest and highest band that the search may pick: the band whose count at VHOLD is nearest PAIR, and any
    band within two counts of it, since each count may be one off."""
    errors = []
    for band in range(BANDS):
        at_hold = float(band_frequency(*curves[band], np.array([vhold]))[0])
        errors.append(abs(PAIR * at_hold / target - PAIR))
    best = min(errors)
    allowed = [band for band in range(BANDS) if errors[band] <= best + 2.0]
    return min(allowed), max(allowed)


# CASES
def synthetic(name):
    return CASES / f"logic_synthetic_{name}.csv"


def case_list():
    """Every case of the bench, with its curves and plusargs. A case on measured curves that are missing stays
    in as a miss."""
    cases = []
    for name in ("cold_start", "safe_entry"):
        for setting in SETTINGS:
            measured = CASES / f"band_curves_{setting}.csv"
            cases.append(Case(f"{name}_{setting}", name, measured,
                              missing="" if measured.is_file() else str(measured.relative_to(ROOT))))
    cases += [
        Case("reach_13_percent", "cold_start", synthetic("fast_hot_low"), ["+band_low=15"]),
        Case("reach_25_percent", "cold_start", synthetic("fast_hot_high"), ["+band_low=15"]),
        Case("band_zero", "cold_start", synthetic("band_zero"), ["+band_high=0"]),
        Case("midway", "midway", synthetic("midway"), ["+band_low=7", "+band_high=8"]),
        Case("calibration_fails_slow", "calibration_fails", synthetic("fail_slow"), ["+band_high=0"]),
        Case("calibration_fails_fast", "calibration_fails", synthetic("fail_fast"), ["+band_low=15"]),
        Case("lock_timeout", "lock_timeout", synthetic("no_gain")),
        Case("oscillator_low", "oscillator_low", synthetic("typical")),
        Case("oscillator_high", "oscillator_high", synthetic("typical")),
        Case("oscillator_high_2p5", "oscillator_high_2p5", synthetic("typical")),
        Case("fb_offset", "fb_offset", synthetic("typical")),
        Case("ref_stopped", "ref_stopped", synthetic("typical")),
        Case("freq_range", "freq_range", synthetic("typical")),
        Case("ramp_dither_low", "ramp_dither_low", synthetic("typical")),
        Case("ramp_dither_high", "ramp_dither_high", synthetic("typical")),
        Case("ramp_dither_10p1", "ramp_dither_10p1", synthetic("typical")),
        Case("ramp_dither_low_paired", "ramp_dither_low_paired", synthetic("typical")),
        Case("ramp_dither_high_paired", "ramp_dither_high_paired", synthetic("typical")),
        Case("ramp_dither_10p1_paired", "ramp_dither_10p1_paired", synthetic("typical")),
        Case("freq_write_ramp", "freq_write_ramp", synthetic("typical")),
        Case("freq_write_relock", "freq_write_relock", synthetic("typical")),
        Case("ramp_lost_lock", "ramp_lost_lock", synthetic("typical")),
        Case("registers", "registers", synthetic("typical")),
    ]
    return cases


# RESULTS
def case_result(output, label):
    """1 or 0 from the run's `case_<label> = N` line, which must be there exactly once and alone."""
    found = CASE_LINE.findall(output)
    if not found:
        raise BenchError(f"no case line in the output of {label}")
    if len(found) != 1 or found[0][0] != label:
        raise BenchError(f"case lines {[name for name, _ in found]} in the output of {label}")
    if found[0][1].strip() not in ("0", "1"):
        raise BenchError(f"case_{label} = {found[0][1]!r} is neither 0 nor 1")
    return int(found[0][1])


def counts(output, names):
    """The integer `name = N` lines of a run, each exactly once."""
    values = {}
    for name in names:
        found = [value for key, value in COUNT_LINE.findall(output) if key == name]
        if len(found) != 1:
            raise BenchError(f"{name} appears {len(found)} times in the output")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"{name} = {found[0]!r} is not a count")
        values[name] = int(found[0])
    return values


def summary(results, unknown):
    """The figure lines: one per case, then failures (cases missed) and unknown_outputs."""
    lines = [f"case_{label} = {value}" for label, value in results.items()]
    lines.append(f"failures = {sum(1 for value in results.values() if value != 1)}")
    lines.append(f"unknown_outputs = {unknown}")
    return "\n".join(lines)


# RUNS
def logic_sources():
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "synth_cosim.sv")
    if not any(path.name == "gazfa_logic.sv" for path in sources):
        raise BenchError("rtl/gazfa_logic.sv is missing")
    return sources


def compile_image(where, name, sources):
    image = where / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {name}:\n{result.stderr}")
    return image


def run_image(image, arguments, where, log_name):
    """vvp on the image, with its output kept in the run folder. A non-zero exit, a fatal or a time-out fails."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=where,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log_name} ran past {RUN_SECONDS} s") from None
    output = result.stdout + result.stderr
    (where / f"{log_name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR|.*\berror\b:)", output):
        raise BenchError(f"vvp failed on {log_name} (exit {result.returncode}):\n{output[-2000:]}")
    return output


def main():
    where = simulate.folder()
    where.mkdir(parents=True, exist_ok=True)
    bench = compile_image(where, "logic_tb", BENCH_SOURCES + logic_sources())
    reset = compile_image(where, "logic_reset_tb", RESET_SOURCES + logic_sources())

    results = {}
    for case in case_list():
        if case.missing:
            print(f"logic bench: case {case.label} has no curves, {case.missing} is missing", file=sys.stderr)
            results[case.label] = 0
            continue
        # A curve file that can't be read is a miss of its cases, named on stderr, and the other cases still run.
        try:
            vhold, curves = read_curves(case.curves)
        except BenchError as failure:
            print(f"logic bench: case {case.label} has no curves, {failure}", file=sys.stderr)
            results[case.label] = 0
            continue
        table = where / f"curves_{case.curves.stem}.txt"
        table.write_text(curve_table(vhold, curves))
        arguments = [f"+case={case.name}", f"+label={case.label}", f"+curves={table}", *case.arguments]
        if case.name == "cold_start" and not case.arguments:
            low, high = expected_bands(vhold, curves)
            arguments += [f"+band_low={low}", f"+band_high={high}"]
        output = run_image(bench, arguments, where, case.label)
        results[case.label] = case_result(output, case.label)
        for line in output.splitlines():
            if line.startswith(("info", "miss")):
                print(f"{case.label}: {line}", file=sys.stderr)

    unknown = 0
    for seed in RESET_SEEDS:
        output = run_image(reset, [f"+seed={seed}"], where, f"reset_{seed}")
        found = counts(output, ["unknown_outputs", "reset_mismatches"])
        unknown += found["unknown_outputs"]
        results[f"reset_seed_{seed}"] = int(found["reset_mismatches"] == 0)

    print(summary(results, unknown))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, simulate.SimulationError, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
