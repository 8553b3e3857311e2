#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PHASE = 50e-12
RING = 8 * PHASE
PHASE_START = 100e-12       # first rising edge of P0
RESET = 2.3e-9              # RSTB release, midway between P0 rising edges
LAUNCH = 100e-12            # QUARTER to I, C and SAFE, like the synth logic's clock to output
SOURCE_OHMS = 1000          # buffer output impedance stand-in
TOLERANCE = 3e-12           # measured period against S x 50 ps, before the systematic figure is taken

# SAFE edge offsets from the LOAD rise that samples SAFE, in ps: 5 ps steps where the SAFE flop
# decides, 25 ps steps out to 150 ps on either side.
SWEEP_OFFSETS = (-150, -125, -100, -75) + tuple(range(-50, 55, 5)) + (75, 100, 125, 150)
SWEEP_WORD = (10, (0, 0, 0, 0))   # shortest word, against S = 16 under SAFE
SWEEP_RUNS = 4                    # waves of grid transients, reruns included
# Points a chain: each chain is one transient, and the chains of a wave run at once, one ngspice
# thread each (GAZFA_WORKERS of them, default 1). One chain of all 58 points took 2.5 CPU-hours at
# typical with its 1 ps step; eight points a chain cost one more settled LOAD rise each.
CHAIN_POINTS = 8
BISECT_STEPS = 3                  # single-point transients per direction at the threshold
EDGE_TOLERANCE = 5e-12            # SAFE edge and LOAD rise against where the plan put them
SLIP = 25e-12                     # a LOAD rise further than this from the plan follows an unexpected outcome

# Words launched on successive QUARTER edges: (SAFE, I, C0..C3, FREQ label or None). SAFE acts one
# group after its word, so the label names the FREQ of the group that runs the word's I and C.
GROUPS = (
    [(1, 10, (0, 0, 0, 0), None)]
    + [(0, 10, (0, 0, 0, 0), None)]
    + [(0, 10, (0, 0, 0, 0), "10p0")] * 2
    + [(0, 10, (0, 1, 0, 1), "10p5")] * 2
    + [(0, 15, (0, 1, 0, 1), "15p5")]
    + [(0, 10, (0, 0, 0, 0), "10p0")]
    + [(0, 12, (1, 0, 0, 0), "12p25")]
    + [(0, 13, (0, 1, 1, 1), "13p75")]
    + [(1, 15, (1, 1, 1, 1), "16p0")]
    + [(0, 13, (0, 0, 0, 0), None)]
    + [(0, 11, (1, 0, 1, 0), "11p5")]
)

# RESET RELEASE SWEEP
# RSTB rises at RELEASE_POINTS offsets over one ring period from a P0 rising edge, with SAFE high as
# at power-up, so the mux output is P0. Each point holds RSTB low for RELEASE_LOW and owns
# RELEASE_SPAN ring periods, several points to a transient.
RELEASE_POINTS = 16
RELEASE_SPAN = 8
RELEASE_LOW = 500e-12
RELEASE_FIRST = 3                 # ring periods before the first point's reference edge
RELEASE_CHAIN = 4                 # points a transient
RELEASE_BISECT = 4                # bisection steps at each mux edge
RELEASE_LAG = 100e-12             # longest mux edge to CLK_OUT edge delay
RELEASE_SHORTEST = 245e-12        # high or low time
RELEASE_SHORT_OFFSETS = (25, 33, 150, 235)   # CI points, ps from the P0 source edge
# Under mismatch each seed takes RSTB rises just before and just after both mux edges, where the
# release flops decide, from its own mux edges. Away from the edges the release is the same.
RELEASE_SEEDS = 10
RELEASE_SEED_SIDES = (-1.0, 1.0)  # ps from each mux edge
RELEASE_PROBE = 3                 # ring periods of the run that finds a seed's mux edges
TOGGLE = "xsynth.xtoggle"


class BenchError(RuntimeError):
    pass


# REFERENCE MODEL
def majority(a, b, c):
    return int(a + b + c >= 2)


def ideal_edges(groups, samples=None, reset=RESET, start=PHASE_START):
    """QUARTER rises, LOAD rises and LOAD edges of an ideal synthesizer, without circuit delay.

    The toggle leaves reset on the second P0 rising edge after the last one before RSTB rises. Each
    mux edge is then handled as the cells do: toggle counter (h, m, q, l), group position, SAFE through
    two flops on the LOAD rise, both set at reset, and the word taken through the latches at the LOAD
    edge. The pins change to the next group at each QUARTER edge. With samples, the first SAFE flop
    takes samples[n] at the n-th LOAD rise in place of the pin, and the run ends at the LOAD edge of
    the last sample."""
    edge = start + RING * (np.floor((reset - start) / RING) + 2)
    h = m = q = l = position = 0
    first = safe = 1
    pins, latched = (1, 0, (0, 0, 0, 0)), (1, 0, (0, 0, 0, 0))
    quarter, rises, loads = [], [], []
    while (len(quarter) <= len(groups)) if samples is None else (len(loads) < len(samples)):
        used = pins if l else latched
        carry = used[2][0 if l else position]
        step = 0 if safe else (used[1] >> 1) + majority(used[1] & 1, carry, h)
        if l:
            latched = pins
            loads.append(edge)
        position = 0 if l else (position + h) % 4
        rise_q = (1 - q) & (1 - h) & m
        rise_l = (1 - l) & h & (1 - m) & q
        h, m, q, l = 1 - h, m ^ (1 - h), q ^ ((1 - h) & m), h & (1 - m) & q
        if rise_q:
            quarter.append(edge)
            pins = groups[min(len(quarter) - 1, len(groups) - 1)][:3]
        if rise_l:
            rises.append(edge)
            safe, first = first, pins[0] if samples is None else samples[len(rises) - 1]
        edge += (step or 8) * PHASE
    return np.array(quarter), np.array(rises), np.array(loads)


def predicted_quarter_edges(groups, reset=RESET, start=PHASE_START):
    """Times of the QUARTER rising edges of an ideal synthesizer, without circuit delay."""
    return ideal_edges(groups, reset=reset, start=start)[0]


def acting_safe(pins):
    """SAFE in force in each group: the pin of the word before, and set from reset for the first."""
    return [1] + [int(pin) for pin in pins[:-1]]


def power_window(groups, quarter):
    """Four whole FREQ 10.0 output cycles, between the QUARTER edges of two FREQ 10.0 words in a row."""
    pairs = [n for n in range(len(groups) - 1) if groups[n][3] == groups[n + 1][3] == "10p0"]
    if not pairs:
        raise BenchError("the power window needs two FREQ 10.0 words in a row")
    return quarter[pairs[0] + 1], quarter[pairs[0] + 2]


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


def pwl(points, vdd, digits=6):
    last, text = points[0][1], [f"0 {points[0][1] * vdd:.4g}"]
    for when, level in points[1:]:
        if level != last:
            text += [f"{when:.{digits}g} {last * vdd:.4g}", f"{when + 20e-12:.{digits}g} {level * vdd:.4g}"]
            last = level
    return "pwl(" + " ".join(text) + ")"


