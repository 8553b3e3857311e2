import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# TIMING REPORTS
def test_a_timing_report_is_read_in_ps():
    found = flow.parse_timing(case("flow_timing_slow.rpt"), "slow")
    assert found["setup_slack_ps"] == pytest.approx(37.25)
    assert found["hold_slack_ps"] == pytest.approx(18.5)
    fast = flow.parse_timing(case("flow_timing_fast.rpt"), "fast")
    assert fast["hold_slack_ps"] == pytest.approx(-6.125)
    assert fast["hold_tns_ps"] == pytest.approx(-20.5)


@pytest.mark.parametrize("name", ["flow_timing_truncated.rpt", "flow_timing_garbled.rpt",
                                  "flow_timing_unconstrained.rpt"])
def test_a_broken_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(case(name), "slow")


def test_an_empty_timing_report_or_the_wrong_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", "slow")
    with pytest.raises(flow.FlowError, match="fast corner"):
        flow.parse_timing(case("flow_timing_fast.rpt"), "slow")


def test_the_worst_corner_is_taken_in_either_order():
    slow = flow.parse_timing(case("flow_timing_slow.rpt"), "slow")
    fast = flow.parse_timing(case("flow_timing_fast.rpt"), "fast")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(reports, "setup_slack_ps") == (pytest.approx(37.25), "slow")
        assert flow.worst(reports, "hold_slack_ps") == (pytest.approx(-6.125), "fast")
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup_slack_ps")


# VIOLATIONS
def test_router_violations_are_counted():
    assert flow.parse_route_drc(case("flow_route_drc.rpt")) == 3
    assert flow.parse_route_drc("") == 0
    with pytest.raises(flow.FlowError):
        flow.parse_route_drc("[ERROR DRT-0001] something else\n")


def test_the_router_metric_is_read_and_a_missing_one_fails():
    assert flow.route_metric(case("flow_route_metrics.json")) == 3
    with pytest.raises(flow.FlowError):
        flow.route_metric(case("flow_route_metrics_missing.json"))
    with pytest.raises(flow.FlowError):
        flow.route_metric("{\"detailedroute__route__drc_errors\": ")


def test_the_design_area_is_read():
    assert flow.parse_final_design(case("flow_finish.rpt")) == (pytest.approx(1234.5), pytest.approx(46.0))
    with pytest.raises(flow.FlowError):
        flow.parse_final_design("Design area um^2\n")


# WHOLE RUN FOLDER
def run_folder(tmp_path, skip=None, router_metric=None):
    work = tmp_path / "work"
    reports, results, logs = flow.reports_dir(work), flow.results_dir(work), flow.logs_dir(work)
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    files = {reports / "timing_slow.rpt": case("flow_timing_slow.rpt"),
             reports / "timing_fast.rpt": case("flow_timing_fast.rpt"),
             reports / "5_route_drc.rpt": case("flow_route_drc.rpt"),
             logs / "5_2_route.json": router_metric or case("flow_route_metrics.json"),
             logs / "6_report.log": case("flow_finish.rpt"),
             reports / "synth_stat.txt": "     8826 1.05E+03 cells\n",
             results / "6_final.odb": "", results / "6_final.spef": ""}
    for path, text in files.items():
        if path.name != skip:
            path.write_text(text)
    return work


def test_a_whole_run_folder_gives_its_figures(tmp_path):
    found = flow.figures(run_folder(tmp_path))
    assert found["router"] == 3
    assert found["synthesis_cells"] == 8826
    assert found["timing"]["fast"]["hold_slack_ps"] == pytest.approx(-6.125)


@pytest.mark.parametrize("skip", ["timing_fast.rpt", "5_route_drc.rpt", "5_2_route.json", "6_report.log",
                                  "6_final.spef"])
def test_a_missing_file_fails(tmp_path, skip):
    with pytest.raises(flow.FlowError):
        flow.figures(run_folder(tmp_path, skip=skip))


def test_a_router_count_that_disagrees_with_its_report_fails(tmp_path):
    work = run_folder(tmp_path, router_metric="{\"detailedroute__route__drc_errors\": 0}")
    with pytest.raises(flow.FlowError, match="disagree|reports 0"):
        flow.figures(work)


def test_flow_home_is_needed(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.build(tmp_path / "flow.log", tmp_path / "work")


def test_the_tools_are_found():
    for name in ("openroad", "yosys", "klayout"):
        assert shutil.which(name), f"{name} is not installed"



def test_placement_runs_on_one_thread_and_the_routing_on_the_flow_threads(monkeypatch, tmp_path):
    called = []

    def fake_run(command, **options):
        called.append(command)
        return subprocess.CompletedProcess(command, 2 if "finish" in command and failing else 0)

    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", fake_run)
    failing = False
    flow.build(tmp_path / "flow.log", tmp_path / "work")
    assert [command[3:-2] for command in called] == [["cts"], ["finish", "timing"]]
    assert [command[-2] for command in called] == ["NUM_CORES=1", f"NUM_CORES={flow.THREADS}"]
    failing = True
    with pytest.raises(flow.FlowError, match="in finish timing"):
        flow.build(tmp_path / "flow.log", tmp_path / "work")
