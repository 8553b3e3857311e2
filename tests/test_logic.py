import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def linear(v):
    return 2.5e9 * (1 + 6 * (v - 0.4249))


def curve_file(folder, rows=None, vhold="0.4249", header="band,vctrl_v,frequency_hz", name="curves.csv"):
    """A band curve file with f = 2.5 GHz x (1 + 6 (v - 0.4249)) x 1.02^(7 - band) at 0.35 V, VHOLD and 0.50 V."""
    if rows is None:
        rows = []
        for band in range(16):
            for v in (0.35, 0.4249, 0.50):
                rows.append(f"{band},{v:.4f},{linear(v) * 1.02 ** (7 - band):.6e}")
    lines = ["# test curves", "# run: none"]
    if vhold is not None:
        lines.append(f"# vhold_v = {vhold}")
    if header:
        lines.append(header)
    path = folder / name
    path.write_text("\n".join(lines + rows) + "\n")
    return path


# RESULTS
def test_case_result_reads_pass_and_miss():
    assert logic.case_result("info 3 checks\ncase_cold_start_typical = 1\n", "cold_start_typical") == 1
    assert logic.case_result("miss at 1.0 us: late\ncase_midway = 0\n", "midway") == 0


@pytest.mark.parametrize("output", [
    "info 3 checks, 0 missed\n",                  # no case line
    "case_midway = 1\ncase_midway = 1\n",         # twice
    "case_cold_start = 1\n",                      # another case's line
    "case_midway = 2\n",                          # not 0 or 1
    "case_midway = one\n",
])
def test_case_result_refuses_garbled_output(output):
    with pytest.raises(logic.BenchError):
        logic.case_result(output, "midway")


def test_counts_and_summary():
    found = logic.counts("unknown_outputs = 3\nreset_mismatches = 0\n", ["unknown_outputs", "reset_mismatches"])
    assert found == {"unknown_outputs": 3, "reset_mismatches": 0}
    for garbled in ("unknown_outputs = x\nreset_mismatches = 0\n", "reset_mismatches = 0\n",
                    "unknown_outputs = 1\nunknown_outputs = 1\nreset_mismatches = 0\n"):
        with pytest.raises(logic.BenchError):
            logic.counts(garbled, ["unknown_outputs", "reset_mismatches"])
    text = logic.summary({"a": 1, "b": 0, "c": 0}, 5)
    assert text.splitlines() == ["case_a = 1", "case_b = 0", "case_c = 0", "failures = 2", "unknown_outputs = 5"]


# BAND CURVES
def test_read_curves(tmp_path):
    assert logic.read_curves(curve_file(tmp_path, vhold="0.4213"))[0] == pytest.approx(0.4213)  # between the points
    vhold, curves = logic.read_curves(curve_file(tmp_path))
    assert vhold == pytest.approx(0.4249)
    controls, frequencies = curves[7]
    assert list(controls) == pytest.approx([0.35, 0.4249, 0.50])
    assert frequencies[1] == pytest.approx(2.5e9)
    assert curves[0][1][2] > curves[15][1][2]  # code 0 is the fastest band


@pytest.mark.parametrize("change", ["header", "vhold", "band", "point", "outside", "negative", "garbled", "missing"])
def test_read_curves_refuses_bad_files(tmp_path, change):
    good = curve_file(tmp_path, name="good.csv").read_text().splitlines()
    rows = [line for line in good if line[:1].isdigit()]
    if change == "header":
        path = curve_file(tmp_path, header="band,vctrl,frequency")
    elif change == "vhold":
        path = curve_file(tmp_path, rows=rows, vhold=None)
    elif change == "band":
        path = curve_file(tmp_path, rows=[row for row in rows if not row.startswith("9,")])
    elif change == "point":
        path = curve_file(tmp_path, rows=[row for row in rows if ",0.5000," not in row])
    elif change == "outside":
        path = curve_file(tmp_path, rows=rows, vhold="0.5200")
    elif change == "negative":
        path = curve_file(tmp_path, rows=rows[:-1] + ["15,0.5000,-1.0e9"])
    elif change == "garbled":
        path = curve_file(tmp_path, rows=rows[:-1] + ["15,0.5000,fast"])
    else:
        path = tmp_path / "absent.csv"
    with pytest.raises(logic.BenchError):
        logic.read_curves(path)


def test_curve_table_follows_the_curve(tmp_path):
    vhold, curves = logic.read_curves(curve_file(tmp_path))
    lines = logic.curve_table(vhold, curves).splitlines()
    head = lines[0].split()
    assert float(head[0]) == pytest.approx(0.4249) and int(head[3]) == 701
    band7 = np.array([float(value) for value in lines[1 + 7].split()])
    grid = np.arange(701) * 1e-3
    for v in (0.30, 0.40, 0.45, 0.60):
        assert band7[int(round(v * 1000))] == pytest.approx(linear(v), rel=1e-3)
    assert np.all(band7[grid < 0.258] == 0.0)  # the ring stops, it never runs backwards
    assert band7[259] > 0
    assert np.all(np.diff(band7) >= 0)


