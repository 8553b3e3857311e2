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


def changed_copy(folder, path, pattern, replacement):
    """A copy of a source with one edit, which must apply."""
    text = path.read_text()
    changed = re.sub(pattern, replacement, text)
    assert changed != text, pattern
    copy = folder / path.name
    copy.write_text(changed)
    return copy


def case_output(folder, name, replaced=()):
    """One case of the logic bench, with sources swapped for changed copies of the same name."""
    swaps = {path.name: path for path in replaced}
    sources = [swaps.get(path.name, path) for path in logic.BENCH_SOURCES + logic.logic_sources()]
    image = logic.compile_image(folder, "logic_tb", sources)
    table = folder / "curves.txt"
    table.write_text(logic.curve_table(*logic.read_curves(logic.synthetic("typical"))))
    return logic.run_image(image, [f"+case={name}", f"+label={name}", f"+curves={table}"], folder, name)


def test_safe_entry_passes(tmp_path):
    output = case_output(tmp_path, "safe_entry")
    assert logic.case_result(output, "safe_entry") == 1, output
    assert output.count("moved after 32.00 ns") == 3, output


def test_safe_entry_catches_a_short_hold_off(tmp_path):
    # one REF cycle from SAFE to the band change, inside the pointer's reach of two groups
    sequencer = changed_copy(tmp_path, logic.ROOT / "rtl" / "sequencer.sv",
                             r"(parameter int SAFE_CYCLES\s*=\s*)8\b", r"\g<1>1")
    output = case_output(tmp_path, "safe_entry", [sequencer])
    assert logic.case_result(output, "safe_entry") == 0
    assert output.count("4.00 ns after SAFE rose") == 3, output


def test_safe_entry_catches_a_pointer_with_one_safe_flop(tmp_path):
    model = changed_copy(tmp_path, logic.ROOT / "tests" / "rtl" / "loop_model.sv",
                         r"safe_held = safe_first;", "safe_held = SAFE === 1'b1;")
    output = case_output(tmp_path, "safe_entry", [model])
    assert logic.case_result(output, "safe_entry") == 0
    assert "two flops on LOAD need 5 to 9" in output, output


def test_safe_entry_catches_a_word_reset_at_once(tmp_path):
    # SAFE clearing the synth logic asynchronously, as before its QUARTER flops
    synth = changed_copy(tmp_path, logic.ROOT / "rtl" / "synth.sv", r"assign reset_n = stages\[1\];",
                         "assign reset_n = RSTB && !SAFE;")
    synth = changed_copy(tmp_path, synth, r"assign running = !safe_stages\[1\];", "assign running = 1'b1;")
    output = case_output(tmp_path, "safe_entry", [synth])
    assert logic.case_result(output, "safe_entry") == 0
    assert "off a QUARTER rise" in output, output


# DITHER
# A change of the logic alone must fail the replay. The same change made in the replay as well must still fail the
# statistics: the mean of a dither whose signs lean one way, and the group count of pairs that do not cancel.
def test_dither_case_passes(tmp_path):
    output = case_output(tmp_path, "ramp_dither_10p1")
    assert logic.case_result(output, "ramp_dither_10p1") == 1, output


def test_dither_replay_catches_a_short_lfsr_step(tmp_path):
    synth = changed_copy(tmp_path, logic.ROOT / "rtl" / "synth.sv", r"k < 64; k\+\+", "k < 63; k++")
    output = case_output(tmp_path, "ramp_dither_low", [synth])
    assert logic.case_result(output, "ramp_dither_low") == 0
    assert "differ from the replay" in output, output


def test_dither_mean_catches_leaning_signs(tmp_path):
    synth = changed_copy(tmp_path, logic.ROOT / "rtl" / "synth.sv", r"signs\[k\] <= lfsr\[11 \* k \+ 10\];",
                         "signs[k] <= lfsr[11 * k + 10] & lfsr[11 * k + 9];")
    replay = changed_copy(tmp_path, logic.ROOT / "tests" / "rtl" / "dither_replay.sv",
                          r"signs\[k\] = lfsr\[11 \* k \+ 10\];", "signs[k] = lfsr[11 * k + 10] & lfsr[11 * k + 9];")
    output = case_output(tmp_path, "ramp_dither_10p1", [synth, replay])
    assert logic.case_result(output, "ramp_dither_10p1") == 0
    assert "mean FREQ" in output and "differ from the replay" not in output, output


def test_dither_group_count_catches_pairs_of_one_sign(tmp_path):
    synth = changed_copy(tmp_path, logic.ROOT / "rtl" / "synth.sv", r"signs\[SOURCE\] \^ SECOND", "signs[SOURCE]")
    replay = changed_copy(tmp_path, logic.ROOT / "tests" / "rtl" / "dither_replay.sv", r"signs\[source\] \^ k\[0\]",
                          "signs[source]")
    output = case_output(tmp_path, "ramp_dither_low_paired", [synth, replay])
    assert logic.case_result(output, "ramp_dither_low_paired") == 0
    assert "carry count is not the undithered one" in output and "differ from the replay" not in output, output
