import hashlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import behavioural  # noqa: E402
import corner  # noqa: E402
from behavioural import EDGE, MIN_DELAY  # noqa: E402

ROOT = behavioural.ROOT
simulate = behavioural.simulate

IMAGES = ROOT / "build" / "model" / "cosim"
MODEL_SOURCES = [ROOT / "model" / "cosim_top.sv", ROOT / "model" / "synthesizer.sv"]
TOP = "model_cosim"

# The XSPICE vectors list the most significant bit first, as cosim_top.sv packs them.
INPUTS = ["ref_d", "fb_d", "ref_source_d"] + [f"p{k}_d" for k in range(7, -1, -1)]
OUTPUTS = (["band3", "band2", "band1", "band0", "hold", "pump_en", "safe", "locked", "ref_lost", "clk_out",
            "quarter", "rstb", "ref_gate", "mark", "done"] + [f"state{k}" for k in range(3, -1, -1)]
           + [f"i{k}" for k in range(3, -1, -1)])
ANALOG_OUTPUTS = {"band3": "b3", "band2": "b2", "band1": "b1", "band0": "b0", "hold": "hold_a",
                  "pump_en": "pump_en_a", "ref_gate": "ref_gate_a", "done": "done_a"}
RECORDED_EVENTS = ["ref_d", "fb_d", "clk_out", "quarter", "safe", "locked", "ref_lost", "rstb", "hold", "pump_en",
                   "mark", "done", "band3", "band2", "band1", "band0", "state3", "state2", "state1", "state0"]
RECORDED_WAVES = ["vctrl", "vc1", "vreg", "vhold", "temp"]

EDGE_STEP = 1e-12                       # every phase edge is read 0.5 ps after its crossing
MAX_STEP = 25e-12
LOGIC_EDGE = 15e-12                     # logic outputs into the analog model
VHOLD_CAPACITANCE = 5e-12               # the hold buffer's output node

# d_cosim cuts the analog step short at an output that comes sooner than its delay, and a step that
# ngspice then rejects sends it back behind Icarus. A delay of the largest step means no cut.
CLOCK_TO_OUTPUT = MAX_STEP
WAVE_STEP = 1e-9
SEARCH_STATE = 2                        # sequencer state of the band search, STATUS[15:12]
LOG_TROUBLE = re.compile(r"(?im)^.*(mismatched XSPICE/co-simulator|cannot open|failed to load|vvp.*error).*$")


class CosimError(RuntimeError):
    pass


def table(values_x, values_y):
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(values_x, values_y))


# LOGIC IMAGE
def logic_sources():
    """The model's own Verilog, then every logic file of rtl/ except the co-simulation wrappers."""
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    if not any(path.name == "gazfa_logic.sv" for path in rtl):
        raise CosimError("rtl/gazfa_logic.sv, the top of the control logic, is missing")
    return MODEL_SOURCES + rtl


def build_image(sources=None, folder=IMAGES, top=TOP):
    """Compile a co-simulation top with its Verilog for Icarus, named by the content of its sources.

    The image is moved into place whole, so corners that run at once share it safely."""
    sources = logic_sources() if sources is None else [Path(path) for path in sources]
    digest = hashlib.sha1(top.encode())
    for path in sources:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    image = Path(folder).resolve() / f"{top}_{digest.hexdigest()[:12]}.vvp"
    if image.is_file():
        return image
    image.parent.mkdir(parents=True, exist_ok=True)
    partial = image.with_suffix(f".{os.getpid()}.partial")
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(partial), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        partial.unlink(missing_ok=True)
        raise CosimError(f"iverilog failed on the model's logic:\n{result.stderr.strip()[:2000]}")
    os.replace(partial, image)
    return image


# DECK
@dataclass
class Run:
    """One transient of the model: its longest length, temperature profile and the top's plusargs."""
    name: str
    stop: float                                           # s
    temperature: list = field(default_factory=list)       # (s, C) points, empty for the corner's own
    plusargs: dict = field(default_factory=dict)
    vctrl0: float = 0.0
    max_step: float = MAX_STEP