def test_expected_bands(tmp_path):
    vhold, curves = logic.read_curves(curve_file(tmp_path))
    assert logic.expected_bands(vhold, curves) == (6, 8)  # band 7 exact, its neighbours 1.3 counts off

    # the nearer band wins in either order
    for fast, slow, wanted in ((2.52e9, 2.30e9, (3, 3)), (2.75e9, 2.49e9, (4, 4))):
        ladder = {band: 2.5e9 * 1.3 ** (3 - band) for band in range(16)}
        ladder[3], ladder[4] = fast, slow
        rows = [f"{band},{v:.4f},{ladder[band] * (1 + 6 * (v - 0.4249)):.6e}"
                for band in range(16) for v in (0.35, 0.4249, 0.50)]
        vhold, curves = logic.read_curves(curve_file(tmp_path, rows=rows))
        assert logic.expected_bands(vhold, curves) == wanted


# CASES
def test_measured_cases_stay_in_when_curves_are_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "CASES", tmp_path / "cases")
    (tmp_path / "cases").mkdir()
    (tmp_path / "cases" / "band_curves_fast.csv").write_text("")
    cases = {case.label: case for case in logic.case_list()}
    for name in ("cold_start", "safe_entry"):
        for setting in logic.SETTINGS:
            case = cases[f"{name}_{setting}"]
            assert case.name == name and case.curves.name == f"band_curves_{setting}.csv"
            assert bool(case.missing) == (setting != "fast")


# BENCH FAILURES
def fake_tools(folder, vvp_body, with_iverilog=True):
    """Stand-ins for iverilog and vvp on PATH, so the bench's handling of their output can be run."""
    tools = folder / "tools"
    tools.mkdir()
    scripts = {"vvp": "#!/bin/sh\n" + vvp_body}
    if with_iverilog:
        scripts["iverilog"] = '#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n'
    for name, body in scripts.items():
        path = tools / name
        path.write_text(body)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return tools


def run_bench(folder, tools, keep_system_path=True):
    path = f"{tools}:{os.environ['PATH']}" if keep_system_path else str(tools)
    environment = dict(os.environ, PATH=path, SIGNOFF_DIR=str(folder / "run"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_bench_fails_on_a_missing_case_line(tmp_path):
    tools = fake_tools(tmp_path, 'echo "info 1 checks, 0 missed"\nexit 0\n')
    result = run_bench(tmp_path, tools)
    assert result.returncode != 0
    assert "no case line" in result.stderr
    assert "failures = " not in result.stdout


def test_bench_fails_when_vvp_fails(tmp_path):
    tools = fake_tools(tmp_path, 'for a in "$@"; do case "$a" in +label=*) l="${a#+label=}";; esac; done\n'
                                 'echo "case_$l = 1"\nexit 3\n')
    result = run_bench(tmp_path, tools)
    assert result.returncode != 0
    assert "vvp failed" in result.stderr


def test_bench_fails_without_iverilog(tmp_path):
    tools = fake_tools(tmp_path, "exit 0\n", with_iverilog=False)
    (tools / "python3").symlink_to(sys.executable)
    result = run_bench(tmp_path, tools, keep_system_path=False)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_unreadable_curves_are_a_miss(tmp_path, monkeypatch, capsys):
    bad = curve_file(tmp_path, header="band,vctrl,frequency")
    good = curve_file(tmp_path, name="good.csv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic, "case_list", lambda: [logic.Case("bad", "cold_start", bad),
                                                     logic.Case("good", "cold_start", good)])
    monkeypatch.setattr(logic, "compile_image", lambda where, name, sources: where / f"{name}.vvp")
    monkeypatch.setattr(logic, "RESET_SEEDS", [0])

    def run_image(image, arguments, where, log_name):
        if log_name.startswith("reset"):
            return "unknown_outputs = 0\nreset_mismatches = 0\n"
        assert "+band_low=6" in arguments and "+band_high=8" in arguments
        return "case_good = 1\n"

    monkeypatch.setattr(logic, "run_image", run_image)
    logic.main()
    lines = capsys.readouterr().out.splitlines()
    assert "case_bad = 0" in lines and "case_good = 1" in lines and "case_reset_seed_0 = 1" in lines
    assert "failures = 1" in lines and "unknown_outputs = 0" in lines


def test_vvp_error_message_fails_the_run(tmp_path, monkeypatch):
    tools = fake_tools(tmp_path, 'echo "VVP ERROR: %cmp/u operand width mismatch"\necho "case_x = 1"\nexit 0\n')
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(logic.BenchError):
        logic.run_image(tmp_path / "image.vvp", [], tmp_path, "x")
