import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spacing  # noqa: E402

PERIOD = 400e-12
NOMINAL = PERIOD / 8


def phase_waves(spacing_list, periods=None, cycles=12, step=1e-12):
    """Sine waves of eight phases, phase k delayed by the sum of the spacings before it."""
    time = np.arange(0, cycles * PERIOD, step)
    periods = np.full(cycles, PERIOD) if periods is None else np.asarray(periods)
    starts = np.concatenate([[0.0], np.cumsum(periods)])
    delays = np.concatenate([[0.0], np.cumsum(spacing_list[:-1])])
    columns = []
    for delay in delays:
        phase = np.interp(time - delay, starts, np.arange(starts.size), left=0.0)
        columns.append(0.35 + 0.35 * np.sin(2 * np.pi * phase))
    return time, columns


# FIGURES
def test_worst_pair_in_either_order():
    quiet = [NOMINAL] * 8
    loud = [NOMINAL] * 8
    loud[3] = NOMINAL - 4.5e-12
    loud[5] = NOMINAL + 3e-12
    for table in ({"spacing-01": quiet, "spacing-02": loud}, {"spacing-02": loud, "spacing-01": quiet}):
        error, seed, phase = spacing.worst_pair(table, target=1 / PERIOD)
        assert error == pytest.approx(4.5e-12)
        assert (seed, phase) == ("spacing-02", 3)
    error, seed, phase = spacing.worst_pair({"spacing-01": loud[::-1], "spacing-02": quiet}, target=1 / PERIOD)
    assert (seed, phase) == ("spacing-01", 4)


def test_worst_pair_refuses_a_short_row():
    with pytest.raises(spacing.BenchError):
        spacing.worst_pair({"spacing-01": [NOMINAL] * 7}, target=1 / PERIOD)
    with pytest.raises(spacing.BenchError):
        spacing.worst_pair({}, target=1 / PERIOD)


def test_random_sigma_about_the_nominal():
    nominal = [NOMINAL + 0.1e-12] * 8
    table = {"spacing-01": [value + 1e-12 for value in nominal], "spacing-02": [value - 1e-12 for value in nominal]}
    assert spacing.random_sigma(table, nominal) == pytest.approx(np.std([1e-12] * 8 + [-1e-12] * 8, ddof=1))
    with pytest.raises(spacing.BenchError):
        spacing.random_sigma({"spacing-01": nominal}, nominal)


# SETTLING
def test_settled_edges_of_a_steady_ring():
    time, columns = phase_waves([52e-12, 48e-12] * 4)
    edges = spacing.settled_edges(time, columns, 0.35, 0.0, "steady")
    assert len(edges) == 8
    delays = [edges[1][k] - edges[0][k] for k in range(3)]
    assert delays == pytest.approx([52e-12] * 3, abs=0.05e-12)


def test_drifting_ring_is_not_settled():
    time, columns = phase_waves([NOMINAL] * 8, periods=PERIOD * np.linspace(1.0, 1.04, 12))
    with pytest.raises(spacing.BenchError, match="not settled"):
        spacing.settled_edges(time, columns, 0.35, 0.0, "drifting")
    with pytest.raises(spacing.BenchError):
        spacing.settled_edges(time, columns[:7], 0.35, 0.0, "seven phases")
    with pytest.raises(spacing.BenchError):
        spacing.settled_edges(time, columns, 0.35, time[-1] - PERIOD, "short window")


# SEED DECK
def test_seed_deck_draws_every_ip_device(ip_environment):
    text, settle = spacing.seed_deck(0.7, 7, 0.4242, 2e-12, "spacing-01")
    assert "pwl(0 0.42420" not in text
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
    assert stop == pytest.approx(settle + 9 / 2.5e9, rel=1e-3)
    drawn, devices = spacing.mismatch.draw_for_bench(text, "spacing-01")
    inside, outside, current = [], [], None
    for line in drawn.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            current = line.split()[1]
        elif word == ".ends":
            current = None
        elif word.startswith("n"):
            (inside if current else outside).append(line)
    assert len(inside) == len(devices) > 300
    assert all(line.count("delvtrand=") == 1 for line in inside)
    assert outside and not any("delvtrand" in line for line in outside)
    copies = re.findall(r"(?m)^\.subckt (buffer__\S+)", drawn)
    assert sorted(copies) == [f"buffer__xbuffer{k}" for k in range(8)]
    assert len(re.findall(r"(?m)^\.subckt ring_nand__", drawn)) == 8
