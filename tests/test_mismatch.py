import math
import re
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402

MODELS = {"nmos_lvt", "pmos_lvt"}
VTSIGMA = 0.030


def deck_for(cells, instances=("xa", "xb")):
    lines = ["mismatch test deck", f'.include "{cells}"', "vdd vdd 0 0.7"]
    lines += [f"{name} in_{name} out_{name} vdd 0 cell" for name in instances]
    lines += ["Nload_p load out_xa vdd vdd pmos_lvt l=20n nfin=2",
              ".control", "set num_threads=1", "tran 1p 1n", ".endc", ".end"]
    return "\n".join(lines)


def drawn(cells=CASES / "mismatch_cells.sp", seed="test-01", instances=("xa", "xb"), vtsigma=VTSIGMA):
    return mismatch.draw(deck_for(cells, instances), {cells: Path(cells).read_text()}, MODELS, vtsigma, seed)


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# DRAWN DECK
def test_every_device_gets_one_offset():
    text, devices = drawn()
    assert len(devices) == 10
    device_lines = [line for line in text.splitlines() if re.match(r"(?i)^n", line)]
    ip_lines = [line for line in device_lines if not line.startswith("Nload")]
    assert len(ip_lines) == 10
    assert all(line.count("delvtrand=") == 1 for line in ip_lines)
    assert "delvtrand" not in next(line for line in device_lines if line.startswith("Nload"))
    assert len(set(offsets(text))) == 10


def test_each_instance_has_its_own_copy():
    text, devices = drawn()
    paths = {device["path"] for device in devices}
    assert {"xa.xleft.np", "xa.xright.np", "xb.xleft.np", "xb.xright.np", "xa.ntail", "xb.ntail"} <= \
        {path.lower() for path in paths}
    copies = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    assert len(copies) == len(set(copies)) == 6
    assert re.search(r"(?m)^xa in_xa out_xa vdd 0 cell__xa$", text)
    assert re.search(r"(?m)^Xleft IN IN mid VDD VSS pair__xa_Xleft$", text)
    assert not re.search(r"(?im)^\.include .*mismatch_cells", text)
    assert text.splitlines()[0] == "mismatch test deck"


def test_control_section_is_left_alone():
    text, _ = drawn()
    assert "\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n" in text


def test_same_name_same_draw_other_name_other_draw():
    first, _ = drawn(seed="spacing-07")
    again, _ = drawn(seed="spacing-07")
    other, _ = drawn(seed="spacing-08")
    assert first == again
    assert offsets(first) != offsets(other)
    lower, upper = (mismatch.standard_normal("synth-03", path) for path in ("xring.x0a.npd", "XRING.X0A.NPD"))
    assert lower == upper


def test_draw_does_not_depend_on_instance_order():
    forward, _ = drawn(instances=("xa", "xb"))
    backward, _ = drawn(instances=("xb", "xa"))
    pick = re.compile(r"(?m)^(Ntail .*)$")
    assert sorted(pick.findall(forward)) == sorted(pick.findall(backward))


# SIGMA
def test_offset_spread_follows_the_device_size(tmp_path):
    sizes = [(1, "20n", VTSIGMA), (16, "20n", VTSIGMA / 4), (1, "80n", VTSIGMA / 2)]
    cells = tmp_path / "bank.sp"
    lines = [".subckt bank A VSS"]
    lines += [f"N{k} A A VSS VSS nmos_lvt l={length} nfin={fins}" for k, (fins, length, _) in enumerate(sizes)]
    lines.append(".ends bank")
    cells.write_text("\n".join(lines) + "\n")
    instances = [f"x{k}" for k in range(800)]
    deck = "\n".join(["bank deck", f'.include "{cells}"'] + [f"{name} a 0 bank" for name in instances] + [".end"])
    text, devices = mismatch.draw(deck, {cells: cells.read_text()}, MODELS, VTSIGMA, "spread-01")
    assert len(devices) == 3 * len(instances)
    for k, (fins, length, expected) in enumerate(sizes):
        values = np.array(offsets("\n".join(re.findall(rf"(?m)^N{k} .*$", text))))
        assert values.size == len(instances)
        assert np.std(values) == pytest.approx(expected, rel=0.1)
        assert abs(np.mean(values)) < 4 * expected / math.sqrt(values.size)


def test_device_sigma_formula():
    assert mismatch.device_sigma(0.03, 1, 20e-9) == pytest.approx(0.03)
    assert mismatch.device_sigma(0.03, 4, 20e-9) == pytest.approx(0.015)
    assert mismatch.device_sigma(0.03, 2, 40e-9) == pytest.approx(0.015)


