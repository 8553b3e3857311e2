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
HOLD_RATIO = 0.607            # VHOLD over VDD, from the bias cell's divider
SUPPLY_ENDS = (0.665, 0.735)
HOLDS = tuple(round(HOLD_RATIO * supply, 4) for supply in SUPPLY_ENDS)  # 0.4037 V and 0.4461 V
CONTROLS = (WINDOW[0], HOLDS[0], VHOLD, HOLDS[1], WINDOW[1])
BANDS = range(16)
TEMPERATURES = (-20.0, 110.0)
STEPS = (4e-12, 2e-12)        # the second only where ngspice gives up on the first
SWEEP_STEPS = (4e-12, 3e-12, 2e-12)
EDGE = 200e-12                # band code edges; ngspice gave up on 20 ps edges into the band switches
GRAY = [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8]  # one bit changes from band to band
FINE_STEPS = (2e-12, 1e-12)   # lock run, 200 steps a cycle
RESPONSE = 8e-9               # VREG record after the VCTRL step
FINE_CYCLES = 8
CONTROL_STEP = 0.02           # VCTRL step of the regulator response

# SETTLED WINDOWS
START_SETTLE = 3.5e-9         # after the start at VCTRL 0.50 V
BAND_SETTLE = 1.2e-9          # after a band change of bit 0 at VCTRL 0.50 V
BIT_SETTLE = 0.4e-9           # more for each higher bit
SLOWING = 5.3                 # settling grows as exp(SLOWING x (0.50 V - VCTRL)), since the regulator slows
PERIODS = 2                   # whole periods in a window, at least
WINDOW_PERIODS = 2.75         # window length, in periods of the lowest frequency expected of the band
LEAST_GAIN = 3.5              # 1/V, the least that a band's frequency rises with VCTRL, for the window sizes
SPREAD = 0.005                # largest spread of the periods in a window, of their mean
SWING = 0.8                   # least peak of |P0 - P4| in every half period, of VREG
STILL = 0.1                   # a window that never peaks above this, of VREG, holds a stopped ring
ATTEMPTS = 2
SLOWEST = {0.35: 0.5e9, 0.425: 1.0e9, 0.50: 1.5e9}  # lowest frequency of any band, slow-cold, with margin
PROBE_BANDS = 4               # sweeps of fewer bands are sized from SLOWEST alone
PROBE_MARGIN = 0.95
KICK_CHARGE = 2e-15           # into P0, about 40 mV on the node
KICK_WIDTH = 20e-12
KICK_AT = 20e-12
ISOLATE_LOAD = "1f"
# 1 Gohm from every node to ground. With the buffer's long mirrors, ss at -20 C and some ff sweeps
# found no operating point, on KLU or the sparse solver; 1 nA/V moves nothing that the benches read.
# It cured the ff sweep, but at ss and -20 C KLU still found none, so a sweep's last attempt is on
# the sparse solver (run_sweep).
SHUNT = "rshunt=1e9"

# DECKS KICKED BY .IC
RETRIES = [(step, kick) for kick in (True, False) for step in STEPS]
SETTLE = 4e-9                 # start-up of the regulator and the ring after the operating point
UNKICKED = 8e-9               # more, where the kicked operating point fails and the ring starts by itself

# START-UP
STARTUP_RECORD = 40e-9
STARTUP_LIMIT = 30e-9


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


def oscillator_netlist(vdd, vctrl, band=0, divider=False, loaded=False, phase_load=None):
    """Bias, regulator, ring and eight buffers, each loaded by a mux input and an isolating inverter.

    loaded puts about a divider clock pin on every isolating inverter output, where no divider is.
    phase_load (F) adds the same capacitor on every ring phase node, to slow the ring as layout would."""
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
    elif loaded:
        # At the fast corner ngspice gave up at a 4 ps step on the bare inverter outputs, which
        # swing rail to rail in about a picosecond.
        lines += [f"cload_iso{k} iso{k} 0 {{{ISOLATE_LOAD}*cscale}}" for k in range(8)]
    if phase_load is not None:
        lines += ["", "* EXTRA PHASE LOAD"] + [f"cphase_load{k} p{k} 0 {phase_load:.6g}" for k in range(8)]
    return "\n".join(line for line in lines if line is not None)