def deck(model, run, image):
    # ngspice lowercases the sim_args of a .model line, quoted or not, so a capital letter in the
    # image's path names a file that does not exist.
    if str(image) != str(image).lower():
        raise CosimError(f"the logic image's path {image} has a capital letter, which ngspice would lowercase")
    p = model.loop
    vdd = p.vdd
    period = 1 / p.f_ref
    regulator_c = 1 / (2 * math.pi * 1e3 * p.regulator_pole)
    low, high = model.pump_v[0], model.pump_v[-1]
    clamp = f"min(max(v(vctrl), {low:.6g}), {high:.6g})"
    buffer_clamp = f"min(max(v(vhold), {model.buffer_v[0]:.6g}), {model.buffer_v[-1]:.6g})"
    if run.temperature:
        temperature = "VTEMP temp 0 PWL(" + " ".join(f"{t:.6e} {c:.6g}" for t, c in run.temperature) + ")"
    else:
        temperature = f"VTEMP temp 0 {model.temp_nominal:.6g}"
    arguments = ", ".join([f'"{image}"'] + [f'"+{name}={value}"' for name, value in run.plusargs.items()])
    phase_bridges = "\n".join(f"AP{k} [p{k}] [p{k}_d] to_digital" for k in range(8))
    start = " ".join(f"v({node})={run.vctrl0}" for node in ("vctrl", "vc1", "regulator_in", "vreg"))
    waves = " ".join(f"v({name})" for name in RECORDED_WAVES)

    return f"""* GAZFA behavioural loop with the control logic co-simulated, generated by model/cosim.py
.options method=trap

* REFERENCE
* The gate stops the reference with REF low and restarts it a whole number of periods later.
VREFPULSE ref_pulse 0 PULSE(0 {vdd} {period / 4:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
BREF ref 0 V = v(ref_pulse) * v(ref_gate_a) / {vdd}
AREF [ref ref_pulse] [ref_d ref_source_d] to_digital
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={MIN_DELAY} fall_delay={MIN_DELAY})

* CONTROL LOGIC AND SYNTHESIZER
ALOGIC [{" ".join(INPUTS)}] [{" ".join(OUTPUTS)}] logic
.model logic d_cosim simulation="ivlng" delay={CLOCK_TO_OUTPUT} sim_args=[{arguments}]
ALEVELS [{" ".join(ANALOG_OUTPUTS)}] [{" ".join(ANALOG_OUTPUTS.values())}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})

{behavioural.pfd_netlist(vdd, p.reset_delay)}
* PUMP
* Measured up and down currents, held at the ends of the window, and the leakage with PUMP_EN low
BPUMP 0 vctrl I = (v(pump_en_a) * (pwl({clamp}, {table(model.pump_v, model.pump_up)}) * v(up) - pwl({clamp}, {table(model.pump_v, model.pump_down)}) * v(dn)) / {vdd} + ({vdd} - v(pump_en_a)) * {model.pump_leak:.6e}) / {vdd}

* FILTER AND HOLD SWITCHES
RFILTER vctrl vc1 {p.r:.6e}
C1 vc1 0 {p.c1:.6e}
C2 vctrl 0 {p.c2:.6e}
BHOLDC1 vhold vc1 I = v(hold_a) / {vdd} * (v(vhold) - v(vc1)) / {model.switch_c1:.6e}
BHOLDVCTRL vhold vctrl I = v(hold_a) / {vdd} * (v(vhold) - v(vctrl)) / {model.switch_vctrl:.6e}

* VHOLD BUFFER
BVHOLD 0 vhold I = pwl({buffer_clamp}, {table(model.buffer_v, model.buffer_i)})
CVHOLD vhold 0 {VHOLD_CAPACITANCE}

* REGULATOR
EREGULATOR regulator_in 0 vctrl 0 1
RREGULATOR regulator_in vreg 1e3
CREGULATOR vreg 0 {regulator_c:.6e}

* OSCILLATOR
{temperature}
NVCO vreg 0 b0 b1 b2 b3 {" ".join(f"p{k}" for k in range(8))} temp vco
{corner.model_card(model, edge_step=EDGE_STEP)}
{phase_bridges}

* DIVIDER
ADIVIDER p0_d fb_d divider
.model divider d_fdiv(div_factor={int(p.n)} high_cycles={int(p.n) // 2} i_count=0 rise_delay={p.divider_delay - MIN_DELAY:.6e} fall_delay={p.divider_delay - MIN_DELAY:.6e})

.ic {start} v(vhold)=0

.control
pre_osdi {behavioural.OSDI}
set num_threads=1
stop when v(done_a) > {vdd / 2}
tran {WAVE_STEP} {run.stop:.6e} 0 {run.max_step:.3e} uic
rusage time
let last_time = time[length(time) - 1]
print last_time
eprint {" ".join(RECORDED_EVENTS)} > events.txt
linearize {waves}
wrdata waves.txt {waves}
.endc
.end
"""


# RESULTS
EVENT_ROW = re.compile(r"^\s*([-+0-9.eE]+)((?:\s+[01UXZuxz][a-z]?)+)\s*$")


