import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import power  # noqa: E402
import power_logic  # noqa: E402
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 4e-9


# CYCLE AVERAGE
def square(cycles, high=3.0, low=1.0, step=0.37e-12):
    """High for the first half of every REF period and low for the second, on a grid that misses the edges."""
    time = np.arange(0.0, cycles * PERIOD + step, step)
    values = np.where((time % PERIOD) < PERIOD / 2, high, low)
    edges = np.arange(cycles + 1) * PERIOD
    return time, values, edges


def test_whole_cycles_give_the_mean():
    time, values, edges = square(6)
    assert power.cycle_average(time, values, edges, 1, 4) == pytest.approx(2.0, abs=2e-3)
    assert power.cycle_average(time, 2 * values, edges, 1, 4) == pytest.approx(4.0, abs=4e-3)


def test_a_half_cycle_too_many_shows():
    time, values, edges = square(6)
    late = edges + PERIOD / 2
    assert power.cycle_average(time, values, late[:5], 0, 4) == pytest.approx(2.0, abs=2e-3)
    extra = np.array([edges[1], edges[3] + PERIOD / 2])
    assert power.cycle_average(time, values, extra, 0, 1) == pytest.approx(2.2, abs=3e-3)


def test_a_sine_averages_to_its_offset_from_any_phase():
    time = np.linspace(0, 6 * PERIOD, 20001)
    values = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD + 0.7)
    edges = np.arange(7) * PERIOD + 0.3e-9
    assert power.cycle_average(time, values, edges[:6], 0, 5) == pytest.approx(1e-3, rel=1e-5)


def test_a_window_past_the_edges_or_the_record_fails():
    time, values, edges = square(4)
    with pytest.raises(power.BenchError):
        power.cycle_average(time, values, edges, 1, 4)
    with pytest.raises(power.BenchError):
        power.cycle_average(time, values, edges + PERIOD, 1, 3)
    with pytest.raises(power.BenchError):
        power.cycle_average(time, values, edges, 0, 0)


# SUPPLY SPLIT
def currents(**overrides):
    """ngspice's sign: the current of a supply that feeds a load is negative."""
    found = {name: -0.1e-3 for name in power.SUPPLIES} | {"ring_power": 0.3e-3}
    return found | overrides


def test_the_ring_is_charged_its_vreg_power_and_the_regulator_the_rest():
    found = power.block_powers(currents(regulator=-1.0e-3), 0.7)
    assert found["ring"] == pytest.approx(0.3e-3)
    assert found["regulator"] == pytest.approx(0.7e-3 - 0.3e-3)
    assert found["pump"] == pytest.approx(0.07e-3)
    assert sum(found.values()) == pytest.approx(0.7 * (1.0e-3 + 6 * 0.1e-3))


def test_a_supply_current_of_the_wrong_sign_fails():
    with pytest.raises(power.BenchError):
        power.block_powers(currents(pfd=0.1e-3), 0.7)


def test_a_ring_drawing_more_than_the_regulator_fails():
    with pytest.raises(power.BenchError):
        power.block_powers(currents(regulator=-0.2e-3), 0.7)


# SPLIT NETLIST
def test_every_block_of_the_ip_gets_its_own_supply():
    text, ports = power.split_supplies((ROOT / "spice" / "gazfa.sp").read_text())
    assert ports[:7] == [f"VDD_{name.upper()}" for name in power.SUPPLIES]
    assert ports[-2:] == ["VREG", "VREG_RING"]
    assert not power.VDD_TOKEN.search(text)
    lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if line[:1] in ("X", "N")}
    assert lines["xring"][1] == "VREG_RING"
    assert lines["xregulator"][1] == "VDD_REGULATOR" and lines["xregulator"][6] == "vreg"
    assert lines["xbuffer5"][1] == "VDD_BUFFERS"
    assert lines["np_iso3"][3:5] == ["VDD_BUFFERS", "VDD_BUFFERS"]
    assert lines["xsynthesizer"][1] == "VDD_SYNTHESIZER"
    assert lines["xfilter"][1] == "VSS"


