#!/usr/bin/env python3
import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, Log  # noqa: E402

CORNERS = ("typical", "slow", "fast")
BANDS = 16
TARGET_GHZ = 2.5


def band_table(log):
    """VCTRL points (V) and a frequency row (GHz) for each band, from the table that the ring bench prints."""
    header = None
    curves = {}
    for line in log.lines:
        fields = line.split()
        if fields and fields[0] == "band" and len(fields) > 1 and fields[1].endswith("V"):
            header = [float(field[:-1]) for field in fields[1:] if re.fullmatch(r"\d+\.\d+V", field)]
            continue
        if header is None or not fields or not fields[0].isdigit():
            if header is not None and curves:
                break
            continue
        if len(fields) != len(header) + 3:
            raise DatasheetError(f"{log.path}: unparsed band line {line!r}")
        curves[int(fields[0])] = [float(value) for value in fields[1:1 + len(header)]]
    if header is None or len(header) < 2:
        raise DatasheetError(f"{log.path}: no band table")
    if sorted(curves) != list(range(BANDS)):
        raise DatasheetError(f"{log.path}: the band table holds bands {sorted(curves)}, not 0 to {BANDS - 1}")
    for band, row in curves.items():
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise DatasheetError(f"{log.path}: band {band} does not rise with VCTRL")
    return np.array(header), {band: np.array(row) for band, row in curves.items()}


def draw(run, output, commit):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 4), dpi=90, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.95, BANDS))
    for axis, corner in zip(axes, CORNERS):
        log = Log(Path(run) / "spec" / "ring" / corner / "command.log")
        vctrl, curves = band_table(log)
        in_use = int(log.value("band_in_use"))
        fine = np.linspace(vctrl[0], vctrl[-1], 61)
        for band in range(BANDS):
            width = 2.2 if band == in_use else 0.9
            axis.plot(fine, PchipInterpolator(vctrl, curves[band])(fine), color=colours[band], linewidth=width)
            axis.plot(vctrl, curves[band], "o", color=colours[band], markersize=2.5)
        axis.axhline(TARGET_GHZ, color="black", linewidth=0.8, linestyle="--")
        axis.axvline(log.value("vhold_supply_v"), color="grey", linewidth=0.8, linestyle=":")
        axis.plot(log.value("vctrl_lock_v"), log.value("lock_frequency_ghz"), "x", color="red", markersize=8,
                  markeredgewidth=2)
        axis.set_title(f"{corner}: band {in_use} in use, {log.text('kvco_ghz_per_v')} GHz/V", fontsize=9)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Ring frequency (GHz)")
    axes[0].text(0.02, 0.97, "band 0 (top) to 15 (bottom)\ndashed: 2.5 GHz, dotted: VHOLD\nx: lock point",
                 transform=axes[0].transAxes, fontsize=7, va="top")
    figure.suptitle(f"Tuning curves of every band, ring bench (schematic), sign-off run of commit {commit}",
                    fontsize=10)
    figure.tight_layout()

    # Quantised palette keeps the PNG small.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    try:
        from PIL import Image
    except ImportError:
        Path(output).write_bytes(buffer.getvalue())
        return
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning curves of every band at typical, slow and fast.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/gazfa")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--commit", required=True, help="commit of the run, for the title")
    args = parser.parse_args(argv)
    try:
        draw(args.run, args.output, args.commit)
    except DatasheetError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
