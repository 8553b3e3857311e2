import hashlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import simulate  # noqa: E402
import wire_loads  # noqa: E402


def row(name="gain", figure="gain_db", low=None, high=None, unit="dB", corners=("typical",), stretch=False):
    return {"name": name, "bench": "amp", "figure": figure, "min": low, "max": high, "unit": unit,
            "stretch": stretch, "corners": list(corners), "about": ""}


def config(rows, benches=("amp",)):
    return {"corners": ["typical", "slow", "fast"], "rows": rows,
            "benches": {bench: {"name": bench, "command": f"python3 benches/{bench}.py"} for bench in benches}}


def finished_run(out, name, corner, text, exit_code=0):
    folder = wire_loads.run_folder(out, name, corner)
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text(text)
    record = {"name": name, "corner": corner, "cwire": 3e-16, "command": "x", "exit": exit_code, "cpu_minutes": 1.0}
    (folder / "run.json").write_text(json.dumps(record))
    return folder


# MARGIN
def test_min_row_margin_on_both_sides():
    assert wire_loads.margin(12.0, low=10.0) == pytest.approx((2.0, 20.0))
    assert wire_loads.margin(8.0, low=10.0) == pytest.approx((-2.0, -20.0))


def test_max_row_margin_on_both_sides():
    assert wire_loads.margin(3.0, high=5.0) == pytest.approx((2.0, 40.0))
    assert wire_loads.margin(7.0, high=5.0) == pytest.approx((-2.0, -40.0))


def test_negative_limits_keep_the_sign_of_the_margin():
    # -80 dBc against at most -35 dBc is met by 45 dB, 129% of the limit's size
    assert wire_loads.margin(-80.0, high=-35.0) == pytest.approx((45.0, 100 * 45 / 35))
    assert wire_loads.margin(-20.0, high=-35.0) == pytest.approx((-15.0, -100 * 15 / 35))


def test_two_sided_row_takes_the_nearer_limit():
    assert wire_loads.margin(5.5, 4.0, 6.0) == pytest.approx((0.5, 100 * 0.5 / 6))
    assert wire_loads.margin(4.2, 4.0, 6.0) == pytest.approx((0.2, 5.0))
    assert wire_loads.margin(7.0, 4.0, 6.0) == pytest.approx((-1.0, -100 / 6))
    assert wire_loads.margin(3.0, 4.0, 6.0) == pytest.approx((-1.0, -25.0))


def test_zero_limit_has_no_share():
    assert wire_loads.margin(43.2, low=0.0) == (pytest.approx(43.2), None)


def test_margin_refuses_a_row_without_limit_or_a_nan():
    with pytest.raises(wire_loads.WireError):
        wire_loads.margin(1.0)
    with pytest.raises(wire_loads.WireError):
        wire_loads.margin(float("nan"), high=1.0)


def test_worst_of_repeated_values_in_either_order():
    low = row(low=10.0, high=None)
    high = row(low=None, high=10.0)
    assert wire_loads.worst([12.0, 11.0], low) == 11.0
    assert wire_loads.worst([11.0, 12.0], low) == 11.0
    assert wire_loads.worst([8.0, 9.0], high) == 9.0
    assert wire_loads.worst([9.0, 8.0], high) == 9.0


def test_margin_text_is_signed_with_unit_and_share():
    assert wire_loads.margin_text(8.0, row(low=10.0)) == "-2 dB (-20.0%)"
    assert wire_loads.margin_text(43.2, row(low=0.0, unit="%")) == "+43.2 %"


