import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ci_timing  # noqa: E402


def run_folder(spec, bench, corner, start, end, log=True):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("cd x && python3 benches/x.py\n")
    os.utime(command, (start, start))
    if log:
        (folder / "command.log").write_text("figure = 1\n")
        os.utime(folder / "command.log", (end, end))


def test_minutes_of_each_run(tmp_path):
    run_folder(tmp_path, "loop", "fast", 1000.0, 1000.0 + 36 * 60)
    run_folder(tmp_path, "loop", "typical", 1000.0, 1000.0 + 20 * 60)
    run_folder(tmp_path, "logic", "typical", 1000.0, 1000.0 + 90)
    found = ci_timing.run_minutes(tmp_path)
    assert found == {("loop", "fast"): pytest.approx(36), ("loop", "typical"): pytest.approx(20),
                     ("logic", "typical"): pytest.approx(1.5)}
    text = ci_timing.table(found)
    assert text.index("loop") < text.index("logic")
    assert text.index("typical") < text.index("fast")
    assert "no run" in text


def test_a_missing_log_or_an_empty_run_fails(tmp_path):
    with pytest.raises(ci_timing.TimingError):
        ci_timing.run_minutes(tmp_path)
    run_folder(tmp_path, "ring", "slow", 1000.0, 0.0, log=False)
    with pytest.raises(ci_timing.TimingError):
        ci_timing.run_minutes(tmp_path)


def test_a_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, "ring", "slow", 2000.0, 1000.0)
    with pytest.raises(ci_timing.TimingError):
        ci_timing.run_minutes(tmp_path)