def deck(title, body, control, vctrl, kick=True):
    # Without the kick the operating point is the ring's balanced state, and
    # the ring starts from numerical noise 2 ns to 9 ns later.
    start = f".ic v(p0)=0 v(p4)={vctrl:.4f} v(p1)=0 v(p5)={vctrl:.4f}" if kick else ""
    return "\n\n".join([title, simulate.header_lines() + f"\n.options method=trap reltol=1e-4 {SHUNT}", body, start,
                        ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end"])


def transient_deck(title, body, control):
    """Deck with no initial condition, so the run starts from the ring's balanced operating point."""
    return "\n\n".join([title, simulate.header_lines() + f"\n.options method=trap reltol=1e-4 klu {SHUNT}", body,
                        ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end"])


def kicks(times):
    """Current source that puts KICK_CHARGE into P0 at each time, as a triangle KICK_WIDTH wide."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
    return "ikick 0 p0 pwl(" + " ".join(f"{t:.6g} {i:.4g}" for t, i in points) + ")"


def run_with_retry(text, where, name, last, minutes=30):
    """Run a deck; False (and a note) where ngspice gave up in a way that a finer step or an unkicked start may cure."""
    try:
        simulate.run_deck(text, where, name, minutes)
        return True
    except simulate.SimulationError:
        log = Path(where) / f"{name}.log"
        report = log.read_text(errors="replace") if log.exists() else ""
        curable = "Timestep too small" in report or "op failed" in report
        if last or not curable:
            raise
        print(f"{name}: ngspice gave up, run again with a finer step or without the kick", file=sys.stderr)
        return False


# BAND SWEEP
def slowing(vctrl):
    return float(np.exp(SLOWING * max(WINDOW[1] - vctrl, 0.0)))


def settling(bit, vctrl=WINDOW[1]):
    """Wait after a band change that switches this bit and no higher one."""
    return (BAND_SETTLE + BIT_SETTLE * bit) * slowing(vctrl)


def schedule(bands, windows, vctrl=WINDOW[1], stretch=1.0):
    """Time at which each band's code starts to change (zero for the first band) and its window opens.

    A change waits longer the higher the bit that it switches, since VREG dips with the capacitance,
    and longer at a low VCTRL, where the regulator is slower."""
    changes, starts = [0.0], [START_SETTLE * slowing(vctrl) * stretch]
    for previous, band, window in zip(bands[:-1], bands[1:], windows[:-1]):
        changes.append(starts[-1] + window)
        starts.append(changes[-1] + EDGE + settling((previous ^ band).bit_length() - 1, vctrl) * stretch)
    return changes, starts


def band_sources(vdd, bands, changes):
    """PWL band code: each band from its change time until the next band's."""
    lines = []
    for bit in range(4):
        level = vdd if bands[0] >> bit & 1 else 0.0
        points = [(0.0, level)]
        for band, change in zip(bands[1:], changes[1:]):
            new = vdd if band >> bit & 1 else 0.0
            if new != level:
                points += [(change, level), (change + EDGE, new)]
                level = new
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines.append(f"vband{bit} band{bit}_source 0 pwl({text})")
    return lines


def sweep_name(vctrl, temperature=None):
    return f"sweep_{vctrl * 1000:.1f}mV" + (f"_{temperature:g}C" if temperature is not None else "")


def sweep_deck(vdd, vctrl, bands, windows, temperature=None, step=STEPS[0], stretch=1.0, phase_load=None):
    """One transient at one VCTRL that steps the band code through the listed bands, and the window starts."""
    changes, starts = schedule(bands, windows, vctrl, stretch)
    stop = starts[-1] + windows[-1]
    body = [line for line in oscillator_netlist(vdd, vctrl, loaded=True, phase_load=phase_load).split("\n")
            if not line.startswith("vband")]
    body += band_sources(vdd, bands, changes)
    # Every band gets a kick once its code is in, so a band that can oscillate never reads as stopped.
    body.append(kicks([KICK_AT] + [change + EDGE for change in changes[1:]]))
    control = [f"option temp={temperature:g}"] if temperature is not None else []
    control += [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                "wrdata sweep.txt v(p0) v(p4) v(vreg) i(vring_return) v(vhold)"]
    title = f"ring bench: bands at VCTRL {vctrl:.4f} V" + (f", {temperature:g} C" if temperature is not None else "")
    return transient_deck(title, "\n".join(body), control), starts


def with_solver(text, solver):
    """The deck on KLU as written, or on ngspice's default sparse solver."""
    if solver == "klu":
        return text
    if solver != "sparse":
        raise BenchError(f"no solver named {solver!r}")
    options = [line for line in text.splitlines() if line.startswith(".options") and " klu" in line]
    if len(options) != 1:
        raise BenchError("the deck has no single .options line with klu to drop")
    return text.replace(options[0], options[0].replace(" klu", ""))


def run_sweep(vdd, vctrl, bands, windows, folder, name, temperature=None, stretch=1.0, phase_load=None):
    # ngspice still gives up now and then at 4 ps, once at typical exactly where a band code edge
    # began. A 3 ps step takes a third less time than 2 ps. At slow and -20 C, with the buffer's long
    # mirrors, KLU found no operating point even with the node shunt, and the sparse solver found it.
    attempts = [(step, "klu") for step in SWEEP_STEPS] + [(SWEEP_STEPS[-1], "sparse")]
    for number, (step, solver) in enumerate(attempts):
        text, starts = sweep_deck(vdd, vctrl, bands, windows, temperature, step, stretch, phase_load)
        if run_with_retry(with_solver(text, solver), folder, name, number == len(attempts) - 1):
            break
    time, columns = simulate.read_wrdata(Path(folder) / "sweep.txt")
    if len(columns) != 5:
        raise BenchError(f"{name}: sweep.txt holds {len(columns)} waveforms, not 5")
    return time, columns, starts


# SETTLED WINDOWS
def half_periods(time, difference, start, length):
    """Zero crossings of P0 - P4 in the window, both edges, in time order."""
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")]))
    return edges[(edges >= start) & (edges <= start + length)]


def peaks(time, difference, edges):
    """Largest |P0 - P4| between each pair of adjacent crossings."""
    index = np.searchsorted(time, edges)
    return np.array([np.max(np.abs(difference[a:max(b, a + 1)])) for a, b in zip(index[:-1], index[1:])])


def settled_frequency(time, difference, supply, start, length, label, allow_stopped=False):
    """Frequency (Hz) in the window, measured only on a settled oscillation.

    Settled means PERIODS whole periods or more, a peak of |P0 - P4| of at least SWING x VREG in
    every half period, and whole periods that agree within SPREAD. Both edges count, since the two
    sides of a stage are identical. A window that never peaks above STILL x VREG holds a stopped
    ring, which reads 0 Hz with allow_stopped and fails without it."""
    time, difference, supply = (np.asarray(values, dtype=float) for values in (time, difference, supply))
    inside = (time >= start) & (time <= start + length)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"{label}: the record does not cover the window")
    level = float(np.mean(supply[inside]))
    if not level > 0:
        raise BenchError(f"{label}: VREG is {level:.3f} V")
    if np.max(np.abs(difference[inside])) < STILL * level:
        if allow_stopped:
            return 0.0
        raise BenchError(f"{label}: the ring does not oscillate")
    edges = half_periods(time, difference, start, length)
    if edges.size < 2 * PERIODS + 1:
        raise BenchError(f"{label}: {max(edges.size - 1, 0)} half periods in the window, {2 * PERIODS} needed")
    weakest = float(np.min(peaks(time, difference, edges)))
    if weakest < SWING * level:
        raise BenchError(f"{label}: a half period peaks at {100 * weakest / level:.0f}% of VREG, short of full swing")
    periods = edges[2:] - edges[:-2]
    spread = float((np.max(periods) - np.min(periods)) / np.mean(periods))
    if spread > SPREAD:
        raise BenchError(f"{label}: the periods in the window spread by {100 * spread:.2f}%, not settled")
    return float((edges.size - 1) / (2 * (edges[-1] - edges[0])))


def rough_frequency(time, difference, start, length):
    """Frequency from whatever crossings the window holds, settled or not; None with fewer than three."""
    edges = half_periods(np.asarray(time, dtype=float), np.asarray(difference, dtype=float), start, length)
    if edges.size < 3:
        return None
    return float((edges.size - 1) / (2 * (edges[-1] - edges[0])))


def band_frequency(time, columns, start, window, label, allow_stopped=False):
    """Frequency and ring power in one band's window. The power is averaged over whole half periods."""
    p0, p4, vreg, current = (np.asarray(column, dtype=float) for column in columns[:4])
    time = np.asarray(time, dtype=float)
    difference = p0 - p4
    frequency = settled_frequency(time, difference, vreg, start, window, label, allow_stopped)
    if frequency > 0:
        edges = half_periods(time, difference, start, window)
        start, window = edges[0], edges[-1] - edges[0]
    keep = (time >= start) & (time <= start + window)
    span = time[keep][-1] - time[keep][0]
    return frequency, float(np.trapezoid(current[keep] * vreg[keep], time[keep]) / span)


def band_frequencies(time, columns, starts, windows, labels, allow_stopped=False):
    return [band_frequency(time, columns, start, window, label, allow_stopped)
            for start, window, label in zip(starts, windows, labels)]


def slowest(vctrl):
    """Lowest frequency expected of any band at VCTRL: the table, log-linear between its points and below them."""
    levels = sorted(SLOWEST)
    logs = np.log([SLOWEST[level] for level in levels])
    if vctrl < levels[0]:
        slope = (logs[1] - logs[0]) / (levels[1] - levels[0])
        return float(np.exp(logs[0] - slope * (levels[0] - vctrl)))
    return float(np.exp(np.interp(vctrl, levels, logs)))


def window_for(vctrl, lowest=None):
    return WINDOW_PERIODS / (lowest if lowest else slowest(vctrl))


def probe(vdd, vctrl, bands, where, temperature=None, phase_load=None):
    """Rough frequency of each listed band, from a short sweep of the slowest and the fastest.

    The period is close to linear in the band code, as the node capacitance is, so the bands
    between are interpolated in 1/f. The probe waits a third of the usual times, since a ring
    whose supply has not recovered only reads slow, which lengthens the windows."""
    ends = [max(bands), min(bands)]
    windows = [window_for(vctrl)] * 2
    name = "probe_" + sweep_name(vctrl, temperature)
    time, columns, starts = run_sweep(vdd, vctrl, ends, windows, Path(where) / name, name, temperature, 1 / 3,
                                      phase_load)
    difference = columns[0] - columns[1]
    low, high = (rough_frequency(time, difference, start, window) for start, window in zip(starts, windows))
    if not (low and high):
        return {}
    return {band: PROBE_MARGIN / float(np.interp(band, ends[::-1], [1 / high, 1 / low])) for band in bands}


def sweep(vdd, vctrl, bands, windows, where, temperature=None, allow_stopped=False, phase_load=None):
    """Frequency and ring power of each band at one VCTRL, each on a settled window.

    The bands whose windows fail run once more in a sweep of their own, every settling time doubled
    and each window long enough for the frequency that it read."""
    name = sweep_name(vctrl, temperature)
    place = f" at {temperature:g} C" if temperature is not None else ""
    windows = dict(zip(bands, windows))
    found, failures, pending, stretch = {}, {}, list(bands), 1.0
    for attempt in range(ATTEMPTS):
        run = name if attempt == 0 else f"{name}_again"
        time, columns, starts = run_sweep(vdd, vctrl, pending, [windows[band] for band in pending],
                                          Path(where) / run, run, temperature, stretch, phase_load)
        failures = {}
        for band, start in zip(pending, starts):
            try:
                found[band] = band_frequency(time, columns, start, windows[band],
                                             f"band {band} at VCTRL {vctrl:.4f} V{place}", allow_stopped)
            except BenchError as failure:
                failures[band] = failure
                rough = rough_frequency(time, columns[0] - columns[1], start, windows[band])
                windows[band] = max(windows[band], WINDOW_PERIODS / rough) if rough else 2 * windows[band]
        if not failures:
            return [found[band] for band in bands]
        pending = [band for band in pending if band in failures]
        stretch *= 2
        print(f"{run}: {len(failures)} windows not settled, first {next(iter(failures.values()))}",
              file=sys.stderr)
    raise next(iter(failures.values()))


def frequencies(points, folder=None, temperature=None, allow_stopped=False, expected=None, phase_load=None):
    """Ring frequency (Hz) and ring power (W) at each (band, VCTRL) point, one transient a VCTRL.

    The sweeps run from the lowest VCTRL up, and each sizes its windows from the frequencies of the
    one before, since a band runs faster at a higher VCTRL. expected maps a band to a frequency that
    it will not run below. With allow_stopped, a band in which the ring does not oscillate reads
    0 Hz, while a ring that oscillates but has not settled still fails. phase_load goes to the
    netlist of every sweep."""
    where = Path(folder) if folder is not None else simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    by_control = {}
    for band, vctrl in points:
        if int(band) not in BANDS:
            raise BenchError(f"there is no band {band}")
        by_control.setdefault(round(float(vctrl), 5), set()).add(int(band))
    floor = dict(expected or {})
    below = {}                    # band: (VCTRL, frequency) of its last sweep
    found = {}
    for vctrl, wanted in sorted(by_control.items()):
        bands = [band for band in GRAY if band in wanted]
        lowest = dict(floor)
        lowest.update({band: value * np.exp(LEAST_GAIN * (vctrl - level)) for band, (level, value) in below.items()})
        if len(bands) >= PROBE_BANDS and any(band not in lowest for band in bands):
            lowest = probe(vdd, vctrl, bands, where, temperature, phase_load) | lowest
        windows = [window_for(vctrl, lowest.get(band)) for band in bands]
        for band, value in zip(bands, sweep(vdd, vctrl, bands, windows, where, temperature, allow_stopped,
                                            phase_load)):
            found[band, vctrl] = value
            if value[0] > 0:
                below[band] = (vctrl, value[0])
    result = [found[int(band), round(float(vctrl), 5)] for band, vctrl in points]
    return [f for f, _ in result], [p for _, p in result]


def bias_hold(where, vctrl=VHOLD):
    """VHOLD of the bias cell, averaged over a band sweep after the start."""
    time, columns = simulate.read_wrdata(Path(where) / sweep_name(vctrl) / "sweep.txt")
    if len(columns) != 5:
        raise BenchError(f"the sweep at {vctrl:.4f} V holds no VHOLD record")
    late = time >= START_SETTLE
    if not np.any(late):
        raise BenchError(f"the sweep at {vctrl:.4f} V ends before its start-up")
    return float(np.mean(columns[4][late]))


# TUNING CURVE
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


def frequency_at(controls, values, vctrl):
    """A band's frequency at a VCTRL between its measured points, log-linear between neighbours."""
    controls, values = np.asarray(controls, dtype=float), np.asarray(values, dtype=float)
    if controls.size < 2 or np.any(np.diff(controls) <= 0) or np.any(values <= 0):
        raise BenchError("a curve needs two or more points, VCTRL rising and frequencies positive")
    if not controls[0] <= vctrl <= controls[-1]:
        raise BenchError(f"VCTRL {vctrl:.4f} V lies outside the measured {controls[0]:.4f} V to {controls[-1]:.4f} V")
    return float(np.exp(np.interp(vctrl, controls, np.log(values))))


def nearest_band(frequency=TARGET, folder=None, vctrl=VHOLD):
    """Band nearest the frequency at VCTRL and the frequencies measured, without sweeping every band.

    The probe guesses the band, and only that band and its neighbours are swept, with more neighbours
    until the nearest one has both of its own measured. A band's frequency falls as its code rises,
    so the distance to the target has one minimum over the codes, and the band found is the one that
    a sweep of all sixteen would pick."""
    where = Path(folder) if folder is not None else simulate.folder()
    rough = probe(simulate.corner_parameter("vdd"), vctrl, list(BANDS), where)
    if not rough:
        found, _ = frequencies([(band, vctrl) for band in BANDS], where)
        found = dict(zip(BANDS, found))
        return min(found, key=lambda band: abs(found[band] - frequency)), found
    best = min(BANDS, key=lambda band: abs(rough[band] / PROBE_MARGIN - frequency))
    found = {}
    while True:
        missing = [band for band in (best - 1, best, best + 1) if band in BANDS and band not in found]
        if not missing:
            return best, found
        values, _ = frequencies([(band, vctrl) for band in missing], where,
                                expected={band: rough[band] for band in missing})
        found.update(zip(missing, values))
        best = min(found, key=lambda band: abs(found[band] - frequency))


def setting_near(frequency=TARGET, folder=None):
    """setting_for, with the band from nearest_band, so two short sweeps stand in for the sweep of every band."""
    band, found = nearest_band(frequency, folder)
    ends, _ = frequencies([(band, vctrl) for vctrl in WINDOW], folder)
    curve = fit([WINDOW[0], VHOLD, WINDOW[1]], [ends[0], found[band], ends[1]])
    return band, control_for(curve, frequency)


def setting_for(frequency=TARGET, folder=None):
    """Band and VCTRL that give the frequency at this corner: the band nearest at VHOLD, then its curve."""
    band, vctrl, _ = setting_with_gain(frequency, folder)
    return band, vctrl


def setting_with_gain(frequency=TARGET, folder=None):
    """setting_for, with the band's gain (Hz/V) at the VCTRL found, from the slope of its fitted curve."""
    at_hold, _ = frequencies([(band, VHOLD) for band in BANDS], folder)
    band = int(np.argmin(np.abs(np.asarray(at_hold) - frequency)))
    ends, _ = frequencies([(band, vctrl) for vctrl in WINDOW], folder)
    curve = fit([WINDOW[0], VHOLD, WINDOW[1]], [ends[0], at_hold[band], ends[1]])
    vctrl = control_for(curve, frequency)
    gain = float(np.polyval(np.polyder(curve), vctrl))
    if not gain > 0:
        raise BenchError(f"band {band} does not rise with VCTRL at {vctrl:.4f} V")
    return band, vctrl, gain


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


def reaches(ranges, at_hold):
    """Reach (%) of each band from its frequency at VHOLD down to the low end and up to the high end."""
    if len(ranges) != len(at_hold) or not ranges:
        raise BenchError("band reach needs a range and a VHOLD frequency for every band")
    found = []
    for (low, high), middle in zip(ranges, at_hold):
        if not low < middle < high:
            raise BenchError("a band's VHOLD frequency must lie inside its range")
        found.append((100 * (middle - low) / middle, 100 * (high - middle) / middle))
    return found


def band_reach(ranges, at_hold):
    """Least reach (%) of any band from its frequency at VHOLD to either end of its range.

    A band must reach half the band spacing, the counting error of the search, the drift and a
    reserve on both sides of VHOLD, or a loop that locked at one temperature runs out of window
    at the other."""
    return min(min(pair) for pair in reaches(ranges, at_hold))


def band_spacing(at_hold):
    """Largest step (%) between adjacent bands at VHOLD, of the lower frequency of the two."""
    at_hold = np.asarray(at_hold, dtype=float)
    if at_hold.size < 2 or np.any(at_hold <= 0):
        raise BenchError("band spacing needs two or more positive frequencies")
    low = np.minimum(at_hold[:-1], at_hold[1:])
    return float(100 * np.max(np.abs(np.diff(at_hold)) / low))


def count_error(frequency, target=TARGET):
    """Error (%) of the band search's count for a band at this frequency, positive when it runs fast."""
    if not frequency > 0:
        raise BenchError("a count error needs a positive frequency")
    return 100 * (frequency / target - 1)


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


def lock_run(vdd, band, vctrl, where, divider=False, name="lock", steps=FINE_STEPS):
    """Run at the lock point: edges of every buffer output, then a VCTRL step for the regulator.

    steps are the largest time steps to try in turn. A caller that reads only the step response can
    give STEPS, since the spacings are what need 200 steps a cycle."""
    period = 1 / TARGET
    settle = 1.2 * START_SETTLE * slowing(vctrl)
    measured = settle + (FINE_CYCLES + 1) * period
    step_at = measured + period
    stop = step_at + RESPONSE
    body = oscillator_netlist(vdd, vctrl, band, divider, loaded=True).replace(
        f"vcontrol control_source 0 {vctrl:.5f}",
        f"vcontrol control_source 0 pwl(0 {vctrl:.5f} {step_at:.5g} {vctrl:.5f} {step_at + 20e-12:.5g} "
        f"{vctrl + CONTROL_STEP:.5f})") + "\n" + kicks([KICK_AT])
    for step in steps:
        control = [
            f"tran {step:.3g} {stop:.5g} 0 {step:.3g}",
            f"meas tran ring_current avg i(vring_return) from={settle:.5g} to={measured:.5g}",
            f"meas tran ring_supply avg v(vreg) from={settle:.5g} to={measured:.5g}",
            f"meas tran buffer_current avg i(vbuffers) from={settle:.5g} to={measured:.5g}",
            f"meas tran regulator_current avg i(vregulator) from={settle:.5g} to={measured:.5g}",
            "wrdata waves.txt " + " ".join(f"v(ph{k})" for k in range(8)) + " v(vreg)",
        ]
        text = transient_deck(f"ring bench: lock point, band {band}", body, control)
        if run_with_retry(text, where / name, name, step == steps[-1]):
            break
    report = (where / name / f"{name}.log").read_text(errors="replace")
    got = simulate.values(report)
    missing = [key for key in ("ring_current", "ring_supply", "buffer_current", "regulator_current") if key not in got]
    if missing:
        raise BenchError(f"lock run: no value of {', '.join(missing)} in the log")
    time, columns = simulate.read_wrdata(where / name / "waves.txt")
    if len(columns) != 9:
        raise BenchError(f"waves.txt holds {len(columns)} waveforms, not 9")
    window = (time > settle) & (time < measured)
    edges = [measure.crossings(time[window], wave[window], vdd / 2) for wave in columns[:8]]
    periods = measure.periods(edges[0])
    if periods.size < PERIODS or np.ptp(periods) > SPREAD * np.mean(periods):
        raise BenchError(f"lock run, band {band} at VCTRL {vctrl:.4f} V: phase 0 has not settled "
                         f"({periods.size} periods)")
    frequency = measure.frequency(edges[0])
    spacing = adjacent_spacing(edges, 1 / frequency)
    response = step_response(time, columns[8], 1 / frequency, step_at)
    return {"frequency": frequency, "spacing": spacing, "response": response, "vreg": got["ring_supply"],
            "ring_power": got["ring_current"] * got["ring_supply"], "buffer_power": -got["buffer_current"] * vdd,
            "regulator_power": -got["regulator_current"] * vdd - got["ring_current"] * got["ring_supply"], "edges": edges}


# START-UP
def startup_time(time, difference, supply, label):
    """Time (s) from which the oscillation stays settled to the end of the record.

    Settled means a peak of |P0 - P4| of at least SWING x VREG in every half period and every whole
    period within SPREAD / 2 of the last ones, for PERIODS whole periods or more."""
    time, difference, supply = (np.asarray(values, dtype=float) for values in (time, difference, supply))
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")]))
    if edges.size < 2 * PERIODS + 1:
        raise BenchError(f"{label}: the ring did not start")
    level = float(np.mean(supply[time >= edges[-2 * PERIODS - 1]]))
    weak = np.nonzero(peaks(time, difference, edges) < SWING * level)[0]
    periods = edges[2:] - edges[:-2]
    final = np.median(periods[-(2 * PERIODS - 1):])
    off = np.nonzero(np.abs(periods / final - 1) > SPREAD / 2)[0]
    # Half period j runs from edge j to edge j + 1, whole period i from edge i to edge i + 2.
    first = max((int(group[-1]) + 1 for group in (weak, off) if group.size), default=0)
    if edges.size - 1 - first < 2 * PERIODS:
        raise BenchError(f"{label}: the oscillation has not settled by {time[-1] * 1e9:.1f} ns")
    return float(edges[first])


def startup_deck(vdd, vctrl, band, step=STEPS[0]):
    # The operating point is solved in band 0 and the code moves to the band at once, since at
    # slow-cold ngspice found no operating point with band 10 switched in. The balanced ring
    # stays balanced through the change, as every node gets the same capacitance.
    body = [line for line in oscillator_netlist(vdd, vctrl, loaded=True).split("\n") if not line.startswith("vband")]
    body = "\n".join(body + band_sources(vdd, [0, band], [0.0, KICK_AT]))
    control = [f"tran {step:.3g} {STARTUP_RECORD:.5g} 0 {step:.3g}", "wrdata startup.txt v(p0) v(p4) v(vreg)"]
    return transient_deck(f"ring bench: start-up of band {band} at VCTRL {vctrl:.4f} V", body, control)


def startup_times(where, controls=CONTROLS, bands=BANDS):
    """Start-up time of every band at every VCTRL, each from the balanced operating point with no kick."""
    vdd = simulate.corner_parameter("vdd")
    found = {}
    for vctrl in controls:
        for band in bands:
            name = f"startup_{vctrl * 1000:.1f}mV_band{band}"
            for step in SWEEP_STEPS:
                if run_with_retry(startup_deck(vdd, vctrl, band, step), where / name, name, step == SWEEP_STEPS[-1]):
                    break
            time, columns = simulate.read_wrdata(where / name / "startup.txt")
            if len(columns) != 3:
                raise BenchError(f"{name}: startup.txt holds {len(columns)} waveforms, not 3")
            found[band, vctrl] = startup_time(time, columns[0] - columns[1], columns[2],
                                              f"band {band} at VCTRL {vctrl:.4f} V")
    return found


def startup_main(arguments):
    where = simulate.folder()
    controls = [float(value) for value in arguments] or list(CONTROLS)
    found = startup_times(where, controls)
    rows = ["band  " + "  ".join(f"{v:.4f}V" for v in controls)]
    rows += [f"{b:4d}  " + "  ".join(f"{found[b, v] * 1e9:7.2f}" for v in controls) for b in BANDS]
    (where / "startup.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)
    (band, vctrl), worst = max(found.items(), key=lambda item: item[1])
    print(f"startup_ns = {worst * 1e9:.2f}")
    print(f"startup_band = {band}")
    print(f"startup_vctrl_v = {vctrl:.4f}")
    if worst > STARTUP_LIMIT:
        raise BenchError(f"band {band} at VCTRL {vctrl:.4f} V took {worst * 1e9:.1f} ns to start, "
                         f"more than {STARTUP_LIMIT * 1e9:.0f} ns")


# BENCH
def write_tuning(where, table, hold):
    """The measured band curves, for the band curve files of the logic bench."""
    rows = [f"# vhold_v = {hold:.4f}", "band,vctrl_v,frequency_hz"]
    rows += [f"{band},{vctrl:.4f},{table[band, vctrl]:.6e}" for band in BANDS for vctrl in CONTROLS]
    (where / "tuning.csv").write_text("\n".join(rows) + "\n")


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")

    # TUNING CURVES
    points = [(band, vctrl) for vctrl in CONTROLS for band in BANDS]
    found, _ = frequencies(points, where)
    table = dict(zip(points, found))
    curves = {band: [table[band, vctrl] for vctrl in CONTROLS] for band in BANDS}
    ranges = [tuple(sorted((table[band, WINDOW[0]], table[band, WINDOW[1]]))) for band in BANDS]
    at_hold = [table[band, VHOLD] for band in BANDS]
    band = int(np.argmin(np.abs(np.asarray(at_hold) - TARGET)))
    curve = fit(CONTROLS, curves[band])
    lock = control_for(curve, TARGET)
    kvco = float(np.polyval(np.polyder(curve), lock))

    # REAL VHOLD
    own = HOLD_RATIO * vdd
    hold = bias_hold(where)
    at_own = [frequency_at(CONTROLS, curves[b], own) for b in BANDS]
    own_reach = reaches(ranges, at_own)
    slowest_band = int(np.argmin(at_own))
    write_tuning(where, table, hold)

    # TEMPERATURE
    drift_points = []
    for temperature in TEMPERATURES:
        value, _ = frequencies([(band, VHOLD)], where, temperature, expected={band: 0.85 * table[band, VHOLD]})
        drift_points.append(value[0])
    drift = 100 * (drift_points[1] - drift_points[0]) / table[band, VHOLD]

    # LOCK POINT
    result = lock_run(vdd, band, lock, where)
    spacing = at_target(result["spacing"], result["frequency"])
    worst = worst_error(spacing)

    rows = ["band  " + "  ".join(f"{v:.4f}V" for v in CONTROLS) + f"  reach from {own:.4f} V (down, up %)"]
    rows += [f"{b:4d}  " + "  ".join(f"{table[b, v] / 1e9:7.3f}" for v in CONTROLS)
             + f"  {own_reach[b][0]:5.1f} {own_reach[b][1]:5.1f}" for b in BANDS]
    rows.append(f"band in use {band}, VCTRL {lock:.4f} V, Kvco {kvco / 1e9:.2f} GHz/V, "
                f"drift {drift_points[0] / 1e9:.4f} to {drift_points[1] / 1e9:.4f} GHz")
    rows.append(f"VHOLD {own:.4f} V from the supply, {hold:.4f} V from the bias cell")
    rows.append(f"lock run {result['frequency'] / 1e9:.4f} GHz, VREG step response {result['response'] * 1e9:.2f} ns")
    (where / "bands.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)

    print(f"band_overlap_pct = {band_overlap(ranges):.3f}")
    print(f"band_spacing_pct = {band_spacing(at_hold):.3f}")
    print(f"band_spacing_low_hold_pct = {band_spacing([table[b, HOLDS[0]] for b in BANDS]):.3f}")
    print(f"band_spacing_high_hold_pct = {band_spacing([table[b, HOLDS[1]] for b in BANDS]):.3f}")
    print(f"band_reach_pct = {band_reach(ranges, at_hold):.3f}")
    print(f"vhold_supply_v = {own:.4f}")
    print(f"vhold_bias_v = {hold:.4f}")
    print(f"band_reach_own_hold_pct = {min(min(pair) for pair in own_reach):.3f}")
    for b, (down, up) in enumerate(own_reach):
        print(f"reach_band{b}_pct = {min(down, up):.3f}")
    print(f"slowest_band = {slowest_band}")
    print(f"slowest_band_error_pct = {count_error(at_own[slowest_band]):.3f}")
    print(f"slowest_band_reach_down_pct = {own_reach[slowest_band][0]:.3f}")
    print(f"fastest_band_error_pct = {count_error(max(at_own)):.3f}")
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
        if sys.argv[1:2] == ["startup"]:
            startup_main(sys.argv[2:])
        else:
            main()
    except (BenchError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