# FIGURES
def test_figures_are_read_with_repeats(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("locked = 1\nref_spur_dbc = -83.40\n\ncpu_s_per_ns = 6.1\ncpu_s_per_ns = 6.3\n")
    assert wire_loads.read_figures(path) == {"locked": [1.0], "ref_spur_dbc": [-83.4], "cpu_s_per_ns": [6.1, 6.3]}


@pytest.mark.parametrize("text", ["locked = 1\nthe loop locked\n", "locked = yes\n", "locked 1\n", "= 3\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(wire_loads.WireError):
        wire_loads.read_figures(path)


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(wire_loads.WireError):
        wire_loads.read_figures(tmp_path / "figures.txt")


def test_values_csv_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nband_overlap,typical,43.221,%,schematic\n"
                    "logic_bench,typical,0.0,,configured\n")
    assert wire_loads.read_values(path) == {("band_overlap", "typical"): 43.221, ("logic_bench", "typical"): 0.0}


@pytest.mark.parametrize("text", [
    "row,corner,value\nband_overlap,typical,43.2\n",
    "row,where,value,unit,netlist\nband_overlap,typical,forty,%,schematic\n",
    "row,where,value,unit,netlist\nband_overlap,typical\n",
    "row,where,value,unit,netlist\nband_overlap,typical,,%,schematic\n",
    "row,where,value,unit,netlist\nband_overlap,typical,43.2,%,schematic,extra\n",
    "row,where,value,unit,netlist\nband_overlap,typical,43.2,%,schematic\nband_overlap,typical,43.3,%,schematic\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_values_csv_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(wire_loads.WireError):
        wire_loads.read_values(path)


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(wire_loads.WireError):
        wire_loads.read_values(tmp_path / "values.csv")


# ROW ENTRIES
def test_entries_take_both_figures_and_name_each_miss(tmp_path):
    rows = [row("gain", "gain_db", low=10.0, corners=["typical", "slow", "fast"]),
            row("noise", "noise_nv", high=5.0, corners=["typical"])]
    finished_run(tmp_path, "amp", "typical", "gain_db = 12\n")
    finished_run(tmp_path, "amp", "slow", "gain_db = 9\n", exit_code=1)
    baseline = {("gain", "typical"): 13.0, ("gain", "slow"): 11.0, ("noise", "typical"): 4.0}
    found = {(entry["row"]["name"], entry["corner"]): entry
             for entry in wire_loads.entries(config(rows), tmp_path, baseline, {})}
    assert len(found) == 4
    assert (found["gain", "typical"]["nominal"], found["gain", "typical"]["doubled"]) == (13.0, 12.0)
    assert found["gain", "slow"]["doubled"] is None
    assert found["gain", "slow"]["doubled_reason"] == "run failed (exit 1)"
    assert found["gain", "fast"]["nominal_reason"] == "not in the baseline run"
    assert found["gain", "fast"]["doubled_reason"] == "not run yet"
    assert found["noise", "typical"]["doubled_reason"] == "no noise_nv in figures.txt"


def test_entries_refuse_a_nan_figure(tmp_path):
    finished_run(tmp_path, "amp", "typical", "gain_db = 12\ngain_db = nan\n")
    found = wire_loads.entries(config([row(low=10.0)]), tmp_path, {("gain", "typical"): 13.0}, {})
    assert found[0]["doubled"] is None and found[0]["doubled_reason"] == "gain_db is not a number"


def test_entries_mark_a_garbled_run_and_an_unfinished_one(tmp_path):
    rows = [row(low=10.0, corners=["typical", "slow"])]
    finished_run(tmp_path, "amp", "typical", "gain_db = 12\nTraceback\n")
    folder = finished_run(tmp_path, "amp", "slow", "")
    (folder / "run.json").write_text(json.dumps({"exit": None}))
    found = wire_loads.entries(config(rows), tmp_path, {}, {})
    assert found[0]["doubled_reason"].startswith("garbled figures.txt")
    assert found[1]["doubled_reason"] == "run did not finish"


def test_reference_folder_replaces_the_baseline(tmp_path):
    rows = [row(high=5.0)]
    reference = tmp_path / "reference"
    reference.mkdir()
    (reference / "figures.txt").write_text("gain_db = 4.5\n")
    finished_run(tmp_path, "amp", "typical", "gain_db = 4.8\n")
    found = wire_loads.entries(config(rows), tmp_path, {("gain", "typical"): 3.0}, {("amp", "typical"): reference})
    assert (found[0]["nominal"], found[0]["doubled"]) == (4.5, 4.8)
    assert found[0]["nominal_source"] == str(reference)


def test_summary_names_the_largest_loss_in_either_order():
    small = {"row": row("gain", low=10.0), "corner": "typical", "nominal": 13.0, "doubled": 12.5}
    large = {"row": row("noise", high=5.0), "corner": "slow", "nominal": 3.0, "doubled": 4.0}
    for found in ([small, large], [large, small]):
        text = wire_loads.summary(found)
        assert "Every binding row among them still holds" in text
        assert "noise at slow, from +2 dB to +1 dB (-20.0% of the limit)" in text


def test_summary_lists_a_missed_row():
    missed = {"row": row("gain", low=10.0), "corner": "fast", "nominal": 11.0, "doubled": 9.0}
    assert "these binding rows are missed: gain at fast." in wire_loads.summary([missed])


def test_rtl_bench_is_listed_and_not_run(tmp_path):
    rows = [dict(row("logic_bench", "failures", high=0.0, unit=""), bench="logic")]
    found = wire_loads.entries(config(rows, ("logic",)), tmp_path, {("logic_bench", "typical"): 0.0}, {})
    assert found[0]["nominal"] == 0.0
    assert found[0]["doubled"] is None and found[0]["skipped"]
    assert "no wire" in found[0]["doubled_reason"]


def test_report_fails_while_a_row_lacks_its_doubled_figure(tmp_path):
    configuration = config([row(low=10.0, corners=["typical"], stretch=True)])
    baseline = tmp_path / "values.csv"
    baseline.write_text("row,where,value,unit,netlist\ngain,typical,13,dB,schematic\n")
    document = tmp_path / "wire_loads.rst"
    assert wire_loads.report(configuration, tmp_path, baseline, {}, document) == 1
    assert "gain (stretch)" in document.read_text() and "not run yet" in document.read_text()
    finished_run(tmp_path, "amp", "typical", "gain_db = 12\n")
    assert wire_loads.report(configuration, tmp_path, baseline, {}, document) == 0
    assert "+2 dB (+20.0%)" in document.read_text()


def test_report_names_its_baseline_run_and_notes(tmp_path):
    configuration = config([row(low=10.0, corners=["typical"])])
    baseline = tmp_path / "values.csv"
    baseline.write_text("row,where,value,unit,netlist\ngain,typical,13,dB,schematic\n")
    finished_run(tmp_path, "amp", "typical", "gain_db = 12\n")
    document = tmp_path / "wire_loads.rst"
    assert wire_loads.report(configuration, tmp_path, baseline, {}, document, "``bash .ci/run`` at commit abc1234",
                             ["Every run at 0.30 fF is on the circuits of commit abc1234."]) == 0
    text = document.read_text()
    assert "sign-off run of ``bash .ci/run`` at commit abc1234 (``values.csv``)" in text
    assert "- Every run at 0.30 fF is on the circuits of commit abc1234." in text


def test_project_configuration_rows_and_corners():
    found = wire_loads.configuration()
    corners = wire_loads.bench_corners(found)
    assert corners["ring"] == ["typical", "slow", "fast"]
    assert corners["synth"] == ["typical"]
    assert wire_loads.skipped(found, "logic")
    with pytest.raises(wire_loads.WireError):
        wire_loads.jobs(found, ["logic"])


def test_runs_keep_to_the_corners_asked_for():
    found = wire_loads.configuration()
    assert wire_loads.jobs(found, ["regulator"], ["typical"]) == [("regulator", "typical")]
    assert wire_loads.jobs(found, ["regulator", "synth"], ["slow"]) == [("regulator", "slow")]
    with pytest.raises(wire_loads.WireError):
        wire_loads.jobs(found, ["regulator"], ["nominal"])


# RERUNS
def nominal_run(out, name, corner, text):
    folder = finished_run(out, name, corner, text)
    record = json.loads((folder / "run.json").read_text())
    (folder / "run.json").write_text(json.dumps(record | {"cwire": 1.5e-16, "commit": "abc1234"}))
    return folder


def rerun_document(path):
    head = "Doubled wire loads\n==================\n\n- Every run at 0.30 fF, the band plan, at commit a5dbe73.\n\n"
    rows = "Rows\n----\n\nold table\n\n"
    tail = "Wire shares\n-----------\n\nshares\n\nRuns\n----\n\nruns\n"
    path.write_text(head + rows + tail)
    return rows, tail


def test_rerun_section_takes_both_loads_from_its_own_runs(tmp_path):
    rows = [row("gain", "gain_db", low=10.0, corners=["typical", "slow"])]
    nominal_run(tmp_path / "nominal", "amp", "typical", "gain_db = 13\n")
    finished_run(tmp_path / "doubled", "amp", "typical", "gain_db = 12\n")
    document = tmp_path / "wire_loads.rst"
    old_rows, tail = rerun_document(document)
    assert wire_loads.replace_rerun_section(document, config(rows), ["amp"], ["typical"], tmp_path / "doubled",
                                            tmp_path / "nominal") == 0
    text = document.read_text()
    assert old_rows + wire_loads.RERUN_TITLE in text and text.endswith(tail)
    assert "- Every run of the Rows table at 0.30 fF," in text
    assert "13 dB" in text and "12 dB" in text and "-1 dB" in text and "| slow" not in text
    assert "amp_typical" in text and "0.15 fF" in text and "0.30 fF" in text
    finished_run(tmp_path / "doubled", "amp", "slow", "gain_db = 9\n")
    assert wire_loads.replace_rerun_section(document, config(rows), ["amp"], ["typical", "slow"], tmp_path / "doubled",
                                            tmp_path / "nominal") == 1
    again = document.read_text()
    assert again.count(wire_loads.RERUN_TITLE) == 1 and "not run yet" in again


def test_rerun_section_names_a_failed_run_and_refuses_a_document_without_shares(tmp_path):
    rows = [row("gain", "gain_db", low=10.0)]
    nominal_run(tmp_path / "nominal", "amp", "typical", "gain_db = 13\n")
    finished_run(tmp_path / "doubled", "amp", "typical", "amp bench failed\n", exit_code=1)
    document = tmp_path / "wire_loads.rst"
    rerun_document(document)
    assert wire_loads.replace_rerun_section(document, config(rows), ["amp"], ["typical"], tmp_path / "doubled",
                                            tmp_path / "nominal") == 1
    assert "run failed (exit 1)" in document.read_text()
    document.write_text("Doubled wire loads\n==================\n\nRows\n----\n\ntable\n")
    with pytest.raises(wire_loads.WireError):
        wire_loads.replace_rerun_section(document, config(rows), ["amp"], ["typical"], tmp_path / "doubled",
                                         tmp_path / "nominal")
    with pytest.raises(wire_loads.WireError):
        wire_loads.rerun_entries(config(rows), ["amp"], ["fast"], tmp_path / "doubled", tmp_path / "nominal")


# WIRE SHARES
def test_share_of_a_known_pair_and_in_either_order():
    assert wire_loads.wire_share(100.0, 110.0) == pytest.approx(10.0)
    assert wire_loads.wire_share(39.62, 49.39) == pytest.approx(24.66, abs=0.01)
    assert wire_loads.wire_share(110.0, 100.0) == pytest.approx(-9.0909, abs=1e-4)
    # a delay that scales with its whole node capacitance: 0.15 fF of wire on 0.6 fF of devices
    delay = lambda wire: 2.0 * (0.6 + wire)  # noqa: E731
    assert wire_loads.wire_share(delay(0.15), delay(0.30)) == pytest.approx(100 * 0.15 / 0.75)


def test_share_refuses_a_missing_or_garbled_delay():
    for pair in ((None, 1.0), (1.0, float("nan")), (0.0, 1.0), (-1.0, 1.0), ("12", 13.0)):
        with pytest.raises(wire_loads.WireError):
            wire_loads.wire_share(*pair)


def test_delay_after_the_last_earlier_edge():
    found = wire_loads.last_before([1.02e-9, 2.03e-9], [0.5e-9, 1.0e-9, 2.0e-9], 50e-12)
    assert found == pytest.approx([20e-12, 30e-12])
    with pytest.raises(wire_loads.WireError):
        wire_loads.last_before([1.2e-9], [1.0e-9], 50e-12)
    with pytest.raises(wire_loads.WireError):
        wire_loads.last_before([0.5e-9], [1.0e-9], 50e-12)


def ring_waves(period=400e-12, delay=20e-12, stop=8e-9, vdd=0.7):
    """Eight sine phases 1/8 period apart and full-swing outputs that follow each differential crossing by delay."""
    time = np.arange(0, stop, 0.25e-12)
    phases = [0.2 + 0.2 * np.sin(2 * np.pi * (time / period - k / 8)) for k in range(8)]
    outputs = [vdd / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * ((time - delay) / period - k / 8)))) for k in range(8)]
    return time, phases, outputs


def test_ring_timing_of_a_known_ring():
    time, phases, outputs = ring_waves()
    found = wire_loads.ring_timing_figures(time, phases, outputs, 0.7, 2e-9)
    assert found["ring_period_ps"] == pytest.approx(400, abs=0.05)
    assert found["buffer_delay_ps"] == pytest.approx(20, abs=0.3)
    time, phases, outputs = ring_waves(delay=40e-12)
    assert wire_loads.ring_timing_figures(time, phases, outputs, 0.7, 2e-9)["buffer_delay_ps"] == pytest.approx(40, abs=0.3)


def test_ring_timing_refuses_an_unsettled_or_short_record():
    time, phases, outputs = ring_waves()
    chirp = [0.35 * (1 + np.tanh(20 * np.sin(2 * np.pi * (time / 400e-12) * (1 + time / 40e-9))))] + outputs[1:]
    with pytest.raises(wire_loads.WireError, match="spread"):
        wire_loads.ring_timing_figures(time, phases, chirp, 0.7, 2e-9)
    with pytest.raises(wire_loads.WireError):
        wire_loads.ring_timing_figures(time, phases, outputs, 0.7, 7e-9)


def pump_waves(on_tau=2e-12, off_tau=3e-12, vdd=0.7, top=40e-6):
    time = np.arange(0, 1.8e-9, 0.2e-12)
    rise, fall = wire_loads.PUMP_EDGE_AT + 5e-12, wire_loads.PUMP_EDGE_AT + wire_loads.PUMP_PULSE + 5e-12
    up = vdd * ((time > rise) & (time < fall))
    current = np.where(time < rise, 0.0, top * (1 - np.exp(-(time - rise) / on_tau)))
    current = np.where(time < fall, current, current[np.searchsorted(time, fall)] * np.exp(-(time - fall) / off_tau))
    return time, up, current


def test_pump_timing_of_known_exponentials():
    found = wire_loads.pump_timing_figures(*pump_waves(), 0.7)
    assert found["turn_on_ps"] == pytest.approx(2 * np.log(100), abs=0.3)
    assert found["turn_off_ps"] == pytest.approx(3 * np.log(100), abs=0.3)
    assert found["pulse_current_ua"] == pytest.approx(40, rel=1e-3)
    swapped = wire_loads.pump_timing_figures(*pump_waves(on_tau=3e-12, off_tau=2e-12), 0.7)
    assert swapped["turn_on_ps"] > swapped["turn_off_ps"]


def test_pump_timing_refuses_a_dead_pump_or_no_pulse():
    time, up, current = pump_waves()
    with pytest.raises(wire_loads.WireError, match="uA"):
        wire_loads.pump_timing_figures(time, up, -current, 0.7)
    with pytest.raises(wire_loads.WireError, match="one pulse"):
        wire_loads.pump_timing_figures(time, np.zeros_like(up), current, 0.7)


def share_runs(out, corner="typical", skip=(), garble=()):
    """Timing runs at both loads whose delays grow by 10% with the doubled wires."""
    for run in wire_loads.SHARE_RUNS:
        for cwire, scale in ((wire_loads.NOMINAL, 1.0), (wire_loads.DOUBLED, 1.1)):
            name = wire_loads.share_run_name(run, cwire)
            if (run, cwire) in skip:
                continue
            figures = [figure for _, source, figure, _ in wire_loads.SHARE_FIGURES if source == run]
            text = "".join(f"{figure} = {20 * scale}\n" for figure in figures)
            if (run, cwire) in garble:
                text = "pfd bench failed\n"
            finished_run(out, name, corner, text)


def test_share_section_of_complete_runs(tmp_path):
    share_runs(tmp_path)
    rows = wire_loads.share_rows(tmp_path, ["typical"])
    assert len(rows) == len(wire_loads.SHARE_FIGURES)
    assert all(entry["share"] == pytest.approx(10.0) for entry in rows)
    text = "\n".join(wire_loads.share_section(tmp_path, ["typical"]))
    assert "10.00%" in text and "missing" not in text
    assert "share_divider_0p30ff_typical" in text


def test_share_section_names_a_missing_or_garbled_run(tmp_path):
    share_runs(tmp_path, skip={("divider", wire_loads.DOUBLED)}, garble={("pfd", wire_loads.NOMINAL)})
    rows = {(entry["run"], entry["figure"]): entry for entry in wire_loads.share_rows(tmp_path, ["typical"])}
    assert rows["divider", "delay_ps"]["share"] is None and rows["divider", "delay_ps"]["reason"] == "not run yet"
    assert rows["pfd", "reset_ps"]["share"] is None and "garbled" in rows["pfd", "reset_ps"]["reason"]
    text = "\n".join(wire_loads.share_section(tmp_path, ["typical"]))
    assert "3 of 10 shares are missing" in text


def test_a_delay_that_falls_is_named_apart(tmp_path):
    share_runs(tmp_path)
    folder = wire_loads.run_folder(tmp_path, wire_loads.share_run_name("pump_timing", wire_loads.DOUBLED), "typical")
    (folder / "figures.txt").write_text("turn_on_ps = 19\nturn_off_ps = 22\n")
    text = " ".join(wire_loads.share_section(tmp_path, ["typical"]))
    assert "gives no share: pump, UP rise to the current within 1%, typical (-5.00%)" in text
    assert "The shares run from 10.00%" in text


def test_share_section_is_replaced_alone(tmp_path):
    share_runs(tmp_path)
    document = tmp_path / "wire_loads.rst"
    head = "Doubled wire loads\n==================\n\n- A note.\n\nRows\n----\n\ntable\n\n"
    stale = "- The wire shares did not run on the present circuits: the held loop found no\n  operating point.\n"
    tail = "Band plan at 0.8 of schematic speed\n-----------------------------------\n\nbands\n"
    document.write_text(head.replace("- A note.\n", "- A note.\n" + stale)
                        + "Wire shares\n-----------\n\nThe wire shares are missing.\n\n" + tail)
    assert wire_loads.replace_share_section(document, tmp_path, ["typical"]) == 0
    text = document.read_text()
    assert text.startswith(head) and text.endswith(tail)
    assert "The wire shares are missing." not in text and "10.00%" in text
    document.write_text(head + tail)
    with pytest.raises(wire_loads.WireError):
        wire_loads.replace_share_section(document, tmp_path, ["typical"])


# BAND PLAN
def test_secant_step_lands_on_a_linear_period():
    period = lambda load: 400e-12 * (1 + load / 80e-15)  # noqa: E731
    loads = [0.0, 10e-15]
    step = wire_loads.next_load(loads, [period(load) for load in loads], period(0.0) / 0.8)
    assert step == pytest.approx(20e-15)


def test_secant_step_refuses_a_ring_that_did_not_slow():
    with pytest.raises(wire_loads.WireError):
        wire_loads.next_load([0.0, 10e-15], [400e-12, 399e-12], 500e-12)


# RING DECKS
def ring_decks(phase_load=None):
    return {
        "netlist": ring.oscillator_netlist(0.7, 0.425, phase_load=phase_load),
        "netlist divider": ring.oscillator_netlist(0.665, 0.35, 9, divider=True, phase_load=phase_load),
        "netlist loaded": ring.oscillator_netlist(0.735, 0.5, 6, loaded=True, phase_load=phase_load),
        "sweep": ring.sweep_deck(0.7, 0.35, [0, 1, 3, 2], [3e-9, 2.5e-9, 2.5e-9, 2e-9], phase_load=phase_load)[0],
        "sweep cold": ring.sweep_deck(0.665, 0.425, [7], [2.75e-9], -20.0, 2e-12, 2.0, phase_load=phase_load)[0],
    }


@pytest.fixture
def bench_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))


