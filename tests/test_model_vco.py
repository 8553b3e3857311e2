import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
import corner  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
from behavioural import LoopParameters  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not behavioural.OSDI.is_file(),
                                   reason="ngspice or build/osdi/gazfa_vco.osdi is missing (make -C model)")
GHZ = 1e9
STAIR = 6e-9
MEASURED = 4e-9                         # the last part of each stair


def ring_like_model():
    """A band in use that runs from 0.27 V, faster bands measured only at VHOLD, and a temperature drift."""
    vctrl = (0.27, 0.31, 0.35, 0.425, 0.50)
    frequency = (0.45 * GHZ, 0.9 * GHZ, 1.35 * GHZ, 2.5 * GHZ, 3.6 * GHZ)
    curve_v, curve_f, curve_slope = corner.running_curve(vctrl, frequency)
    hold = tuple(1.05 ** (8 - code) for code in range(16))
    low, high = list(hold), list(hold)
    low[6], high[6] = 1.08, 1.12
    return corner.CornerModel(loop=LoopParameters(band=8, vhold=0.425), curve_v=curve_v, curve_f=curve_f,
                              curve_slope=curve_slope, band_low=tuple(low), band_hold=hold, band_high=tuple(high),
                              pump_v=(0.35, 0.425, 0.50), pump_up=(40e-6,) * 3, pump_down=(40e-6,) * 3, pump_leak=0.0,
                              switch_c1=100.0, switch_vctrl=1500.0, buffer_v=(0.0, 0.425, 0.5), buffer_i=(1e-3, 0.0, -1e-4),
                              ratio_cold=0.93, ratio_hot=1.06, temp_nominal=25.0)


def stair_source(name, node, levels):
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        points += [(k * STAIR - 10e-12, levels[k - 1]), (k * STAIR, level)]
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def stair_frequencies(folder, model, vreg_levels, code=8, temperatures=(25.0,), edge_step=0.0):
    """Frequency of P0 over the last 4 ns of each 6 ns stair of VREG (and temperature), 0 where it has no edges."""
    count = max(len(vreg_levels), len(temperatures))
    vreg_levels = list(vreg_levels) * (count // len(vreg_levels))
    temperatures = list(temperatures) * (count // len(temperatures))
    bits = "\n".join(f"VB{bit} b{bit} 0 {0.7 if code >> bit & 1 else 0}" for bit in range(4))
    text = f"""* gazfa_vco tuning curve
.options method=trap
{stair_source("VREG", "vreg", vreg_levels)}
{stair_source("VTEMP", "temp", temperatures)}
{bits}
NVCO vreg 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 temp vco
{corner.model_card(model, edge_step=edge_step)}
.control
pre_osdi {behavioural.OSDI}
set num_threads=1
tran 1e-12 {count * STAIR:.6e} 0 2e-12 uic
rusage time
wrdata p0.txt v(p0)
.endc
.end
"""
    simulate.run_deck(text, folder, "vco")
    time, (p0,) = simulate.read_wrdata(Path(folder) / "p0.txt")
    rises = measure.crossings(time, p0, 0.35)
    found = []
    for k in range(count):
        inside = rises[(rises > (k + 1) * STAIR - MEASURED) & (rises < (k + 1) * STAIR)]
        found.append(0.0 if inside.size < 2 else measure.frequency(inside))
    return found


@needs_ngspice
def test_curve_is_stopped_below_and_rises_above(tmp_path):
    model = ring_like_model()
    levels = [0.20, 0.265, 0.27, 0.29, 0.33, 0.40, 0.46, 0.52]
    found = stair_frequencies(tmp_path, model, levels)
    assert found[0] == 0.0 and found[1] == 0.0
    assert np.all(np.diff(found[2:]) > 0)
    expected = model.frequency(np.array(levels[2:]))
    assert found[2:] == pytest.approx(expected, rel=2e-3)
    assert found[2] == pytest.approx(0.45 * GHZ, rel=3e-3)


@needs_ngspice
def test_band_table_and_temperature(tmp_path):
    model = ring_like_model()
    levels = [0.35, 0.425, 0.35, 0.425]
    found = stair_frequencies(tmp_path / "band", model, levels, code=6)
    assert found[1] == pytest.approx(2.5 * GHZ * 1.05**2, rel=2e-3)
    assert found[0] == pytest.approx(1.35 * GHZ * 1.08, rel=2e-3)

    warm = stair_frequencies(tmp_path / "heat", model, [0.425], temperatures=[25.0, -20.0, 110.0, 67.5])
    assert warm == pytest.approx([2.5 * GHZ, 2.5 * GHZ * 0.93, 2.5 * GHZ * 1.06, 2.5 * GHZ * 1.03], rel=2e-3)


@needs_ngspice
def test_edge_steps_read_every_edge_half_a_picosecond_late(tmp_path):
    text = f"""* gazfa_vco edge steps
.options method=trap
VREG vreg 0 0.43
VB3 b3 0 0.7
NVCO vreg 0 0 0 0 b3 p0 p1 p2 p3 p4 p5 p6 p7 0 vco
.model vco gazfa_vco f_hold=2.5e9 kvco=3e9 band_fit=8 vhold=0.425 phase0=0.75 edge_step=1e-12
AP [p0 p3] [p0_d p3_d] to_digital
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.control
pre_osdi {behavioural.OSDI}
set num_threads=1
tran 1e-12 20e-9 0 25e-12 uic
rusage time
eprint p0_d p3_d > edges.txt
.endc
.end
"""
    report = simulate.run_deck(text, tmp_path, "edges")
    rows = int(simulate.values(report.replace("No. of Data Rows :", "rows ="))["rows"])
    phase0, phase3 = behavioural.read_edges(tmp_path / "edges.txt")
    frequency = 2.5e9 + 3e9 * 0.005
    for edges, offset in ((phase0, 0.75), (phase3, 0.75 - 3 / 8)):
        cycles = np.round(edges * frequency + offset)
        late = edges - (cycles - offset) / frequency
        assert late[1:] == pytest.approx(np.full(late.size - 1, 1.5e-12), abs=0.01e-12)
    assert rows < 20e-9 / 10e-12
