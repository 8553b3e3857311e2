#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

TAIL = 0.3e-6                           # shown after the first lock


def steps(events, name, end):
    times, levels = events[name]
    keep = times <= end
    return np.append(times[keep], end), np.append(levels[keep], levels[keep][-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold start of the model bench's run: VCTRL, band, LOCKED, SAFE and CLK_OUT period.")
    parser.add_argument("run", help="run folder of the model bench (the disturbances run)")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    folder = Path(args.run)

    events = cosim.read_events(folder / "events.txt")
    time, columns = cosim.simulate.read_wrdata(folder / "waves.txt")
    waves = dict(zip(cosim.RECORDED_WAVES, columns))
    rstb = cosim.first_after(cosim.edges(events, "rstb"), 0.0)
    locked = cosim.first_after(cosim.edges(events, "locked"), rstb)
    if rstb is None or locked is None:
        sys.exit(f"plot_cold_start: {folder} holds no cold start that locks")
    end = locked + TAIL
    shown = time <= end

    changes = np.unique(np.concatenate([events[f"band{bit}"][0] for bit in range(4)]))
    changes = np.append(changes[changes <= end], end)
    codes = [cosim.band_code(events, moment) for moment in changes]
    clock = cosim.edges(events, "clk_out")
    clock = clock[(clock >= rstb) & (clock <= end)]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5), dpi=80,
                                gridspec_kw={"height_ratios": [3, 1.2, 1, 2]})
    axes[0].plot(time[shown] * 1e6, waves["vctrl"][shown], label="VCTRL")
    axes[0].plot(time[shown] * 1e6, waves["vhold"][shown], "--", label="VHOLD")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].step(changes * 1e6, codes, where="post")
    axes[1].set_ylabel("band")
    for offset, name in ((0.0, "safe"), (1.5, "locked")):
        times, levels = steps(events, name, end)
        axes[2].step(times * 1e6, np.clip(levels, 0, 1) + offset, where="post", label=name.upper())
    axes[2].set_yticks([0.5, 2.0], ["SAFE", "LOCKED"])
    axes[3].plot(clock[1:] * 1e6, np.diff(clock) * 1e12, ".", markersize=1)
    axes[3].set_ylabel("CLK_OUT period (ps)")
    axes[3].set_xlabel("time (us), RSTB rises at %.2f us" % (rstb * 1e6))
    axes[0].set_title("Cold start of the behavioural loop with the control logic co-simulated")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
