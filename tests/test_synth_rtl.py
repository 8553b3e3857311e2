import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "rtl" / "synth_tb.sv", ROOT / "rtl" / "synth_cosim.sv", ROOT / "rtl" / "synth.sv"]


def run_bench(folder):
    image = folder / "synth_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder)
    return result.stdout


def count(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} missing from the bench output:\n{output}"
    return int(found[0])


def test_carries_match_reference(tmp_path):
    output = run_bench(tmp_path)
    assert count(output, "failures") == 0, output


def test_outputs_known_after_reset(tmp_path):
    output = run_bench(tmp_path)
    assert count(output, "unknown_outputs") == 0, output
