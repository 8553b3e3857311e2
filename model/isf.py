#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

TARGET = 2.5e9
KICKS = 24
KICK_SPACING = 2                 # whole cycles between kicks, plus 1/KICKS of a cycle
KICK_CHARGE = 0.3e-15            # C, about 1% of a node's charge swing
KICK_WIDTH = 6e-12               # triangular current pulse
STEP = 2e-12                     # 200 steps a cycle
STARTS = ("seeded", "kicked")    # tried in this order, each for both runs
SETTLE = 6e-9                    # VREG and the period settle to 0.05% after either start
KICK_PHASE = 1 / 48              # first kick's place in the cycle, after a P0 - P4 rising edge
SEED_CHARGE = 3e-15              # C, into P0 of every copy
SEED_TIME = 20e-12
SEED_WIDTH = 20e-12
IN_STEP = 1e-14                  # largest edge offset between the copies before the first kick
SETTLED_SPREAD = 0.005           # largest period spread over the kicked run
PERIOD_CYCLES = 4                # measured after the settling time, before the kicked run
FULL_SWING = 0.8                 # least swing of P0 over the kicks, of VREG
BIAS_POINTS = 32
GATES = 8                        # NAND gates, each driving its own node, all alike
GATE_DEVICES = ("npd", "npc", "nnd", "nnc")
WHITE_BAND = (10e6, 1e9)         # where the gate spectra are taken as thermal
NOISE_SWEEP = "dec 5 1k 10g"


class IsfError(RuntimeError):
    pass


# KICK SCHEDULE
def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick times that walk through the cycle in steps of 1/kicks of a period."""
    if kicks < 2 or spacing < 1 or not period > 0:
        raise IsfError("the kick schedule needs two kicks or more, a spacing of a cycle or more and a period")
    return start + np.arange(kicks) * (spacing + 1 / kicks) * period


def pulse_source(name, node, times, charge, width):
    """Triangular current pulses of the given charge into node."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time:.7e} 0", f"{time + width / 2:.7e} {peak:.6e}", f"{time + width:.7e} 0"]
    return f"{name} 0 {node} pwl(" + " ".join(points) + ")"


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    return pulse_source("ikick", "kicked_p0", times, charge, width)


# OSCILLATOR DECKS
# The period run and the kicked run come from one builder, so they share the copy, the start, the
# options and the step, and differ only in the copies placed and the kick source. Both copies of
# the kicked run sit in one transient, so they share every time step and the numerical error of
# their edges cancels in the difference.
PORTS = [f"p{k}" for k in range(8)] + ["vreg"]
SAVED_QUIET = [f"v(quiet_p{k})" for k in range(8)] + ["v(quiet_vreg)", "v(xquiet.xring.x0a.mid)",
                                                     "i(v.xquiet.vring_return)"]
SAVED_KICKED = [f"v(kicked_p{k})" for k in range(8)]
SAVED_PERIOD = ["v(quiet_p0)", "v(quiet_p4)"]


def start_lines(start, vctrl, copies):
    """The same start for every copy: a charge pulse into P0 (seeded), or two phases set by .ic (kicked).

    The seeded start runs from the balanced operating point, which converges where the .ic one
    of two copies can fail. Its pulse is far above the solver's rounding, so the copies grow into
    one phase. A start from numerical noise alone is never used, since each copy would then pick
    its own phase."""
    if start == "kicked":
        return [".ic " + " ".join(f"v({copy}_p0)=0 v({copy}_p4)={vctrl:.4f} v({copy}_p1)=0 v({copy}_p5)={vctrl:.4f}"
                                  for copy in copies)]
    if start == "seeded":
        return [pulse_source(f"iseed_{copy}", f"{copy}_p0", [SEED_TIME], SEED_CHARGE, SEED_WIDTH) for copy in copies]
    raise IsfError(f"no start named {start!r}")