def supply_lines(title):
    return [
        title,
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


def phase_lines():
    lines = []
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
    return lines


def reset_lines(rises, falls=()):
    """RSTB low from the start, with 15 ps ramps that cross half the supply at the given times."""
    steps = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    points, level, value = ["0 0"], 0, ("0", "{vdd}")
    for when, new in steps:
        if new == level:
            raise BenchError("RSTB must rise and fall in turn")
        points += [f"{when - 7.5e-12:.12g} {value[level]}", f"{when + 7.5e-12:.12g} {value[new]}"]
        level = new
    return [
        "",
        "* RESET",
        "vrstb rstb_source 0 pwl(" + " ".join(points) + ")",
        f"rrstb rstb_source rstb {SOURCE_OHMS}",
    ]


def synthesizer_lines():
    lines = [
        "",
        "* SYNTHESIZER AND ITS LOADS",
        "xsynth vdd 0 rstb safe p0 p1 p2 p3 p4 p5 p6 p7 i0 i1 i2 i3 c0 c1 c2 c3 clk_out quarter synthesizer",
    ]
    for net in ("clk_out", "quarter"):
        lines += [f"Nload_p_{net} {net}_load {net} vdd_loads vdd_loads pmos_lvt l=20n nfin=2",
                  f"Nload_n_{net} {net}_load {net} 0 0 nmos_lvt l=20n nfin=2",
                  f"cwire_{net}_load {net}_load 0 {{cwire}}"]
    return lines


def deck(groups, quarter, vdd, stop, window):
    lines = supply_lines("synth_cells bench: synthesizer cells on ideal-edge phases") + phase_lines()
    lines += reset_lines([RESET + 7.5e-12])
    lines += [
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
    lines += synthesizer_lines()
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
    acting = acting_safe(safe_bits)
    for n in range(len(groups)):
        integer = sum(int(word_bits[k, n]) << k for k in range(4))
        carries = tuple(int(word_bits[4 + k, n]) for k in range(4))
        sampled.append((acting[n], integer, carries))
    for n, (pin, got, wanted) in enumerate(zip(safe_bits, sampled, groups)):
        if pin != wanted[0] or (not got[0] and got[1:] != wanted[1:3]):
            raise BenchError(f"word {n} read at its LOAD edge is SAFE {pin}, I {got[1]}, C {got[2]}, "
                             f"launched {wanted[:3]}")
        if got[0] and wanted[3]:
            raise BenchError(f"word {n} is labelled {wanted[3]} but its group runs under SAFE")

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


# SAFE SWEEP
def sweep_points(offsets=SWEEP_OFFSETS):
    """(rising, offset in ps) for both SAFE edges at every offset, largest offsets first.

    The directions alternate, so each point leaves SAFE where the next one needs it. The points
    nearest the LOAD rise, whose outcome is the hardest to foresee, come last."""
    points = []
    for size in sorted({abs(offset) for offset in offsets}, reverse=True):
        for offset in sorted({-size, size}):
            if offset in offsets:
                points += [(True, offset), (False, offset)]
    return points


def expect_early(rising, offset, outcomes):
    """Whether a SAFE edge at this offset should be taken at its own LOAD rise, from the outcomes so far.

    outcomes holds (rising, offset, taken) with taken True at its own rise, False at the next one and
    None when neither. Before anything is known the split is put at the LOAD rise."""
    early = [seen for edge, seen, taken in outcomes if edge == rising and taken is True]
    late = [seen for edge, seen, taken in outcomes if edge == rising and taken is False]
    below, above = max(early, default=-np.inf), min(late, default=np.inf)
    if np.isfinite(below) and np.isfinite(above):
        split = (below + above) / 2
    else:
        split = min(max(0.0, below), above)
    return offset < split


def sweep_schedule(points, outcomes=()):
    """SAFE levels to be sampled at successive LOAD rises, the rise of each point and its expected outcome.

    The first rise takes the first point's old level, settled. A point expected at its own rise is
    followed by the next point at the next rise. One expected at the next rise needs that rise to
    take its level, so the next point comes a rise later."""
    level = 0 if points[0][0] else 1
    samples, rises, expected = [level], [], []
    for rising, offset in points:
        new = int(rising)
        if new == level:
            raise BenchError("the sweep points must alternate between SAFE rising and SAFE falling")
        early = expect_early(rising, offset, outcomes)
        rises.append(len(samples))
        expected.append(early)
        samples += [new] if early else [level, new]
        level = new
    samples.append(level)
    return samples, rises, expected


def sweep_plan(points, outcomes, delay, word=SWEEP_WORD):
    """Times of the LOAD rises and of the SAFE edges for a chain of points, from the ideal synthesizer
    and the LOAD rise delay of the nominal run."""
    samples, rises, expected = sweep_schedule(points, outcomes)
    _, ideal_rises, ideal_loads = ideal_edges([(0, *word, None)], samples)
    rise_times = ideal_rises + delay
    edges = np.array([rise_times[index] + offset * 1e-12 for index, (_, offset) in zip(rises, points)])
    return {"points": list(points), "samples": samples, "expected": expected, "rise_times": rise_times,
            "point_rises": rise_times[rises], "edges": edges, "stop": ideal_loads[-1] + delay + 4e-9}


def load_delay(measured, ideal):
    """LOAD rises of a run against the ideal synthesizer's, which must agree to within EDGE_TOLERANCE."""
    measured, ideal = np.asarray(measured, dtype=float), np.asarray(ideal, dtype=float)
    if measured.size == 0 or ideal.size == 0:
        raise BenchError("no LOAD rise to set the sweep from")
    nearest = measured[np.abs(measured[:, None] - ideal[None, :]).argmin(axis=0)]
    shift = nearest - ideal
    if np.ptp(shift) > EDGE_TOLERANCE:
        raise BenchError(f"the LOAD rises move by {np.ptp(shift) * 1e12:.1f} ps against the ideal synthesizer")
    return float(np.median(shift))


def sweep_deck(plan, vdd, name):
    lines = supply_lines(f"synth_cells SAFE sweep: {name}") + phase_lines() + reset_lines([RESET + 7.5e-12])
    steps = [(0.0, plan["samples"][0])] + [(edge - 10e-12, int(rising))
                                            for (rising, _), edge in zip(plan["points"], plan["edges"])]
    integer, carries = SWEEP_WORD
    levels = [integer >> k & 1 for k in range(4)] + list(carries)
    names = ("i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3")
    lines += [
        "",
        "* SAFE AND WORD",
        "* SAFE steps at fixed times, asynchronous to QUARTER, and the word is held.",
        f"vdrive_safe drive_safe 0 {pwl(steps, vdd, digits=12)}",
    ]
    lines += [f"vdrive_{bit} drive_{bit} 0 {level * vdd:.4g}" for bit, level in zip(names, levels)]
    for bit in ("safe",) + names:
        lines += [f"rdrive_{bit} drive_{bit} {bit} {SOURCE_OHMS}", f"cwire_{bit} {bit} 0 {{cwire}}"]
    lines += synthesizer_lines()
    saved = ["xsynth.muxout", "clk_out", "xsynth.load", "safe", "xsynth.xpointer.safe_first", "xsynth.xpointer.safe_held"]
    saved += [f"xsynth.s{k}" for k in range(8)]
    vectors = " ".join(f"v({net})" for net in saved)
    return "\n".join(lines + run_lines(vectors, plan["stop"], name))


def run_lines(vectors, stop, name):
    """Transient of a sweep deck, saving only the vectors that its records read."""
    return ["", "* RUN", ".save " + vectors, f".tran 1p {stop:.6g} 0 1p", ".control", "set num_threads=1", "run",
            "rusage time", f"wrdata {name}.txt {vectors}", ".endc", ".end"]


def runt_times(time, wave, vdd):
    """Start of every pulse that crosses 20% of the supply and falls back without reaching 80%, and of
    every dip that crosses 80% and comes back without reaching 20%."""
    found = []
    for low, high, edge, back in ((0.2, 0.8, "rise", "fall"), (0.8, 0.2, "fall", "rise")):
        starts = measure.crossings(time, wave, low * vdd, edge)
        ends = measure.crossings(time, wave, low * vdd, back)
        full = measure.crossings(time, wave, high * vdd, edge)
        for start in starts:
            end = ends[ends > start]
            if end.size and not np.any((full > start) & (full < end[0])):
                found.append(start)
    return np.sort(np.array(found))


def select_faults(time, selects, moments, vdd):
    """Moments at which the selects are not exactly one at the supply and the rest at ground."""
    moments = np.asarray(moments, dtype=float)
    values = np.array([np.interp(moments, time, select) for select in selects])
    high = np.sum(values > 0.8 * vdd, axis=0)
    low = np.sum(values < 0.2 * vdd, axis=0)
    return moments[(high != 1) | (low != len(selects) - 1)]


def taken_at(wanted, other, rise, end, load_rises, deadlines):
    """How a SAFE level reached the first SAFE flop: (taken, LOAD rise to the change, change to deadline).

    wanted and other are the flop's changes toward the new level and back, up to `end`, where the next
    SAFE edge takes over. The deadline of a LOAD rise is the first of `deadlines` after it (for the
    first flop, the next LOAD rise, where the second flop samples it). taken is True for one change
    between this LOAD rise and its deadline, and False for none before that deadline and one between
    the next rise and its deadline, or none at all when `end` comes before the next deadline could show
    it. Anything else is None: a change after the deadline that should have used it, a change back, or
    more than one change."""
    wanted, other = np.asarray(wanted, dtype=float), np.asarray(other, dtype=float)
    edge = deadlines[deadlines > rise]
    later = load_rises[load_rises > rise]
    if other.size or wanted.size > 1 or edge.size == 0:
        return None, np.nan, np.nan
    if wanted.size and rise < wanted[0] < edge[0]:
        return True, wanted[0] - rise, edge[0] - wanted[0]
    if later.size == 0 or later[0] < edge[0]:
        return None, np.nan, np.nan
    next_edge = deadlines[deadlines > later[0]]
    if wanted.size == 0:
        return (False, np.nan, np.nan) if next_edge.size == 0 or end < next_edge[0] else (None, np.nan, np.nan)
    if next_edge.size and later[0] < wanted[0] < next_edge[0]:
        return False, wanted[0] - later[0], next_edge[0] - wanted[0]
    return None, np.nan, np.nan


def held_after(wanted, other, change, load_rises, load_edges):
    """The second SAFE flop after the first changed at `change`: (taken, LOAD rise to safe_held,
    safe_held to LOAD edge). It must follow exactly once, toward the new level, between the next LOAD
    rise and that rise's LOAD edge; anything else is (None, nan, nan)."""
    wanted, other = np.asarray(wanted, dtype=float), np.asarray(other, dtype=float)
    rise = load_rises[load_rises > change]
    if rise.size == 0:
        return None, np.nan, np.nan
    edge = load_edges[load_edges > rise[0]]
    if edge.size == 0:
        return None, np.nan, np.nan
    inside = wanted[(wanted > rise[0]) & (wanted < edge[0])]
    back = other[(other > rise[0]) & (other < edge[0])]
    if inside.size != 1 or back.size:
        return None, np.nan, np.nan
    return True, inside[0] - rise[0], edge[0] - inside[0]


def sweep_records(time, columns, plan, vdd):
    """One record a point of the chain, up to the first point whose outcome was not the expected one.

    Each point owns the time from its SAFE edge to the next one. A point whose LOAD rise is not where
    the plan put it follows an outcome that moved the chain, and it and all later points are left for
    another run."""
    mux, clock, load, safe, first_flop, held = columns[:6]
    selects = columns[6:14]
    mux_edges = measure.crossings(time, mux, vdd / 2)
    clock_edges = measure.crossings(time, clock, vdd / 2)
    load_rises = measure.crossings(time, load, vdd / 2)
    load_falls = measure.crossings(time, load, vdd / 2, "fall")
    load_edges = np.array([mux_edges[mux_edges < fall][-1] for fall in load_falls if np.any(mux_edges < fall)])
    safe_edges = {True: measure.crossings(time, safe, vdd / 2), False: measure.crossings(time, safe, vdd / 2, "fall")}
    first_edges = {True: measure.crossings(time, first_flop, vdd / 2),
                   False: measure.crossings(time, first_flop, vdd / 2, "fall")}
    held_edges = {True: measure.crossings(time, held, vdd / 2), False: measure.crossings(time, held, vdd / 2, "fall")}
    runt_starts = np.concatenate([runt_times(time, mux, vdd), runt_times(time, clock, vdd)])
    faults = select_faults(time, selects, mux_edges - 20e-12, vdd)
    if load_rises.size == 0 or clock_edges.size < 2:
        raise BenchError("the sweep run has no LOAD rise or no output cycle")

    first = load_rises[np.argmin(np.abs(load_rises - plan["rise_times"][0]))]
    if abs(first - plan["rise_times"][0]) > EDGE_TOLERANCE:
        raise BenchError(f"the first LOAD rise of the sweep is {(first - plan['rise_times'][0]) * 1e12:.1f} ps "
                         "from the nominal run's")

    records = []
    bounds = list(plan["edges"]) + [time[-1]]
    periods, ends = np.diff(clock_edges), clock_edges[1:]
    for k, (rising, offset) in enumerate(plan["points"]):
        predicted = plan["point_rises"][k]
        rise = load_rises[np.argmin(np.abs(load_rises - predicted))]
        if abs(rise - predicted) > SLIP:
            break
        edges = safe_edges[rising]
        if edges.size == 0:
            raise BenchError("SAFE never crossed half the supply")
        edge = edges[np.argmin(np.abs(edges - plan["edges"][k]))]
        if abs(edge - plan["edges"][k]) > EDGE_TOLERANCE:
            raise BenchError(f"the SAFE edge at {plan['edges'][k] * 1e9:.4f} ns crossed at {edge * 1e9:.4f} ns")
        start, end = bounds[k], bounds[k + 1]
        inside = (ends >= start) & (ends < end)
        if not np.any(inside):
            raise BenchError(f"no output cycle ends between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
        wanted = first_edges[rising][(first_edges[rising] > start) & (first_edges[rising] < end)]
        other = first_edges[not rising][(first_edges[not rising] > start) & (first_edges[not rising] < end)]
        taken, first_delay, first_margin = taken_at(wanted, other, rise, end, load_rises, load_rises)
        held, held_delay, margin = None, np.nan, np.nan
        if taken is not None and wanted.size:
            held, held_delay, margin = held_after(held_edges[rising], held_edges[not rising], wanted[0],
                                                  load_rises, load_edges)
        shortest = int(np.argmin(np.where(inside, periods, np.inf)))
        records.append({
            "rising": rising, "offset": offset, "measured": (edge - rise) * 1e12, "taken": taken,
            "expected": plan["expected"][k], "first_delay": first_delay * 1e12, "first_margin": first_margin * 1e12,
            "held": held, "held_delay": held_delay * 1e12, "margin": margin * 1e12,
            "min_period": periods[shortest] * 1e12, "period_end": ends[shortest],
            "runts": int(np.sum((runt_starts >= start) & (runt_starts < end))),
            "select_faults": int(np.sum((faults >= start) & (faults < end))),
            "first_changes": int(wanted.size + other.size),
        })
        if taken is not plan["expected"][k]:
            break
    return records


def threshold(outcomes, rising):
    """The two neighbouring offsets between which a SAFE edge stops being taken at its own LOAD rise."""
    seen = sorted((offset, taken) for edge, offset, taken in outcomes if edge == rising and taken is not None)
    changes = [(a, b) for (a, first), (b, second) in zip(seen, seen[1:]) if first and not second]
    wrong = [(a, b) for (a, first), (b, second) in zip(seen, seen[1:]) if not first and second]
    direction = "rising" if rising else "falling"
    if len(changes) != 1 or wrong:
        raise BenchError(f"SAFE {direction}: the outcome does not change once across the sweep")
    return changes[0]


def chains(points, size=CHAIN_POINTS):
    """The points cut into chains of an even number of points, in order, so that each chain starts
    with SAFE rising and its directions alternate."""
    if size < 2 or size % 2:
        raise BenchError(f"a chain holds an even number of points, not {size}")
    return [list(points[start:start + size]) for start in range(0, len(points), size)]


def run_sweep(where, vdd, delay, points=None, workers=1, size=CHAIN_POINTS):
    """The grid in chains, run a wave at a time, each chain rerun in the next wave from its first
    unexpected outcome until every point has a record; then a bisection of each direction's threshold,
    one point a transient. A wave's plans use only the outcomes of the waves before it, so the runs
    do not depend on which chain ends first."""
    pending = chains(list(points or sweep_points()), size)
    records, outcomes, runs = [], [], 0

    def run(chain, label, name, known):
        plan = sweep_plan(chain, known, delay)
        simulate.run_deck(sweep_deck(plan, vdd, name), where, name, minutes=20 + plan["stop"] * 1e9)
        time, columns = simulate.read_wrdata(where / f"{name}.txt")
        if len(columns) != 14:
            raise BenchError(f"{name}.txt holds {len(columns)} waveforms, not 14")
        found = sweep_records(time, columns, plan, vdd)
        for record in found:
            record.update(run=name, stage=label)
        return found

    # GRID
    for wave in range(SWEEP_RUNS + 1):
        pending = [chain for chain in pending if chain]
        if not pending:
            break
        if wave == SWEEP_RUNS:
            raise BenchError(f"{sum(map(len, pending))} sweep points left after {SWEEP_RUNS} waves of transients")
        known = list(outcomes)
        names = [f"safe_sweep_{runs + k}" for k in range(len(pending))]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            waves = list(pool.map(lambda job: run(job[0], "grid", job[1], known), zip(pending, names)))
        runs += len(pending)
        for chain, found in zip(pending, waves):
            if not found:
                raise BenchError("a sweep run placed none of its points")
            records.extend(found)
            outcomes.extend((record["rising"], record["offset"], record["taken"]) for record in found)
        pending = [chain[len(found):] for chain, found in zip(pending, waves)]

    # BISECTION
    # The two directions are independent, since a plan expects only from outcomes of its own direction,
    # so their steps run side by side.
    brackets = {rising: threshold(outcomes, rising) for rising in (True, False)}
    for _ in range(BISECT_STEPS):
        steps = [(rising, sum(bracket) / 2) for rising, bracket in brackets.items()]
        if not steps:
            break
        known = list(outcomes)
        names = [f"safe_sweep_{runs + k}" for k in range(len(steps))]
        with ThreadPoolExecutor(max_workers=min(workers, len(steps))) as pool:
            done = list(pool.map(lambda job: run([job[0]], "bisection", job[1], known), zip(steps, names)))
        runs += len(steps)
        for (rising, middle), found in zip(steps, done):
            if len(found) != 1:
                raise BenchError("a bisection run lost its point")
            records.extend(found)
            outcomes.extend((record["rising"], record["offset"], record["taken"]) for record in found)
            below, above = brackets.pop(rising)
            if found[0]["taken"] is not None:
                brackets[rising] = (middle, above) if found[0]["taken"] else (below, middle)
    return records, runs


def sweep_figures(records, runs):
    if not records:
        raise BenchError("the sweep has no point")
    worst = min(records, key=lambda record: record["min_period"])
    changed = [record for record in records if record["taken"] is not None and np.isfinite(record["first_delay"])]
    taken = [record for record in changed if record["held"]]
    held_faults = sum(record["taken"] is None for record in records) + len(changed) - len(taken)
    figures = {
        "safe_sweep_points": len(records),
        "safe_sweep_transients": runs,
        "safe_sweep_min_period_ps": worst["min_period"],
        "safe_sweep_worst_offset_ps": worst["measured"],
        "safe_sweep_worst_rising": int(worst["rising"]),
        "safe_sweep_runt_edges": sum(record["runts"] for record in records),
        "safe_sweep_select_faults": sum(record["select_faults"] for record in records),
        "safe_sweep_held_faults": held_faults,
    }
    if changed:
        figures["safe_sweep_max_first_delay_ps"] = max(record["first_delay"] for record in changed)
        figures["safe_sweep_min_first_margin_ps"] = min(record["first_margin"] for record in changed)
    if taken:
        figures["safe_sweep_max_held_delay_ps"] = max(record["held_delay"] for record in taken)
        figures["safe_sweep_min_margin_ps"] = min(record["margin"] for record in taken)
    for rising, name in ((True, "rise"), (False, "fall")):
        seen = [(r["measured"], r["taken"]) for r in records if r["rising"] == rising and r["taken"] is not None]
        early = [offset for offset, was in seen if was]
        late = [offset for offset, was in seen if not was]
        if early and late:
            figures[f"safe_sweep_{name}_threshold_ps"] = (max(early) + min(late)) / 2
    return figures


SWEEP_FIELDS = ("run", "stage", "rising", "offset", "measured", "expected", "taken", "first_delay", "first_margin",
                "held", "held_delay", "margin", "min_period", "runts", "select_faults", "first_changes")


def write_records(path, records, fields=SWEEP_FIELDS):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(fields)
        for record in records:
            writer.writerow([f"{record[name]:.3f}" if isinstance(record[name], float) else record[name]
                             for name in fields])


# RESET RELEASE
# Mux output, CLK_OUT and RSTB, then the gated data and clock of the h and m flops
RELEASE_NETS = ("xsynth.muxout", "clk_out", "rstb", f"{TOGGLE}.dh", f"{TOGGLE}.ch", f"{TOGGLE}.dm", f"{TOGGLE}.ck")


def release_count(clock_rises, clock_falls, mux_rises, release, end=np.inf, lag=RELEASE_LAG,
                  shortest=RELEASE_SHORTEST):
    """CLK_OUT after one rise of RSTB, from edge times: faults, shortest high and low times, mux edges
    missed once CLK_OUT runs, and the mux rising edges from the release to the first CLK_OUT edge.

    Only edges between release and end are read. A CLK_OUT edge is a fault when no mux rising edge
    after the release comes at most lag before it, when that mux edge already gave an edge, or when it
    is a fall before any rise. Every high or low time under shortest is a fault as well."""
    arrays = []
    for name, edges in (("CLK_OUT rises", clock_rises), ("CLK_OUT falls", clock_falls), ("mux rises", mux_rises)):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"the {name} are not increasing finite times")
        arrays.append(edges)
    rises, falls, mux = arrays
    if not np.isfinite(release) or not end > release:
        raise BenchError("the release window is empty")

    edges = sorted([(when, True) for when in rises[(rises > release) & (rises < end)]]
                   + [(when, False) for when in falls[(falls > release) & (falls < end)]])
    if not any(rising for _, rising in edges):
        raise BenchError(f"CLK_OUT did not rise after the release at {release * 1e9:.4f} ns")

    faults, used = 0, set()
    for when, rising in edges:
        index = int(np.searchsorted(mux, when)) - 1
        if index < 0 or mux[index] <= release or when - mux[index] > lag or index in used:
            faults += 1
        used.add(index)
    if not edges[0][1]:
        faults += 1

    highs = [b - a for (a, first), (b, _) in zip(edges, edges[1:]) if first]
    lows = [b - a for (a, first), (b, _) in zip(edges, edges[1:]) if not first]
    if not highs or not lows:
        raise BenchError(f"no whole high and low time of CLK_OUT after the release at {release * 1e9:.4f} ns")
    faults += sum(width < shortest for width in highs + lows)

    start = next(when for when, rising in edges if rising)
    running = np.nonzero((mux > start - lag) & (mux < edges[-1][0]))[0]
    missed = sum(int(index) not in used for index in running)
    wait = int(np.sum((mux > release) & (mux < start)))
    return {"faults": faults, "min_high": min(highs), "min_low": min(lows), "missed": missed, "wait": wait}


def release_margin(data_rises, clock_rises, release, end=np.inf):
    """Time from the first rise of a released flop's data after the release to the nearest rise of the
    flop's clock, before or after it. Both are crossings of half the supply, and the clock rise must lie
    before end."""
    data, clock = (np.asarray(edges, dtype=float) for edges in (data_rises, clock_rises))
    for name, edges in (("data rises", data), ("clock rises", clock)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"the {name} are not increasing finite times")
    if not np.isfinite(release) or not end > release:
        raise BenchError("the release window is empty")
    data = data[(data > release) & (data < end)]
    if data.size == 0:
        raise BenchError(f"the released data did not rise after the release at {release * 1e9:.4f} ns")
    clock = clock[clock < end]
    if not np.any(clock > data[0]):
        raise BenchError(f"no clock rise follows the data rise at {data[0] * 1e9:.4f} ns")
    return float(np.min(np.abs(clock - data[0])))


def release_plan(offsets):
    """RSTB rises at each offset from its own P0 rising edge and falls RELEASE_LOW before the next rise."""
    references = PHASE_START + RING * (RELEASE_FIRST + RELEASE_SPAN * np.arange(len(offsets)))
    if not len(offsets):
        raise BenchError("a release plan needs a point")
    rises = references + np.asarray(offsets, dtype=float) * 1e-12
    if np.any(rises <= references - RING / 2) or np.any(rises >= references + RING):
        raise BenchError("a release offset lies outside its ring period")
    return {"offsets": list(offsets), "rises": rises, "falls": rises[1:] - RELEASE_LOW,
            "stop": references[-1] + RELEASE_SPAN * RING - RELEASE_LOW}


def release_deck(plan, vdd, name):
    lines = supply_lines(f"synth_cells reset release: {name}")
    # The transient starts from zero (uic) with RSTB low, because ngspice finds no operating point of
    # this deck at the slow-cold crossing and for some mismatch seeds at typical, with or without KLU
    # and 1 Gohm shunts on every node. The mux output's first edges are start-up, not phase edges.
    lines += [".options rshunt=1e9 klu"] + phase_lines()
    lines += reset_lines(plan["rises"], plan["falls"])
    lines += [
        "",
        "* SAFE AND WORD",
        "* SAFE is high as at power-up, and the word is held.",
    ]
    integer, carries = SWEEP_WORD
    levels = [1] + [integer >> k & 1 for k in range(4)] + list(carries)
    for bit, level in zip(("safe", "i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3"), levels):
        lines += [f"vdrive_{bit} drive_{bit} 0 {level * vdd:.4g}", f"rdrive_{bit} drive_{bit} {bit} {SOURCE_OHMS}",
                  f"cwire_{bit} {bit} 0 {{cwire}}"]
    lines += synthesizer_lines()

    # The cells' supply filter (5 ns) would still be charging at the first release after a start from
    # zero, so its node starts at VDD, as it stands long before any release on chip.
    lines += [f".ic v(xsynth.vcells)={vdd:.4g}"]
    vectors = " ".join(f"v({net})" for net in RELEASE_NETS)
    run = [line + " uic" if line.startswith(".tran") else line for line in run_lines(vectors, plan["stop"], name)]
    return "\n".join(lines + run)


def release_records(time, columns, plan, vdd):
    """One record a release of the plan, each read from its RSTB rise to the next RSTB fall. The margin
    is the lesser of h's data (dh) against ch and m's data (dm) against ck."""
    if len(columns) != len(RELEASE_NETS):
        raise BenchError(f"a release run holds {len(columns)} waveforms, not {len(RELEASE_NETS)}")
    mux, clock, rstb = columns[:3]
    pairs = [[measure.crossings(time, wave, vdd / 2) for wave in columns[k:k + 2]] for k in (3, 5)]
    mux_rises = measure.crossings(time, mux, vdd / 2)
    clock_rises = measure.crossings(time, clock, vdd / 2)
    clock_falls = measure.crossings(time, clock, vdd / 2, "fall")
    releases = measure.crossings(time, rstb, vdd / 2)
    asserts = measure.crossings(time, rstb, vdd / 2, "fall")
    if releases.size != len(plan["offsets"]):
        raise BenchError(f"RSTB rose {releases.size} times for {len(plan['offsets'])} releases")
    records = []
    for offset, planned, release in zip(plan["offsets"], plan["rises"], releases):
        if abs(release - planned) > EDGE_TOLERANCE:
            raise BenchError(f"RSTB rose at {release * 1e9:.4f} ns, planned at {planned * 1e9:.4f} ns")
        later = asserts[asserts > release]
        end = later[0] if later.size else time[-1]
        counted = release_count(clock_rises, clock_falls, mux_rises, release, end)
        before = mux_rises[mux_rises <= release]
        counted.update(offset=offset, release=release,
                       after_mux=(release - before[-1]) * 1e12 if before.size else np.nan,
                       margin=min(release_margin(data, clock, release, end) for data, clock in pairs))
        records.append(counted)
    return records


def mux_edge_offsets(time, mux, vdd):
    """Where the mux output rises and falls, in ps from the P0 source edge, while it passes P0."""
    found = []
    for edge, low in (("rise", -RING / 2), ("fall", 0.0)):
        crossed = measure.crossings(time, mux, vdd / 2, edge)
        crossed = crossed[crossed > PHASE_START]
        if crossed.size == 0:
            raise BenchError(f"the mux output does not {edge}")
        found.append(float(np.median((crossed - PHASE_START - low) % RING + low)) * 1e12)
    return tuple(found)


def release_outcome(record):
    return record["wait"], record["faults"] > 0


def release_bracket(records, edge):
    """The two neighbouring offsets to bisect at one mux edge: the interval around the edge, or the one
    beside it where the outcome changes."""
    seen = sorted((record["offset"], release_outcome(record)) for record in records)
    offsets = [offset for offset, _ in seen]
    if len(seen) < 3:
        raise BenchError("the release grid needs three points")
    index = int(np.searchsorted(offsets, edge)) - 1
    if index < 0 or index >= len(seen) - 1:
        raise BenchError(f"the mux edge at {edge:.1f} ps lies outside the release grid")
    for near in (index, index - 1, index + 1):
        if 0 <= near < len(seen) - 1 and seen[near][1] != seen[near + 1][1]:
            return seen[near], seen[near + 1]
    return seen[index], seen[index + 1]


def release_points(count=RELEASE_POINTS):
    return [k * RING / count * 1e12 for k in range(count)]


def run_release(where, vdd, offsets, workers=1, bisect=RELEASE_BISECT):
    """Releases at the offsets in chains of RELEASE_CHAIN, then a bisection at each mux edge, both edges'
    steps at once: the half whose ends differ in outcome is kept, or else the half that holds the edge."""
    runs = []

    def run(chain, stage):
        name = f"release_{len(runs)}"
        runs.append(name)
        plan = release_plan(chain)
        simulate.run_deck(release_deck(plan, vdd, name), where, name, minutes=20 + plan["stop"] * 2e9)
        time, columns = simulate.read_wrdata(where / f"{name}.txt")
        found = release_records(time, columns, plan, vdd)
        for record in found:
            record.update(run=name, stage=stage)
        return found, time, columns

    chains_of_points = [offsets[start:start + RELEASE_CHAIN] for start in range(0, len(offsets), RELEASE_CHAIN)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda chain: run(chain, "grid"), chains_of_points))
    records = [record for found, _, _ in done for record in found]
    if not bisect:
        return records, len(runs), None

    _, time, columns = done[0]
    edges = mux_edge_offsets(time, columns[0], vdd)
    brackets = [release_bracket(records, edge) for edge in edges]
    for _ in range(bisect):
        middles = [(low[0] + high[0]) / 2 for low, high in brackets]
        with ThreadPoolExecutor(max_workers=min(workers, 2)) as pool:
            found = list(pool.map(lambda middle: run([middle], "bisection")[0][0], middles))
        records += found
        for k, (edge, record) in enumerate(zip(edges, found)):
            low, high = brackets[k]
            point = (record["offset"], release_outcome(record))
            if low[1] != high[1]:
                brackets[k] = (low, point) if point[1] != low[1] else (point, high)
            else:
                brackets[k] = (low, point) if edge < point[0] else (point, high)
    return records, len(runs), edges


def seed_release(where, vdd, seed, sides=RELEASE_SEED_SIDES):
    """One mismatch seed: a short run that finds the seed's own mux edges and the delay of RSTB from its
    source, then one transient of releases at each side of both edges."""
    folder = where / seed

    def run(plan, name):
        text, _ = mismatch.draw_for_bench(release_deck(plan, vdd, name), seed, extra=[ROOT / "spice" / "synthesizer.sp"])
        simulate.run_deck(text, folder, name, minutes=20 + plan["stop"] * 2e9)
        return simulate.read_wrdata(folder / f"{name}.txt")

    # PROBE
    # RSTB rises once, midway through the last low half of P0, after the mux edges are read.
    source = PHASE_START + (RELEASE_PROBE - 1) * RING + 0.75 * RING
    time, columns = run({"rises": [source], "falls": [], "stop": PHASE_START + RELEASE_PROBE * RING}, "probe")
    if len(columns) != len(RELEASE_NETS):
        raise BenchError(f"{seed}: the probe holds {len(columns)} waveforms, not {len(RELEASE_NETS)}")
    edges = mux_edge_offsets(time, columns[0], vdd)
    rises = measure.crossings(time, columns[2], vdd / 2)
    if rises.size != 1 or abs(rises[0] - source) > EDGE_TOLERANCE:
        raise BenchError(f"{seed}: RSTB rose {rises.size} times in the probe, once planned at {source * 1e9:.4f} ns")
    delay = (rises[0] - source) * 1e12

    # RELEASES
    plan = release_plan([edge + side - delay for edge in edges for side in sides])
    time, columns = run(plan, "release")
    try:
        records = release_records(time, columns, plan, vdd)
    except (BenchError, measure.MeasureError) as failure:
        raise BenchError(f"{seed}: {failure}") from None
    for record in records:
        record.update(run=f"{seed}/release", stage=seed)
    return {"seed": seed, "edges": edges, "records": records}


def release_figures(records, runs):
    if not records:
        raise BenchError("the release sweep has no point")
    waits = [record["wait"] for record in records]
    return {
        "reset_release_points": len(records),
        "reset_release_transients": runs,
        "reset_release_faults": sum(record["faults"] for record in records),
        "reset_release_min_high_ps": min(record["min_high"] for record in records) * 1e12,
        "reset_release_min_low_ps": min(record["min_low"] for record in records) * 1e12,
        "reset_release_missed_edges": sum(record["missed"] for record in records),
        "reset_release_min_wait_edges": min(waits),
        "reset_release_max_wait_edges": max(waits),
        "release_margin_ps": min(record["margin"] for record in records) * 1e12,
    }


def write_release_records(path, records):
    fields = ("run", "stage", "offset", "after_mux", "wait", "faults", "missed", "min_high", "min_low", "margin")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(fields)
        for record in records:
            row = []
            for name in fields:
                value = record[name]
                value = value * 1e12 if name in ("min_high", "min_low", "margin") else value
                row.append(f"{value:.3f}" if isinstance(value, float) else value)
            writer.writerow(row)


# POINTER SETUP
# Each point changes one bit of the word at a launch delay after its QUARTER edge and is judged by the
# four output periods of the group that the LOAD edge starts. The base word is I = 15 with C0 set, so
# every single-bit change of it is a legal word, and I0 and C0 both act on the LOAD edge itself (x is
# I0 & C0 there). I3 is 1 in every legal word and is never changed.
SETUP_WORD = (15, (1, 0, 0, 0))
SETUP_BITS = ("i0", "i1", "i2", "c0", "c1", "c2", "c3")
WORD_BITS = ("i0", "i1", "i2", "i3", "c0", "c1", "c2", "c3")
LAST_CYCLE_BITS = ("i0", "i1", "i2", "i3", "c3")   # bits that set the length of a group's last cycle
SETUP_BRACKET = (-40.0, 472.0)    # setup before the CLK_OUT rise of the LOAD edge, ps: late, taken
SETUP_RESOLUTION = 2.0            # ps, which sets the number of halvings of the bracket
SETUP_SPACED_FROM = 2             # first step that holds the word for a group after an uncertain point
SETUP_MARGIN = 20.0               # ps more than its least taken setup, for a companion point
SETUP_TIE = 0.5                   # ps, setups closer than this count as equal when a bit drops out
LAUNCH_OFFSET = 35e-12            # QUARTER lag and pin delay, until a run has measured them
SETUP_FIRST = 2                   # QUARTER edge of the first point, after the two groups under SAFE
ARRIVAL_TOLERANCE = 30e-12        # pin edge against QUARTER plus the launch delay
SHORTEST_PERIOD = 490e-12         # the shortest CLK_OUT period in lock, as the flow budgets it


def word_levels(word=SETUP_WORD):
    integer, carries = word
    return tuple(integer >> k & 1 for k in range(4)) + tuple(carries)


def word_steps(levels):
    """Steps of the four cycles of a group run on a word given as its eight bit levels (I0..I3, C0..C3)."""
    integer = sum(level << k for k, level in enumerate(levels[:4]))
    return [integer + carry for carry in levels[4:]]


def setup_words(items, base=SETUP_WORD):
    """The word on the pins before the first item and after each one. A point (bit, rising, setup)
    changes its bit, which must be at the other level before it, and a hold (None) keeps the word."""
    levels = list(word_levels(base))
    words = [tuple(levels)]
    for item in items:
        if item is not None:
            bit, rising = item[:2]
            index = WORD_BITS.index(bit)
            if levels[index] == int(rising):
                raise BenchError(f"{bit} is already {'high' if rising else 'low'} before its point")
            levels[index] = int(rising)
        words.append(tuple(levels))
    return words


def setup_outcome(periods, old, new, tolerance=TOLERANCE):
    """(taken, odd) for the four periods of a group: taken when every period is the new word's, and odd
    when a period lies outside the span between the old word's period and the new one's."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (4,) or len(old) != 4 or len(new) != 4 or not np.all(np.isfinite(periods)) \
            or np.any(periods <= 0):
        raise BenchError("a group needs four finite output periods and the steps of both words")
    old, new = np.asarray(old, dtype=float) * PHASE, np.asarray(new, dtype=float) * PHASE
    taken = bool(np.all(np.abs(periods - new) <= tolerance))
    low, high = np.minimum(old, new) - tolerance, np.maximum(old, new) + tolerance
    return taken, bool(np.any((periods < low) | (periods > high)))


# SETUP BISECTION
def setup_keys(bits=SETUP_BITS):
    return [(bit, rising) for bit in bits for rising in (False, True)]


def key_name(key):
    return f"{key[0].upper()} {'rising' if key[1] else 'falling'}"


def setup_bounds(records, key):
    """(largest setup seen late, least setup seen taken above it, reversals) of one bit and direction,
    in ps, None where nothing was seen. A point taken with no more setup than a late one is a reversal;
    it is counted and left out, so the figure stays on the safe side."""
    own = [record for record in records if (record["bit"], record["rising"]) == key]
    late = max((record["setup"] for record in own if not record["taken"]), default=None)
    taken = [record["setup"] for record in own if record["taken"]]
    above = [setup for setup in taken if late is None or setup > late]
    return late, min(above, default=None), len(taken) - len(above)


def setup_active(records, keys, tie=SETUP_TIE):
    """The bits and directions that can still set the worst setup. One that was taken with no more
    setup than another one was late with needs less than that one, and it drops out. The QUARTER lag
    moves by a few fs from point to point, so two points aimed at the same setup land up to about
    0.01 ps apart, and `tie` keeps that from holding a beaten bit in the bisection."""
    bounds = {key: setup_bounds(records, key) for key in keys}
    active = []
    for key in keys:
        taken = bounds[key][1]
        beaten = any(other != key and taken is not None and bounds[other][0] is not None
                     and taken <= bounds[other][0] + tie for other in keys)
        if not beaten:
            active.append(key)
    return active


def setup_points(active, records, keys, step=0, bracket=SETUP_BRACKET):
    """Points of one bisection step as one block a bit: each active direction at the middle of its
    interval, and the other direction beside it at its least taken setup plus SETUP_MARGIN, so that the
    bit returns to the base word. From SETUP_SPACED_FROM on, an active point on a bit that sets the
    last cycle is followed by a hold, so the next point's cycle before LOAD does not hang on its outcome."""
    blocks = []
    base = word_levels()
    for bit in dict.fromkeys(bit for bit, _ in keys):
        if not any(key[0] == bit for key in active):
            continue
        away = not base[WORD_BITS.index(bit)]
        block = []
        for rising in (away, not away):
            late, taken, _ = setup_bounds(records, (bit, rising))
            if (bit, rising) in active:
                low = bracket[0] if late is None else late
                high = bracket[1] if taken is None else taken
                block.append((bit, rising, (low + high) / 2))
                if step >= SETUP_SPACED_FROM and bit in LAST_CYCLE_BITS:
                    block.append(None)
            elif taken is not None:
                block.append((bit, rising, taken + SETUP_MARGIN))
            else:
                raise BenchError(f"{key_name((bit, rising))} dropped out without a taken point")
        blocks.append(block)
    return blocks


def split_points(blocks, count):
    """Blocks shared among `count` chains, in order, each to the chain with the fewest items so far."""
    chains = [[] for _ in range(max(1, min(count, len(blocks))))]
    for block in blocks:
        min(chains, key=len).extend(block)
    return [chain for chain in chains if chain]


def launch_offset(records):
    """QUARTER lag plus pin delay, the median over the points measured so far."""
    if not records:
        return LAUNCH_OFFSET
    return float(np.median([record["previous"] - record["delay"] - record["setup"] for record in records])) * 1e-12


# SETUP DECK
def setup_plan(items, offset=LAUNCH_OFFSET):
    """Words, launch delays, QUARTER edges and stop time of a chain, one group an item from SETUP_FIRST
    on. A point's delay puts its pin edge at its setup before the CLK_OUT rise that ends the last cycle
    of the word before it."""
    words = setup_words(items)
    groups = [(0, *SETUP_WORD, None)] * SETUP_FIRST
    for levels in words[1:] + [words[-1]]:
        integer = sum(level << k for k, level in enumerate(levels[:4]))
        groups.append((0, integer, tuple(levels[4:]), None))
    _, _, loads = ideal_edges(groups)

    points, quarters = [], []
    for k, item in enumerate(items):
        if item is None:
            continue
        delay = word_steps(words[k])[3] * PHASE * 1e12 - item[2] - offset * 1e12
        if not 5 < delay < 2000:
            raise BenchError(f"{key_name(item[:2])} at {item[2]:.1f} ps of setup needs a launch delay of {delay:.1f} ps")
        points.append((*item, delay, words[k], words[k + 1]))
        quarters.append(SETUP_FIRST + k)

    # A late point runs the old word for one more group, which moves every later edge by the difference.
    slip = sum(max(0, sum(word_steps(old)) - sum(word_steps(new))) for old, new in zip(words, words[1:])) * PHASE
    return {"points": points, "quarters": quarters, "stop": loads[SETUP_FIRST + len(items)] + slip + 0.5e-9}


def setup_deck(plan, vdd, name):
    lines = supply_lines(f"synth_cells pointer setup: {name}") + phase_lines() + reset_lines([RESET + 7.5e-12])
    base = word_levels()
    lines += [
        "",
        "* SAFE AND WORD",
        "* SAFE is held low. A counter of QUARTER edges arms each point's launch flop, so the launch",
        "* follows the circuit's own QUARTER edge even after a late point has moved the later groups.",
        "vdrive_safe drive_safe 0 0",
        "vlevel_one level_one 0 {vdd}",
        "vlevel_zero level_zero 0 0",
        "aquarter [quarter level_one level_zero] [quarter_d one_d zero_d] to_digital",
    ]
    armed = "one_d"
    for count in range(max(plan["quarters"])):
        lines.append(f"acount{count} {armed} quarter_d NULL NULL count{count}_d NULL count")
        armed = f"count{count}_d"
    toggles = {bit: [] for bit in WORD_BITS}
    for k, (point, quarter) in enumerate(zip(plan["points"], plan["quarters"])):
        lines.append(f"alaunch{k} count{quarter - 1}_d quarter_d NULL NULL toggle{k}_d NULL launch{k}")
        toggles[point[0]].append(f"toggle{k}_d")
    for bit, level in zip(WORD_BITS, base):
        if toggles[bit]:
            start = "one_d" if level else "zero_d"
            lines += [f"axor_{bit} [{start} {' '.join(toggles[bit])}] drive_{bit}_d word_xor",
                      f"adrive_{bit} [drive_{bit}_d] [drive_{bit}] to_analog"]
        else:
            lines.append(f"vdrive_{bit} drive_{bit} 0 {level * vdd:.4g}")
    lines += [
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
        ".model count d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12",
        ".model word_xor d_xor rise_delay=1e-12 fall_delay=1e-12",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4f} t_rise=15e-12 t_fall=15e-12",
    ]
    for k, point in enumerate(plan["points"]):
        lines.append(f".model launch{k} d_dff clk_delay={point[3] * 1e-12:.6g} set_delay=1e-12 reset_delay=1e-12 "
                     "ic=0 rise_delay=1e-12 fall_delay=1e-12")
    for bit in ("safe",) + WORD_BITS:
        lines += [f"rdrive_{bit} drive_{bit} {bit} {SOURCE_OHMS}", f"cwire_{bit} {bit} 0 {{cwire}}"]
    lines += synthesizer_lines()
    vectors = " ".join(f"v({net})" for net in ("xsynth.muxout", "clk_out", "quarter", "xsynth.load") + WORD_BITS)
    return "\n".join(lines + run_lines(vectors, plan["stop"], name))


