#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    band, vctrl = ring.setting_for(ring.TARGET, where)

    # NOMINAL RUN
    result = ring.lock_run(vdd, band, vctrl, where, divider=True, name="nominal")
    spacing = ring.at_target(result["spacing"], result["frequency"])
    error = ring.worst_error(spacing)

    print(f"band {band}, VCTRL {vctrl:.4f} V, {result['frequency'] / 1e9:.4f} GHz", file=sys.stderr)
    print(f"band_in_use = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"lock_frequency_ghz = {result['frequency'] / 1e9:.4f}")
    for k, value in enumerate(spacing):
        print(f"spacing_ps_{k} = {value * 1e12:.3f}")
    print(f"systematic_error_ps = {error * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ring.BenchError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"spacing bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
