import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_register_case_passes(tmp_path):
    image = logic.compile_image(tmp_path, "logic_tb", logic.BENCH_SOURCES + logic.logic_sources())
    table = tmp_path / "curves.txt"
    table.write_text(logic.curve_table(*logic.read_curves(logic.synthetic("typical"))))
    output = logic.run_image(image, ["+case=registers", "+label=registers", f"+curves={table}"], tmp_path, "registers")
    assert logic.case_result(output, "registers") == 1, output


def test_outputs_known_after_reset_from_x(tmp_path):
    image = logic.compile_image(tmp_path, "logic_reset_tb", logic.RESET_SOURCES + logic.logic_sources())
    output = logic.run_image(image, ["+seed=0"], tmp_path, "reset")
    assert logic.counts(output, ["unknown_outputs", "reset_mismatches"]) == {"unknown_outputs": 0,
                                                                            "reset_mismatches": 0}, output


def safe_entry_output(folder, sequencer=None):
    sources = logic.logic_sources()
    if sequencer is not None:
        sources = [sequencer if path.name == "sequencer.sv" else path for path in sources]
    image = logic.compile_image(folder, "logic_tb", logic.BENCH_SOURCES + sources)
    table = folder / "curves.txt"
    table.write_text(logic.curve_table(*logic.read_curves(logic.synthetic("typical"))))
    return logic.run_image(image, ["+case=safe_entry", "+label=safe_entry", f"+curves={table}"], folder, "safe_entry")


def test_safe_entry_passes(tmp_path):
    output = safe_entry_output(tmp_path)
    assert logic.case_result(output, "safe_entry") == 1, output
    assert output.count("moved after 16.00 ns") == 3, output


def test_safe_entry_catches_a_short_hold_off(tmp_path):
    # one REF cycle from SAFE to the band change, inside the pointer's reach of two
    text = (logic.ROOT / "rtl" / "sequencer.sv").read_text()
    changed = re.sub(r"(parameter int SAFE_CYCLES\s*=\s*)4\b", r"\g<1>1", text)
    assert changed != text
    sequencer = tmp_path / "sequencer.sv"
    sequencer.write_text(changed)
    output = safe_entry_output(tmp_path, sequencer)
    assert logic.case_result(output, "safe_entry") == 0
    assert output.count("4.00 ns after SAFE rose") == 3, output
