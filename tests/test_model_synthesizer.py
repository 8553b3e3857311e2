import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "model_synthesizer_tb.sv"
MODEL = ROOT / "model" / "synthesizer.sv"
SAFE_PERIOD = 800.0     # ps, 16 phases of 50 ps
WORD_PERIOD = 500.0     # ps, the bench's word I = 10 with no carry

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is missing")


def run(folder, model=MODEL, safe_fall=20000.0, safe_rise=40000.0):
    image = folder / "model_synthesizer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(model)], check=True, capture_output=True,
                   text=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+safe_fall={safe_fall}", f"+safe_rise={safe_rise}"],
                            check=True, capture_output=True, text=True, cwd=folder)
    return result.stdout


def loads_before_change(output, level):
    """LOAD edges from the SAFE edge to the given level up to the first CLK_OUT period that follows it: 800 ps
    for SAFE high, 500 ps for SAFE low. A LOAD edge is the CLK_OUT rise one output cycle after a QUARTER rise."""
    rises = np.array([float(value) for value in re.findall(r"(?m)^clk_out (\S+)$", output)])
    quarters = np.array([float(value) for value in re.findall(r"(?m)^quarter (\S+)$", output)])
    edges = [float(time) for time, found in re.findall(r"(?m)^safe (\S+) ([01])$", output) if int(found) == level]
    if len(edges) != 1 or rises.size < 3 or quarters.size < 2:
        raise ValueError("the output holds no single SAFE edge, or too few CLK_OUT and QUARTER edges")
    start = edges[0]
    periods = np.diff(rises)
    loads = {rises[np.searchsorted(rises, quarter) + 1] for quarter in quarters
             if np.searchsorted(rises, quarter) + 1 < rises.size}
    wanted = SAFE_PERIOD if level else WORD_PERIOD
    count = 0
    for begin, period in zip(rises[:-1], periods):
        if begin <= start:
            continue
        if begin in loads:
            count += 1
        if abs(period - wanted) < 1.0:
            return count
    raise ValueError(f"no CLK_OUT period of {wanted:.0f} ps after the SAFE edge at {start:.0f} ps")


@needs_icarus
@pytest.mark.parametrize("offset", [0.0, 1990.0, 2020.0])  # mid group, just before and just after a LOAD edge
def test_safe_acts_at_the_second_load_on_both_edges(tmp_path, offset):
    output = run(tmp_path, safe_fall=20000.0 + offset, safe_rise=40000.0 + offset)
    assert loads_before_change(output, 0) == 2, output
    assert loads_before_change(output, 1) == 2, output


@needs_icarus
def test_one_safe_flop_acts_at_the_first_load(tmp_path):
    text = MODEL.read_text()
    changed = text.replace("next_safe    = safe_first;", "next_safe    = safe;")
    assert changed != text
    model = tmp_path / "synthesizer.sv"
    model.write_text(changed)
    output = run(tmp_path, model)
    assert loads_before_change(output, 0) == 1
    assert loads_before_change(output, 1) == 1


def test_latency_reading_refuses_missing_edges():
    with pytest.raises(ValueError):
        loads_before_change("clk_out 10.0\nclk_out 810.0\n", 0)
    with pytest.raises(ValueError):
        loads_before_change("safe 5.000 0\nquarter 10.0\nquarter 3210.0\n"
                            + "".join(f"clk_out {10.0 + 800.0 * k}\n" for k in range(8)), 0)
