import json
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402


def run_folder(build, bench, case, figures, returncode=0, error=None):
    folder = crossings.folder_of(bench, case, build)
    folder.mkdir(parents=True)
    if figures is not None:
        (folder / "figures.txt").write_text(figures)
    record = {"bench": bench, "case": case, "returncode": returncode, "cpu_s": 60.0, "commit": "abc1234", "changed": []}
    if error is not None:
        record["error"] = error
    (folder / "run.json").write_text(json.dumps(record))
    return folder


# FIGURES
def test_figures_are_read_in_order_with_their_signs_and_exponents(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("band_overlap_pct = 43.221\n\nref_spur_dbc = -83.4\nsystematic_spacing_ps = 1e-3\nlocked = 1\n")
    figures = crossings.read_figures(path)
    assert list(figures) == ["band_overlap_pct", "ref_spur_dbc", "systematic_spacing_ps", "locked"]
    assert figures["ref_spur_dbc"] == -83.4
    assert figures["systematic_spacing_ps"] == 0.001
    assert figures["locked"] == 1.0


@pytest.mark.parametrize("line", ["band_overlap_pct = ", "band_overlap_pct 43.2", "= 43.2", "vreg = 0.43 V",
                                  "ring bench failed: the ring does not oscillate", "drift_pct = nan", "x = 1.2.3"])
def test_a_garbled_line_fails_naming_its_line(tmp_path, line):
    path = tmp_path / "figures.txt"
    path.write_text(f"band_overlap_pct = 43.2\n{line}\n")
    with pytest.raises(crossings.CrossingError, match=r"figures\.txt:2"):
        crossings.read_figures(path)


def test_a_missing_file_or_a_repeated_figure_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_figures(tmp_path / "figures.txt")
    (tmp_path / "figures.txt").write_text("locked = 1\nlocked = 0\n")
    with pytest.raises(crossings.CrossingError, match="second time"):
        crossings.read_figures(tmp_path / "figures.txt")


def test_a_finished_run_with_no_figures_or_a_garbled_file_is_unreadable(tmp_path):
    run_folder(tmp_path, "pump", "slow-cold", "")
    assert crossings.load_run("pump", "slow-cold", tmp_path).state == "unreadable"
    run_folder(tmp_path, "pfd", "slow-cold", "gain = 1.003\nnot a figure\n")
    assert crossings.load_run("pfd", "slow-cold", tmp_path).state == "unreadable"
    crossings.folder_of("divider", "slow-cold", tmp_path).mkdir()
    assert crossings.load_run("divider", "slow-cold", tmp_path).state == "unreadable"
    assert crossings.load_run("loop", "slow-cold", tmp_path) is None


def test_a_failed_run_keeps_its_figures_and_the_last_line_of_its_error(tmp_path):
    run_folder(tmp_path, "divider", "fast-hot-low", "divide_ratio = 9\n", returncode=1,
               error=["divider_2p5: ngspice gave up", "divider bench failed: ratio 9 at 4 GHz"])
    result = crossings.load_run("divider", "fast-hot-low", tmp_path)
    assert result.state == "failed"
    assert result.figures == {"divide_ratio": 9.0}
    assert result.problem == "divider bench failed: ratio 9 at 4 GHz"


def test_the_tail_keeps_the_last_lines_that_hold_text():
    text = "\n".join(f"line {k}" for k in range(30)) + "\n\n   \n"
    assert crossings.tail(text, 3) == ["line 27", "line 28", "line 29"]


def test_a_quiet_end_names_the_signal_only_for_a_signal_status():
    assert crossings.quiet_end(241).endswith("signal 15")
    assert crossings.quiet_end(247).endswith("signal 9")
    assert "signal" not in crossings.quiet_end(1)


# CASES
def test_each_case_gives_hand_run_exactly_its_corner_and_overrides():
    expected = {
        "slow-cold": ("slow", ("--temp", "-20")),
        "fast-hot-low": ("fast", ("--vdd", "0.665", "--temp", "110")),
        "fast-hot-high": ("fast", ("--temp", "110")),
        "slow-transistors-fast-passives": ("slow", ("--param", "rscale=0.85", "--param", "cscale=0.90")),
        "fast-transistors-slow-passives": ("fast", ("--param", "rscale=1.15", "--param", "cscale=1.10")),
    }
    assert {name: (case.corner, case.options) for name, case in crossings.CASES.items()} == expected


def test_the_command_line_puts_the_overrides_before_the_bench(tmp_path):
    command = crossings.command_of("ring", "fast-hot-low", ROOT / "build" / "crossings")
    split = command.index("--")
    assert command[1:split] == ["tools/hand_run.py", "fast", "build/crossings/ring_fast-hot-low",
                                "--vdd", "0.665", "--temp", "110"]
    assert command[split + 1:] == ["python3", "benches/ring.py"]
    assert list(crossings.BENCHES)[-1] == "loop"
    with pytest.raises(crossings.CrossingError):
        crossings.case_of("hot")


# ROWS
def test_the_rows_at_every_corner_of_the_listed_benches():
    names = {row.name for row in crossings.rows()}
    assert names == {"band_overlap", "band_reach", "systematic_spacing", "lock_corners", "reference_spur",
                     "model_agreement", "regulator_margin"}


def test_a_row_with_a_min_fails_below_and_passes_above():
    row = crossings.Row("band_reach", "ring", "band_reach_pct", low=11.0)
    assert crossings.meets(11.5, row)
    assert crossings.meets(11.0, row)
    assert not crossings.meets(10.9, row)
    assert not crossings.meets(-11.5, row)


def test_a_row_with_a_max_fails_above_and_passes_below():
    row = crossings.Row("reference_spur", "loop", "ref_spur_dbc", high=-35.0)
    assert crossings.meets(-83.4, row)
    assert not crossings.meets(-34.9, row)
    assert not crossings.meets(35.0, row)


def test_a_row_with_both_limits_holds_both_sides():
    row = crossings.Row("bandwidth", "model", "bandwidth_mhz", low=2.5, high=10.0)
    assert crossings.meets(5.0, row)
    assert not crossings.meets(2.4, row)
    assert not crossings.meets(10.1, row)


def test_a_missing_or_non_finite_figure_never_meets_a_row():
    row = crossings.Row("lock_corners", "loop", "locked", low=1.0)
    assert not crossings.meets(None, row)
    assert not crossings.meets(math.nan, row)
    assert not crossings.meets(math.inf, crossings.Row("x", "ring", "x", low=0.0))


def test_misses_list_a_failed_run_a_missed_row_and_a_missing_figure(tmp_path):
    run_folder(tmp_path, "ring", "slow-cold", "band_overlap_pct = -2.5\nband_reach_pct = 30\n")
    run_folder(tmp_path, "loop", "fast-hot-low", "", returncode=1, error=["loop bench failed: no lock point"])
    results = {(bench, case): crossings.load_run(bench, case, tmp_path)
               for bench in ("ring", "loop") for case in ("slow-cold", "fast-hot-low")}
    table_rows = [crossings.Row("band_overlap", "ring", "band_overlap_pct", low=0.0, unit="%"),
                  crossings.Row("band_reach", "ring", "band_reach_pct", low=11.0),
                  crossings.Row("lock_corners", "loop", "locked", low=1.0)]
    found = crossings.misses(table_rows, results)
    assert ("ring", "slow-cold", "row band_overlap missed: -2.5 against >= 0 %") in found
    assert not any("band_reach" in what for _, _, what in found)
    assert ("loop", "fast-hot-low", "the run failed: loop bench failed: no lock point") in found
    assert ("loop", "fast-hot-low", "row lock_corners missed: no figure against >= 1") in found
    assert len(found) == 3


def test_the_sign_off_values_need_their_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nband_overlap,slow,33.097,%,schematic\n")
    assert crossings.baseline(path) == {("band_overlap", "slow"): 33.097}
    path.write_text("row,corner,value\nband_overlap,slow,33.097\n")
    with pytest.raises(crossings.CrossingError):
        crossings.baseline(path)
    with pytest.raises(crossings.CrossingError):
        crossings.baseline(tmp_path / "absent.csv")


# RING START-UP
def startup_deck(folder, name, log, start=None):
    deck = folder / name
    deck.mkdir(parents=True)
    (deck / f"{name}.log").write_text(log)
    if start is not None:
        time = np.arange(0, 40e-9, 2e-12)
        difference = 0.4 * np.minimum(1.0, time / start) * np.sin(2 * np.pi * 2.5e9 * time)
        columns = [0.2 + difference / 2, 0.2 - difference / 2, np.full(time.size, 0.4)]
        np.savetxt(deck / "startup.txt", np.column_stack([part for column in columns for part in (time, column)]))


def test_a_finished_start_up_deck_gives_its_time_and_a_stopped_one_is_left_out(tmp_path):
    finished = "Circuit: ring bench\nNo. of Data Rows : 20000\n"
    startup_deck(tmp_path, "startup_350.0mV_band12", finished, start=10e-9)
    startup_deck(tmp_path, "startup_403.7mV_band3", finished, start=5e-9)
    startup_deck(tmp_path, "startup_403.7mV_band4", "Circuit: ring bench\n")
    found = crossings.startup_decks(tmp_path)
    assert set(found) == {(0.35, 12), (0.4037, 3)}
    # full swing is 80% of VREG, reached at 8 ns and 4 ns on these ramps
    assert found[0.35, 12] == pytest.approx(8.1e-9, abs=0.15e-9)
    assert found[0.4037, 3] == pytest.approx(4.1e-9, abs=0.15e-9)


def test_a_failed_or_garbled_start_up_deck_gives_its_message(tmp_path):
    startup_deck(tmp_path, "startup_350.0mV_band0", "Error: timestep too small\n")
    startup_deck(tmp_path, "startup_350.0mV_band1", "No. of Data Rows : 20000\n")
    (tmp_path / "startup_350.0mV_band1" / "startup.txt").write_text("0 0.2 0 0.2\n1e-12 0.3 1e-12\n")
    found = crossings.startup_decks(tmp_path)
    assert set(found) == {(0.35, 0), (0.35, 1)}
    assert all(isinstance(value, str) for value in found.values())
    assert found[0.35, 0].startswith("startup_350.0mV_band0: Error")


# NETLIST VERSIONS
def test_a_comment_alone_makes_no_new_netlist_version_and_a_device_does(tmp_path):
    first = ".subckt buffer a b\nNtl tail pb VDD VDD pmos_lvt l=40n nfin=16 ; 80 uA tail\n.ends\n.subckt ring a\nR1 a 0 1k\n.ends\n"
    comment = first.replace("; 80 uA tail", "; 80 uA tail, 1.3 mV sigma") + "* note\n"
    longer = comment.replace("l=40n nfin=16", "l=160n nfin=64")
    for number, (case, text) in enumerate([("slow-cold", first), ("fast-hot-low", comment), ("fast-hot-high", longer)]):
        folder = run_folder(tmp_path, "pfd", case, "gain = 1\n")
        (folder / "cells.spice").write_text(text)
        (folder / "header.spice").write_text(".temp 25\n")
        os.utime(folder / "header.spice", (1000.0 + number, 1000.0 + number))
    versions = crossings.netlist_versions(tmp_path)
    assert [changed for changed, _ in versions] == [[], ["buffer"]]
    assert [[case for _, _, case in runs] for _, runs in versions] == [["slow-cold", "fast-hot-low"], ["fast-hot-high"]]