def test_default_ring_decks_are_those_of_the_signed_off_bench(bench_environment):
    # Hashes of the decks that the ring bench wrote before the phase load existed, header and the
    # later node shunt left out. A deliberate change of the ring decks changes them too.
    expected = {"netlist": "6ce8052e6cc828c2", "netlist divider": "e9c3b064ef485eaf",
                "netlist loaded": "42fa5c7496f5e18f", "sweep": "6e1ae6b1e159e421", "sweep cold": "2b4b08e231ec9e64"}
    head = simulate.header_lines()
    found = {name: hashlib.sha256(text.replace(head, "HEADER").replace(f" {ring.SHUNT}", "").encode()).hexdigest()[:16]
             for name, text in ring_decks().items()}
    assert found == expected
    startup = ring.startup_deck(0.7, 0.4037, 10).replace(head, "HEADER").replace(f" {ring.SHUNT}", "")
    assert hashlib.sha256(startup.encode()).hexdigest()[:16] == "3b8a33692969cb02"


def test_phase_load_adds_one_capacitor_on_each_phase_and_nothing_else(bench_environment):
    block = "\n\n* EXTRA PHASE LOAD\n" + "\n".join(f"cphase_load{k} p{k} 0 4e-15" for k in range(8))
    bare, loaded = ring_decks(), ring_decks(4e-15)
    for name in bare:
        assert loaded[name].count(block) == 1, name
        assert loaded[name].replace(block, "") == bare[name], name
        assert "cphase_load" not in bare[name]