# SETUP MEASUREMENT
def setup_records(time, columns, plan, vdd):
    """One record a point: the pin edge against the CLK_OUT rise of its LOAD edge, and the outcome."""
    if len(columns) != 4 + len(WORD_BITS):
        raise BenchError(f"a setup run holds {len(columns)} waveforms, not {4 + len(WORD_BITS)}")
    mux, clock, quarter, load = columns[:4]
    pins = dict(zip(WORD_BITS, columns[4:]))
    mux_edges = measure.crossings(time, mux, vdd / 2)
    clock_rises = measure.crossings(time, clock, vdd / 2)
    quarter_rises = measure.crossings(time, quarter, vdd / 2)
    load_rises = measure.crossings(time, load, vdd / 2)
    load_falls = measure.crossings(time, load, vdd / 2, "fall")
    if quarter_rises.size <= max(plan["quarters"]) + 1:
        raise BenchError(f"{quarter_rises.size} QUARTER edges for a plan that needs {max(plan['quarters']) + 2}")

    records = []
    for k, ((bit, rising, target, delay, old, new), index) in enumerate(zip(plan["points"], plan["quarters"])):
        edge, after = quarter_rises[index], quarter_rises[index + 1]
        changes = np.concatenate([measure.crossings(time, pins[bit], vdd / 2, direction) for direction in ("rise", "fall")])
        changes = changes[(changes > edge) & (changes < after)]
        wanted = measure.crossings(time, pins[bit], vdd / 2, "rise" if rising else "fall")
        wanted = wanted[(wanted > edge) & (wanted < after)]
        if changes.size != 1 or wanted.size != 1:
            raise BenchError(f"point {k} ({bit}) changed its pin {changes.size} times between QUARTER edges")
        arrival = wanted[0]
        if abs(arrival - edge - delay * 1e-12) > ARRIVAL_TOLERANCE:
            raise BenchError(f"point {k} ({bit}) reached its pin {(arrival - edge) * 1e12:.1f} ps after QUARTER, "
                             f"launched at {delay:.1f} ps")
        before, later = clock_rises[clock_rises < edge], clock_rises[clock_rises > edge]
        if before.size == 0 or later.size < 5:
            raise BenchError(f"point {k} ({bit}) has no whole group of CLK_OUT after its QUARTER edge")
        start = later[0]
        fall = load_falls[load_falls > edge]
        rise = load_rises[(load_rises > edge) & (load_rises < start)]
        if fall.size == 0 or rise.size != 1:
            raise BenchError(f"point {k} ({bit}) has no LOAD pulse between its QUARTER edge and the next CLK_OUT rise")
        taking = mux_edges[mux_edges < fall[0]]
        if taking.size == 0 or not 0 < start - taking[-1] < 100e-12:
            raise BenchError(f"point {k} ({bit}): the LOAD edge is not the mux edge of the CLK_OUT rise after QUARTER")
        taken, odd = setup_outcome(np.diff(later[:5]), word_steps(old), word_steps(new))
        records.append({
            "bit": bit, "rising": rising, "target": target, "delay": delay, "taken": taken, "odd": odd,
            "setup": (start - arrival) * 1e12, "setup_mux": (taking[-1] - arrival) * 1e12,
            "after_rise": (arrival - rise[0]) * 1e12, "lag": (edge - before[-1]) * 1e12,
            "previous": (start - before[-1]) * 1e12,
            "periods": " ".join(f"{period * 1e12:.1f}" for period in np.diff(later[:5])),
        })
    return records


