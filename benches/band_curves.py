#!/usr/bin/env python3
"""Generates tests/cases/band_curves_<setting>.csv, the ring's band curves that the logic bench reads,
from the folder of a ring bench run at that setting."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

# Setting: the corner of the limits file and what the run changes of it.
SETTINGS = {
    "typical": ("typical", {}),
    "slow": ("slow", {}),
    "fast": ("fast", {}),
    "slow_cold": ("slow", {"temp": -20.0}),
    "fast_hot_low": ("fast", {"vdd": 0.665, "temp": 110.0}),
    "fast_hot_high": ("fast", {"temp": 110.0}),
}
HEADER = "band,vctrl_v,frequency_hz"


class CurveError(ValueError):
    pass


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "gazfa.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise CurveError(f"no corner named {name!r} in the limits file")


def expected(setting):
    if setting not in SETTINGS:
        raise CurveError(f"unknown setting {setting!r}; one of {', '.join(SETTINGS)}")
    name, changes = SETTINGS[setting]
    entry = corner(name)
    return {"corner": name, "process": entry["process"], "vdd": float(changes.get("vdd", entry["vdd"])),
            "temp": float(changes.get("temp", entry["temp"]))}


def run_conditions(folder):
    """Process, supply and temperature of a run, from the header that tools/hand_run.py wrote."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    text = path.read_text()
    process = re.search(r"7nm_(\w\w)\.pm", text)
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    if not (process and temp and vdd):
        raise CurveError(f"{path} names no process, temperature or supply")
    return {"process": process.group(1).lower(), "vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


def read_tuning(folder):
    """VHOLD and the (band, VCTRL, frequency) rows of a run, checked for every band at every VCTRL."""
    path = Path(folder) / "tuning.csv"
    if not path.is_file():
        raise CurveError(f"{path} is missing; the ring bench did not finish")
    lines = path.read_text().splitlines()
    hold = [re.fullmatch(r"# vhold_v = (\S+)", line) for line in lines]
    hold = [match for match in hold if match]
    body = [line for line in lines if line and not line.startswith("#")]
    if len(hold) != 1 or not body or body[0] != HEADER:
        raise CurveError(f"{path} has no single VHOLD line or no header")
    rows = {}
    for line in body[1:]:
        fields = line.split(",")
        try:
            band, vctrl, frequency = int(fields[0]), round(float(fields[1]), 4), float(fields[2])
        except (ValueError, IndexError):
            raise CurveError(f"{path}: cannot read {line!r}") from None
        if len(fields) != 3 or not frequency > 0 or (band, vctrl) in rows:
            raise CurveError(f"{path}: bad or repeated row {line!r}")
        rows[band, vctrl] = frequency
    wanted = {(band, round(vctrl, 4)) for band in ring.BANDS for vctrl in ring.CONTROLS}
    if set(rows) != wanted:
        raise CurveError(f"{path} does not hold exactly every band at every VCTRL")
    return float(hold[0].group(1)), rows


def command(setting, folder):
    name, changes = SETTINGS[setting]
    try:
        folder = Path(folder).resolve().relative_to(ROOT)
    except ValueError:
        folder = Path(folder).resolve()
    options = "".join(f" --{key} {changes[key]:g}" for key in ("vdd", "temp") if key in changes)
    return f"python3 tools/hand_run.py {name} {folder}{options} -- python3 benches/ring.py", folder


def render(setting, folder):
    want = expected(setting)
    have = run_conditions(folder)
    if (have["process"], have["vdd"], have["temp"]) != (want["process"], want["vdd"], want["temp"]):
        raise CurveError(f"{folder} ran at {have['process']}, {have['vdd']:g} V, {have['temp']:g} C, "
                         f"not at {setting}")
    hold, rows = read_tuning(folder)
    run, relative = command(setting, folder)
    lines = [
        f"# Band curves of the ring at {setting} ({want['process']}, {want['vdd']:g} V, {want['temp']:g} C), "
        "from the schematic (transistor-level ring bench).",
        f"# Run: {run}",
        f"# Written by: python3 benches/band_curves.py {setting} {relative}",
        f"# vhold_v = {hold:.4f}",
        HEADER,
    ]
    lines += [f"{band},{vctrl:.4f},{rows[band, vctrl]:.6e}" for band, vctrl in sorted(rows)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("setting", choices=sorted(SETTINGS))
    parser.add_argument("folder", help="run folder of the ring bench")
    parser.add_argument("--output", help="default tests/cases/band_curves_<setting>.csv")
    args = parser.parse_args()
    output = Path(args.output) if args.output else ROOT / "tests" / "cases" / f"band_curves_{args.setting}.csv"
    try:
        text = render(args.setting, args.folder)
    except CurveError as failure:
        print(f"band_curves: {failure}", file=sys.stderr)
        sys.exit(1)
    output.write_text(text)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main()
