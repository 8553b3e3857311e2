#!/usr/bin/env python3
import argparse
import importlib.util
import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import corner  # noqa: E402
import cosim  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402
import synth_cells  # noqa: E402
from behavioural import LoopParameters  # noqa: E402

REFERENCE = 250e6
FIRST_PROBE = 8               # the band search's first probe, and the band from reset
HELD_INTEGER = 15             # the synth logic's reset word, I = 15 and C = 1111
HELD_CARRIES = 0b1111
LOAD_FINS = 2                 # next-stage inverter on CLK_OUT, QUARTER and FB
EN_AT = 1e-9
RSTB_CYCLES = 5
RSTB_AT = 19e-9               # the fifth falling REF edge, where the model's cold start releases RSTB
PIN_EDGE = 20e-12
RELEASE_VREG = 0.2            # RSTB must rise with VREG below this, the ring still stopped
SETTLED = 2e-3                # VCTRL this near VHOLD ends the run
SHORTEST_RUN = 60e-9
LONGEST_RUN = {"tt": 260e-9, "ss": 360e-9, "ff": 200e-9}
SWING_MARGIN = 0.05           # full swing: each phase within 5% of VREG of both rails
HYSTERESIS = 0.02             # V of P0 - P4 on either side of zero before a ring edge counts
CLOCK_LIMIT = 490e-12         # shortest CLK_OUT period, and QUARTER period, with SAFE high
QUARTER_LIMIT = 2e-9
EXCESS_LIMIT = 5.0            # %, the model's ring over the transistors' at the same VREG
LOCK_CONTROL = re.compile(r"^vcontrol control_source 0 pwl\(0 ([-+0-9.eE]+) ", re.M)

# Saved node, and the name the analysis reads it by
SAVED = {"v(vctrl)": "vctrl", "v(xgazfa.xfilter.vc1)": "vc1", "v(xgazfa.vhold)": "vhold", "v(xgazfa.vreg)": "vreg",
         "v(xgazfa.p0)": "p0", "v(xgazfa.p4)": "p4", "v(xgazfa.ph0)": "ph0",
         "v(xgazfa.xsynthesizer.muxout)": "mux", "v(clk_out)": "clk_out", "v(quarter)": "quarter",
         "v(rstb)": "rstb", "v(safe)": "safe", "v(fb)": "fb"}


class BenchError(RuntimeError):
    pass


