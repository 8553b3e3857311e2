import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
import gate_level  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODELS = """
module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
endmodule
module DFFASRHQNx1_ASAP7_75t_L (QN, D, RESETN, SETN, CLK);
endmodule
module ICGx1_ASAP7_75t_R (GCLK, ENA, SE, CLK);
endmodule
"""


# NETLIST
def test_flip_flops_are_found_by_their_cell_and_named_as_the_netlist_spells_them():
    sequential = gate_level.sequential_cells([MODELS])
    assert sequential == {"DFFASRHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_L"}
    names = gate_level.flops((CASES / "gate_netlist.v").read_text(), sequential)
    assert names == ["\\synth_block.C[3]$_DFF_PN1_", "count_reg"]


def test_a_netlist_without_flip_flops_or_models_without_a_d_pin_fail():
    with pytest.raises(gate_level.GateLevelError):
        gate_level.flops("module gazfa_logic(REF);\n  input REF;\nendmodule\n", {"DFFASRHQNx1_ASAP7_75t_R"})
    with pytest.raises(gate_level.GateLevelError):
        gate_level.sequential_cells(["module ICGx1_ASAP7_75t_R (GCLK, ENA, SE, CLK);\nendmodule\n"])
    with pytest.raises(gate_level.GateLevelError):
        gate_level.flop_tasks([])


def test_physical_cells_get_empty_modules_once_each():
    text = gate_level.physical_modules((CASES / "gate_netlist.v").read_text())
    assert text == ("module FILLERxp5_ASAP7_75t_R;\nendmodule\n"
                    "module TAPCELL_ASAP7_75t_R;\nendmodule\n")


def test_every_flip_flop_is_forced_and_released_by_its_escaped_name():
    text = gate_level.flop_tasks(["\\synth_block.C[3]$_DFF_PN1_", "count_reg"])
    assert "localparam int FLOPS = 2;" in text
    assert "    force dut.\\synth_block.C[3]$_DFF_PN1_ .D = scramble_bits[0];" in text
    assert "    force dut.count_reg .D = scramble_bits[1];" in text
    assert "    release dut.\\synth_block.C[3]$_DFF_PN1_ .D;" in text
    assert text.count("release dut.") == 2


# LOOP MODEL
def test_the_curve_table_is_floored_below_and_kept_above():
    vhold, curves = gate_level.logic.read_curves(gate_level.CURVES)
    plain = gate_level.logic.curve_table(vhold, curves).splitlines()
    floored = gate_level.floored_table(vhold, curves, 0.5e9).splitlines()
    assert floored[0] == plain[0]
    assert len(floored) == len(plain) == 17
    for before, after in zip(plain[1:], floored[1:]):
        pairs = [(float(a), float(b)) for a, b in zip(before.split(), after.split())]
        assert len(pairs) == 701
        assert all(b == (a if a >= 0.5e9 else 0.5e9) for a, b in pairs)
    band_15 = [float(value) for value in floored[16].split()]
    assert band_15[0] == 0.5e9 and band_15[425] == pytest.approx(1.93e9, rel=0.01)
    with pytest.raises(gate_level.GateLevelError):
        gate_level.floored_table(vhold, curves, 0.0)


# RESULTS
def output(**changes):
    values = {"locked": 1, "lock_ns": 1904, "unknown_outputs": 0, "interval_checks": 473, "quarter_checks": 1657,
              "load_unknowns": 0, "reset_mismatches": 0, "groups_checked": 1056, "word_errors": 0} | changes
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_a_run_is_read():
    found = gate_level.checked(gate_level.run_counts(output(unknown_outputs=7), "run"), "run")
    assert found["unknown_outputs"] == 7
    assert found["lock_ns"] == 1904


@pytest.mark.parametrize("text", [output(unknown_outputs=None), output(unknown_outputs="x"),
                                  output(unknown_outputs=-1), output(locked=2), output() + "word_errors = 0\n",
                                  output(lock_ns=None), ""])
def test_a_missing_or_garbled_line_fails(text):
    with pytest.raises(gate_level.GateLevelError):
        gate_level.run_counts(text, "run")


@pytest.mark.parametrize("changes", [{"locked": 0, "lock_ns": None}, {"interval_checks": 12},
                                     {"groups_checked": 40}])
def test_a_run_that_never_reached_its_checks_fails(changes):
    values = gate_level.run_counts(output(**changes), "run")
    with pytest.raises(gate_level.GateLevelError):
        gate_level.checked(values, "run")