def test_sigma_comes_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTSIGMA", raising=False)
    with pytest.raises(mismatch.MismatchError):
        mismatch.vtsigma_from_environment()
    monkeypatch.setenv("SIGNOFF_VTSIGMA", "0.03")
    assert mismatch.vtsigma_from_environment() == pytest.approx(0.03)
    monkeypatch.setenv("SIGNOFF_VTSIGMA", "30m")
    assert mismatch.vtsigma_from_environment() == pytest.approx(0.03)
    with pytest.raises(mismatch.MismatchError):
        drawn(vtsigma=0.0)


# REFUSED INPUTS
@pytest.mark.parametrize("case", ["mismatch_no_nfin.sp", "mismatch_no_model.sp", "mismatch_undefined.sp"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(mismatch.MismatchError):
        drawn(CASES / case)


def test_instance_of_undefined_subcircuit_in_the_deck_fails():
    cells = CASES / "mismatch_cells.sp"
    deck = deck_for(cells).replace("xb in_xb out_xb vdd 0 cell", "xb in_xb out_xb vdd 0 cel")
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(deck, {cells: cells.read_text()}, MODELS, VTSIGMA, "test-01")


def test_deck_that_does_not_include_the_netlist_fails():
    cells = CASES / "mismatch_cells.sp"
    deck = deck_for(cells).replace(f'.include "{cells}"', "")
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(deck, {cells: cells.read_text()}, MODELS, VTSIGMA, "test-01")


def test_device_with_an_expression_for_its_length_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt cell IN OUT VDD VSS\nNn OUT IN VSS VSS nmos_lvt l={2*lmin} nfin=2\n.ends cell\n")
    with pytest.raises(mismatch.MismatchError):
        drawn(cells)


def test_model_names_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* typical\n.include {CASES / 'mismatch_models.pm'}\n.temp 25\n")
    assert mismatch.model_names(header.read_text()) == MODELS
    header.write_text(f".include {tmp_path / 'absent.pm'}\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.model_names(header.read_text())
    with pytest.raises(mismatch.MismatchError):
        mismatch.model_names(".temp 25\n")


# SEED POOL
def test_seed_names_and_numbers():
    assert mismatch.seed_names("spacing", 3) == ["spacing-01", "spacing-02", "spacing-03"]
    assert mismatch.seed_number("synth-10") == 10
    with pytest.raises(mismatch.MismatchError):
        mismatch.seed_number("synth")


def test_worker_count(monkeypatch):
    monkeypatch.delenv("GAZFA_WORKERS", raising=False)
    assert mismatch.worker_count() == mismatch.WORKERS
    monkeypatch.setenv("GAZFA_WORKERS", "3")
    assert mismatch.worker_count() == 3
    for text in ("0", "two"):
        monkeypatch.setenv("GAZFA_WORKERS", text)
        with pytest.raises(mismatch.MismatchError):
            mismatch.worker_count()


def test_pool_keeps_seed_order_and_limits_workers():
    running, most, lock = [0], [0], threading.Lock()
    gate = threading.Barrier(2)

    def job(seed):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        gate.wait(timeout=5)
        with lock:
            running[0] -= 1
        return seed * 10

    assert mismatch.run_seeds(job, [1, 2, 3, 4], workers=2) == [10, 20, 30, 40]
    assert most[0] == 2


def test_pool_runs_every_seed_then_fails():
    ran = []

    def job(seed):
        ran.append(seed)
        if seed in (2, 5):
            raise RuntimeError(f"seed {seed} failed")
        return seed * 10

    with pytest.raises(mismatch.SeedFailure, match="2 of 6 seeds failed, first seed 2") as caught:
        mismatch.run_seeds(job, [1, 2, 3, 4, 5, 6], workers=2)
    assert sorted(ran) == [1, 2, 3, 4, 5, 6]
    assert caught.value.results == {1: 10, 3: 30, 4: 40, 6: 60}
    assert sorted(caught.value.failures) == [2, 5]


def test_worst_seed_in_either_order():
    values = {"synth-01": 495.0, "synth-02": 491.5, "synth-03": 497.0}
    backward = dict(reversed(list(values.items())))
    for table in (values, backward):
        assert mismatch.worst_seed(table, lowest=True) == ("synth-02", 491.5)
        assert mismatch.worst_seed(table) == ("synth-03", 497.0)
    assert mismatch.worst_seed({"a-02": 1, "a-01": 1}) == ("a-01", 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst_seed({})


def test_worker_count_takes_the_bench_default_unless_the_environment_sets_it(monkeypatch):
    monkeypatch.delenv("GAZFA_WORKERS", raising=False)
    assert mismatch.worker_count() == mismatch.WORKERS
    assert mismatch.worker_count(default=10) == 10
    monkeypatch.setenv("GAZFA_WORKERS", "3")
    assert mismatch.worker_count(default=10) == 3