def setup_figures(records, keys):
    """For each bit and direction, (least taken setup, largest late setup, reversals), and the one that
    needs the most. That one must also have a late point, or its setup lies outside the bracket."""
    found = {}
    for key in keys:
        late, taken, reversals = setup_bounds(records, key)
        if taken is None:
            raise BenchError(f"{key_name(key)} was never taken, so its setup lies beyond the bracket")
        found[key] = (taken, late, reversals)
    worst = max(keys, key=lambda key: found[key][0])
    if found[worst][1] is None:
        raise BenchError(f"{key_name(worst)} sets the setup but was never late, so it lies beyond the bracket")
    return worst, found


SETUP_FIELDS = ("run", "step", "bit", "rising", "target", "delay", "taken", "odd", "setup", "setup_mux", "after_rise",
                "lag", "previous", "periods")


def write_setup_records(path, records):
    write_records(path, records, SETUP_FIELDS)


def setup_steps(bracket=SETUP_BRACKET, resolution=SETUP_RESOLUTION):
    """Halvings that bring the bracket down to the resolution."""
    low, high = bracket
    if not high - low > resolution > 0:
        raise BenchError(f"the setup bracket {low:g} to {high:g} ps is not wider than {resolution:g} ps")
    return int(np.ceil(np.log2((high - low) / resolution)))