def test_a_block_on_vdd_outside_the_split_fails():
    text = (ROOT / "spice" / "gazfa.sp").read_text()
    extra = text.replace("* WIRE LOADS", "Xspare VDD VSS ref spare_out pfd_inverter\n* WIRE LOADS")
    with pytest.raises(power.BenchError):
        power.split_supplies(extra)
    with pytest.raises(power.BenchError):
        power.split_supplies(text.replace("Xbuffer7 VDD", "Xbuffer7 VSS"))
    with pytest.raises(power.BenchError):
        power.split_supplies(text.replace(".subckt gazfa ", ".subckt other "))


# LOCK
def lock_edges(errors=None, periods=None):
    reference = 10e-9 + np.arange(10) * PERIOD
    feedback = reference + (np.zeros(10) if errors is None else np.asarray(errors))
    clock = 10.1e-9 + np.arange(80) * 500e-12
    if periods is not None:
        clock = clock[0] + np.concatenate([[0.0], np.cumsum(periods)])
    return reference, feedback, clock


def test_lock_in_the_window_passes():
    reference, feedback, clock = lock_edges(errors=np.full(10, 2e-12))
    worst, off = power.lock_check(reference, feedback, clock, reference[2], reference[7])
    assert worst == pytest.approx(2e-12)
    assert off == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("error", [6e-12, -6e-12])
def test_a_phase_error_over_the_tolerance_fails(error):
    errors = np.zeros(10)
    errors[5] = error
    with pytest.raises(power.BenchError):
        power.lock_check(*lock_edges(errors=errors), 10e-9 + 2 * PERIOD, 10e-9 + 7 * PERIOD)


def test_an_error_outside_the_window_is_not_read():
    errors = np.zeros(10)
    errors[0] = 30e-12
    reference, feedback, clock = lock_edges(errors=errors)
    power.lock_check(reference, feedback, clock, reference[2], reference[7])


def test_a_missing_feedback_edge_fails():
    reference, feedback, clock = lock_edges()
    with pytest.raises(power.BenchError):
        power.lock_check(reference, np.delete(feedback, 4), clock, reference[2], reference[7])


@pytest.mark.parametrize("period", [494e-12, 506e-12])
def test_an_output_period_off_500_ps_fails(period):
    periods = np.full(79, 500e-12)
    periods[30] = period
    reference, feedback, clock = lock_edges(periods=periods)
    with pytest.raises(power.BenchError):
        power.lock_check(reference, feedback, clock, reference[2], reference[7])


# LOCK POINT
def test_the_correction_moves_vctrl_against_the_frequency_error():
    lower, _ = power.corrected_setting(0.425, 16e9, 2.5008e9, 7.7e-9)
    higher, _ = power.corrected_setting(0.425, 16e9, 2.4992e9, 7.7e-9)
    assert lower == pytest.approx(0.425 - 0.05e-3)
    assert higher == pytest.approx(0.425 + 0.05e-3)


def test_the_first_feedback_edge_scales_with_the_ring_period():
    _, edge = power.corrected_setting(0.425, 16e9, 2.5e9 * 1.001, 8e-9)
    assert edge == pytest.approx(8e-9 * 1.001)


def test_the_open_loop_frequency_and_first_edge():
    time = np.arange(0, 14e-9, 1e-12)
    output = 0.35 + 0.35 * np.sin(2 * np.pi * 2.501e9 * time)
    feedback = np.where(time > 7.7e-9, 0.7, 0.0)
    frequency, first = power.open_loop_edges(time, {"ph0": output, "fb": feedback}, 0.7, 14e-9)
    assert frequency == pytest.approx(2.501e9, rel=1e-5)
    assert first == pytest.approx(7.7e-9, abs=1e-12)
    with pytest.raises(power.BenchError):
        power.open_loop_edges(time, {"ph0": output, "fb": np.zeros_like(time)}, 0.7, 14e-9)


