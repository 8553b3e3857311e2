import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "band_weights.sp"
BASE = 300e-12      # period at code 0
BINARY = (14e-12, 28e-12, 56e-12, 112e-12)


def stub(steps):
    """A ring whose P0 and P4 swing 0 V to VREG at BASE plus the period step of every high band bit."""
    period = f"{BASE:g}" + "".join(f" + {step:g}*v(B{bit})/0.7" for bit, step in enumerate(steps))
    lines = [".subckt ring VREG VSS B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7",
             f"Bp0 P0 VSS V = v(VREG)/2*(1 - cos(2*pi*time/({period})))",
             f"Bp4 P4 VSS V = v(VREG)/2*(1 + cos(2*pi*time/({period})))"]
    lines += [f"Rp{node} P{node} VSS 1k" for node in (1, 2, 3, 5, 6, 7)]
    return "\n".join(lines + [".ends ring"])


def weight_error(tmp_path, ring):
    title, *body = DECK.read_text().splitlines()
    header = [".param vdd=0.7 cwire=0.15f cscale=1", ring]
    report = simulate.run_deck("\n".join([title, *header, *body]), tmp_path, "band_weights", minutes=1)
    found = [value for name, value in simulate.VALUE.findall(report) if name == "weight_error_pct"]
    assert len(found) == 1
    return float(found[0])


# KNOWN WEIGHTS
def test_binary_steps_read_zero(tmp_path):
    assert weight_error(tmp_path, stub(BINARY)) == pytest.approx(0.0, abs=0.02)


def test_heavy_bit_three_reads_its_excess(tmp_path):
    assert weight_error(tmp_path, stub((14e-12, 28e-12, 56e-12, 112e-12 * 1.08))) == pytest.approx(8.0, abs=0.05)


def test_light_bit_reads_positive(tmp_path):
    assert weight_error(tmp_path, stub((14e-12, 28e-12, 56e-12 * 0.8, 112e-12))) == pytest.approx(20.0, abs=0.05)


def test_bit_zero_is_the_reference(tmp_path):
    # A doubled bit 0 makes every other bit half its share.
    assert weight_error(tmp_path, stub((28e-12, 28e-12, 56e-12, 112e-12))) == pytest.approx(50.0, abs=0.1)


def test_capacitor_on_the_wrong_bit(tmp_path):
    # Bit 1 switches both its own and the bit-2 capacitor, as in the planted ring fault.
    assert weight_error(tmp_path, stub((14e-12, 84e-12, 0.0, 112e-12))) == pytest.approx(200.0, abs=0.3)


# WORST BIT
@pytest.mark.parametrize("steps", [(14e-12, 28e-12 * 1.10, 56e-12, 112e-12 * 0.95),
                                   (14e-12, 28e-12 * 0.95, 56e-12, 112e-12 * 1.10)])
def test_worst_bit_in_either_order(tmp_path, steps):
    assert weight_error(tmp_path, stub(steps)) == pytest.approx(10.0, abs=0.05)


# NO RESULT
def test_stopped_ring_fails(tmp_path):
    still = "\n".join([".subckt ring VREG VSS B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7"]
                      + [f"Rp{node} P{node} VSS 1k" for node in range(8)] + [".ends ring"])
    with pytest.raises(simulate.SimulationError):
        weight_error(tmp_path, still)


def test_slow_code_past_the_record_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        weight_error(tmp_path, stub((14e-12, 28e-12, 56e-12, 1000e-12)))


def test_bit_zero_without_a_step_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        weight_error(tmp_path, stub((0.0, 28e-12, 56e-12, 112e-12)))