def oscillator_deck(title, vdd, vctrl, band, start, copies, stop, saved, data, sources=(), step=STEP):
    body = ring.oscillator_netlist(vdd, vctrl, band)
    lines = [f".subckt oscillator_copy {' '.join(PORTS)}", body, ".ends oscillator_copy", ""]
    lines += [f"x{copy} " + " ".join(f"{copy}_{port}" for port in PORTS) + " oscillator_copy" for copy in copies]
    lines += list(sources)
    control = ["set num_threads=1", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata {data} " + " ".join(saved)]
    return "\n\n".join([title, simulate.header_lines() + "\n.options method=trap reltol=1e-4", "\n".join(lines),
                        "\n".join(start_lines(start, vctrl, copies)),
                        ".control\n" + "\n".join(control) + "\n.endc\n.end"])


def period_deck(vdd, vctrl, band, start, stop, step=STEP):
    return oscillator_deck(f"ring impulse sensitivity: period at VCTRL {vctrl:.4f} V, band {band}, {start} start",
                           vdd, vctrl, band, start, ("quiet",), stop, SAVED_PERIOD, f"period_{start}.txt", step=step)


def kick_deck(vdd, vctrl, band, times, stop, start=STARTS[0], charge=KICK_CHARGE, step=STEP):
    return oscillator_deck(f"ring impulse sensitivity: {len(times)} kicks, band {band}, VCTRL {vctrl:.4f} V, "
                           f"{start} start", vdd, vctrl, band, start, ("quiet", "kicked"), stop,
                           SAVED_QUIET + SAVED_KICKED, f"kicks_{start}.txt", [kick_source(times, charge)], step)


# EDGES AND PHASE SHIFTS
def differential_edges(time, phases):
    """Zero crossings of P(k) - P(k+4) for k = 0..3, rising and falling: eight edge arrays a cycle."""
    if len(phases) != 8:
        raise IsfError("the ring has eight phases")
    found = []
    for k in range(4):
        difference = np.asarray(phases[k]) - np.asarray(phases[k + 4])
        for edge in ("rise", "fall"):
            found.append(measure.crossings(time, difference, 0.0, edge))
    return found


def paired_shifts(reference, other):
    """Shift of the nearest edge of other from each reference edge."""
    reference, other = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if reference.size < 2 or other.size < 2:
        raise IsfError("an edge set of a copy has fewer than two edges")
    index = np.clip(np.searchsorted(other, reference), 1, other.size - 1)
    nearest = np.where(np.abs(other[index - 1] - reference) < np.abs(other[index] - reference),
                       other[index - 1], other[index])
    return reference, nearest - reference


def copy_offset(quiet, kicked, first, period, tolerance=IN_STEP):
    """Largest edge offset between the copies over the cycle before the first kick; fails above tolerance.

    The copies must run in step until the first kick, or the kicks are read against a phase
    offset and the solver's error no longer cancels."""
    if len(quiet) != len(kicked) or not quiet:
        raise IsfError("the copies have different edge sets")
    worst = 0.0
    for reference, other in zip(quiet, kicked):
        reference, shift = paired_shifts(reference, other)
        inside = (reference >= first - period) & (reference < first)
        if not inside.any():
            raise IsfError("an edge set has no edge in the cycle before the first kick")
        worst = max(worst, float(np.max(np.abs(shift[inside]))))
    if not worst <= tolerance:
        raise IsfError(f"the copies are {worst * 1e12:.3g} ps apart before the first kick, so they did not start alike")
    return worst


def edge_shifts(quiet, kicked, period, begin=-np.inf):
    """Every quiet edge time from begin on with the kicked copy's shift from it, pairing each edge with the nearest."""
    if len(quiet) != len(kicked):
        raise IsfError("the copies have different edge sets")
    times, shifts = [], []
    for reference, other in zip(quiet, kicked):
        reference, shift = paired_shifts(reference, other)
        kept = reference >= begin
        reference, shift = reference[kept], shift[kept]
        if np.any(np.abs(shift) > period / 4):
            raise IsfError("a kicked edge moved by more than a quarter period, so the kicks are not small")
        times.append(reference)
        shifts.append(shift)
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    order = np.argsort(times)
    return times[order], shifts[order]


def kick_response(edge_times, shifts, kicks, reference_rises, period, charge):
    """Cycle position (0 to 1 from the kicked P0 - P4 rising edge) and edge shift per charge (s/C) of each kick.

    Each kick's shift is the change of the mean shift over the last cycle before the next kick
    (or before the same spacing after the last one), against the cycle before the kick."""
    edge_times, shifts = np.asarray(edge_times, dtype=float), np.asarray(shifts, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    reference_rises = np.asarray(reference_rises, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) < 1.5 * period):
        raise IsfError("kicks must be two or more and at least 1.5 periods apart")
    if not charge > 0:
        raise IsfError("the kick charge must be positive")
    ends = np.append(kicks[1:], kicks[-1] + (kicks[-1] - kicks[-2]))
    if edge_times.size == 0 or edge_times[-1] < ends[-1]:
        raise IsfError("the run ends before the last kick has settled")

    def level(end):
        inside = (edge_times >= end - period) & (edge_times < end)
        if np.count_nonzero(inside) < 4:
            raise IsfError(f"fewer than four edges in the cycle before {end * 1e9:.3f} ns")
        return float(np.mean(shifts[inside]))

    levels = np.array([level(kicks[0])] + [level(end) for end in ends])
    positions = []
    for kick in kicks:
        before = reference_rises[reference_rises <= kick]
        if before.size == 0:
            raise IsfError(f"no P0 rising edge before the kick at {kick * 1e9:.3f} ns")
        positions.append(((kick - before[-1]) / period) % 1.0)
    return np.array(positions), np.diff(levels) / charge


def periodic_interpolate(positions, values, at):
    """Linear interpolation on a cycle of length 1."""
    positions, values = np.asarray(positions, dtype=float), np.asarray(values, dtype=float)
    if positions.ndim != 1 or positions.shape != values.shape or positions.size < 2:
        raise IsfError("interpolation needs two or more positions with a value each")
    order = np.argsort(positions % 1.0)
    x, y = positions[order] % 1.0, values[order]
    x = np.concatenate([x[-1:] - 1, x, x[:1] + 1])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


# PHASE NOISE FROM THE SENSITIVITY
def ring_phase_psd(frequency, positions, sensitivity, bias_positions, white, flicker, carrier, gates=GATES):
    """One-sided phase noise (rad^2/Hz) of the free-running ring, and its white and flicker parts.

    sensitivity is the edge shift per injected charge (s/C) at each cycle position. white holds
    each device's drain-current noise density (A^2/Hz) at each bias position, shape (devices,
    points), and flicker its 1/f part at each frequency, shape (devices, points, frequencies).
    White noise is weighted by the mean square of the sensitivity, and flicker, which is slow
    against the cycle, by the square of the mean of sensitivity times noise amplitude."""
    frequency = np.asarray(frequency, dtype=float)
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    if white.ndim != 2 or flicker.shape != white.shape + frequency.shape:
        raise IsfError("white must be (devices, points) and flicker (devices, points, frequencies)")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise IsfError("noise densities must be finite and not negative")
    if np.any(frequency <= 0) or not carrier > 0:
        raise IsfError("frequencies and the carrier must be positive")
    h = periodic_interpolate(positions, sensitivity, bias_positions)
    if h.size != white.shape[1]:
        raise IsfError("one bias position is needed for every noise point")
    rate_white = gates * np.sum(np.mean(h**2 * white, axis=1))
    rate_flicker = gates * np.sum(np.mean(h[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    scale = (carrier / frequency) ** 2
    return scale * (rate_white + rate_flicker), scale * rate_white, scale * rate_flicker


# SIMULATIONS
class GaveUp(IsfError):
    pass


def run_oscillator(text, where, name):
    """Run a deck, raising GaveUp where ngspice gave up on the operating point or the time step."""
    try:
        simulate.run_deck(text, where, name)
    except simulate.SimulationError as failure:
        log = Path(where) / f"{name}.log"
        report = log.read_text(errors="replace").lower() if log.exists() else ""
        if "timestep too small" in report or "op failed" in report:
            raise GaveUp(f"{name}: ngspice gave up ({failure})") from None
        raise


def free_period(vdd, vctrl, band, where, start, step=STEP):
    """Period of the quiet copy alone over the cycles after the settling time, with the kicked run's start and step.

    A period 1% off the guess would move every kick by 2% of a cycle and leave a gap in the
    sensitivity, so the kicks are placed on the measured period."""
    stop = SETTLE + PERIOD_CYCLES / TARGET
    run_oscillator(period_deck(vdd, vctrl, band, start, stop, step), where, f"period_{start}")
    time, columns = simulate.read_wrdata(Path(where) / f"period_{start}.txt")
    if len(columns) != len(SAVED_PERIOD) or time[-1] < 0.999 * stop:
        raise IsfError("the period run did not finish")
    rises = measure.crossings(time, columns[0] - columns[1], 0.0)
    return settled_period(rises, SETTLE - 1 / TARGET, stop), rises


def first_kick(rises, period, settle=SETTLE, phase=KICK_PHASE):
    """The first kick, at a fixed place in the first cycle that begins after the settling time.

    The quiet copy of the kicked run repeats the period run up to its first kick, so the kicks
    sample the cycle at the same places whatever the start."""
    rises = np.asarray(rises, dtype=float)
    later = rises[rises >= settle]
    if later.size == 0 or not period > 0:
        raise IsfError("the period run has no P0 - P4 rising edge after the settling time")
    return float(later[0] + phase * period)


def kicked_run(vdd, vctrl, band, where, kicks=KICKS, spacing=KICK_SPACING, charge=KICK_CHARGE, starts=STARTS,
               step=STEP):
    """The period run and the two-copy run, both repeated with the next start where ngspice gives up on either."""
    where = Path(where)
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = []
    for number, start in enumerate(starts):
        try:
            period, rises = free_period(vdd, vctrl, band, where, start, step)
            times = kick_times(first_kick(rises, period), period, kicks, spacing)
            stop = times[-1] + (times[1] - times[0]) + 0.1e-9
            run_oscillator(kick_deck(vdd, vctrl, band, times, stop, start, charge, step), where, f"kicks_{start}")
        except GaveUp as failure:
            failures.append(str(failure))
            if number + 1 < len(starts):
                print(f"isf: {failure}; both runs are repeated with the {starts[number + 1]} start", file=sys.stderr)
            continue
        finished = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = finished.ru_utime + finished.ru_stime - began.ru_utime - began.ru_stime
        return {"start": start, "times": times, "stop": stop, "data": where / f"kicks_{start}.txt", "cpu_s": seconds,
                "step": step}
    raise GaveUp("the kicked run failed with every start: " + "; ".join(failures))


def stepped_run(vdd, vctrl, band, where, steps=(STEP,), **options):
    """kicked_run at the first step, and at each next one where ngspice gave up with every start.

    Each later step runs in a folder of its own, so every attempt keeps its decks and logs."""
    if not steps:
        raise IsfError("the kicked run needs at least one step")
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    for number, step in enumerate(steps):
        folder = Path(where) if number == 0 else Path(where) / f"step_{step * 1e12:g}ps"
        try:
            run = kicked_run(vdd, vctrl, band, folder, step=step, **options)
        except GaveUp as failure:
            if number + 1 == len(steps):
                raise
            print(f"isf: {failure}; both runs are repeated at a {steps[number + 1] * 1e12:g} ps step", file=sys.stderr)
            continue
        finished = resource.getrusage(resource.RUSAGE_CHILDREN)
        return run | {"cpu_s": finished.ru_utime + finished.ru_stime - began.ru_utime - began.ru_stime}


def read_kicks(path, stop):
    time, columns = simulate.read_wrdata(path)
    if len(columns) != len(SAVED_QUIET) + len(SAVED_KICKED):
        raise IsfError(f"{Path(path).name} holds {len(columns)} waveforms, not {len(SAVED_QUIET) + len(SAVED_KICKED)}")
    if time[-1] < 0.999 * stop:
        raise IsfError(f"the kicked run stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    quiet = columns[:8]
    vreg, mid, current = columns[8:11]
    kicked = columns[11:]
    return time, quiet, kicked, vreg, mid, current


def settled_period(rises, start, stop):
    """Mean period between start and stop, once every period there agrees to SETTLED_SPREAD."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 4:
        raise IsfError("fewer than three periods in the window")
    periods = np.diff(inside)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > SETTLED_SPREAD:
        raise IsfError(f"the ring has not settled: its period moves by {100 * spread:.2f}% over the window")
    return float(periods.mean())


def bias_points(time, quiet, vreg, mid, rises, count=BIAS_POINTS):
    """Terminal voltages of gate X0a (DATA P3, CROSS P4, OUT P0, its stack node, VREG) over the last whole cycle."""
    if rises.size < 2:
        raise IsfError("no whole cycle to take the bias points from")
    start, end = rises[-2], rises[-1]
    positions = np.arange(count) / count
    at = start + positions * (end - start)
    values = {name: np.interp(at, time, wave) for name, wave in
              (("data", quiet[3]), ("cross", quiet[4]), ("out", quiet[0]), ("mid", mid), ("vreg", vreg))}
    return positions, values


def gate_noise_deck(values):
    """One ring NAND a bias point, every terminal but the stack node held, OUT sensed through 0 V."""
    lines = ["ring gate noise at the bias points of one cycle", simulate.header_lines(), ".options sparse"]
    count = len(values["out"])
    for j in range(count):
        lines += [f"vvreg{j} vreg{j} 0 {values['vreg'][j]:.6f}",
                  f"vdata{j} data{j} 0 dc {values['data'][j]:.6f} ac 1",
                  f"vcross{j} cross{j} 0 {values['cross'][j]:.6f}",
                  f"vout{j} held{j} 0 {values['out'][j]:.6f}",
                  f"vsense{j} out{j} held{j} 0",
                  f"hsense{j} sensed{j} 0 vsense{j} 1",
                  f"xg{j} vreg{j} 0 data{j} cross{j} out{j} ring_nand"]
    control = ["set num_threads=1", "set filetype=ascii"]
    # Each noise command makes a spectrum plot and then a plot of totals, so the spectrum of
    # sweep j is plot noise(2j + 1).
    for j in range(count):
        control += [f"noise v(sensed{j}) vdata{j} {NOISE_SWEEP} 1", f"setplot noise{2 * j + 1}", f"write gate{j}.raw"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines)


def read_raw(path):
    """Frequency and every vector of an ascii ngspice raw file of one noise sweep, names lower case.

    A name that appears more than once keeps its columns summed in power."""
    path = Path(path)
    if not path.is_file():
        raise IsfError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        plot = next(line for line in lines if line.startswith("Plotname:")).split(":", 1)[1].strip()
        head = lines.index("Variables:")
        body = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise IsfError(f"{path} is not an ascii raw file") from None
    if plot != "Noise Spectral Density Curves":
        raise IsfError(f"{path} holds the plot {plot!r}, not a noise spectrum")
    names = []
    for line in lines[head + 1:head + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise IsfError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1].lower())
    numbers = []
    for line in lines[body + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise IsfError(f"{path}: unreadable value line {line!r}") from None
    if len(numbers) != count * points or points < 2:
        raise IsfError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    if names[0] != "frequency" or not np.all(np.isfinite(data)):
        raise IsfError(f"{path} is not a noise sweep with finite values")
    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        vectors[name] = np.sqrt(vectors.get(name, 0.0) ** 2 + data[:, column] ** 2)
    return data[:, 0], vectors


def device_split(frequency, vectors, device, white_band=WHITE_BAND):
    """A device's white density (A^2/Hz) and its flicker density at each frequency, from its output spectra."""
    total = vectors.get(f"onoise_n.{device}")
    flicker = vectors.get(f"onoise_n.{device}_1overf")
    if total is None or flicker is None:
        raise IsfError(f"no noise spectrum of {device}")
    rest = np.maximum(total**2 - flicker**2, 0.0)
    band = (frequency >= white_band[0]) & (frequency <= white_band[1])
    if not band.any():
        raise IsfError("no frequency of the sweep lies in the white band")
    return float(np.median(rest[band])), flicker**2


def gate_noise(where, values, frequency_grid):
    """White (devices, points) and flicker (devices, points, frequencies) drain-current noise of gate X0a."""
    simulate.run_deck(gate_noise_deck(values), where, "gate_noise")
    count = len(values["out"])
    white = np.zeros((len(GATE_DEVICES), count))
    flicker = np.zeros((len(GATE_DEVICES), count, len(frequency_grid)))
    totals = np.zeros(count)
    for j in range(count):
        frequency, vectors = read_raw(Path(where) / f"gate{j}.raw")
        for d, device in enumerate(GATE_DEVICES):
            white[d, j], density = device_split(frequency, vectors, f"xg{j}.{device}")
            flicker[d, j] = np.exp(np.interp(np.log(frequency_grid), np.log(frequency), np.log(density + 1e-300)))
        totals[j] = np.interp(np.log(1e6), np.log(frequency), vectors["onoise_spectrum"]) ** 2
    return white, flicker, totals


def measure_ring(vdd, vctrl, band, where, frequency_grid, carrier=TARGET, kicks=KICKS, spacing=KICK_SPACING,
                 charge=KICK_CHARGE, starts=STARTS, steps=(STEP,)):
    """Impulse sensitivity of the ring at the lock point and its open-loop phase noise on the grid."""
    where = Path(where)
    run = stepped_run(vdd, vctrl, band, where, steps, kicks=kicks, spacing=spacing, charge=charge, starts=starts)
    times, stop = run["times"], run["stop"]
    time, quiet, kicked, vreg, mid, current = read_kicks(run["data"], stop)
    quiet_edges = differential_edges(time, quiet)
    kicked_edges = differential_edges(time, kicked)
    period = settled_period(quiet_edges[0], times[0] - 2 / carrier, stop)
    offset = copy_offset(quiet_edges, kicked_edges, times[0], period)

    # Pair only the edges of the settled cycles. Before the seed pulse P0 - P4 sits at zero and
    # crosses it on rounding error alone, differently in each copy.
    edge_times, shifts = edge_shifts(quiet_edges, kicked_edges, period, times[0] - 2 * period)
    positions, sensitivity = kick_response(edge_times, shifts, times + KICK_WIDTH / 2, kicked_edges[0], period, charge)

    settled = time >= times[0]
    ring_current = float(np.mean(current[settled]))
    supply = float(np.mean(vreg[settled]))
    if not ring_current > 0:
        raise IsfError("the ring draws no current from VREG")
    swing = float(np.ptp(quiet[0][settled]))
    if swing < FULL_SWING * supply:
        raise IsfError(f"P0 swings {swing * 1e3:.0f} mV on a {supply * 1e3:.0f} mV supply, not a full swing")

    bias_positions, values = bias_points(time, quiet, vreg, mid, quiet_edges[0])
    white, flicker, totals = gate_noise(where, values, frequency_grid)
    total, white_part, flicker_part = ring_phase_psd(frequency_grid, positions, sensitivity, bias_positions,
                                                     white, flicker, carrier)
    return {"phase_psd": total, "white_psd": white_part, "flicker_psd": flicker_part,
            "positions": positions, "sensitivity": sensitivity, "bias_positions": bias_positions,
            "white": white, "flicker": flicker, "gate_noise_1mhz": totals,
            "frequency": 1 / period, "vreg": supply, "ring_current": ring_current, "swing": swing,
            "kicks": len(times), "cpu_s": run["cpu_s"], "start": run["start"], "step": run["step"], "copy_offset": offset,
            "sensitivity_rms": float(np.sqrt(np.mean(sensitivity**2))),
            "sensitivity_mean": float(np.mean(sensitivity))}



def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring impulse sensitivity and free-running phase noise at one point.")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--kicks", type=int, default=KICKS)
    parser.add_argument("--spacing", type=int, default=KICK_SPACING, help="whole cycles between kicks")
    parser.add_argument("--charge", type=float, default=KICK_CHARGE, help="kick charge (C)")
    parser.add_argument("--start", choices=STARTS, help="use this start alone")
    args = parser.parse_args(argv)
    grid = np.logspace(4, 8, 401)
    try:
        found = measure_ring(simulate.corner_parameter("vdd"), args.vctrl, args.band, simulate.folder(), grid,
                             kicks=args.kicks, spacing=args.spacing, charge=args.charge,
                             starts=(args.start,) if args.start else STARTS)
    except (IsfError, simulate.SimulationError, measure.MeasureError) as failure:
        print(f"isf failed: {failure}", file=sys.stderr)
        return 1
    print("free-running phase noise is an estimate from the simulated ISF and .noise at the cycle's bias points",
          file=sys.stderr)
    print(f"isf: {found['start']} start", file=sys.stderr)
    for name in ("frequency", "vreg", "ring_current", "kicks", "cpu_s", "copy_offset", "sensitivity_rms",
                 "sensitivity_mean"):
        print(f"{name} = {found[name]:.6g}")
    for offset in (1e4, 1e5, 1e6, 1e7):
        level = np.interp(offset, grid, found["phase_psd"]) / 2
        print(f"phase_noise_{offset:.0e}hz_dbc_hz = {10 * np.log10(level):.3f}".replace("+0", ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