# OPENSTA REPORTS
def test_the_power_report_is_read():
    found = power_logic.parse_power((CASES / "power_sta_report.txt").read_text())
    assert found["total"] == pytest.approx(found["internal"] + found["switching"] + found["leakage"], rel=1e-3)
    assert 1e-5 < found["total"] < 1e-1


@pytest.mark.parametrize("name", ["power_sta_garbled.txt", "power_sta_empty.txt"])
def test_a_garbled_or_empty_power_report_fails(name):
    with pytest.raises(power_logic.LogicPowerError):
        power_logic.parse_power((CASES / name).read_text())


def test_the_annotation_report_is_read():
    found = power_logic.parse_annotation((CASES / "power_sta_report.txt").read_text())
    assert 0 < found["annotated"] <= found["pins"]


def test_an_annotation_of_nothing_fails():
    with pytest.raises(power_logic.LogicPowerError):
        power_logic.parse_annotation((CASES / "power_sta_unannotated.txt").read_text())
    with pytest.raises(power_logic.LogicPowerError):
        power_logic.parse_annotation("")


def test_a_vcd_that_annotates_nothing_fails(tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA is not installed")
    libs = power_logic.libraries(tmp_path, ["asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"])
    netlist = tmp_path / "tiny.v"
    netlist.write_text((CASES / "power_tiny.v").read_text())
    vcd = tmp_path / "activity.vcd"
    vcd.write_text((CASES / "power_tiny_activity.txt").read_text())
    design = power_logic.netlist_design(netlist, "tiny")
    found = power_logic.sta_power(tmp_path, libs, design, vcd, "power_tb/dut", {"A": 2000})
    assert found["annotated"] >= 2
    with pytest.raises(power_logic.LogicPowerError):
        power_logic.sta_power(tmp_path, libs, design, vcd, "power_tb/other", {"A": 2000})


def test_platform_needs_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(power_logic.LogicPowerError, match="FLOW_HOME"):
        power_logic.platform()
    monkeypatch.setenv("FLOW_HOME", "/somewhere/flow")
    assert power_logic.platform() == Path("/somewhere/flow/platforms/asap7")


# GLOBALLY ROUTED LOGIC
def test_the_cell_count_is_read():
    assert power_logic.count((CASES / "power_netlist_cells.txt").read_text(), "CELLS") == 10379


@pytest.mark.parametrize("text", [(CASES / "power_netlist_garbled.txt").read_text(), "CELLS 0\n",
                                  "CELLS 10379\nCELLS 10380\n", "[ERROR ODB-0001] no database\n", ""])
def test_a_missing_or_garbled_cell_count_fails(text):
    with pytest.raises(power_logic.LogicPowerError):
        power_logic.count(text, "CELLS")


def test_the_flow_stops_after_the_clock_tree(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", "/somewhere/flow")
    called = []
    monkeypatch.setattr(power_logic, "tool", lambda command, *args, **keywords: called.append(command))
    with pytest.raises(power_logic.LogicPowerError, match="4_cts.odb"):
        power_logic.clock_tree(tmp_path)
    assert "cts" in called[0] and "grt" not in called[0] and "NUM_CORES=1" in called[0]
    command = flow.make_command(["cts"], power_logic.FLOW_CORES, tmp_path / "flow")
    assert command[:3] == ["make", "-C", str(ROOT / "flow")]
    assert f"WORK_HOME={tmp_path / 'flow'}" in command


def test_the_flow_needs_flow_home(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(power_logic.LogicPowerError, match="FLOW_HOME"):
        power_logic.clock_tree(tmp_path)


def test_the_flow_runs_without_the_calling_make_variables():
    outer = {"PATH": "/usr/bin", "FLOW_HOME": "/somewhere/flow", "MAKEFLAGS": " -- CORNER=typical",
             "MAKELEVEL": "1", "MAKEOVERRIDES": "${-*-command-variables-*-}", "MFLAGS": ""}
    assert flow.make_environment(outer) == {"PATH": "/usr/bin", "FLOW_HOME": "/somewhere/flow"}


@pytest.mark.parametrize("command", [["true"], ["false"]])
def test_a_flow_that_leaves_no_database_fails(monkeypatch, tmp_path, command):
    monkeypatch.setattr(flow, "make_command", lambda targets, threads, work: command)
    with pytest.raises(power_logic.LogicPowerError, match="4_cts.odb|failed"):
        power_logic.clock_tree(tmp_path)


def test_a_tool_past_its_time_fails(tmp_path):
    with pytest.raises(power_logic.LogicPowerError, match="ran past"):
        power_logic.tool(["sleep", "30"], tmp_path, "sleep", 0.02)


def test_the_netlist_leaves_out_the_physical_cells():
    script = power_logic.netlist_script(Path("4_cts.odb"), Path("netlist.v"))
    written = [line for line in script.splitlines() if line.startswith("write_verilog")]
    assert written == ["write_verilog -remove_cells {TAPCELL* FILLER* DECAP*} netlist.v"]


def test_the_wires_come_from_the_global_routes(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/somewhere/flow")
    design, parasitics = power_logic.routed_design(Path("5_1_grt.odb"))
    lines = power_logic.sta_script([Path("a.lib")], design, Path("activity.vcd"), "power_tb/dut",
                                   power_logic.CLOCKS, parasitics).splitlines()
    order = [next(index for index, line in enumerate(lines) if line.startswith(start)) for start in
             ["read_liberty", "read_db", "create_clock -name QUARTER -period 2000", "set_propagated_clock",
              "source /somewhere/flow/platforms/asap7/setRC.tcl", "estimate_parasitics -global_routing",
              "read_vcd -scope power_tb/dut", "report_power"]]
    assert order == sorted(order)


def test_the_wires_come_from_the_placement(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/somewhere/flow")
    design, parasitics = power_logic.placed_design(Path("4_cts.odb"))
    lines = power_logic.sta_script([Path("a.lib")], design, Path("activity.vcd"), "power_tb/dut",
                                   power_logic.CLOCKS, parasitics).splitlines()
    order = [next(index for index, line in enumerate(lines) if line.startswith(start)) for start in
             ["read_liberty", "read_db 4_cts.odb", "create_clock -name QUARTER -period 2000", "set_propagated_clock",
              "source /somewhere/flow/platforms/asap7/setRC.tcl", "if {[llength [get_cells -quiet clkbuf_*]] == 0}",
              "estimate_parasitics -placement", "read_vcd -scope power_tb/dut", "report_power"]]
    assert order == sorted(order)
    assert not any("global_routing" in line or "read_spef" in line for line in lines)


def test_the_extracted_wires_come_from_the_spef():
    design, parasitics = power_logic.extracted_design(Path("6_final.odb"), Path("6_final.spef"))
    assert design == ["read_db 6_final.odb"]
    assert parasitics == ["set_propagated_clock [all_clocks]", "read_spef 6_final.spef"]


def test_a_comparison_needs_every_stage_of_the_flow(tmp_path):
    for name in ["4_cts.odb", "5_1_grt.odb", "6_final.odb"]:
        (tmp_path / name).write_text("x")
    with pytest.raises(power_logic.LogicPowerError, match="6_final.spef"):
        power_logic.wire_sources(tmp_path)
    (tmp_path / "6_final.spef").write_text("x")
    sources = power_logic.wire_sources(tmp_path)
    assert [database.name for database, _ in sources.values()] == ["4_cts.odb", "5_1_grt.odb", "6_final.odb"]
    assert sources["extracted"][1](sources["extracted"][0])[1][-1] == f"read_spef {tmp_path / '6_final.spef'}"