# TRANSISTOR DECK
def pin(name, level):
    return [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 1k", f"cwire_{name} {name} 0 {{cwire}}"]


def rising(at):
    return f"pwl(0 0 {at:.4g} 0 {at + PIN_EDGE:.4g} {{vdd}})"


def ramp_netlist():
    """The IP from power-up: EN and RSTB rise, HOLD and SAFE high, PUMP_EN low, the first probe's band."""
    period = 1 / REFERENCE
    high = "{vdd}"
    lines = ["* SUPPLY AND PINS", "vsupply vdd 0 {vdd}", "vloads vdd_loads 0 {vdd}"]
    lines += pin("en", rising(EN_AT)) + pin("rstb", rising(RSTB_AT))
    lines += pin("hold", high) + pin("pump_en", 0) + pin("safe", high)
    for bit in range(4):
        lines += pin(f"b{bit}", high if FIRST_PROBE >> bit & 1 else 0)
        lines += pin(f"i{bit}", high if HELD_INTEGER >> bit & 1 else 0)
        lines += pin(f"c{bit}", high if HELD_CARRIES >> bit & 1 else 0)
    lines += [f"vreference reference_source 0 pulse(0 {{vdd}} {period / 4:.6g} {loop.EDGE:.3g} {loop.EDGE:.3g} "
              f"{period / 2 - loop.EDGE:.6g} {period:.6g})",
              f"rreference reference_source ref {loop.SOURCE_OHMS}", "cwire_ref ref 0 {cwire}"]
    lines += ["", "* IP",
              "xgazfa vdd 0 ref en hold pump_en rstb b0 b1 b2 b3 safe i0 i1 i2 i3 c0 c1 c2 c3 clk_out quarter fb vctrl gazfa",
              "", "* NEXT STAGES"]
    for net in ("clk_out", "quarter", "fb"):
        lines += [f"Nload_p_{net} {net}_load {net} vdd_loads vdd_loads pmos_lvt l=20n nfin={LOAD_FINS}",
                  f"Nload_n_{net} {net}_load {net} 0 0 nmos_lvt l=20n nfin={LOAD_FINS}",
                  f"cwire_{net} {net} 0 {{cwire}}", f"cwire_{net}_load {net}_load 0 {{cwire}}"]
    return "\n".join(lines)


def ramp_deck(vdd, stop, step=4e-12, klu=False):
    pfd = "xgazfa.xpfd"
    idle = " ".join([f"v({pfd}.{node})=0" for node in ("ua", "da", "ulb", "dlb")]
                    + [f"v({pfd}.{node})={vdd}" for node in ("upi", "dni", "ul", "dl", "rstd")]
                    + ["v(xgazfa.up)=0", "v(xgazfa.dn)=0", f"v(xgazfa.upb)={vdd}", f"v(xgazfa.dnb)={vdd}"])
    start = f".ic v(vctrl)=0 v(xgazfa.xfilter.vc1)=0 {idle}"
    # The run stops once VCTRL is within SETTLED of VHOLD. Before SHORTEST_RUN the threshold sits out of
    # reach, because VHOLD and VCTRL both start at 0 V.
    finish = f"bfinish finish 0 v = time > {SHORTEST_RUN:.4g} ? v(xgazfa.vhold) - {SETTLED:.4g} : 10"
    control = ["set num_threads=1", "stop when v(vctrl) > v(finish)", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
               "rusage time", "let last_time = time[length(time) - 1]", "print last_time",
               "wrdata waves.txt " + " ".join(SAVED)]
    includes = [simulate.header_lines(), f'.include "{ROOT / "spice" / "synthesizer.sp"}"',
                f'.include "{ROOT / "spice" / "gazfa.sp"}"']
    return "\n\n".join(["precharge bench: the IP from power-up through the filter precharge", "\n".join(includes),
                        ".options method=trap reltol=1e-4 rshunt=1e9" + (" klu" if klu else ""), ramp_netlist(), finish, start,
                        ".control\n" + "\n".join(control) + "\n.endc\n.end"])


def run_ramp(vdd, where, stop):
    """The transistor run, again on KLU and then at the finer step where ngspice gives up; waveforms and
    CPU seconds."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The loop bench's steps: 4 ps, 3 ps at the fast corner, where ngspice stalls the whole loop at 4 ps.
    # At slow with the two-flop reset release the default solver found no operating point and KLU did.
    steps = loop.steps()
    attempts = [(step, klu) for step in steps for klu in (False, True)]
    for number, (step, klu) in enumerate(attempts):
        if ring.run_with_retry(ramp_deck(vdd, stop, step, klu), where, "ramp", number == len(attempts) - 1, minutes=240):
            break
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    return read_ramp(where), seconds


def finished_ramp(where):
    """A transistor run already in the folder, whose log must show a clean, finished analysis."""
    log = Path(where) / "ramp.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    simulate.check_log(log.read_text(errors="replace"), str(log))
    return read_ramp(where), None


def read_ramp(where):
    time, columns = simulate.read_wrdata(Path(where) / "waves.txt")
    if len(columns) != len(SAVED):
        raise BenchError(f"{Path(where) / 'waves.txt'} holds {len(columns)} waveforms, not {len(SAVED)}")
    return time, dict(zip(SAVED.values(), columns))


# RING CYCLES
def mean_over(time, signal, start, end, points=64):
    grid = np.linspace(start, end, points)
    return float(np.mean(np.interp(grid, time, signal)))


def ring_edges(time, difference, hysteresis=HYSTERESIS):
    """Rising zero crossings of P0 - P4, each counted only where the difference has come up from below
    -hysteresis and goes on above +hysteresis, so a balanced ring's numerical noise gives no edge."""
    state = np.where(difference >= hysteresis, 1, np.where(difference <= -hysteresis, -1, 0))
    marked = np.nonzero(state)[0]
    ups = np.nonzero((state[marked][:-1] == -1) & (state[marked][1:] == 1))[0]
    edges = []
    for low, high in zip(marked[ups], marked[ups + 1]):
        edges.append(measure.crossings(time[low:high + 1], difference[low:high + 1], 0.0)[-1])
    return np.array(edges)


def ring_cycles(time, p0, p4, vreg, vctrl, margin=SWING_MARGIN):
    """Each whole ring period, rising zero crossing of P0 - P4 to the next, as a row of start, end,
    frequency, mean VREG, mean VCTRL and whether it swings fully.

    Full swing means that P0 and P4 each rise to within margin x VREG of VREG and fall to within
    margin x VREG of ground inside the period, VREG being its mean over the period."""
    time, p0, p4, vreg, vctrl = (np.asarray(values, dtype=float) for values in (time, p0, p4, vreg, vctrl))
    if not time.shape == p0.shape == p4.shape == vreg.shape == vctrl.shape:
        raise BenchError("the ring waveforms must share one time axis")
    rises = ring_edges(time, p0 - p4)
    rows = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time <= end)
        level = mean_over(time, vreg, start, end)
        full = np.count_nonzero(inside) >= 3 and level > 0 and all(
            np.max(phase[inside]) >= (1 - margin) * level and np.min(phase[inside]) <= margin * level
            for phase in (p0, p4))
        rows.append((start, end, 1 / (end - start), level, mean_over(time, vctrl, start, end), bool(full)))
    return rows


