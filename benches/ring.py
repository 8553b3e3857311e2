#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simulate  # noqa: E402

TARGET = 2.5e9
WINDOW = (0.35, 0.50)
VHOLD = 0.425
BANDS = range(16)
TEMPERATURES = (-20.0, 110.0)
STEPS = (4e-12, 2e-12)        # the second only where ngspice gives up on the first
RETRIES = [(step, kick) for kick in (True, False) for step in STEPS]
SETTLE = 4e-9                 # start-up of the regulator and the ring after the operating point
UNKICKED = 8e-9               # more, where the kicked operating point fails and the ring starts by itself
BAND_SETTLE = 0.8e-9          # after a band change of bit 0
BIT_SETTLE = 0.4e-9           # more for each higher bit
EDGE = 200e-12                # band code edges; ngspice gave up on 20 ps edges into the band switches
MEASURE_PERIODS = 1.6         # periods of the slowest band in a window, three half periods at least
SLOWEST = {0.35: 0.6e9, 0.425: 1.2e9, 0.50: 1.8e9}  # lowest expected frequency at each VCTRL, slow-cold
GRAY = [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8]  # one bit changes from band to band
FINE_STEPS = (2e-12, 1e-12)   # lock run, 200 steps a cycle
FINE_RETRIES = [(step, kick) for kick in (True, False) for step in FINE_STEPS]
RESPONSE = 8e-9               # VREG record after the VCTRL step
FINE_CYCLES = 8
CONTROL_STEP = 0.02           # VCTRL step of the regulator response


class BenchError(RuntimeError):
    pass


# NETLIST
def phase_buffers(selects="0 0 0 0 0 0 0 0"):
    """The eight buffers on their own supply, each loaded by a mux input and an isolating inverter."""
    lines = ["* BUFFERS AND THEIR LOADS",
             "xmux vdd_buffers 0 " + " ".join(f"ph{k}" for k in range(8)) + f" {selects} mux_out mux"]
    for k in range(8):
        lines += [f"xbuffer{k} vdd_buffers 0 p{k} p{(k + 4) % 8} ibuf ph{k} buffer",
                  f"Nisolate_p{k} iso{k} ph{k} vdd_buffers vdd_buffers pmos_lvt l=20n nfin=2",
                  f"Nisolate_n{k} iso{k} ph{k} 0 0 nmos_lvt l=20n nfin=2",
                  f"cwire_ph{k} ph{k} 0 {{cwire}}",
                  f"cwire_iso{k} iso{k} 0 {{cwire}}"]
    return lines


def oscillator_netlist(vdd, vctrl, band=0, divider=False):
    """Bias, regulator, ring and eight buffers, each loaded by a mux input and an isolating inverter."""
    lines = [
        "* SUPPLIES, BIAS AND CONTROL",
        "vsupply vdd 0 {vdd}",
        "vbuffers vdd_buffers 0 {vdd}",
        "vregulator vdd_regulator 0 {vdd}",
        "vring_return ring_vss 0 0",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "xbias vdd 0 en ipump ireg ibuf vhold bias",
        "Npump ipump ipump 0 0 nmos_lvt l=20n nfin=4",
        f"vcontrol control_source 0 {vctrl:.5f}",
        "rcontrol control_source vctrl 1k",
        "cwire_vctrl vctrl 0 {cwire}",
        # The divider comes out of reset 1 ns in, so its dynamic nodes have a defined operating point.
        "vrstb rstb_source 0 pwl(0 0 1n 0 1.2n {vdd})" if divider else None,
        "rrstb rstb_source rstb 1k" if divider else None,
    ]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_source 0 {vdd if band >> bit & 1 else 0}",
                  f"rband{bit} band{bit}_source b{bit} 1k",
                  f"cwire_b{bit} b{bit} 0 {{cwire}}"]
    lines += [
        "",
        "* OSCILLATOR",
        "xregulator vdd_regulator 0 en ireg vctrl vreg regulator",
        "xring vreg ring_vss b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "",
    ] + phase_buffers()
    if divider:
        lines += ["xdivider vdd 0 iso0 rstb divided divider", "cwire_divided divided 0 {cwire}"]
    return "\n".join(line for line in lines if line is not None)


