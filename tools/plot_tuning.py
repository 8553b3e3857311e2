#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import BANDS, DatasheetError, Log, band_table  # noqa: E402

CORNERS = ("typical", "slow", "fast")
TARGET_GHZ = 2.5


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