def edge_cycles(edges, time, vreg, vctrl):
    """Rows as ring_cycles gives them from the model's P0 rising edges, where every cycle swings fully."""
    edges = np.asarray(edges, dtype=float)
    return [(start, end, 1 / (end - start), mean_over(time, vreg, start, end), mean_over(time, vctrl, start, end), True)
            for start, end in zip(edges[:-1], edges[1:])]


def model_excess(levels, frequencies, model_levels, model_frequencies):
    """Largest excess (%) of the model's ring frequency over the transistors' at the same level (VREG
    or VCTRL), with the level where it occurs and the number of transistor cycles compared.

    Each transistor cycle is compared with the model's curve interpolated at its level, where that
    level lies inside the range of the model's cycles. A negative figure means that the model runs
    slower at every level compared."""
    levels, frequencies, model_levels, model_frequencies = (
        np.asarray(values, dtype=float) for values in (levels, frequencies, model_levels, model_frequencies))
    if levels.ndim != 1 or levels.shape != frequencies.shape or levels.size == 0:
        raise BenchError("the transistor cycles need one level and one frequency each, and at least one cycle")
    if model_levels.ndim != 1 or model_levels.shape != model_frequencies.shape or model_levels.size < 2:
        raise BenchError("the model's cycles need one level and one frequency each, and at least two cycles")
    for name, values in (("transistor", frequencies), ("model", model_frequencies)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"a {name} frequency is not a positive number")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(model_levels))):
        raise BenchError("a level is not a finite number")
    grid, index = np.unique(model_levels, return_inverse=True)
    if grid.size < 2:
        raise BenchError("the model's cycles span no range of levels")
    curve = np.bincount(index, weights=model_frequencies) / np.bincount(index)
    inside = (levels >= grid[0]) & (levels <= grid[-1])
    if not np.any(inside):
        raise BenchError("no transistor cycle lies within the levels of the model's cycles")
    excess = 100 * (np.interp(levels[inside], grid, curve) / frequencies[inside] - 1)
    worst = int(np.argmax(excess))
    return float(excess[worst]), float(levels[inside][worst]), int(np.count_nonzero(inside))