def run_setup(where, vdd, workers=1, bits=SETUP_BITS, bracket=SETUP_BRACKET):
    """Bisection steps down to SETUP_RESOLUTION, each a wave of transients with one point for every
    active bit and direction, the bits shared among the workers."""
    keys = setup_keys(bits)
    steps = setup_steps(bracket)
    records, runs = [], 0

    def run(chain, name, step, offset):
        plan = setup_plan(chain, offset)
        simulate.run_deck(setup_deck(plan, vdd, name), where, name, minutes=20 + 3 * plan["stop"] * 1e9)
        time, columns = simulate.read_wrdata(where / f"{name}.txt")
        found = setup_records(time, columns, plan, vdd)
        for record in found:
            record.update(run=name, step=step)
        return found

    for step in range(steps):
        active = setup_active(records, keys)
        chains_of_points = split_points(setup_points(active, records, keys, step, bracket), workers)
        names = [f"setup_{runs + k}" for k in range(len(chains_of_points))]
        offset = launch_offset(records)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            done = list(pool.map(lambda job: run(job[0], job[1], step, offset), zip(chains_of_points, names)))
        runs += len(chains_of_points)
        for found in done:
            records.extend(found)
        write_setup_records(where / "pointer_setup.csv", records)
        print(f"pointer setup step {step}: {', '.join(key_name(key) for key in active)} active, "
              f"{sum(item is not None for chain in chains_of_points for item in chain)} points in "
              f"{len(chains_of_points)} runs", file=sys.stderr)
    return records, runs, keys