def test_runs_add_up_and_the_latest_lock_is_taken_in_either_order():
    early = gate_level.run_counts(output(unknown_outputs=3, lock_ns=1776, word_errors=1), "early")
    late = gate_level.run_counts(output(unknown_outputs=5, lock_ns=1904, reset_mismatches=2), "late")
    for runs in ({0: early, 11: late}, {11: late, 0: early}):
        found = gate_level.totals(runs)
        assert found["unknown_outputs"] == 8
        assert found["reset_mismatches"] == 2
        assert found["word_errors"] == 1
        assert found["lock_us"] == pytest.approx(1.904)
        assert found["runs"] == 2
    with pytest.raises(gate_level.GateLevelError):
        gate_level.totals({})


def test_the_flow_bench_fails_without_a_routed_netlist(tmp_path):
    with pytest.raises(flow.FlowError, match="no netlist"):
        flow.gate_reset(tmp_path, tmp_path / "work")


# SHORT CASES ON A STAND-IN NETLIST
# The stand-in locks at once and holds the chosen output bits unknown, so each count has a known answer.
@pytest.fixture(scope="module")
def stub_bench(tmp_path_factory):
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the platform's cell models cannot be found")
    where = tmp_path_factory.mktemp("gate_stub") / "Run Folder"  # capitals and a space, as a clone may have
    return gate_level.compile_bench(CASES / "gate_stub_logic.v", where), where


def stub_run(stub_bench, unknown, seed=0):
    image, where = stub_bench
    return gate_level.run_counts(gate_level.simulate(image, seed, where, [f"+unknown={unknown}"]), unknown)


def test_known_outputs_count_nothing(stub_bench):
    found = stub_run(stub_bench, "none")
    assert found["locked"] == 1
    assert found["unknown_outputs"] == 0
    assert found["interval_checks"] > 250 and found["quarter_checks"] > 1000


def test_each_unknown_bit_counts_at_every_check(stub_bench):
    found = stub_run(stub_bench, "two")
    assert found["unknown_outputs"] == 2 * found["interval_checks"]


def test_an_unknown_carry_counts_at_every_check_edge_and_load(stub_bench):
    found = stub_run(stub_bench, "carry")
    assert found["load_unknowns"] > 0
    assert found["unknown_outputs"] == found["interval_checks"] + found["quarter_checks"] + found["load_unknowns"]


def test_an_unknown_output_in_reset_is_a_reset_mismatch_and_not_counted(stub_bench):
    found = stub_run(stub_bench, "in_reset")
    assert found["unknown_outputs"] == 0
    assert found["reset_mismatches"] == 3


def test_a_random_state_run_scrambles_and_locks(stub_bench):
    found = stub_run(stub_bench, "none", seed=11)
    assert found["locked"] == 1
    assert found["unknown_outputs"] == 0 and found["reset_mismatches"] == 0
    assert "force dut.stub_flop .D" in (stub_bench[1] / "gate_flops.svh").read_text()


# FLOW BENCH
@pytest.fixture
def routed_run(tmp_path, monkeypatch):
    """The flow bench's main on a run whose flow and reports are stood in for."""
    timing = {corner: flow.parse_timing((CASES / f"flow_timing_{corner}.rpt").read_text(), corner)
              for corner in ("slow", "fast")}
    monkeypatch.setattr(flow, "build", lambda log, work: 600.0)
    monkeypatch.setattr(flow, "figures", lambda work: {"timing": timing, "router": 0, "area": 1308.0,
                                                       "utilization": 47.0, "synthesis_cells": 9811})
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["flow.py", str(tmp_path)])


def test_the_flow_bench_prints_the_gate_level_figures(routed_run, monkeypatch, capsys):
    monkeypatch.setattr(flow, "gate_reset", lambda where, work: {
        "unknown_outputs": 4, "reset_mismatches": 1, "word_errors": 2, "lock_us": 1.904, "runs": 11, "cpu_min": 3.3})
    flow.main()
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.0372\n" in printed
    assert "gate_unknown_outputs = 4\n" in printed
    assert "gate_word_errors = 2\n" in printed


def test_a_failed_gate_level_run_drops_its_figures_and_keeps_the_flows(routed_run, capsys):
    flow.main()
    printed = capsys.readouterr()
    assert "setup_slack_ns = 0.0372\n" in printed.out
    assert "gate_" not in printed.out
    assert "gate-level reset test: no netlist" in printed.err
