#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LINES = (("ring", "Ring (ISF)"), ("regulator", "Regulator"), ("filter_resistor", "Filter resistor"),
         ("pump_bias", "Pump and bias"), ("reference", "Reference (assumed)"))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_noise: {path} is missing; run the budget first")
    book = np.load(path)
    wanted = ["frequency", "jitter_ps"] + [name for name, _ in LINES] + [f"{name}_ps" for name, _ in LINES]
    missing = [name for name in wanted if name not in book.files]
    if missing:
        raise SystemExit(f"plot_noise: {path} has no {', '.join(missing)}")
    return book


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise by source at 2.5 GHz from a saved noise book.")
    parser.add_argument("book", help="noise_book.npz written by the budget")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args(argv)
    book = load(args.book)
    frequency = book["frequency"]

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = np.zeros_like(frequency)
    for name, label in LINES:
        axis.semilogx(frequency, book[name], label=f"{label}, {float(book[name + '_ps']):.2f} ps")
        total += 10 ** (book[name] / 10)
    axis.semilogx(frequency, 10 * np.log10(total), color="black", linewidth=1.5, linestyle="--",
                  label=f"Total, {float(book['jitter_ps']):.2f} ps rms")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-170, -80)
    axis.set_xlabel("Offset from 2.5 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Closed-loop phase noise by source, {args.corner} corner\n"
                   "estimate from simulated ISF and .noise, 10 kHz to 100 MHz", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