def setup_main(where, vdd, bits, bracket=SETUP_BRACKET):
    records, runs, keys = run_setup(where, vdd, mismatch.worker_count(default=1), bits, bracket)
    worst, found = setup_figures(records, keys)
    setup, late, _ = found[worst]
    for key in keys:
        taken, before, reversals = found[key]
        print(f"pointer setup {key_name(key)}: taken at {taken:.2f} ps, "
              + (f"late at {before:.2f} ps" if before is not None else "never late")
              + (f", {reversals} reversals" if reversals else ""), file=sys.stderr)
    point = next(r for r in records if (r["bit"], r["rising"]) == worst and r["taken"] and r["setup"] == setup)
    print(f"pointer setup set by {key_name(worst)}: the pin changed {point['setup']:.2f} ps before the CLK_OUT "
          f"rise of its LOAD edge, {point['setup_mux']:.2f} ps before the mux edge and {point['after_rise']:.2f} ps "
          f"after the LOAD rise ({point['run']})", file=sys.stderr)
    lags_ps = [r["lag"] for r in records]
    print_figures({
        "pointer_setup_ps": setup,
        "pointer_setup_late_ps": late,
        "pointer_setup_points": len(records),
        "pointer_setup_transients": runs,
        "pointer_setup_reversals": sum(found[key][2] for key in keys),
        "pointer_setup_odd_groups": sum(r["odd"] for r in records),
        "quarter_lag_ps": min(lags_ps),
        "quarter_lag_max_ps": max(lags_ps),
        "load_to_quarter_budget_ps": SHORTEST_PERIOD * 1e12 - max(lags_ps) - setup,
    })


# SAFE ENTRY
# The synth logic runs in Icarus on the cells' own QUARTER, RSTB and SAFE, with SAFE through its two
# QUARTER flops. A bench top around it raises SAFE at each point's delay after a counted QUARTER edge,
# so a point keeps its place in its group whatever the points before it did. SAFE falls after the
# second QUARTER rise after it, which leaves the reset word's launch and load as they are under a long
# SAFE, and the next point's group is the second word after the logic leaves SAFE.
ENTRY_FREQ = 0xA4CCCD             # 10.3, so the carries change from group to group
ENTRY_CHANGE = 0xDB3333           # 13.7, written so that the point's reference edge launches it
ENTRY_CASES = ("fraction", "change")
# The reset word leaves the same I and C flops as every word, so its arrival is the flow's: 343 ps of
# budget less the +51.3 ps of slack at C[1] puts the latest pin at 292 ps after QUARTER at slow. The
# logic's own delay is 12 ps shorter, which the output driver and wire make up.
ENTRY_LAUNCH = 280                # ps, QUARTER to the logic's outputs
ENTRY_FIRST = 4                   # counted QUARTER edge of the first point's reference group
ENTRY_NEXT = 6                    # counted QUARTER edges from a point's reference edge to the next one's
ENTRY_HOLD = 1800                 # ps after the second QUARTER rise after SAFE, where SAFE falls
ENTRY_WRITE = 200                 # ps after a QUARTER edge, where a FREQ write lands
ENTRY_GRID = 16                   # points over the reference group, fraction case; the change case takes half
ENTRY_CHAIN = 12                  # points a transient
ENTRY_BISECT = 3                  # steps at the LOAD rise that samples SAFE
ENTRY_SKEW = -17e-12              # SAFE pin against the LOAD rise beyond the ideal synthesizer, typical
ENTRY_SHORT = (-10.0, 10.0)       # short case, ps from the expected LOAD rise, and one point at the LOAD edge
ENTRY_SHORTEST = 490e-12
ENTRY_LAG = 100e-12               # longest mux edge to CLK_OUT edge delay
ENTRY_SETTLE = 600e-12            # QUARTER rise to a settled word on the pins
ENTRY_VECTORS = (("xsynth.muxout", "clk_out", "quarter", "xsynth.load", "safe", "xsynth.xpointer.safe_first",
                  "xsynth.xpointer.safe_held") + tuple(f"xsynth.s{k}" for k in range(8)) + WORD_BITS)
RESET_WORD = (15, (1, 1, 1, 1))


def entry_word(freq, accumulator):
    """I, carries C0..C3 and the next accumulator that the synth logic launches for FREQ, without dither."""
    integer, fraction = freq >> 20, freq & 0xFFFFF
    carries, total = [], accumulator
    for _ in range(4):
        carries.append(int((total + fraction) >> 20 != total >> 20))
        total += fraction
    return integer, tuple(carries), total & 0xFFFFF


def entry_launches(safe, freq):
    """Words launched at QUARTER rises 1, 2, ... after RSTB, given SAFE and FREQ as the logic sees them at
    each rise. The reset lets go at the third rise, and SAFE passes two flops, both set at reset."""
    if len(safe) != len(freq):
        raise BenchError("SAFE and FREQ need one level a QUARTER edge")
    first = second = 1
    accumulator, words = 0, []
    for count, (level, word) in enumerate(zip(safe, freq), start=1):
        if count < 3 or second:
            words.append(RESET_WORD)
            accumulator = 0
        else:
            integer, carries, accumulator = entry_word(word, accumulator)
            words.append((integer, carries))
        first, second = int(level), first
    return words


def entry_schedule(points):
    """Reference edges and the top's actions by counted QUARTER edge, for points (case, offset in ps)."""
    actions, references = {}, []
    reference = ENTRY_FIRST
    for case, offset in points:
        if case not in ENTRY_CASES:
            raise BenchError(f"no SAFE entry case named {case!r}")
        delay = int(round(offset))
        if delay <= 0:
            raise BenchError(f"a SAFE entry point lies {delay} ps after its reference edge")
        actions.setdefault(reference, []).append(f"safe <= #{delay} 1'b1;")
        actions.setdefault(reference + 2, []).append(f"safe <= #{ENTRY_HOLD} 1'b0;")
        if case == "change":
            actions.setdefault(reference - 1, []).append(f"freq <= #{ENTRY_WRITE} 24'h{ENTRY_CHANGE:06X};")
            actions.setdefault(reference + 2, []).append(f"freq <= #{ENTRY_WRITE} 24'h{ENTRY_FREQ:06X};")
        references.append(reference)
        reference += ENTRY_NEXT
    return references, actions


def entry_levels(points, references, count):
    """SAFE at the logic's flops, SAFE at the pointer's first flop and FREQ, at counted QUARTER edges
    1 to count. The pointer is taken to catch SAFE at the LOAD rise of its reference edge, the later of
    the two outcomes."""
    logic, pointer, freq = [0] * count, [0] * count, [ENTRY_FREQ] * count
    for (case, _), reference in zip(points, references):
        for edge in range(reference, reference + 3):
            if edge <= count:
                pointer[edge - 1] = 1
                if edge > reference:
                    logic[edge - 1] = 1
                if case == "change":
                    freq[edge - 1] = ENTRY_CHANGE
    return logic, pointer, freq


def entry_edges(points, reset=RESET, start=PHASE_START):
    """QUARTER rises, LOAD rises and LOAD edges of the ideal synthesizer around the logic's words, to
    three QUARTER edges past the last point's reference edge, and the words launched."""
    references, _ = entry_schedule(points)
    count = references[-1] + 4
    logic, pointer, freq = entry_levels(points, references, count)
    words = entry_launches(logic, freq)
    edge = start + RING * (np.floor((reset - start) / RING) + 2)
    h = m = q = l = position = 0
    first = safe = 1
    pins = latched = RESET_WORD
    quarter, rises, loads = [], [], []
    while len(quarter) < count:
        used = pins if l else latched
        carry = used[1][0 if l else position]
        step = 0 if safe else (used[0] >> 1) + majority(used[0] & 1, carry, h)
        if l:
            latched = pins
            loads.append(edge)
        position = 0 if l else (position + h) % 4
        rise_q = (1 - q) & (1 - h) & m
        rise_l = (1 - l) & h & (1 - m) & q
        h, m, q, l = 1 - h, m ^ (1 - h), q ^ ((1 - h) & m), h & (1 - m) & q
        if rise_q:
            quarter.append(edge)
            pins = words[len(quarter) - 1]
        if rise_l:
            rises.append(edge)
            safe, first = first, pointer[len(quarter) - 1] if quarter else 1
        edge += (step or 8) * PHASE
    return np.array(quarter), np.array(rises), np.array(loads), words


def entry_timing(case):
    """Length of the reference group and the ideal LOAD rise and LOAD edge in it, in ps from its edge."""
    quarter, rises, loads, _ = entry_edges([(case, 1.0)])
    begin, end = quarter[ENTRY_FIRST - 1], quarter[ENTRY_FIRST]
    rise = rises[rises > begin][0]
    load = loads[loads > begin][0]
    return {"group": (end - begin) * 1e12, "rise": (rise - begin) * 1e12, "load": (load - begin) * 1e12}


def entry_grid(case, count=ENTRY_GRID):
    group = entry_timing(case)["group"]
    return [(case, (k + 0.5) * group / count) for k in range(count)]


def entry_points(short=False):
    if short:
        timing = entry_timing("fraction")
        rise = timing["rise"] + ENTRY_SKEW * 1e12
        return [("fraction", rise + offset) for offset in ENTRY_SHORT] + [("fraction", timing["load"] + ENTRY_SKEW * 1e12)]
    return entry_grid("fraction") + entry_grid("change")[::2]