# OUTPUT PERIODS
def shortest_period(edges, start, end=np.inf):
    """Shortest period between rising edges that lies wholly from start to end, or None without one."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= end)]
    return float(np.min(np.diff(edges))) if edges.size >= 2 else None


def reset_release(time, mux, clock, rstb, vdd):
    """The synthesizer cells bench's reset release count, over every edge from the first RSTB rise to
    the end of the run."""
    time, mux, clock, rstb = (np.asarray(values, dtype=float) for values in (time, mux, clock, rstb))
    released = measure.crossings(time, rstb, vdd / 2)
    if released.size == 0:
        raise BenchError("RSTB never rises")
    if not hasattr(synth_cells, "release_count"):
        raise BenchError("benches/synth_cells.py has no release_count, which comes with the two-flop reset release")
    try:
        found = synth_cells.release_count(measure.crossings(time, clock, vdd / 2, "rise"),
                                          measure.crossings(time, clock, vdd / 2, "fall"),
                                          measure.crossings(time, mux, vdd / 2), float(released[0]), float(time[-1]))
    except synth_cells.BenchError as failure:
        raise BenchError(f"reset release: {failure}") from None
    return found | {"release": float(released[0])}


# MODEL COLD START
MODEL_STOP = 0.5e-6           # past the sequencer's entry into the search, 0.4 us after RSTB
MODEL_EVENTS = cosim.RECORDED_EVENTS + ["p0_d"]


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def save_model(model, path):
    Path(path).write_text(json.dumps(asdict(model), indent=1) + "\n")


def load_model(path):
    """A corner model as the model bench or this bench saved it (corner_model.json)."""
    try:
        data = json.loads(Path(path).read_text())
        data.pop("vctrl", None)
        parameters = LoopParameters(**data.pop("loop"))
        return corner.CornerModel(loop=parameters, **{name: tuple(value) if isinstance(value, list) else value
                                                      for name, value in data.items()})
    except (OSError, ValueError, TypeError, KeyError) as failure:
        raise BenchError(f"{path} holds no corner model: {failure}") from None


def model_deck(model, image):
    """The model bench's cold start, cut after the precharge, with P0's edges among the recorded events."""
    spec = cosim.Run("precharge", stop=MODEL_STOP, plusargs={"rstb_cycles": RSTB_CYCLES})
    text = cosim.deck(model, spec, image)
    recorded = "eprint " + " ".join(cosim.RECORDED_EVENTS) + " > events.txt"
    if text.count(recorded) != 1:
        raise BenchError("the model's deck has no single eprint line to extend")
    return text.replace(recorded, "eprint " + " ".join(MODEL_EVENTS) + " > events.txt")


def run_model(model, where):
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    for stale in ("events.txt", "waves.txt"):
        (where / stale).unlink(missing_ok=True)
    image = simulate.cosim_image(cosim.build_image(folder=where / "cosim"), where)
    report = simulate.run_deck(model_deck(model, image), where, "model", minutes=30)
    if trouble := cosim.LOG_TROUBLE.search(report):
        raise BenchError(f"{where / 'model.log'}: {trouble.group(0).strip()[:160]}")
    end = simulate.values(report).get("last_time")
    if end is None or end < MODEL_STOP * 0.999:
        raise BenchError(f"the model's cold start stopped before {MODEL_STOP * 1e6:.2f} us")
    events = cosim.read_events(where / "events.txt", MODEL_EVENTS)
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != len(cosim.RECORDED_WAVES):
        raise BenchError(f"the model's waves.txt holds {len(columns)} waveforms, not {len(cosim.RECORDED_WAVES)}")
    keep = time <= end
    return events, time[keep], {name: column[keep] for name, column in zip(cosim.RECORDED_WAVES, columns)}


def model_figures(events, time, waves):
    """Ring cycles over the model's precharge, and its shortest CLK_OUT and QUARTER periods from RSTB
    to the entry into the search, while SAFE is high."""
    rstb = cosim.first_after(cosim.edges(events, "rstb"), 0.0)
    if rstb is None:
        raise BenchError("RSTB never rises in the model's cold start")
    search = cosim.state_entry(events, cosim.SEARCH_STATE, rstb)
    if search is None:
        raise BenchError("the model's sequencer never leaves the precharge")
    if cosim.level_at(events, "safe", rstb) != 1 or np.any(cosim.edges(events, "safe", 0) < search):
        raise BenchError("SAFE is not high over the whole of the model's precharge")
    if cosim.band_code(events, rstb) != FIRST_PROBE or cosim.band_code(events, search - 1e-12) != FIRST_PROBE:
        raise BenchError(f"the model's band is not {FIRST_PROBE} over its precharge")
    ring_edges = cosim.edges(events, "p0_d")
    ring_edges = ring_edges[ring_edges <= search]
    if ring_edges.size < 3:
        raise BenchError("the model's ring gives fewer than two periods in its precharge")
    cycles = edge_cycles(ring_edges, time, waves["vreg"], waves["vctrl"])
    return {"rstb": rstb, "search": search, "cycles": cycles,
            "clock": shortest_period(cosim.edges(events, "clk_out"), rstb, search),
            "quarter": shortest_period(cosim.edges(events, "quarter"), rstb, search),
            "vreg_at_rstb": float(np.interp(rstb, time, waves["vreg"])), "stop_vreg": float(cycles[0][3])}


# REGULATOR OFFSET
# The model's curve is indexed by the VCTRL of the fit's decks, where the regulator holds VREG a few
# millivolts above VCTRL, while the model's own VREG node follows VCTRL.
def stair_windows(text, vdd, band, levels):
    """Measurement windows of the stair deck in text, found by rebuilding the model bench's decks."""
    stairs = model_bench()
    for step, kick in ring.RETRIES:
        deck, windows = stairs.stair_deck(vdd, band, levels, kick, step)
        if deck.strip() == text.strip():
            return windows
    raise BenchError("the fit's stair deck is none of the model bench's stair decks")