def deck(title, body, control, vctrl, kick=True):
    # Without the kick the operating point is the ring's balanced state, and
    # the ring starts from numerical noise 2 ns to 9 ns later.
    start = f".ic v(p0)=0 v(p4)={vctrl:.4f} v(p1)=0 v(p5)={vctrl:.4f}" if kick else ""
    return "\n\n".join([title, simulate.header_lines() + "\n.options method=trap reltol=1e-4", body, start,
                        ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end"])


# TUNING CURVE
def slots(vctrl, bands, settle=SETTLE):
    """Start of each band's measurement window and the window's length, for one sweep at VCTRL.

    A band change waits longer the higher the bit that it switches, since VREG dips with the capacitance."""
    window = MEASURE_PERIODS / SLOWEST[min(SLOWEST, key=lambda level: abs(level - vctrl))]
    starts = [settle]
    for previous, band in zip(bands[:-1], bands[1:]):
        bit = (previous ^ band).bit_length() - 1
        starts.append(starts[-1] + window + EDGE + settling(bit))
    return starts, window


def settling(bit):
    return BAND_SETTLE + BIT_SETTLE * bit


def band_sources(vdd, bands, starts):
    """PWL band code: each band from its window's start, less its settling time, until the next band."""
    changes = [start - EDGE - settling((previous ^ band).bit_length() - 1)
               for previous, band, start in zip(bands[:-1], bands[1:], starts[1:])]
    lines = []
    for bit in range(4):
        level = vdd if bands[0] >> bit & 1 else 0.0
        points = [(0.0, level)]
        for band, change in zip(bands[1:], changes):
            new = vdd if band >> bit & 1 else 0.0
            if new != level:
                points += [(change, level), (change + EDGE, new)]
                level = new
        text = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)
        lines.append(f"vband{bit} band{bit}_source 0 pwl({text})")
    return lines


def sweep_deck(vdd, vctrl, bands, temperature=None, step=STEPS[0], kick=True):
    """One transient at one VCTRL that steps the band code through the listed bands."""
    starts, window = slots(vctrl, bands, SETTLE if kick else SETTLE + UNKICKED)
    stop = starts[-1] + window
    body = oscillator_netlist(vdd, vctrl).split("\n")
    body = [line for line in body if not line.startswith("vband")] + band_sources(vdd, bands, starts)
    control = [f"option temp={temperature:g}"] if temperature is not None else []
    control += [f"tran {step:.3g} {stop:.5g} 0 {step:.3g}",
                "wrdata sweep.txt v(p0) v(p4) v(vreg) i(vring_return)"]
    title = f"ring bench: bands at VCTRL {vctrl:.4f} V" + (f", {temperature:g} C" if temperature is not None else "")
    return deck(title, "\n".join(body), control, vctrl, kick), starts, window


def band_frequencies(time, columns, starts, window):
    """Frequency and ring power in each band's window, from the zero crossings of P0 - P4.

    Both edges count, half a period apart, because the two sides of a stage are identical."""
    p0, p4, vreg, current = columns
    difference = p0 - p4
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")]))
    found = []
    for start in starts:
        inside = edges[(edges >= start) & (edges <= start + window)]
        if inside.size < 3:
            raise BenchError(f"fewer than two half periods in the window at {start * 1e9:.2f} ns")
        frequency = (inside.size - 1) / (2 * (inside[-1] - inside[0]))
        keep = (time >= inside[0]) & (time <= inside[-1])
        span = time[keep][-1] - time[keep][0]
        power = np.trapezoid(current[keep] * vreg[keep], time[keep]) / span
        found.append((frequency, power))
    return found


def frequencies(points, folder=None, temperature=None):
    """Ring frequency (Hz) and ring power (W) at each (band, VCTRL) point, one transient a VCTRL."""
    where = Path(folder) if folder is not None else simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    by_control = {}
    for band, vctrl in points:
        by_control.setdefault(round(float(vctrl), 5), []).append(int(band))
    found = {}
    for vctrl, bands in sorted(by_control.items()):
        # Gray order, so that each band change switches one capacitor bit and disturbs VREG least
        bands = [band for band in GRAY if band in set(bands)]
        name = f"sweep_{vctrl * 1000:.1f}mV" + (f"_{temperature:g}C" if temperature is not None else "")
        for step, kick in RETRIES:
            text, starts, window = sweep_deck(vdd, vctrl, bands, temperature, step, kick)
            if run_with_retry(text, where / name, name, step == RETRIES[-1][0] and not kick):
                break
        time, columns = simulate.read_wrdata(where / name / "sweep.txt")
        if len(columns) != 4:
            raise BenchError(f"{name}: sweep.txt holds {len(columns)} waveforms, not 4")
        for band, value in zip(bands, band_frequencies(time, columns, starts, window)):
            found[band, vctrl] = value
    result = [found[int(band), round(float(vctrl), 5)] for band, vctrl in points]
    return [f for f, _ in result], [p for _, p in result]


def run_with_retry(text, where, name, last):
    """Run a deck; False (and a note) where ngspice gave up in a way that a finer step or an unkicked start may cure."""
    try:
        simulate.run_deck(text, where, name)
        return True
    except simulate.SimulationError:
        log = Path(where) / f"{name}.log"
        report = log.read_text(errors="replace") if log.exists() else ""
        curable = "Timestep too small" in report or "op failed" in report
        if last or not curable:
            raise
        print(f"{name}: ngspice gave up, run again with a finer step or without the kick", file=sys.stderr)
        return False


def fit(controls, values):
    """Quadratic through the tuning points of one band."""
    return np.polyfit(np.asarray(controls, dtype=float), np.asarray(values, dtype=float), 2)


def control_for(curve, frequency):
    """VCTRL at which a band's quadratic curve gives the frequency, searched over the window."""
    grid = np.linspace(WINDOW[0] - 0.05, WINDOW[1] + 0.05, 2001)
    offset = np.polyval(curve, grid) - frequency
    index = np.nonzero(np.diff(np.sign(offset)))[0]
    if index.size == 0:
        raise BenchError(f"the band does not reach {frequency / 1e9:.3f} GHz near the window")
    i = index[0]
    return float(grid[i] - offset[i] * (grid[i + 1] - grid[i]) / (offset[i + 1] - offset[i]))


def setting_for(frequency=TARGET, folder=None):
    """Band and VCTRL that give the frequency at this corner: the band nearest at VHOLD, then its curve."""
    at_hold, _ = frequencies([(band, VHOLD) for band in BANDS], folder)
    band = int(np.argmin(np.abs(np.asarray(at_hold) - frequency)))
    ends, _ = frequencies([(band, vctrl) for vctrl in WINDOW], folder)
    curve = fit([WINDOW[0], VHOLD, WINDOW[1]], [ends[0], at_hold[band], ends[1]])
    return band, control_for(curve, frequency)


# FIGURES
def band_overlap(ranges, target=TARGET):
    """Best adjacent pair's least distance (% of target) from the target to an edge of either band.

    ranges holds (low, high) frequency per band, in band order. A pair whose bands do not both
    contain the target gives a negative distance, so the result is negative when no pair does."""
    if len(ranges) < 2:
        raise BenchError("band overlap needs two bands or more")
    margins = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        if not (low_a < high_a and low_b < high_b):
            raise BenchError("a band range must run from low to high")
        margins.append(min(target - low_a, high_a - target, target - low_b, high_b - target))
    return 100 * max(margins) / target


def band_reach(ranges, at_hold):
    """Least reach (%) of any band from its frequency at VHOLD to either end of its range.

    A band must reach half the band spacing, the counting error of the search, the drift and a
    reserve on both sides of VHOLD, or a loop that locked at one temperature runs out of window
    at the other."""
    if len(ranges) != len(at_hold) or not ranges:
        raise BenchError("band reach needs a range and a VHOLD frequency for every band")
    reach = []
    for (low, high), middle in zip(ranges, at_hold):
        if not low < middle < high:
            raise BenchError("a band's VHOLD frequency must lie inside its range")
        reach.append(min(high - middle, middle - low) / middle)
    return 100 * min(reach)


def band_spacing(at_hold):
    """Largest step (%) between adjacent bands at VHOLD, of the lower frequency of the two."""
    at_hold = np.asarray(at_hold, dtype=float)
    if at_hold.size < 2 or np.any(at_hold <= 0):
        raise BenchError("band spacing needs two or more positive frequencies")
    low = np.minimum(at_hold[:-1], at_hold[1:])
    return float(100 * np.max(np.abs(np.diff(at_hold)) / low))


def adjacent_spacing(edges, period):
    """Mean delay (s) from phase k to phase k+1 (k = 7 wraps to phase 0's next edge), from rising edges.

    edges holds one array of rising-edge times per phase, in phase order."""
    if len(edges) != 8:
        raise BenchError("spacing needs the edges of eight phases")
    spacing = []
    for k in range(8):
        start, finish = np.asarray(edges[k]), np.asarray(edges[(k + 1) % 8])
        if start.size < 2 or finish.size < 2:
            raise BenchError(f"phase {k} or its neighbour has too few edges")
        index = np.searchsorted(finish, start)
        keep = index < finish.size
        delays = finish[index[keep]] - start[keep]
        if delays.size == 0 or np.any(delays > period):
            raise BenchError(f"phase {(k + 1) % 8} does not follow phase {k} within a period")
        spacing.append(float(np.mean(delays)))
    return spacing


def at_target(spacing, frequency, target=TARGET):
    """Spacings scaled from the measured frequency to the target, so a small lock error drops out."""
    if not frequency > 0:
        raise BenchError("the measured frequency must be positive")
    return [value * frequency / target for value in spacing]


def worst_error(spacing, target=TARGET):
    """Largest |spacing - period/8| (s) over the eight adjacent spacings."""
    if len(spacing) != 8:
        raise BenchError("the error needs eight spacings")
    return max(abs(value - 1 / target / 8) for value in spacing)


def step_response(time, vreg, period, start):
    """10 to 90% time (s) of VREG after a VCTRL step at start, VREG averaged over one ring period."""
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    grid = np.arange(time[0], time[-1], period / 40)
    smooth = np.convolve(np.interp(grid, time, vreg), np.ones(40) / 40, mode="valid")
    grid = grid[39:]
    before = smooth[(grid > start - 4 * period) & (grid < start)]
    after = smooth[grid > grid[-1] - 4 * period]
    if before.size == 0 or after.size == 0:
        raise BenchError("the VREG record is too short for a step response")
    low, high = np.mean(before), np.mean(after)
    if abs(high - low) < 1e-3:
        raise BenchError("VREG did not follow the VCTRL step")
    late = grid > start
    edge = "rise" if high > low else "fall"
    t10 = measure.crossings(grid[late], smooth[late], low + 0.1 * (high - low), edge)
    t90 = measure.crossings(grid[late], smooth[late], low + 0.9 * (high - low), edge)
    if t10.size == 0 or t90.size == 0:
        raise BenchError("VREG did not settle after the VCTRL step")
    return float(t90[0] - t10[0])


def lock_run(vdd, band, vctrl, where, divider=False, name="lock"):
    """Run at the lock point: edges of every buffer output, then a VCTRL step for the regulator."""
    period = 1 / TARGET
    for step, kick in FINE_RETRIES:
        settle = SETTLE if kick else SETTLE + UNKICKED
        measured = settle + (FINE_CYCLES + 1) * period
        step_at = measured + period
        stop = step_at + RESPONSE
        body = oscillator_netlist(vdd, vctrl, band, divider).replace(
            f"vcontrol control_source 0 {vctrl:.5f}",
            f"vcontrol control_source 0 pwl(0 {vctrl:.5f} {step_at:.5g} {vctrl:.5f} {step_at + 20e-12:.5g} "
            f"{vctrl + CONTROL_STEP:.5f})")
        control = [
            f"tran {step:.3g} {stop:.5g} 0 {step:.3g}",
            f"meas tran ring_current avg i(vring_return) from={settle:.5g} to={measured:.5g}",
            f"meas tran ring_supply avg v(vreg) from={settle:.5g} to={measured:.5g}",
            f"meas tran buffer_current avg i(vbuffers) from={settle:.5g} to={measured:.5g}",
            f"meas tran regulator_current avg i(vregulator) from={settle:.5g} to={measured:.5g}",
            "wrdata waves.txt " + " ".join(f"v(ph{k})" for k in range(8)) + " v(vreg)",
        ]
        text = deck(f"ring bench: lock point, band {band}", body, control, vctrl, kick)
        if run_with_retry(text, where / name, name, (step, kick) == FINE_RETRIES[-1]):
            break
    report = (where / name / f"{name}.log").read_text(errors="replace")
    got = simulate.values(report)
    time, columns = simulate.read_wrdata(where / name / "waves.txt")
    if len(columns) != 9:
        raise BenchError(f"waves.txt holds {len(columns)} waveforms, not 9")
    window = (time > settle) & (time < measured)
    edges = [measure.crossings(time[window], wave[window], vdd / 2) for wave in columns[:8]]
    frequency = measure.frequency(edges[0])
    spacing = adjacent_spacing(edges, 1 / frequency)
    response = step_response(time, columns[8], 1 / frequency, step_at)
    return {"frequency": frequency, "spacing": spacing, "response": response, "vreg": got["ring_supply"],
            "ring_power": got["ring_current"] * got["ring_supply"], "buffer_power": -got["buffer_current"] * vdd,
            "regulator_power": -got["regulator_current"] * vdd - got["ring_current"] * got["ring_supply"], "edges": edges}


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    controls = [WINDOW[0], VHOLD, WINDOW[1]]

    # TUNING CURVES
    points = [(band, vctrl) for vctrl in controls for band in BANDS]
    found, _ = frequencies(points, where)
    table = {point: value for point, value in zip(points, found)}
    ranges = [tuple(sorted((table[band, WINDOW[0]], table[band, WINDOW[1]]))) for band in BANDS]
    at_hold = [table[band, VHOLD] for band in BANDS]
    band = int(np.argmin(np.abs(np.asarray(at_hold) - TARGET)))
    curve = fit(controls, [table[band, vctrl] for vctrl in controls])
    lock = control_for(curve, TARGET)
    kvco = float(np.polyval(np.polyder(curve), lock))

    # TEMPERATURE
    drift_points = []
    for temperature in TEMPERATURES:
        value, _ = frequencies([(band, VHOLD)], where, temperature)
        drift_points.append(value[0])
    drift = 100 * (drift_points[1] - drift_points[0]) / table[band, VHOLD]

    # LOCK POINT
    result = lock_run(vdd, band, lock, where)
    spacing = at_target(result["spacing"], result["frequency"])
    worst = worst_error(spacing)

    rows = ["band  " + "  ".join(f"{v:.3f}V" for v in controls)]
    rows += [f"{b:4d}  " + "  ".join(f"{table[b, v] / 1e9:6.3f}" for v in controls) for b in BANDS]
    rows.append(f"band in use {band}, VCTRL {lock:.4f} V, Kvco {kvco / 1e9:.2f} GHz/V, "
                f"drift {drift_points[0] / 1e9:.4f} to {drift_points[1] / 1e9:.4f} GHz")
    rows.append(f"lock run {result['frequency'] / 1e9:.4f} GHz, VREG step response {result['response'] * 1e9:.2f} ns")
    (where / "bands.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)

    print(f"band_overlap_pct = {band_overlap(ranges):.3f}")
    print(f"band_spacing_pct = {band_spacing(at_hold):.3f}")
    print(f"band_reach_pct = {band_reach(ranges, at_hold):.3f}")
    print(f"drift_pct = {drift:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"band_in_use = {band}")
    print(f"vctrl_lock_v = {lock:.4f}")
    print(f"lock_frequency_ghz = {result['frequency'] / 1e9:.4f}")
    print(f"vreg_lock_v = {result['vreg']:.4f}")
    print(f"ring_power_mw = {result['ring_power'] * 1e3:.4f}")
    print(f"regulator_power_mw = {result['regulator_power'] * 1e3:.4f}")
    print(f"buffer_power_mw = {result['buffer_power'] * 1e3:.4f}")
    print(f"regulator_rise_ns = {result['response'] * 1e9:.3f}")
    print(f"regulator_bandwidth_mhz = {0.35 / result['response'] / 1e6:.1f}")
    for k, value in enumerate(spacing):
        print(f"spacing_ps_{k} = {value * 1e12:.3f}")
    print(f"systematic_spacing_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