def read_events(path, names=RECORDED_EVENTS):
    """Transitions of each node of an eprint table, as (times, levels) with levels 1, 0 or -1 (unknown)."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"{path} is missing")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        match = EVENT_ROW.match(line)
        if not match:
            continue
        states = match[2].split()
        if len(states) != len(names):
            raise CosimError(f"{path}: a row holds {len(states)} states, not {len(names)}")
        rows.append((float(match[1]), [1 if s[0] == "1" else 0 if s[0] == "0" else -1 for s in states]))
    if len(rows) < 2:
        raise CosimError(f"{path} holds no event table")
    times = np.array([row[0] for row in rows])
    levels = np.array([row[1] for row in rows])
    if np.any(np.diff(times) < 0):
        raise CosimError(f"{path}: event times run backwards")
    found = {}
    for column, name in enumerate(names):
        change = np.concatenate([[True], levels[1:, column] != levels[:-1, column]])
        found[name] = (times[change], levels[change, column])
    return found


def edges(events, name, level=1):
    """Times at which a node goes to the level from another."""
    times, levels = events[name]
    return times[1:][(levels[1:] == level) & (levels[:-1] != level)]


def level_at(events, name, moment):
    times, levels = events[name]
    index = np.searchsorted(times, moment, side="right") - 1
    return int(levels[index]) if index >= 0 else -1


def state_code(events, moment):
    bits = [level_at(events, f"state{k}", moment) for k in range(4)]
    return -1 if min(bits) < 0 else sum(bit << k for k, bit in enumerate(bits))


def band_code(events, moment):
    bits = [level_at(events, f"band{k}", moment) for k in range(4)]
    return -1 if min(bits) < 0 else sum(bit << k for k, bit in enumerate(bits))


def first_after(times, moment):
    later = np.asarray(times)[np.asarray(times) > moment]
    return float(later[0]) if later.size else None


def state_entry(events, state, after):
    """First time after a moment at which the sequencer state reads a code."""
    changes = np.unique(np.concatenate([events[f"state{k}"][0] for k in range(4)]))
    for moment in changes[changes >= after]:
        if state_code(events, moment) == state:
            return float(moment)
    return None


def settle_time(time, signals, target, tolerance, start, end):
    """Time after start from which every signal stays within tolerance of the target (a waveform or a
    number) up to end, or None when they are outside at end."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise CosimError("the settling window holds fewer than two samples")
    target = np.broadcast_to(np.asarray(target, dtype=float), time.shape)
    outside = np.zeros(np.count_nonzero(inside), dtype=bool)
    for signal in signals:
        outside |= np.abs(np.asarray(signal, dtype=float)[inside] - target[inside]) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    return float(time[inside][np.nonzero(outside)[0][-1] + 1] - start)


def periods(edge_times, start=None):
    edge_times = np.asarray(edge_times, dtype=float)
    if start is not None:
        edge_times = edge_times[edge_times >= start]
    return edge_times[:-1], np.diff(edge_times)


def quarter_classes(quarter_edges, safe_times, safe_levels):
    """Each QUARTER period with whether SAFE was high over the whole of it and of the period before it
    (True) or not (False).

    A period that SAFE enters or leaves counts as running, the class with the looser bound, because
    part of it runs on the programmed word. So does the first whole period after SAFE rises: the synth
    logic takes SAFE through two QUARTER flops and the pointer through two LOAD flops, so when SAFE
    rises just after a LOAD rise that period still runs the programmed word in all four cycles. The
    first period of the run looks back no further than the first SAFE record."""
    begins, lengths = periods(quarter_edges)
    safe_times, safe_levels = np.asarray(safe_times, dtype=float), np.asarray(safe_levels)
    classes = []
    for k, (begin, length) in enumerate(zip(begins, lengths)):
        since = begin - (lengths[k - 1] if k else length)
        if safe_times.size:
            since = max(since, safe_times[0])
        index = np.searchsorted(safe_times, since, side="right") - 1
        high = index >= 0 and safe_levels[index] == 1
        changed = np.any((safe_times > since) & (safe_times <= begin + length))
        classes.append(bool(high and not changed))
    return begins, lengths, np.array(classes, dtype=bool)


@dataclass
class Result:
    folder: Path
    end: float                          # s, the last time point of the run
    events: dict
    time: np.ndarray
    waves: dict


def run(model, run_spec, folder, image, minutes=30):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("events.txt", "waves.txt"):
        (folder / stale).unlink(missing_ok=True)
    image = simulate.cosim_image(image, folder)
    report = simulate.run_deck(deck(model, run_spec, image), folder, "model", minutes=minutes)
    if trouble := LOG_TROUBLE.search(report):
        raise CosimError(f"{folder / 'model.log'}: {trouble.group(0).strip()[:160]}")
    end = simulate.values(report).get("last_time")
    if end is None:
        raise CosimError(f"{folder / 'model.log'} gives no last time point")
    events = read_events(folder / "events.txt")
    time, columns = simulate.read_wrdata(folder / "waves.txt")
    if len(columns) != len(RECORDED_WAVES):
        raise CosimError(f"waves.txt holds {len(columns)} waveforms, not {len(RECORDED_WAVES)}")
    # linearize fills its grid up to the stop time even after a stop by DONE
    keep = time <= end
    return Result(folder, end, events, time[keep], {name: column[keep] for name, column in zip(RECORDED_WAVES, columns)})