def window_offsets(time, vreg, windows, levels):
    """VREG less VCTRL, averaged over each stair's window."""
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    if len(windows) != len(levels):
        raise BenchError("the stair deck needs one window for each level")
    offsets = []
    for (start, end), level in zip(windows, levels):
        if start < time[0] or end > time[-1]:
            raise BenchError(f"the stair window at {level:.3f} V lies outside the record")
        offsets.append(mean_over(time, vreg, start, end) - level)
    return offsets


def fitted_offsets(vdd, band, fit):
    """(VCTRL, VREG less VCTRL) at each stair below the window and at the lock point, from the decks
    of the fit in the folder fit."""
    stairs = model_bench()
    folder = Path(fit) / "stairs"
    if not (folder / "stairs.sp").is_file():
        raise BenchError(f"{folder / 'stairs.sp'} is missing; the offset needs the fit's own stair deck")
    windows = stair_windows((folder / "stairs.sp").read_text(), vdd, band, stairs.BELOW)
    time, columns = simulate.read_wrdata(folder / "stairs.txt")
    if len(columns) != 3:
        raise BenchError(f"{folder / 'stairs.txt'} holds {len(columns)} waveforms, not 3")
    points = list(zip(stairs.BELOW, window_offsets(time, columns[2], windows, stairs.BELOW)))

    lock = Path(fit) / "lock"
    try:
        control = LOCK_CONTROL.search((lock / "lock.sp").read_text())
        supply = simulate.values((lock / "lock.log").read_text(errors="replace")).get("ring_supply")
    except OSError as failure:
        raise BenchError(f"the fit's lock point is missing: {failure}") from None
    if control is None or supply is None:
        raise BenchError(f"{lock} gives no VCTRL or no ring_supply")
    points.append((float(control.group(1)), supply - float(control.group(1))))
    return sorted(points)


def offset_cycles(cycles, points):
    """The model's cycles with each level moved by the regulator's offset at its VREG node, the
    offset interpolated between the points and held at the end values outside them."""
    levels, offsets = (np.array(values, dtype=float) for values in zip(*points))
    if levels.size < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(offsets)):
        raise BenchError("the regulator offsets need two or more distinct levels and finite values")
    return [(start, end, frequency, level + float(np.interp(level, levels, offsets)), control, full)
            for start, end, frequency, level, control, full in cycles]


def probe_stairs(vdd, model, where):
    """The first probe's band below the window on the model bench's own stair deck, as (VCTRL,
    transistor frequency, model frequency) rows."""
    stairs = model_bench()
    found = stairs.below_window(vdd, FIRST_PROBE, where, stairs.BELOW)
    return [(level, frequency, float(model.frequency(level, FIRST_PROBE))) for level, frequency in zip(stairs.BELOW, found)]


def model_side(vdd, temperature, where, saved=None):
    """The corner model, fitted here by the model bench's own block measurements or read from a file,
    and its cold start."""
    if saved:
        model = load_model(saved)
        if abs(model.loop.vdd - vdd) > 1e-6:
            raise BenchError(f"{saved} was fitted at {model.loop.vdd} V, not {vdd} V")
    else:
        bench = model_bench()
        with bench.Steps(1) as steps:
            model, vctrl, blocks = bench.fit(vdd, temperature, where / "fit", steps)
        # The regulator offset at the lock point is read from the fit's own lock deck
        bench.lock_point(vdd, blocks["band"], vctrl, where / "fit")
    where.mkdir(parents=True, exist_ok=True)
    save_model(model, where / "corner_model.json")
    events, time, waves = run_model(model, where / "cold_start")
    return model, model_figures(events, time, waves)


