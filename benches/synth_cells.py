#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PHASE = 50e-12
RING = 8 * PHASE
PHASE_START = 100e-12       # first rising edge of P0
RESET = 2.3e-9              # RSTB release, midway between P0 edges
LAUNCH = 100e-12            # QUARTER to I, C and SAFE, like the synth logic's clock to output
SOURCE_OHMS = 1000          # buffer output impedance stand-in
TOLERANCE = 3e-12           # measured period against S x 50 ps, before the systematic figure is taken

# Words launched on successive QUARTER edges: (SAFE, I, C0..C3, FREQ label or None).
GROUPS = (
    [(1, 10, (0, 0, 0, 0), None)] * 2
    + [(0, 10, (0, 0, 0, 0), "10p0")] * 2
    + [(0, 10, (0, 1, 0, 1), "10p5")] * 2
    + [(0, 15, (0, 1, 0, 1), "15p5")]
    + [(0, 10, (0, 0, 0, 0), "10p0")]
    + [(0, 12, (1, 0, 0, 0), "12p25")]
    + [(0, 13, (0, 1, 1, 1), "13p75")]
    + [(0, 15, (1, 1, 1, 1), "16p0")]
    + [(1, 13, (0, 0, 0, 0), None)]
    + [(0, 11, (1, 0, 1, 0), "11p5")]
)


class BenchError(RuntimeError):
    pass


# REFERENCE MODEL
def majority(a, b, c):
    return int(a + b + c >= 2)


def predicted_quarter_edges(groups, reset=RESET, start=PHASE_START):
    """Times of the QUARTER rising edges of an ideal synthesizer, without circuit delay.

    Each mux edge is handled as the cells do: toggle counter (h, m, q, l), group position, SAFE taken
    when LOAD rises and the word taken through the latches at the LOAD edge."""
    edge = start + RING * np.ceil((reset - start) / RING)
    h = m = q = l = position = 0
    safe, pins, latched, quarter = 1, (1, 0, (0, 0, 0, 0)), (1, 0, (0, 0, 0, 0)), []
    while len(quarter) <= len(groups):
        used = pins if l else latched
        carry = used[2][0 if l else position]
        step = 0 if safe else (used[1] >> 1) + majority(used[1] & 1, carry, h)
        if l:
            latched = pins
        position = 0 if l else (position + h) % 4
        rise_q = (1 - q) & (1 - h) & m
        rise_l = (1 - l) & h & (1 - m) & q
        h, m, q, l = 1 - h, m ^ (1 - h), q ^ ((1 - h) & m), h & (1 - m) & q
        if rise_q:
            quarter.append(edge)
            pins = groups[min(len(quarter) - 1, len(groups) - 1)][:3]
        if rise_l:
            safe = pins[0]
        edge += (step or 8) * PHASE
    return np.array(quarter)


def power_window(groups, quarter):
    """Four whole FREQ 10.0 output cycles, between the QUARTER edges of two FREQ 10.0 words in a row."""
    first = next(n for n, group in enumerate(groups) if group[:3] == (0, 10, (0, 0, 0, 0)))
    if groups[first + 1][:3] != groups[first][:3]:
        raise BenchError("the power window needs two FREQ 10.0 words in a row")
    return quarter[first + 1], quarter[first + 2]


def expected_step(safe, integer, carry):
    return 16 if safe else integer + carry


# DECK
def targets(groups, quarter):
    """PWL levels that the launch flops sample: word n is steady around the n-th QUARTER edge."""
    changes = np.concatenate([[0.0], (quarter[:-1] + quarter[1:]) / 2])
    bits = {name: [] for name in ("safe", "i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3")}
    for when, (safe, integer, carries, _) in zip(changes, groups):
        levels = [safe] + [integer >> k & 1 for k in range(4)] + list(carries)
        for name, level in zip(bits, levels):
            bits[name].append((when, level))
    return bits


def pwl(points, vdd):
    last, text = points[0][1], [f"0 {points[0][1] * vdd:.4g}"]
    for when, level in points[1:]:
        if level != last:
            text += [f"{when:.6g} {last * vdd:.4g}", f"{when + 20e-12:.6g} {level * vdd:.4g}"]
            last = level
    return "pwl(" + " ".join(text) + ")"