def entry_plan(points):
    references, actions = entry_schedule(points)
    groups = {case: entry_timing(case)["group"] for case in dict.fromkeys(case for case, _ in points)}
    for case, offset in points:
        if offset >= groups[case]:
            raise BenchError(f"a SAFE entry point at {offset:.1f} ps lies past its reference group")
    quarter, _, _, words = entry_edges(points)
    return {"points": list(points), "references": references, "actions": actions, "words": words,
            "stop": quarter[references[-1] + 2] + 1e-9}


def entry_top(plan):
    """Verilog top that raises SAFE and writes FREQ at counted QUARTER edges around the synth logic."""
    lines = [
        "// Generated by benches/synth_cells.py: SAFE and FREQ of the SAFE entry points around the synth logic.",
        "`timescale 1ps / 1ps",
        "",
        "module safe_entry (",
        "    input  logic [2:0] inputs,   // QUARTER, RSTB, SAFE",
        "    output logic [8:0] outputs   // I[3:0], C[3:0], SAFE source",
        ");",
        "",
        f"    logic [23:0] freq = 24'h{ENTRY_FREQ:06X};",
        "    logic        safe = 1'b0;",
        "    logic [3:0]  integer_part;",
        "    logic [3:0]  carries;",
        "    int          count = 0;",
        "",
        "    synth logic_core (",
        "        .QUARTER(inputs[2]), .RSTB(inputs[1]), .SAFE(inputs[0]), .FREQ(freq), .RAMP_ENABLE(1'b0),",
        "        .RAMP_SHIFT(5'd0), .DITHER_ENABLE(1'b0), .DITHER_PAIRED(1'b0), .DITHER(20'd0),",
        "        .I(integer_part), .C(carries)",
        "    );",
        "",
        f"    assign #({ENTRY_LAUNCH}) outputs[8:1] = {{integer_part, carries}};",
        "    assign outputs[0] = safe;",
        "",
        "    always @(posedge inputs[2] or negedge inputs[1]) begin",
        "        if (!inputs[1]) count <= 0;",
        "        else begin",
        "            count <= count + 1;",
        "            case (count + 1)",
    ]
    for count in sorted(plan["actions"]):
        lines.append(f"                {count}: begin {' '.join(plan['actions'][count])} end")
    lines += ["                default: ;", "            endcase", "        end", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def build_entry_logic(plan, where, name):
    """Compile the top and the synth logic into the run folder and return the image's name in it.

    ngspice lowercases d_cosim's arguments, so the image is named relative to the run folder."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    top, image = where / f"{name}_logic.sv", f"{name}_logic.vvp"
    top.write_text(entry_top(plan))
    result = subprocess.run(["iverilog", "-g2012", "-s", "safe_entry", "-o", image, top.name,
                             str(ROOT / "rtl" / "synth.sv")], cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the SAFE entry top:\n{result.stderr.strip()[:2000]}")
    return image


def entry_deck(plan, vdd, name, image):
    lines = supply_lines(f"synth_cells SAFE entry: {name}") + phase_lines() + reset_lines([RESET + 7.5e-12])
    outputs = ("i3", "i2", "i1", "i0", "c3", "c2", "c1", "c0", "safe")
    lines += [
        "",
        "* SYNTH LOGIC",
        "* The logic sees the cells' own QUARTER, RSTB and SAFE, and drives I, C and SAFE through the usual",
        "* source and wire.",
        "alogic_in [quarter rstb safe] [quarter_d rstb_d safe_d] to_digital",
        "alogic [quarter_d rstb_d safe_d] [" + " ".join(f"{bit}_out_d" for bit in outputs) + "] entry_logic",
        "alogic_out [" + " ".join(f"{bit}_out_d" for bit in outputs) + "] ["
        + " ".join(f"drive_{bit}" for bit in outputs) + "] to_analog",
        f".model to_digital adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
        f'.model entry_logic d_cosim simulation="ivlng" delay=1e-12 sim_args=["{image}"]',
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4f} t_rise=15e-12 t_fall=15e-12",
    ]
    for bit in outputs:
        lines += [f"rdrive_{bit} drive_{bit} {bit} {SOURCE_OHMS}", f"cwire_{bit} {bit} 0 {{cwire}}"]
    lines += synthesizer_lines()
    vectors = " ".join(f"v({net})" for net in ENTRY_VECTORS)
    return "\n".join(lines + run_lines(vectors, plan["stop"], name))


# SAFE ENTRY MEASUREMENT
def unmatched_edges(clock_rises, clock_falls, mux_rises, lag=ENTRY_LAG):
    """Times of CLK_OUT edges without a mux rising edge of their own at most lag before them."""
    arrays = []
    for what, edges in (("CLK_OUT rises", clock_rises), ("CLK_OUT falls", clock_falls), ("mux rises", mux_rises)):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"the {what} are not increasing finite times")
        arrays.append(edges)
    rises, falls, mux = arrays
    found, used = [], set()
    for when in np.sort(np.concatenate([rises, falls])):
        index = int(np.searchsorted(mux, when)) - 1
        if index < 0 or when - mux[index] > lag or index in used:
            found.append(when)
        used.add(index)
    return np.array(found)


def rail_levels(time, waves, moments, vdd):
    """Levels of the waveforms at each moment, None for a moment where any of them sits between rails."""
    values = np.array([np.interp(moments, time, wave) for wave in waves])
    between = np.any((values > 0.2 * vdd) & (values < 0.8 * vdd), axis=0)
    high = values > vdd / 2
    return [None if between[n] else tuple(int(bit) for bit in high[:, n]) for n in range(len(moments))]


def word_of(bits):
    """(I, carries) from the levels of I0..I3, C0..C3."""
    return sum(bit << k for k, bit in enumerate(bits[:4])), tuple(bits[4:])


def word_faults(time, columns, vdd, clock_rises, load_edges):
    """LOAD edges whose group does not run the steps of the word and SAFE state that the pointer held there."""
    held, pins = columns[6], columns[15:23]
    levels = rail_levels(time, pins + [held], load_edges, vdd)
    faults, words, edges = [], [], []
    for edge, level in zip(load_edges, levels):
        if level is None:
            faults.append(edge)
            continue
        integer, carries = word_of(level[:8])
        words.append((level[8], integer, carries))
        edges.append(edge)
    if edges:
        rows = group_periods(clock_rises, np.array(edges), words)
        for measured, expected, number, _ in rows:
            if abs(measured - expected) > TOLERANCE and edges[number] not in faults:
                faults.append(edges[number])
    return np.sort(np.array(faults))


def entry_launch(time, pins, quarter_rises, safe_rise, vdd, settle=ENTRY_SETTLE):
    """QUARTER rise (1, 2 or 3 after SAFE) that first launched the reset word, that rise, and the time at
    which the last pin that it moved crossed half the supply. Each word is read settle after its rise."""
    later = quarter_rises[quarter_rises > safe_rise]
    if later.size < 3 or later[2] + settle > time[-1]:
        raise BenchError(f"the run ends before the third QUARTER rise after SAFE at {safe_rise * 1e9:.4f} ns")
    levels = rail_levels(time, pins, later[:3] + settle, vdd)
    if any(level is None for level in levels):
        raise BenchError(f"a word pin sits between the rails after SAFE at {safe_rise * 1e9:.4f} ns")
    words = [word_of(level) for level in levels]
    index = next((k for k, word in enumerate(words) if word == RESET_WORD), None)
    if index is None:
        return None, np.nan, np.nan
    edge = later[index]
    before = levels[index - 1] if index else None
    crossings = []
    for bit, pin in enumerate(pins):
        if before is None or not before[bit]:
            found = measure.crossings(time, pin, vdd / 2)
            crossings.extend(found[(found > edge) & (found < edge + settle)][:1])
    return index + 1, edge, max(crossings) if crossings else np.nan


def entry_records(time, columns, plan, vdd):
    """One record a point, each over the time from its SAFE rise to the next point's."""
    if len(columns) != len(ENTRY_VECTORS):
        raise BenchError(f"a SAFE entry run holds {len(columns)} waveforms, not {len(ENTRY_VECTORS)}")
    mux, clock, quarter, load, safe, first_flop, held = columns[:7]
    selects, pins = columns[7:15], columns[15:23]
    mux_rises = measure.crossings(time, mux, vdd / 2)
    clock_rises = measure.crossings(time, clock, vdd / 2)
    clock_falls = measure.crossings(time, clock, vdd / 2, "fall")
    quarter_rises = measure.crossings(time, quarter, vdd / 2)
    load_rises = measure.crossings(time, load, vdd / 2)
    load_falls = measure.crossings(time, load, vdd / 2, "fall")
    load_edges = np.array([mux_rises[mux_rises < fall][-1] for fall in load_falls if np.any(mux_rises < fall)])
    safe_rises = measure.crossings(time, safe, vdd / 2)
    safe_falls = measure.crossings(time, safe, vdd / 2, "fall")
    if safe_rises.size != len(plan["points"]) or safe_falls.size != len(plan["points"]):
        raise BenchError(f"SAFE rose {safe_rises.size} and fell {safe_falls.size} times for {len(plan['points'])} points")
    if clock_rises.size < 2 or load_rises.size < 2 or load_edges.size == 0:
        raise BenchError("the SAFE entry run has no whole output cycle or no LOAD")

    first_edges = {True: measure.crossings(time, first_flop, vdd / 2), False: measure.crossings(time, first_flop, vdd / 2, "fall")}
    held_edges = {True: measure.crossings(time, held, vdd / 2), False: measure.crossings(time, held, vdd / 2, "fall")}
    periods, ends = np.diff(clock_rises), clock_rises[1:]
    unmatched = unmatched_edges(clock_rises, clock_falls, mux_rises)
    runt_starts = np.concatenate([runt_times(time, mux, vdd), runt_times(time, clock, vdd)])
    selected = select_faults(time, selects, mux_rises - 20e-12, vdd)
    wrong = word_faults(time, columns, vdd, clock_rises, load_edges)

    records = []
    bounds = [RESET] + list(safe_rises[1:]) + [time[-1]]
    for k, ((case, offset), rise_time, fall_time) in enumerate(zip(plan["points"], safe_rises, safe_falls)):
        start, end = bounds[k], bounds[k + 1]
        if not rise_time < fall_time < end:
            raise BenchError(f"SAFE of point {k} does not rise and fall in its own window")
        before = quarter_rises[quarter_rises < rise_time]
        if before.size == 0:
            raise BenchError(f"SAFE of point {k} rose before any QUARTER edge")
        reference = before[-1]
        own = load_rises[load_rises > reference]
        if own.size == 0:
            raise BenchError(f"no LOAD rise follows the QUARTER edge of point {k}")
        wanted = first_edges[True][(first_edges[True] > rise_time) & (first_edges[True] < fall_time)]
        other = first_edges[False][(first_edges[False] > rise_time) & (first_edges[False] < fall_time)]
        taken, first_delay, first_margin = taken_at(wanted, other, own[0], fall_time, load_rises, load_rises)
        held_ok, held_delay, margin = None, np.nan, np.nan
        if taken is not None and wanted.size:
            held_ok, held_delay, margin = held_after(held_edges[True], held_edges[False], wanted[0], load_rises,
                                                     load_edges)
        launch, edge, arrival = entry_launch(time, pins, quarter_rises, rise_time, vdd)
        setup = np.nan
        taking = load_edges[load_edges > edge] if launch is not None else np.array([])
        if taking.size and np.isfinite(arrival):
            output = clock_rises[clock_rises > taking[0]]
            if output.size:
                setup = output[0] - arrival
        inside = (ends >= start) & (ends < end)
        if not np.any(inside):
            raise BenchError(f"no output cycle ends in the window of point {k}")
        record = {
            "case": case, "offset": offset, "after_quarter": (rise_time - reference) * 1e12,
            "to_rise": (rise_time - own[0]) * 1e12, "taken": taken,
            "catch": None if taken is None else int(not taken),
            "first_delay": first_delay * 1e12, "first_margin": first_margin * 1e12,
            "held": held_ok, "held_delay": held_delay * 1e12, "margin": margin * 1e12,
            "launch": launch, "launch_delay": (arrival - edge) * 1e12 if launch else np.nan,
            "reset_setup": setup * 1e12,
            "min_period": float(np.min(periods[inside])) * 1e12,
            "short_periods": int(np.sum(inside & (periods < ENTRY_SHORTEST))),
            "unmatched": within(unmatched, start, end), "runts": within(runt_starts, start, end),
            "select_faults": within(selected, start, end), "word_faults": within(wrong, start, end),
        }
        record["held_faults"] = int(taken is None or held_ok is None)
        record["launch_faults"] = int(launch != 3)
        record["faults"] = sum(record[name] for name in ENTRY_FAULTS)
        records.append(record)
    return records


def within(times, start, end):
    return int(np.sum((np.asarray(times) >= start) & (np.asarray(times) < end)))


ENTRY_FAULTS = ("short_periods", "unmatched", "runts", "select_faults", "word_faults", "held_faults", "launch_faults")
ENTRY_FIELDS = ("run", "stage", "case", "offset", "after_quarter", "to_rise", "taken", "catch", "first_delay",
                "first_margin", "held", "held_delay", "margin", "launch", "launch_delay", "reset_setup", "min_period",
                "faults") + ENTRY_FAULTS


def entry_bracket(records, case):
    """The two neighbouring offsets between which SAFE stops being caught at the LOAD rise of its own group."""
    seen = sorted((r["offset"], r["catch"]) for r in records if r["case"] == case and r["catch"] is not None)
    changes = [(a, b) for (a, first), (b, second) in zip(seen, seen[1:]) if (first, second) == (0, 1)]
    wrong = [(a, b) for (a, first), (b, second) in zip(seen, seen[1:]) if first > second or second - first > 1]
    if len(changes) != 1 or wrong:
        raise BenchError(f"the {case} case does not change once from its own LOAD rise to the next")
    return changes[0]


def run_entry(where, vdd, points, workers=1, bisect=ENTRY_BISECT, size=ENTRY_CHAIN):
    """The points in chains of `size`, then `bisect` steps at each case's LOAD rise, one transient a step."""
    names = []

    def run(chain, stage, name):
        plan = entry_plan(chain)
        image = build_entry_logic(plan, where, name)
        simulate.run_deck(entry_deck(plan, vdd, name, image), where, name, minutes=20 + 3 * plan["stop"] * 1e9)
        time, columns = simulate.read_wrdata(where / f"{name}.txt")
        found = entry_records(time, columns, plan, vdd)
        for record in found:
            record.update(run=name, stage=stage)
        return found

    chains_of_points = [points[start:start + size] for start in range(0, len(points), size)]
    names = [f"entry_{k}" for k in range(len(chains_of_points))]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: run(job[0], "grid", job[1]), zip(chains_of_points, names)))
    records = [record for found in done for record in found]
    write_records(where / "safe_entry.csv", records, ENTRY_FIELDS)

    cases = list(dict.fromkeys(case for case, _ in points))
    for step in range(bisect):
        middles = [(case, sum(entry_bracket(records, case)) / 2) for case in cases]
        name = f"entry_{len(names)}"
        names.append(name)
        records += run(middles, "bisection", name)
        write_records(where / "safe_entry.csv", records, ENTRY_FIELDS)
    return records, len(names)