# TRANSISTOR FIGURES
def ramp_figures(time, wave, vdd):
    gap = float(wave["vhold"][-1] - wave["vctrl"][-1])
    if abs(gap) > 2 * SETTLED:
        raise BenchError(f"VCTRL ended {gap * 1e3:.1f} mV from VHOLD at {time[-1] * 1e9:.1f} ns, short of its precharge")
    release = measure.crossings(time, wave["rstb"], vdd / 2)
    if release.size == 0:
        raise BenchError("RSTB never rises")
    release = float(release[0])
    cycles = ring_cycles(time, wave["p0"], wave["p4"], wave["vreg"], wave["vctrl"])
    full = [row for row in cycles if row[5]]
    if not full:
        raise BenchError("no ring period swings fully")
    if not cycles[-1][5]:
        raise BenchError("the ring's last period does not swing fully")
    if cycles[0][0] < release:
        raise BenchError(f"the ring runs before RSTB rises at {release * 1e9:.2f} ns")
    vreg_at_release = float(np.interp(release, time, wave["vreg"]))
    if vreg_at_release >= RELEASE_VREG:
        raise BenchError(f"VREG is already {vreg_at_release:.3f} V when RSTB rises")
    clock = shortest_period(measure.crossings(time, wave["clk_out"], vdd / 2), release)
    quarter = shortest_period(measure.crossings(time, wave["quarter"], vdd / 2), release)
    if clock is None or quarter is None:
        raise BenchError("CLK_OUT or QUARTER gives no whole period after RSTB rises")
    return {"release": release, "gap": gap, "vhold": float(wave["vhold"][-1]), "cycles": cycles, "full": full,
            "vreg_at_release": vreg_at_release, "clock": clock, "quarter": quarter,
            "reset": reset_release(time, wave["mux"], wave["clk_out"], wave["rstb"], vdd)}


def write_cycles(path, cycles):
    rows = ["start_s,end_s,frequency_hz,vreg_v,vctrl_v,full_swing"]
    rows += [f"{start:.6e},{end:.6e},{frequency:.6e},{level:.5f},{control:.5f},{int(full)}"
             for start, end, frequency, level, control, full in cycles]
    Path(path).write_text("\n".join(rows) + "\n")


# BENCH
def show(name, value, digits=4):
    if value is None:
        print(f"precharge bench: no value of {name}", file=sys.stderr)
    else:
        print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def picoseconds(value):
    return None if value is None else value * 1e12


