from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "pfd", "pump", "filter", "regulator", "ring", "buffer", "divider", "pointer", "mux", "toggle"]


@pytest.fixture
def ip_environment(tmp_path, monkeypatch):
    """The bench environment of signoff over every leaf of the IP, on the test models, with 30 mV of sigma."""
    header = tmp_path / "header.spice"
    header.write_text(f"* typical\n.include {ROOT / 'tests' / 'cases' / 'mismatch_models.pm'}\n.temp 25\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in LEAVES))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VTSIGMA", "0.03")
    return tmp_path
