#!/usr/bin/env python3
"""Run a command bench by hand at one corner, with the environment that signoff gives it."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "pfd", "pump", "filter", "regulator", "ring", "buffer", "divider", "pointer", "mux", "toggle"]


def corner_of(name):
    limits = tomllib.loads((ROOT / "signoff" / "gazfa.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"hand_run: no corner named {name!r} in the limits file")


def header(corner, seed):
    models = Path(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", f"7nm_{corner['process'].upper()}.pm")
    lines = [f".include {models}", f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def parameters(pairs, known):
    """NAME=VALUE overrides, each of a parameter that the corner already has."""
    found = {}
    for pair in pairs:
        name, _, text = pair.partition("=")
        if name not in known:
            raise SystemExit(f"hand_run: the corner has no parameter {name!r} (it has {', '.join(known)})")
        try:
            found[name] = float(text)
        except ValueError:
            raise SystemExit(f"hand_run: {pair!r} is not NAME=NUMBER") from None
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--temp", type=float, help="override the corner's temperature (crossings)")
    parser.add_argument("--vdd", type=float, help="override the corner's supply (crossings)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override one of the corner's parameters, such as cwire or rscale (repeatable)")
    if "--" not in sys.argv:
        raise SystemExit("hand_run: give the bench command after --")
    split = sys.argv.index("--")
    args, command = parser.parse_args(sys.argv[1:split]), sys.argv[split + 1:]
    if not command:
        raise SystemExit("hand_run: give the bench command after --")

    corner = corner_of(args.corner)
    corner |= {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd)) if value is not None}
    corner["params"] = dict(corner["params"]) | parameters(args.param, corner["params"])
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, args.seed))
    cells = [ROOT / "spice" / f"{name}.sp" for name in LEAVES if (ROOT / "spice" / f"{name}.sp").exists()]
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in cells))

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi"]
    init += [f"osdi '{path}'" for path in sorted((ROOT / "build" / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1",
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner["name"],
                       SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
                       SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED=str(args.seed or ""))
    environment |= {f"SIGNOFF_{name.upper()}": str(value) for name, value in corner["params"].items()}
    sys.exit(subprocess.call(command, cwd=ROOT, env=environment))


if __name__ == "__main__":
    main()