def longest_run():
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    return LONGEST_RUN.get(process, LONGEST_RUN["tt"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors-only", action="store_true", help="the transistor run alone, no model")
    parser.add_argument("--model", metavar="JSON", help="corner model saved by an earlier run at this corner")
    parser.add_argument("--fit", metavar="FOLDER",
                        help="the fit's folder, for the regulator offset (default: fit beside the corner model)")
    parser.add_argument("--analyse", action="store_true",
                        help="read the transistor run already in the folder in place of running it again")
    parser.add_argument("--stairs", action="store_true",
                        help="also run the first probe's band below the window on the model bench's stair deck")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at once: the transistor run beside the model's fit, or one after the other")
    args = parser.parse_args()
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    temperature = simulate.corner_parameter("temp")

    if args.analyse:
        jobs = {"ramp": lambda: finished_ramp(where / "ramp")}
    else:
        jobs = {"ramp": lambda: run_ramp(vdd, where / "ramp", longest_run())}
    if args.stairs and args.transistors_only:
        parser.error("--stairs needs the model")
    if not args.transistors_only:
        jobs["model"] = lambda: model_side(vdd, temperature, where / "model", args.model)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}

    # TRANSISTORS
    (time, wave), seconds = done["ramp"]
    if args.workers == 2 and "model" in jobs:
        seconds = None  # the fit's CPU time is mixed in
    ramp = ramp_figures(time, wave, vdd)
    write_cycles(where / "ramp" / "cycles.csv", ramp["cycles"])
    reset = ramp["reset"]
    show("run_ns", float(time[-1] * 1e9))
    show("ramp_cpu_s", seconds)
    show("vhold_v", ramp["vhold"])
    show("vctrl_gap_mv", ramp["gap"] * 1e3)
    show("rstb_ns", ramp["release"] * 1e9)
    show("vreg_at_rstb_v", ramp["vreg_at_release"])
    show("ring_cycles", len(ramp["cycles"]))
    show("full_swing_cycles", len(ramp["full"]))
    show("first_cycle_vreg_v", ramp["cycles"][0][3])
    show("first_full_swing_vreg_v", ramp["full"][0][3])
    show("safe_clk_out_min_ps", ramp["clock"] * 1e12)
    show("safe_quarter_min_ps", ramp["quarter"] * 1e12)
    show("reset_release_faults", reset["faults"])
    show("reset_release_high_min_ps", reset["min_high"] * 1e12)
    show("reset_release_low_min_ps", reset["min_low"] * 1e12)
    show("reset_release_wait", reset["wait"])
    show("reset_release_missed", reset["missed"])
    missed = [name for name, bad in (("safe_clk_out_min_ps", ramp["clock"] < CLOCK_LIMIT),
                                     ("safe_quarter_min_ps", ramp["quarter"] < QUARTER_LIMIT),
                                     ("reset_release_faults", reset["faults"] > 0)) if bad]

    # MODEL
    if "model" in done:
        _, model = done["model"]
        write_cycles(where / "model" / "cycles.csv", model["cycles"])
        fit = Path(args.fit) if args.fit else (Path(args.model).parent if args.model else where / "model") / "fit"
        offsets = fitted_offsets(vdd, done["model"][0].loop.band, fit)
        full = np.array([row[2:5] for row in ramp["full"]])
        ideal = np.array([row[2:5] for row in model["cycles"]])
        placed = np.array([row[2:5] for row in offset_cycles(model["cycles"], offsets)])
        excess, level, compared = model_excess(full[:, 1], full[:, 0], ideal[:, 1], ideal[:, 0])
        by_placed, placed_level, compared_placed = model_excess(full[:, 1], full[:, 0], placed[:, 1], placed[:, 0])
        by_control, control, compared_control = model_excess(full[:, 2], full[:, 0], ideal[:, 2], ideal[:, 0])
        show("model_cycles", len(model["cycles"]))
        show("model_first_cycle_vreg_v", model["stop_vreg"])
        show("model_vreg_at_rstb_v", model["vreg_at_rstb"])
        show("model_safe_clk_out_min_ps", picoseconds(model["clock"]))
        show("model_safe_quarter_min_ps", picoseconds(model["quarter"]))
        show("compared_cycles", compared)
        show("model_excess_pct", excess)
        show("model_excess_vreg_v", level)
        # With the model's cycles placed at the VREG of its fitted curve the figure leaves out the
        # regulator's offset, which the model's VREG node lacks, so it is printed but holds no limit.
        for point, offset in offsets:
            show(f"regulator_offset_{round(point * 1000)}mv_mv", offset * 1e3)
        show("compared_cycles_placed", compared_placed)
        show("model_excess_placed_pct", by_placed)
        show("model_excess_placed_v", placed_level)
        # At the same VCTRL the figure also holds the regulator's start-up, in which VREG sits several
        # millivolts off VCTRL for a few cycles, so it is printed but holds no limit.
        show("compared_cycles_vctrl", compared_control)
        show("model_excess_vctrl_pct", by_control)
        show("model_excess_vctrl_v", control)
        if args.stairs:
            for level, frequency, fitted in probe_stairs(vdd, done["model"][0], where / "stairs"):
                show(f"stair_{round(level * 1000)}mv_ghz", frequency / 1e9)
                show(f"model_stair_{round(level * 1000)}mv_ghz", fitted / 1e9)
        if model["clock"] is None or model["quarter"] is None:
            raise BenchError("the model's CLK_OUT or QUARTER gives no whole period in its precharge")
        missed += [name for name, bad in (("model_excess_pct", excess > EXCESS_LIMIT),
                                          ("model_safe_clk_out_min_ps", model["clock"] < CLOCK_LIMIT),
                                          ("model_safe_quarter_min_ps", model["quarter"] < QUARTER_LIMIT)) if bad]
    show("limits_missed", len(missed))
    if missed:
        print(f"precharge bench: missed {', '.join(missed)}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        print(f"precharge bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
