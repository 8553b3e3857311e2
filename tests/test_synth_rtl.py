import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "rtl" / "synth_tb.sv", ROOT / "tests" / "rtl" / "dither_replay.sv",
           ROOT / "rtl" / "synth_cosim.sv", ROOT / "rtl" / "synth.sv"]
SPEC = importlib.util.spec_from_file_location("synth_bench", ROOT / "benches" / "synth.py")
synth = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(synth)


def run_bench(folder):
    image = folder / "synth_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder)
    return result.stdout


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("synth_tb"))


def count(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} missing from the bench output:\n{output}"
    return int(found[0])


def test_carries_match_reference(output):
    assert count(output, "failures") == 0, output


def test_outputs_known_after_reset(output):
    assert count(output, "unknown_outputs") == 0, output


def test_ramp_follows_reference(output):
    assert count(output, "ramp_failures") == 0, output


def test_safe_changes_the_word_only_on_a_quarter_edge(output):
    assert count(output, "off_edge_changes") == 0, output


def test_dither_bounded_with_its_mean(output):
    assert count(output, "dither_failures") == 0, output


def test_every_launched_group_matches_the_replay(output):
    assert count(output, "replay_failures") == 0, output


def test_synth_bench_top_compiles_with_the_wrapper(tmp_path):
    image = synth.build_logic(synth.schedule(1), folder=tmp_path)
    assert image.is_file()