def deck(groups, quarter, vdd, stop, window):
    lines = [
        "synth_cells bench: synthesizer cells on ideal-edge phases",
        simulate.header_lines(),
        f'.include "{ROOT / "spice" / "synthesizer.sp"}"',
        ".options method=trap",
        "vsupply vdd 0 {vdd}",
        "* the bench loads draw from a supply of their own, so vsupply carries the synthesizer alone",
        "vloads vdd_loads 0 {vdd}",
        "",
        "* PHASES",
        "* 15 ps edges through the source resistor, each loaded by an isolating inverter as on chip",
    ]
    for k in range(8):
        delay = PHASE_START + k * PHASE - 7.5e-12
        lines += [
            f"vphase{k} phase{k}_source 0 pulse(0 {{vdd}} {delay:.6g} 15p 15p 185p 400p)",
            f"rphase{k} phase{k}_source p{k} {SOURCE_OHMS}",
            f"Nisolate_p{k} iso{k} p{k} vdd_loads vdd_loads pmos_lvt l=20n nfin=2",
            f"Nisolate_n{k} iso{k} p{k} 0 0 nmos_lvt l=20n nfin=2",
            f"cwire_p{k} p{k} 0 {{cwire}}",
            f"cwire_iso{k} iso{k} 0 {{cwire}}",
        ]
    lines += [
        "",
        "* RESET",
        f"vrstb rstb_source 0 pwl(0 0 {RESET:.6g} 0 {RESET + 15e-12:.6g} {{vdd}})",
        f"rrstb rstb_source rstb {SOURCE_OHMS}",
        "",
        "* WORD LAUNCH",
        "* Flops on QUARTER stand in for the synth logic and launch each word LAUNCH after the edge.",
    ]
    names = ("safe", "i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3")
    for name, points in targets(groups, quarter).items():
        lines.append(f"vtarget_{name} target_{name} 0 {pwl(points, vdd)}")
    lines += [
        "aquarter [quarter] [quarter_d] to_digital",
        "atargets [" + " ".join(f"target_{n}" for n in names) + "] [" + " ".join(f"target_{n}_d" for n in names) + "] to_digital",
    ]
    for name in names:
        model = "launch_set" if name == "safe" else "launch"
        lines.append(f"alaunch_{name} target_{name}_d quarter_d NULL NULL launched_{name}_d NULL {model}")
    lines += [
        "adrive [" + " ".join(f"launched_{n}_d" for n in names) + "] [" + " ".join(f"drive_{n}" for n in names) + "] to_analog",
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
        f".model launch d_dff clk_delay={LAUNCH:.4g} set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12",
        f".model launch_set d_dff clk_delay={LAUNCH:.4g} set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4f} t_rise=15e-12 t_fall=15e-12",
    ]
    for name in names:
        lines += [f"rdrive_{name} drive_{name} {name} {SOURCE_OHMS}", f"cwire_{name} {name} 0 {{cwire}}"]
    lines += [
        "",
        "* SYNTHESIZER AND ITS LOADS",
        "xsynth vdd 0 rstb safe p0 p1 p2 p3 p4 p5 p6 p7 i0 i1 i2 i3 c0 c1 c2 c3 clk_out quarter synthesizer",
    ]
    for net in ("clk_out", "quarter"):
        lines += [f"Nload_p_{net} {net}_load {net} vdd_loads vdd_loads pmos_lvt l=20n nfin=2",
                  f"Nload_n_{net} {net}_load {net} 0 0 nmos_lvt l=20n nfin=2",
                  f"cwire_{net}_load {net}_load 0 {{cwire}}"]
    selects = " ".join(f"v(xsynth.s{k})" for k in range(8))
    phases = " ".join(f"v(p{k})" for k in range(8))
    words = " ".join(f"v({n})" for n in names)
    saved = ["xsynth.muxout", "clk_out", "quarter", "xsynth.load"] + [f"xsynth.s{k}" for k in range(8)]
    saved += [f"p{k}" for k in range(8)] + list(names)
    lines += [
        "",
        "* RUN",
        ".save i(vsupply) " + " ".join(f"v({net})" for net in saved),
        f".tran 1p {stop:.6g} 0 1p",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran supply_current avg i(vsupply) from={window[0]:.6g} to={window[1]:.6g}",
        "rusage time",
        f"wrdata waves.txt v(xsynth.muxout) v(clk_out) v(quarter) v(xsynth.load) {selects} {phases} {words}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# MEASUREMENT
def levels_at(time, waves, moments, vdd, what):
    """Logic levels of the waveforms at the given moments, which must sit near a rail."""
    values = np.array([np.interp(moments, time, wave) for wave in waves])
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise BenchError(f"{what} sits between the rails where it is read")
    return (values > vdd / 2).astype(int)


def group_periods(clock_edges, load_edges, words):
    """(measured period, expected period, group number, cycle number) for each output cycle of each group.

    A group's first cycle starts at the first CLK_OUT rising edge after its LOAD mux edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    rows = []
    for number, (edge, (safe, integer, carries)) in enumerate(zip(load_edges, words)):
        first = int(np.searchsorted(clock_edges, edge, side="right"))
        for k in range(4):
            if first + k + 1 >= clock_edges.size:
                break
            measured = clock_edges[first + k + 1] - clock_edges[first + k]
            rows.append((measured, expected_step(safe, integer, carries[k]) * PHASE, number, k))
    if not rows:
        raise BenchError("no whole output cycle after a LOAD edge")
    return rows


def latencies(clock_edges, quarter_edges, load_edges):
    """Output cycles from each QUARTER rising edge to the LOAD edge that takes its word."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    found = []
    for quarter in quarter_edges:
        later = load_edges[load_edges > quarter]
        if later.size == 0:
            break
        launch = int(np.searchsorted(clock_edges, quarter, side="right")) - 1
        load = int(np.searchsorted(clock_edges, later[0], side="right"))
        found.append(load - launch)
    if not found:
        raise BenchError("no QUARTER edge is followed by a LOAD edge")
    return found


def select_timing(time, mux_out, selects, phases, vdd):
    """For every select that turns on: (delay from the mux edge before it, margin to its phase's next rise)."""
    mux_edges = measure.crossings(time, mux_out, vdd / 2)
    delays, margins = [], []
    for select, phase in zip(selects, phases):
        phase_edges = measure.crossings(time, phase, vdd / 2)
        for on in measure.crossings(time, select, vdd / 2):
            before = mux_edges[mux_edges < on]
            after = phase_edges[phase_edges > on]
            if before.size == 0 or after.size == 0:
                continue
            delays.append(on - before[-1])
            margins.append(after[0] - on)
    if not delays:
        raise BenchError("no select turned on")
    return np.array(delays), np.array(margins)


def lags(later, earlier):
    """Each later edge's time after the last earlier edge before it (QUARTER after CLK_OUT)."""
    later, earlier = np.asarray(later, dtype=float), np.asarray(earlier, dtype=float)
    found = [edge - earlier[earlier < edge][-1] for edge in later if np.any(earlier < edge)]
    if not found:
        raise BenchError("no edge follows an earlier edge")
    return np.array(found)


def runts(time, mux_out, vdd):
    """Rising crossings of the mux output at 20%, 50% and 80% of the supply, which must agree."""
    counts = [measure.crossings(time, mux_out, level * vdd).size for level in (0.2, 0.5, 0.8)]
    return max(counts) - min(counts)


def analyse(time, columns, vdd, groups):
    mux_out, clock, quarter, load = columns[:4]
    selects, phases, words = columns[4:12], columns[12:20], columns[20:29]
    start = RESET + 1e-9
    mux_edges = measure.crossings(time, mux_out, vdd / 2)
    clock_edges = measure.crossings(time, clock, vdd / 2)
    quarter_edges = measure.crossings(time, quarter, vdd / 2)
    quarter_edges = quarter_edges[quarter_edges > start]
    load_rises = measure.crossings(time, load, vdd / 2)
    load_falls = measure.crossings(time, load, vdd / 2, "fall")
    load_falls = load_falls[load_falls > start]
    load_edges = np.array([mux_edges[mux_edges < fall][-1] for fall in load_falls])
    if load_edges.size < len(groups):
        raise BenchError(f"{load_edges.size} LOAD edges for {len(groups)} words")
    load_edges = load_edges[:len(groups)]

    sampled = []
    word_bits = levels_at(time, words[1:], load_edges, vdd, "a word bit at its LOAD edge")
    rises = np.array([load_rises[load_rises < edge][-1] for edge in load_edges])
    safe_bits = levels_at(time, [words[0]], rises, vdd, "SAFE when LOAD rises")[0]
    for n in range(len(groups)):
        integer = sum(int(word_bits[k, n]) << k for k in range(4))
        carries = tuple(int(word_bits[4 + k, n]) for k in range(4))
        sampled.append((int(safe_bits[n]), integer, carries))
    for n, (got, wanted) in enumerate(zip(sampled, groups)):
        if got[0] != wanted[0] or (not got[0] and got[1:] != wanted[1:3]):
            raise BenchError(f"word {n} read at its LOAD edge is {got}, launched {wanted[:3]}")

    rows = group_periods(clock_edges, load_edges, sampled)
    measured = np.array([row[0] for row in rows])
    expected = np.array([row[1] for row in rows])
    error = measured - expected
    wrong = np.nonzero(np.abs(error) > TOLERANCE)[0]
    if wrong.size:
        row = rows[wrong[0]]
        raise BenchError(f"group {row[2]} cycle {row[3]}: period {row[0] * 1e12:.1f} ps, expected {row[1] * 1e12:.0f} ps")

    means = {}
    for label in sorted({group[3] for group in groups if group[3]}):
        periods = [row[0] for row in rows if groups[row[2]][3] == label]
        means[label] = float(np.mean(periods))
    normal = [row[0] for row in rows if not sampled[row[2]][0]]
    delays, margins = select_timing(time, mux_out, selects, phases, vdd)
    counted = latencies(clock_edges, quarter_edges, load_edges)
    return {
        "min_period_ps": min(normal) * 1e12,
        "max_period_ps": max(normal) * 1e12,
        "period_error_ps": float(np.max(np.abs(error))) * 1e12,
        "means": means,
        "load_latency_cycles": max(counted),
        "load_latency_min_cycles": min(counted),
        "select_delay_ps": float(np.max(delays)) * 1e12,
        "select_margin_ps": float(np.min(margins)) * 1e12,
        "runt_edges": runts(time, mux_out, vdd),
        "quarter_lag_ps": float(np.min(lags(quarter_edges, clock_edges))) * 1e12,
        "edges": (mux_edges.size, clock_edges.size),
    }


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    quarter = predicted_quarter_edges(GROUPS)
    stop = quarter[len(GROUPS)] + 2e-9
    log = simulate.run_deck(deck(GROUPS, quarter, vdd, stop, power_window(GROUPS, quarter)), where, "synth_cells",
                            minutes=40)
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != 29:
        raise BenchError(f"waves.txt holds {len(columns)} waveforms, not 29")
    figures = analyse(time, columns, vdd, GROUPS)
    current = simulate.values(log).get("supply_current")
    if current is None:
        raise BenchError("the supply current was not measured")

    print(f"min_period_ps = {figures['min_period_ps']:.2f}")
    print(f"max_period_ps = {figures['max_period_ps']:.2f}")
    print(f"period_error_ps = {figures['period_error_ps']:.3f}")
    for label, mean in figures["means"].items():
        print(f"mean_period_{label}_ps = {mean * 1e12:.3f}")
    print(f"load_latency_cycles = {figures['load_latency_cycles']}")
    print(f"select_delay_ps = {figures['select_delay_ps']:.1f}")
    print(f"select_margin_ps = {figures['select_margin_ps']:.1f}")
    print(f"runt_edges = {figures['runt_edges']}")
    print(f"quarter_lag_ps = {figures['quarter_lag_ps']:.1f}")
    print(f"power_mw = {-current * vdd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"synth_cells bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
