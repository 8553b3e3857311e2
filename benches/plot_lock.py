#!/usr/bin/env python3
"""Plot the lock transient of a loop bench run folder (phase error and VCTRL against time)."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--corner", help="corner named in the title (default: the run folder's name)")
    args = parser.parse_args()

    with open(args.folder / "phase_errors.csv", newline="") as table:
        rows = [(float(time), float(error)) for time, error in list(csv.reader(table))[1:]]
    if not rows:
        raise SystemExit(f"{args.folder / 'phase_errors.csv'} holds no phase error")
    times, errors = np.array(rows).T
    vctrl = np.loadtxt(args.folder / "vctrl.txt", ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".-", markersize=3, label="transistors")
    model = args.folder / "model_errors.txt"
    if model.is_file():
        predicted = np.loadtxt(model, ndmin=1)[: times.size]
        top.plot(times[: predicted.size] * 1e9, predicted * 1e12, "--", label="fitted model")
    top.axhspan(-5, 5, color="tab:green", alpha=0.15, label="+-5 ps lock window")
    top.set_ylabel("FB - REF (ps)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(vctrl[:, 0] * 1e9, vctrl[:, 1] * 1e3)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Loop on transistors, {args.corner or args.folder.name} corner", fontsize=10)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