def band_runs(out, hold_frequencies):
    finished_run(out, "band_search", "typical", "band_in_use = 7\nschematic_ghz = 2.51\nslowed_ghz = 2.008\n"
                 "speed = 0.8\nphase_load_ff = 18.7\ntries = 2\n")
    folder = finished_run(out, "band_plan", "typical", "band_overlap_pct = 16.8\nband_reach_pct = 37.2\n")
    rows = ["band,ghz_at_350mv,ghz_at_425mv,ghz_at_500mv"]
    rows += [f"{band},{0.6 * value:.4f},{value:.4f},{1.4 * value:.4f}" for band, value in enumerate(hold_frequencies)]
    (folder / "bands.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_band_plan_names_the_band_nearest_the_target(tmp_path):
    band_runs(tmp_path, [2.9, 2.7, 2.45, 2.3])
    text = "\n".join(wire_loads.band_section(tmp_path, ["typical"], {("band_overlap", "typical"): 33.1}))
    assert "2 (2.450 GHz, -2.0%)" in text
    assert "end code" not in text
    assert "33.1%" in text and "16.8%" in text


def test_band_plan_flags_an_end_code_and_a_garbled_table(tmp_path):
    folder = band_runs(tmp_path, [2.2, 2.1, 2.0])
    text = "\n".join(wire_loads.band_section(tmp_path, ["typical"], {}))
    assert "0 (2.200 GHz, -12.0%)" in text and "end code at typical (band 0" in text
    (folder / "bands.csv").write_text("band,a,b,c\n0,1.2\n")
    assert "bands.csv unreadable" in "\n".join(wire_loads.band_section(tmp_path, ["typical"], {}))


def test_a_run_gives_the_bench_its_seed_workers(tmp_path):
    command = ["python3", "-c", "import os; print('workers', os.environ['GAZFA_WORKERS'])"]
    record = wire_loads.run_one(tmp_path, "spacing", "typical", command, 0.3e-15, seed_workers=3)
    assert record["exit"] == 0 and record["seed_workers"] == 3
    assert (tmp_path / "spacing_typical" / "figures.txt").read_text().split() == ["workers", "3"]
    with pytest.raises(wire_loads.WireError):
        wire_loads.run_pool([("spacing", "typical", command)], 1, tmp_path, 0.3e-15, seed_workers=0)
