import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import cosim  # noqa: E402
import simulate  # noqa: E402
from behavioural import LoopParameters  # noqa: E402

STUB = ROOT / "tests" / "cases" / "model_cosim_stub.sv"
needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                                 reason="ngspice or iverilog is missing")

# The stub's fixed outputs, with LOCKED = FB and REF_LOST = REF, read after RSTB has risen
EXPECTED = {"band3": 1, "band2": 0, "band1": 1, "band0": 0, "hold": 1, "pump_en": 0, "safe": 1, "locked": 0,
            "ref_lost": 1, "rstb": 1, "ref_gate": 1, "mark": 0, "done": 0, "state3": 1, "state2": 0, "state1": 0,
            "state0": 1, "i3": 0, "i2": 1, "i1": 1, "i0": 0}


def bit_order_deck(image):
    lows = "\n".join(f"APULLDOWN{k} p{k}_d logic_zero" for k in range(1, 8))
    return f"""* model co-simulation top: bit order
APULLUP ref_d logic_one
.model logic_one d_pullup(load=1e-15)
VSOURCE ref_source 0 PULSE(0 0.7 1n 10p 10p 1.99n 4n)
ASOURCE [ref_source] [ref_source_d] to_digital
APULLDOWN fb_d logic_zero
{lows}
.model logic_zero d_pulldown(load=1e-15)
VP0 p0 0 PULSE(0 0.7 0.5n 10p 10p 0.49n 1n)
AP0 [p0] [p0_d] to_digital
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
ALOGIC [{" ".join(cosim.INPUTS)}] [{" ".join(cosim.OUTPUTS)}] logic
.model logic d_cosim simulation="ivlng" delay=1e-12 sim_args=["{image}", "+rstb_cycles=5"]
RLOAD p0 0 1k
RSOURCE ref_source 0 1k
.control
set num_threads=1
tran 10p 60n 0 10p
rusage time
eprint {" ".join(cosim.OUTPUTS)} > events.txt
.endc
.end
"""


@needs_tools
def test_outputs_and_inputs_land_on_their_names(tmp_path):
    image = cosim.build_image(cosim.MODEL_SOURCES + [STUB], tmp_path / "image")
    simulate.run_deck(bit_order_deck(image), tmp_path, "order")
    events = cosim.read_events(tmp_path / "events.txt", cosim.OUTPUTS)
    late = 55e-9
    for name, level in EXPECTED.items():
        assert cosim.level_at(events, name, late) == level, name

    # RSTB rises at the fifth falling edge of the reference source (19 ns). In SAFE the pointer stays on P0,
    # so CLK_OUT toggles at every P0 rising edge after that.
    assert cosim.edges(events, "rstb") == pytest.approx([19e-9], abs=20e-12)
    toggles = np.concatenate([cosim.edges(events, "clk_out", 1), cosim.edges(events, "clk_out", 0)])
    assert toggles.size == 41 and np.all(toggles > 19e-9)
    assert cosim.state_code(events, late) == 9
    assert cosim.band_code(events, late) == 10


def test_vectors_match_the_top():
    text = (ROOT / "model" / "cosim_top.sv").read_text()
    assert re.search(rf"input\s+logic\s+\[{len(cosim.INPUTS) - 1}:0\]\s+inputs", text)
    assert re.search(rf"output\s+logic\s+\[{len(cosim.OUTPUTS) - 1}:0\]\s+outputs", text)


def test_image_refuses_broken_verilog(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module gazfa_logic (input logic REF); assign = ; endmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.build_image(cosim.MODEL_SOURCES + [broken], tmp_path / "image")


def test_image_is_named_by_its_content(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.skip("iverilog is missing")
    first = cosim.build_image(cosim.MODEL_SOURCES + [STUB], tmp_path)
    again = cosim.build_image(cosim.MODEL_SOURCES + [STUB], tmp_path)
    assert first == again and first.is_file()
    changed = tmp_path / "model_cosim_stub.sv"
    changed.write_text(STUB.read_text().replace("4'b1010", "4'b0101"))
    assert cosim.build_image(cosim.MODEL_SOURCES + [changed], tmp_path) != first


def small_model():
    curve_v, curve_f, curve_slope = corner.running_curve((0.31, 0.35, 0.425, 0.50), (0.9e9, 1.35e9, 2.5e9, 3.6e9))
    hold = tuple(1.05 ** (8 - code) for code in range(16))
    return corner.CornerModel(loop=LoopParameters(band=8, vhold=0.425), curve_v=curve_v, curve_f=curve_f,
                              curve_slope=curve_slope, band_low=hold, band_hold=hold, band_high=hold,
                              pump_v=(0.35, 0.50), pump_up=(40e-6,) * 2, pump_down=(40e-6,) * 2, pump_leak=0.0,
                              switch_c1=100.0, switch_vctrl=1500.0, buffer_v=(0.0, 0.5), buffer_i=(1e-3, -1e-4))


def test_the_deck_refuses_an_image_path_with_a_capital_letter():
    run = cosim.Run("check", stop=1e-6)
    assert 'sim_args=["../../cosim/model_cosim_0.vvp"' in cosim.deck(small_model(), run, "../../cosim/model_cosim_0.vvp")
    with pytest.raises(cosim.CosimError):
        cosim.deck(small_model(), run, "/tmp/Copy/build/model/cosim/model_cosim_0.vvp")


def test_the_run_names_the_image_from_its_own_folder(tmp_path, monkeypatch):
    decks = []

    def stop_after_the_deck(text, where, name, minutes=30):
        decks.append(text)
        raise simulate.SimulationError("stopped by the test")

    monkeypatch.setattr(cosim.simulate, "run_deck", stop_after_the_deck)
    project = tmp_path / "Copy"
    image = project / "build" / "model" / "cosim" / "model_cosim_0.vvp"
    with pytest.raises(simulate.SimulationError):
        cosim.run(small_model(), cosim.Run("check", stop=1e-6), project / "build" / "model" / "typical" / "check", image)
    assert len(decks) == 1 and 'sim_args=["../../cosim/model_cosim_0.vvp"' in decks[0]