def entry_figures(records, runs):
    if not records:
        raise BenchError("the SAFE entry sweep has no point")
    worst = min(records, key=lambda record: record["min_period"])
    figures = {
        "safe_entry_points": len(records),
        "safe_entry_transients": runs,
        "safe_entry_faults": sum(record["faults"] for record in records),
    }
    for name in ENTRY_FAULTS:
        figures[f"safe_entry_{name}"] = sum(record[name] for record in records)
    figures["safe_entry_min_period_ps"] = worst["min_period"]
    figures["safe_entry_worst_offset_ps"] = worst["offset"]
    for name, key, pick in (("max_first_delay_ps", "first_delay", max), ("min_first_margin_ps", "first_margin", min),
                            ("max_held_delay_ps", "held_delay", max), ("min_margin_ps", "margin", min),
                            ("max_launch_delay_ps", "launch_delay", max), ("min_reset_setup_ps", "reset_setup", min)):
        values = [record[key] for record in records if np.isfinite(record[key])]
        if values:
            figures[f"safe_entry_{name}"] = pick(values)
    for case in dict.fromkeys(record["case"] for record in records):
        seen = [(r["to_rise"], r["catch"]) for r in records if r["case"] == case and r["catch"] is not None]
        own = [offset for offset, catch in seen if catch == 0]
        next_rise = [offset for offset, catch in seen if catch == 1]
        if own and next_rise:
            figures[f"safe_entry_{case}_threshold_ps"] = (max(own) + min(next_rise)) / 2
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def sweep_main(where, vdd, delay, offsets, size=CHAIN_POINTS):
    records, runs = run_sweep(where, vdd, delay, sweep_points(offsets), mismatch.worker_count(default=1), size)
    write_records(where / "safe_sweep.csv", records)
    print_figures(sweep_figures(records, runs))


def release_seeds_main(where, vdd, count=RELEASE_SEEDS):
    before = mismatch.children_cpu()
    seeds = mismatch.seed_names("release", count)
    try:
        done = mismatch.run_seeds(lambda seed: seed_release(where, vdd, seed), seeds, mismatch.worker_count(default=1))
    except mismatch.SeedFailure as failure:
        for seed, reason in failure.failures.items():
            print(f"{seed} failed: {reason}", file=sys.stderr)
        raise
    records = [record for result in done for record in result["records"]]
    write_release_records(where / "reset_release.csv", records)
    for result in done:
        rise, fall = result["edges"]
        least = min(record["margin"] for record in result["records"]) * 1e12
        print(f"{result['seed']}: mux edges {rise:.2f} and {fall:.2f} ps, "
              f"{sum(record['faults'] for record in result['records'])} faults, margin {least:.2f} ps", file=sys.stderr)
    worst, _ = mismatch.worst_seed({result["seed"]: min(record["margin"] for record in result["records"])
                                    for result in done}, lowest=True)
    figures = release_figures(records, 2 * len(done))
    figures.update(release_seeds=len(done), release_margin_seed=mismatch.seed_number(worst),
                   release_cpu_minutes=(mismatch.children_cpu() - before) / 60)
    print_figures(figures)


def release_main(where, vdd, short):
    before = mismatch.children_cpu()
    workers = mismatch.worker_count(default=1)
    if short:
        records, runs, edges = run_release(where, vdd, list(RELEASE_SHORT_OFFSETS), workers, bisect=0)
    else:
        records, runs, edges = run_release(where, vdd, release_points(), workers)
    write_release_records(where / "reset_release.csv", records)
    if edges:
        print(f"mux_rise_offset_ps = {edges[0]:.2f}")
        print(f"mux_fall_offset_ps = {edges[1]:.2f}")
    print_figures(release_figures(records, runs) | {"release_cpu_minutes": (mismatch.children_cpu() - before) / 60})


def entry_main(where, vdd, short):
    workers = mismatch.worker_count(default=1)
    if short:
        records, runs = run_entry(where, vdd, entry_points(short=True), workers, bisect=0)
    else:
        records, runs = run_entry(where, vdd, entry_points(), workers)
    write_records(where / "safe_entry.csv", records, ENTRY_FIELDS)
    print_figures(entry_figures(records, runs))


def main():
    parser = argparse.ArgumentParser(description="Synthesizer cells on ideal-edge phases.")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--nominal", action="store_true", help="the word schedule only, without the SAFE sweep")
    choice.add_argument("--release", action="store_true", help="the RSTB release sweep alone")
    choice.add_argument("--release-short", action="store_true", help="the RSTB release at a few points alone")
    choice.add_argument("--release-seeds", action="store_true", help="the RSTB release near the mux edges, mismatch seeds")
    choice.add_argument("--setup", action="store_true", help="the setup of I and C before the LOAD edge alone")
    choice.add_argument("--entry", action="store_true",
                        help="SAFE rising over a whole group with the synth logic co-simulated, and its bisection")
    choice.add_argument("--entry-short", action="store_true", help="SAFE rising with the synth logic at a few points")
    parser.add_argument("--setup-bits", help="word bits for --setup, comma-separated, in place of all but I3")
    parser.add_argument("--setup-bracket", help="LATE,TAKEN setups in ps for --setup, in place of the default bracket")
    parser.add_argument("--offsets", help="SAFE sweep offsets in ps, comma-separated, in place of the whole grid")
    parser.add_argument("--chain-points", type=int, default=CHAIN_POINTS, help="SAFE sweep points a transient")
    parser.add_argument("--load-delay-ps", type=float,
                        help="skip the word schedule and place the SAFE sweep with this LOAD rise delay, as printed "
                             "by a nominal run of the same cells at this corner")
    args = parser.parse_args()
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    if args.release_seeds:
        release_seeds_main(where, vdd)
        return
    if args.release or args.release_short:
        release_main(where, vdd, args.release_short)
        return
    if args.entry or args.entry_short:
        entry_main(where, vdd, args.entry_short)
        return
    if args.setup:
        bits = tuple(args.setup_bits.lower().split(",")) if args.setup_bits else SETUP_BITS
        if not bits or any(bit not in SETUP_BITS for bit in bits):
            raise BenchError(f"--setup-bits {args.setup_bits!r} names a bit outside {', '.join(SETUP_BITS)}")
        try:
            bracket = tuple(float(text) for text in args.setup_bracket.split(",")) if args.setup_bracket else SETUP_BRACKET
        except ValueError:
            raise BenchError(f"--setup-bracket {args.setup_bracket!r} is not two numbers") from None
        if len(bracket) != 2:
            raise BenchError(f"--setup-bracket {args.setup_bracket!r} is not two numbers")
        setup_main(where, vdd, bits, bracket)
        return
    try:
        offsets = tuple(float(text) for text in args.offsets.split(",")) if args.offsets else SWEEP_OFFSETS
    except ValueError:
        raise BenchError(f"--offsets {args.offsets!r} is not a list of numbers") from None
    if args.load_delay_ps is not None:
        sweep_main(where, vdd, args.load_delay_ps * 1e-12, offsets, args.chain_points)
        return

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
    sys.stdout.flush()
    if args.nominal:
        return

    _, ideal_rises, _ = ideal_edges(GROUPS)
    rises = measure.crossings(time, columns[3], vdd / 2)
    delay = load_delay(rises[rises > RESET], ideal_rises[ideal_rises < time[-1] - 1e-9])
    print(f"load_delay_ps = {delay * 1e12:.3f}")
    sweep_main(where, vdd, delay, offsets, args.chain_points)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"synth_cells bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
