#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import linear_loop  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

CONTROLS = (0.35, 0.425, 0.50)
VHOLD = 0.425
LOAD_ORDER = (0.35, 0.50, 0.425)         # ends at VHOLD, so the small step stays clear of dropout
TARGET = 2.5e9
NOISE_SWEEP = (100.0, 1e9, 20)           # start, stop (Hz), points a decade
REPORTED = (1e4, 1e5, 1e6, 1e7, 1e8)     # densities printed
FLOOR_BAND = (1e6, 1e8)                  # the band in which the floor is held to its target
FIT_BAND = (1e3, 1e7)                    # flicker plus white fit
FIT_TOLERANCE = 0.2                      # largest relative misfit of that model
JITTER_BAND = (1e4, 1e8)
DROPOUT_VDD = 0.665
CONTROL_STEP = 0.02
STEP_BIT = 3                             # band bit switched for the load-current step

# Loop fitted at the corners (pump current, filter, ring gain in the band in use)
LOOP = {"icp": 40e-6, "r": 526.0, "c1": 343e-12, "c2": 11e-12}
KVCO = {"ss": 12.2e9, "tt": 15.0e9, "ff": 17.1e9}
KVCO_HIGHEST = 17.6e9

# Loop gain and closed loop at every load
LOOP_SWEEP = (1e4, 20e9, 40)             # start, stop (Hz), points a decade
FEEDBACK_INPUT = "Nfb"                   # error amplifier input whose gate closes the loop
STOPPED_OHMS = 10e3                      # a stopped ring
FASTEST_BAND = 0
FASTEST_LEVELS = (0.45, 0.50)            # ends at the window top, where the small step gives the incremental load
# Band 0 runs near 6 GHz at the window top at fast, and at 4 ps its incremental load read half the 2 ps value.
FASTEST_STEPS = (2e-12,)

# Start-up from a cold filter
RAMP_START = 5e-9
RAMP_SLOPE = 2.8e6                       # V/s, the bias cell's precharge into the 354 pF filter
RAMP_HOLD = 20e-9                        # record after the ramp
RAMP_KICKS = (60e-9, 10e-9)              # first kick and spacing, so that the ring starts as it would on noise
RISEN = 0.01                             # VREG above this has left 0 V
SETTLE_TOLERANCE = 1e-3
SETTLED_FOR = 5e-9                       # the end of the record that must stay within the tolerance

# Broken loop with the ring as load
RING_TONES = (100e6, 200e6, 300e6, 500e6, 700e6, 1000e6, 1500e6)
TONE_AMPLITUDE = 2e-3
TONE_SETTLE = 10e-9
TONE_RECORD = 20e-9                      # two periods of the 100 MHz grid that every tone sits on
TONE_STEP = 2e-12

# Transient with the ring as load
LEVEL_SETTLE = 3e-9                      # after each VCTRL level change
LEVEL_MEASURE = 2.4e-9                   # six ring periods at 2.5 GHz
RESPONSE = 6e-9                          # record after the small VCTRL step and after the band step


class BenchError(RuntimeError):
    pass


# NETLIST
def support(vdd, vctrl, enable=True, broken=False):
    """Supplies, bias with its other outputs loaded, and VCTRL through a source impedance.

    broken opens the loop at the feedback gate for Middlebrook's injections, and VCTRL then carries no AC."""
    return "\n".join([
        "* SUPPLIES, BIAS AND CONTROL",
        f"vsupply vdd 0 {vdd:.5g}",
        f"vregulator vdd_regulator 0 {vdd:.5g}",
        f"ven en_source 0 {vdd if enable else 0:.5g}",
        "ren en_source en 1k",
        "xbias vdd 0 en ipump ireg ibuf vhold bias",
        "Npump ipump ipump 0 0 nmos_lvt l=20n nfin=4",
        "Nbuffers ibuf ibuf 0 0 nmos_lvt l=40n nfin=8",
        # The source resistor of VCTRL and the stand-in load are noiseless, because the filter
        # resistor and the ring have lines of their own in the jitter budget.
        f"vcontrol control_source 0 dc {vctrl:.5f}" + ("" if broken else " ac 1"),
        "rcontrol control_source vctrl 1k noisy=0",
        "cwire_vctrl vctrl 0 {cwire}",
        "cwire_en en 0 {cwire}",
        "",
        "* REGULATOR",
        "xregulator vdd_regulator 0 en ireg vctrl vreg feedback regulator_broken" if broken else
        "xregulator vdd_regulator 0 en ireg vctrl vreg regulator",
        "vinject feedback vreg dc 0 ac 1" if broken else "",
        "iinject 0 feedback dc 0 ac 0" if broken else "",
    ])


def load_lines(load_ohms, small_signal_ohms=None):
    """The ring's DC load, and where asked an AC-coupled branch that brings the small-signal load to its value.

    No load at all is None, which leaves VREG to the regulator's own minimum load."""
    if load_ohms is None and small_signal_ohms is None:
        return "* NO LOAD"
    if load_ohms is None or not load_ohms > 0:
        raise BenchError(f"the load must be positive, not {load_ohms!r} ohm")
    lines = ["* RING LOAD", f"rload vreg 0 {load_ohms:.6g} noisy=0"]
    if small_signal_ohms is not None:
        if not 0 < small_signal_ohms < load_ohms:
            raise BenchError("the small-signal load must be positive and below the DC load")
        branch = 1 / (1 / small_signal_ohms - 1 / load_ohms)
        lines += [f"rsmall vreg small {branch:.6g} noisy=0", "csmall small 0 1"]
    return "\n".join(lines)


def small_deck(title, body, control):
    # Sparse solver named outright, since KLU breaks .noise.
    return "\n\n".join([title, simulate.header_lines() + "\n.options sparse", body,
                        ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end"])


# NOISE
def read_noise(path):
    """Frequency (Hz) and density (V/rtHz) from a wrdata file of onoise_spectrum."""
    try:
        frequency, columns = simulate.read_wrdata(path)
    except ValueError as problem:
        raise BenchError(f"{path}: not a noise table ({problem})") from None
    if len(columns) != 1:
        raise BenchError(f"{path}: {len(columns)} noise columns, not 1")
    density = columns[0]
    if frequency.size < 10:
        raise BenchError(f"{path}: only {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BenchError(f"{path}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise BenchError(f"{path}: a density is not positive")
    return frequency, density


def vreg_noise(vdd, vctrl, load_ohms, where, small_signal_ohms=None):
    """Frequency (Hz) and VREG noise density (V/rtHz) of bias and regulator at VCTRL with the ring's DC load.

    small_signal_ohms adds the ring's incremental load, which damps the regulator above 10 MHz."""
    name = f"noise_{vctrl * 1000:.1f}mV_{vdd * 1000:.0f}mV" + ("_incremental" if small_signal_ohms else "")
    folder = Path(where) / name
    start, stop, points = NOISE_SWEEP
    control = ["op", "print v(vreg)", f"noise v(vreg) vcontrol dec {points} {start:g} {stop:g}",
               "setplot noise1", "wrdata noise.txt onoise_spectrum"]
    body = support(vdd, vctrl) + "\n" + load_lines(load_ohms, small_signal_ohms)
    simulate.run_deck(small_deck(f"regulator bench: VREG noise at VCTRL {vctrl:.4f} V", body, control), folder, name)
    return read_noise(folder / "noise.txt")


def density_at(frequency, density, at):
    """Density at a frequency, interpolated on log scales."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def flicker_fit(frequency, density, band=FIT_BAND):
    """White floor (V/rtHz) and flicker corner (Hz) of a fit S = w^2 (1 + fc/f) over the band.

    Each point is weighted by its own level, so the flicker decades and the floor count alike."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise BenchError("frequency and density must be equal 1-D arrays")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise BenchError("fewer than ten noise points in the fit band")
    f, power = frequency[inside], density[inside] ** 2
    basis = np.column_stack([np.ones(f.size), 1 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(f.size), rcond=None)
    if not (white > 0 and flicker > 0) or flicker / white < band[0]:
        raise BenchError("the density has no 1/f part that rises over its floor inside the fit band")
    misfit = np.max(np.abs((white + flicker / f) / power - 1))
    if misfit > FIT_TOLERANCE:
        raise BenchError(f"1/f plus white misses the density by {100 * misfit:.0f}%")
    return math.sqrt(white), flicker / white


def jitter_estimate(frequency, density, kvco, regulator_pole, band=JITTER_BAND, carrier=TARGET, loop=LOOP):
    """RMS jitter (s) at the output from VREG noise, shaped by the closed linear loop.

    VREG noise enters after the regulator, so it reaches the output phase as 2 pi Kvco / s over 1 + G."""
    if not (frequency[0] <= band[0] and band[1] <= frequency[-1]):
        raise BenchError("the noise sweep does not cover the jitter band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density))) ** 2
    gain = linear_loop.open_loop(grid, loop["icp"], kvco, loop["r"], loop["c1"], loop["c2"], regulator_pole=regulator_pole)
    transfer = kvco / grid / np.abs(1 + gain)
    phase = math.sqrt(np.trapezoid(transfer**2 * power, grid))
    return phase / (2 * math.pi * carrier)


# SMALL-SIGNAL RESPONSE
def vreg_response(vdd, vctrl, load_ohms, where, small_signal_ohms=None, name=None):
    """Frequency (Hz) and complex VREG/VCTRL of the regulator, from an AC run."""
    name = name or f"response_{vctrl * 1000:.1f}mV_{vdd * 1000:.0f}mV"
    folder = Path(where) / name
    control = ["op", "print v(vreg)", "ac dec 20 1k 10g",
               "let real_part = real(v(vreg))", "let imaginary_part = imag(v(vreg))",
               "wrdata response.txt real_part imaginary_part"]
    body = support(vdd, vctrl) + "\n" + load_lines(load_ohms, small_signal_ohms)
    simulate.run_deck(small_deck(f"regulator bench: response at VCTRL {vctrl:.4f} V", body, control), folder, name)
    frequency, columns = simulate.read_wrdata(folder / "response.txt")
    if len(columns) != 2:
        raise BenchError(f"{folder / 'response.txt'} holds {len(columns)} columns, not 2")
    return frequency, columns[0] + 1j * columns[1]


def bandwidth(frequency, response):
    """-3 dB frequency (Hz) and peaking (dB) of a closed-loop response, both against its low-frequency gain."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise BenchError("frequency and response must be equal 1-D arrays")
    level = 20 * np.log10(np.abs(response) / abs(response[0]))
    below = np.nonzero(level < -3)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("the response does not fall through -3 dB inside the sweep")
    i = below[0]
    fraction = (-3 - level[i - 1]) / (level[i] - level[i - 1])
    corner = 10 ** (math.log10(frequency[i - 1]) + fraction * math.log10(frequency[i] / frequency[i - 1]))
    return float(corner), float(max(0.0, np.max(level[:i])))


def regulator_bandwidth(vdd, vctrl, load_ohms, where, small_signal_ohms=None):
    """-3 dB bandwidth (Hz) and peaking (dB) of VREG/VCTRL, for the model's regulator pole."""
    return bandwidth(*vreg_response(vdd, vctrl, load_ohms, where, small_signal_ohms))


# LOOP GAIN
def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise simulate.SimulationError("SIGNOFF_NETLIST is not set to a file; run the bench through signoff or tools/hand_run.py")
    return Path(path).read_text()


@dataclass(frozen=True)
class Load:
    name: str
    vctrl: float
    ohms: float = None                   # None: no load at all
    small_signal_ohms: float = None


def broken_cell(netlist):
    """The regulator as regulator_broken, with the feedback input's gate brought out as a last port FEEDBACK."""
    lines, inside, found, header = [], False, 0, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "regulator":
            inside, header = True, words
            lines.append(" ".join([".subckt", "regulator_broken"] + words[2:] + ["FEEDBACK"]))
            continue
        if not inside:
            continue
        if words and words[0].lower().startswith(".ends"):
            lines.append(".ends regulator_broken")
            break
        if words and words[0].lower() == FEEDBACK_INPUT.lower():
            if len(words) < 5 or words[2].upper() != "VREG":
                raise BenchError(f"the feedback input {FEEDBACK_INPUT} does not have VREG on its gate")
            words[2] = "FEEDBACK"
            line, found = " ".join(words), found + 1
        lines.append(line)
    if header is None:
        raise BenchError("the netlist holds no regulator subcircuit")
    if not lines[-1].startswith(".ends"):
        raise BenchError("the regulator subcircuit has no .ends")
    if found != 1:
        raise BenchError(f"the regulator has {found} devices named {FEEDBACK_INPUT}, not one")
    return "\n".join(lines)


def middlebrook(out_voltage, in_voltage, out_current, in_current):
    """Loop gain from Middlebrook's double injection at one break point.

    The voltage run gives the two sides' voltages, and the current run the currents that leave the
    injection node towards the output side and towards the input side."""
    voltage_gain = -np.asarray(out_voltage) / np.asarray(in_voltage)
    current_gain = np.asarray(out_current) / np.asarray(in_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def loop_gain(vdd, load, where):
    """Frequency (Hz) and complex loop gain of the regulator at VCTRL with a load, broken at the feedback gate."""
    start, stop, points = LOOP_SWEEP
    sweep = f"ac dec {points} {start:g} {stop:g}"
    control = ["op", "print v(vreg)", sweep,
               "let out_re = real(v(vreg))", "let out_im = imag(v(vreg))",
               "let in_re = real(v(feedback))", "let in_im = imag(v(feedback))",
               "wrdata voltage.txt out_re out_im in_re in_im",
               "alter @vinject[acmag] = 0", "alter @iinject[acmag] = 1", sweep,
               "let out_re = real(i(vinject))", "let out_im = imag(i(vinject))",
               "let in_re = 1 - real(i(vinject))", "let in_im = -imag(i(vinject))",
               "wrdata current.txt out_re out_im in_re in_im"]
    body = "\n".join([broken_cell(netlist_text()), "", support(vdd, load.vctrl, broken=True),
                      load_lines(load.ohms, load.small_signal_ohms)])
    folder = Path(where) / f"loop_{load.name}"
    simulate.run_deck(small_deck(f"regulator bench: loop gain, {load.name}", body, control), folder, "loop")
    runs = []
    for table in ("voltage.txt", "current.txt"):
        frequency, columns = simulate.read_wrdata(folder / table)
        if len(columns) != 4:
            raise BenchError(f"{folder / table} holds {len(columns)} columns, not 4")
        runs.append((frequency, columns[0] + 1j * columns[1], columns[2] + 1j * columns[3]))
    (frequency, out_voltage, in_voltage), (again, out_current, in_current) = runs
    if frequency.shape != again.shape or not np.allclose(frequency, again):
        raise BenchError(f"{folder}: the two injections were swept over different frequencies")
    return frequency, middlebrook(out_voltage, in_voltage, out_current, in_current)


def phase_margin(frequency, gain, from_dc=True):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain, worst over its 0 dB crossings.

    A sweep from_dc must start where the loop gain is still positive and real, as for negative feedback."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise BenchError("frequency and loop gain must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise BenchError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise BenchError("the loop gain is below 0 dB at the start of the sweep")
    if from_dc and not gain[0].real > 0:
        raise BenchError("the loop is not negative feedback at the start of the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    level = np.log(magnitude)
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if index.size == 0:
        raise BenchError("the loop gain does not cross 0 dB inside the sweep")
    found = []
    for i in index:
        fraction = level[i] / (level[i] - level[i + 1])
        crossing = 10 ** (math.log10(frequency[i]) + fraction * math.log10(frequency[i + 1] / frequency[i]))
        found.append((180 + phase[i] + fraction * (phase[i + 1] - phase[i]), crossing))
    margin, crossing = min(found)
    return float(crossing), float(margin)


def worst(figures, key, highest=False):
    """Name and value of the load with the least (or with highest, the largest) figure under key."""
    if not figures:
        raise BenchError("no load to choose from")
    pick = max if highest else min
    name = pick(figures, key=lambda load: figures[load][key])
    return name, figures[name][key]


def stability(vdd, load, where):
    """Loop gain and closed-loop figures of one load: crossover (Hz), margin (deg), bandwidth (Hz), peaking and DC loop gain (dB)."""
    frequency, gain = loop_gain(vdd, load, where)
    crossing, margin = phase_margin(frequency, gain)
    corner, peaking = bandwidth(*vreg_response(vdd, load.vctrl, load.ohms, where, load.small_signal_ohms,
                                               name=f"closed_{load.name}"))
    return {"crossover": crossing, "margin": margin, "bandwidth": corner, "peaking": peaking,
            "dc_gain": 20 * math.log10(abs(gain[0]))}


def stability_loads(run, fastest):
    """Every load from no load and a stopped ring to band 0 at the window top, named for the printout."""
    loads = []
    for vctrl in CONTROLS:
        tag = f"{vctrl * 1000:.0f}mv"
        loads += [Load(f"none_{tag}", vctrl), Load(f"10k_{tag}", vctrl, STOPPED_OHMS),
                  Load(f"ring_dc_{tag}", vctrl, run["loads"][vctrl]),
                  Load(f"ring_{tag}", vctrl, run["loads"][vctrl], run["incremental"][vctrl])]
    top = FASTEST_LEVELS[-1]
    loads += [Load(f"band{FASTEST_BAND}_dc_{top * 1000:.0f}mv", top, fastest["loads"][top]),
              Load(f"band{FASTEST_BAND}_{top * 1000:.0f}mv", top, fastest["loads"][top], fastest["incremental"][top])]
    return loads


# START-UP
def startup_deck(vdd, band):
    """Regulator and ring alone, VCTRL ramped from 0 V to VHOLD as the precharge drives it."""
    hold = ring.HOLD_RATIO * vdd
    ramp_end = RAMP_START + hold / RAMP_SLOPE
    stop = ramp_end + RAMP_HOLD
    lines = ring.oscillator_netlist(vdd, 0.0, band).split("\n")
    # The buffers sit on their own supply and only load the phases, so the run leaves them out.
    # That cuts its time by three and moved the ring's current by under 1% at typical.
    body = lines[:lines.index("* BUFFERS AND THEIR LOADS")]
    body = [line for line in body if not line.startswith("vbuffers ")]
    body = [f"vcontrol control_source 0 pwl(0 0 {RAMP_START:.6g} 0 {ramp_end:.6g} {hold:.5f})"
            if line.startswith("vcontrol ") else line for line in body]
    kicks = np.arange(RAMP_KICKS[0], ramp_end - RAMP_KICKS[1], RAMP_KICKS[1])
    body += ["Nbuffers ibuf ibuf 0 0 nmos_lvt l=40n nfin=8", ring.kicks(kicks)]
    control = [f"tran {ring.STEPS[0]:.3g} {stop:.6g} 0 {ring.STEPS[0]:.3g}",
               "wrdata startup.txt v(p0) v(p4) v(vreg) v(vctrl)"]
    return ring.transient_deck(f"regulator bench: start-up, band {band}", "\n".join(body), control), ramp_end


def startup_run(vdd, band, where, name="startup"):
    """VCTRL from 0 V to VHOLD with the ring stopped, then running: overshoot, dip and settling of VREG."""
    folder = Path(where) / name
    text, ramp_end = startup_deck(vdd, band)
    simulate.run_deck(text, folder, name)
    time, columns = simulate.read_wrdata(folder / "startup.txt")
    if len(columns) != 4:
        raise BenchError(f"{folder / 'startup.txt'} holds {len(columns)} waveforms, not 4")
    p0, p4, vreg, vctrl = columns
    edges = measure.crossings(time, p0 - p4, 0.0)
    last = edges[edges > time[-1] - RAMP_HOLD / 2]
    if last.size < 3:
        raise BenchError(f"start-up, band {band}: the ring is not running at the end of the record")
    return startup(time, vreg, vctrl, 1 / measure.frequency(last), ramp_end)


def startup(time, vreg, vctrl, period, ramp_end, tolerance=SETTLE_TOLERANCE):
    """Overshoot of VREG over VCTRL (V), dip under it once it has caught up (V), and settling after the ramp (s)."""
    time, vreg, vctrl = (np.asarray(values, dtype=float) for values in (time, vreg, vctrl))
    if time.ndim != 1 or not (time.shape == vreg.shape == vctrl.shape) or time.size < 3:
        raise BenchError("time, VREG and VCTRL must be equal 1-D arrays")
    if not (np.all(np.isfinite(vreg)) and np.all(np.isfinite(vctrl))):
        raise BenchError("the start-up record holds a value that is not finite")
    grid, supply = smoothed(time, vreg, period)
    _, control = smoothed(time, vctrl, period)
    error = supply - control
    # Both sit at 0 V before the ramp, so the loop counts as closed only once VREG has risen and caught up.
    closed = np.nonzero((error > -tolerance) & (supply > RISEN))[0]
    if closed.size == 0:
        raise BenchError(f"VREG never rose to within {tolerance * 1e3:g} mV of VCTRL")
    overshoot = max(0.0, float(np.max(error)))
    dip = max(0.0, float(-np.min(error[closed[0]:])))
    final = np.mean(supply[grid > grid[-1] - 4 * period])
    late = grid >= ramp_end
    if not late.any() or grid[-1] - ramp_end < SETTLED_FOR:
        raise BenchError("the record ends too soon after the ramp")
    outside = np.nonzero(np.abs(supply[late] - final) > tolerance)[0]
    settled = grid[late][outside[-1] + 1] if outside.size and outside[-1] + 1 < np.count_nonzero(late) else None
    if outside.size == 0:
        settled = ramp_end
    if settled is None or settled > grid[-1] - SETTLED_FOR:
        raise BenchError(f"VREG has not stayed within {tolerance * 1e3:g} mV over the last "
                         f"{SETTLED_FOR * 1e9:g} ns of the start-up record")
    return {"overshoot": overshoot, "dip": dip, "settle": float(settled - ramp_end), "final": float(final),
            "offset": float(final - np.mean(control[grid > grid[-1] - 4 * period]))}


# BROKEN LOOP WITH THE RING
def tone_amplitudes(time, wave, tones, start, length):
    """Complex amplitude of each tone in the record from start over length, Hann-windowed."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time[0] > start or time[-1] < start + length:
        raise BenchError("the record does not cover the tone window")
    grid = start + np.arange(0, length, TONE_STEP / 2)
    samples = np.interp(grid, time, wave)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(grid.size) / grid.size)
    found = []
    for tone in tones:
        turns = tone * length
        if abs(turns - round(turns)) > 1e-6 or round(turns) < 2:
            raise BenchError(f"the tone window holds no whole number of periods of {tone / 1e6:g} MHz")
        found.append(2 * np.sum(samples * window * np.exp(-2j * np.pi * tone * (grid - start))) / np.sum(window))
    return np.array(found)


def ring_loop_gain(vdd, band, vctrl, where, name):
    """Loop gain at RING_TONES with the transistor ring and buffers as load, by voltage injection at the feedback gate.

    The feedback gate draws next to no current, so voltage injection alone gives the loop gain there
    (within 1.5 degrees of the double injection on the resistor loads)."""
    netlist = netlist_text()
    body = ring.oscillator_netlist(vdd, vctrl, band, loaded=True).replace(
        "xregulator vdd_regulator 0 en ireg vctrl vreg regulator",
        "xregulator vdd_regulator 0 en ireg vctrl vreg feedback regulator_broken")
    sources = [f"vtone{k} {'feedback' if k == 0 else f'tone{k}'} {f'tone{k + 1}' if k + 1 < len(RING_TONES) else 'vreg'} "
               f"sin(0 {TONE_AMPLITUDE:g} {tone:g})" for k, tone in enumerate(RING_TONES)]
    stop = TONE_SETTLE + TONE_RECORD + 10 * TONE_STEP
    control = [f"tran {TONE_STEP:.3g} {stop:.6g} 0 {TONE_STEP:.3g}", "wrdata tones.txt v(vreg) v(feedback) v(p0) v(p4)"]
    text = ring.deck(f"regulator bench: loop gain with the ring, band {band}",
                     broken_cell(netlist) + "\n\n" + body + "\n" + "\n".join(sources), control, vctrl)
    folder = Path(where) / name
    simulate.run_deck(text, folder, name)
    time, columns = simulate.read_wrdata(folder / "tones.txt")
    if len(columns) != 4:
        raise BenchError(f"{folder / 'tones.txt'} holds {len(columns)} waveforms, not 4")
    vreg, feedback, p0, p4 = columns
    edges = measure.crossings(time, p0 - p4, 0.0)
    running = edges[edges > TONE_SETTLE]
    if running.size < 10:
        raise BenchError(f"{name}: the ring is not running in the tone window")
    gain = -tone_amplitudes(time, vreg, RING_TONES, TONE_SETTLE, TONE_RECORD) / \
        tone_amplitudes(time, feedback, RING_TONES, TONE_SETTLE, TONE_RECORD)
    crossing, margin = phase_margin(np.array(RING_TONES), gain, from_dc=False)
    return {"crossover": crossing, "margin": margin, "frequency": measure.frequency(running), "gain": gain}


# RING LOAD AND STEP RESPONSE
def levels_source(vctrl_levels, lead, step_at):
    """VCTRL through every level, then the small step."""
    points, time = [(0.0, vctrl_levels[0])], lead
    for previous, level in zip(vctrl_levels[:-1], vctrl_levels[1:]):
        time += LEVEL_SETTLE + LEVEL_MEASURE
        points += [(time, previous), (time + 50e-12, level)]
    last = vctrl_levels[-1]
    points += [(step_at, last), (step_at + 20e-12, last + CONTROL_STEP)]
    return "vcontrol control_source 0 pwl(" + " ".join(f"{t:.6g} {v:.5f}" for t, v in points) + ")"


def load_deck(vdd, band, levels, kick, with_band_step=True, step=ring.STEPS[0]):
    """Deck and its times: measurement windows, VCTRL step, band step (left out without with_band_step)."""
    # An unkicked ring starts from numerical noise, so it gets the ring bench's extra start-up time.
    lead = 0.0 if kick else ring.UNKICKED
    windows = [(lead + k * (LEVEL_SETTLE + LEVEL_MEASURE) + LEVEL_SETTLE, lead + (k + 1) * (LEVEL_SETTLE + LEVEL_MEASURE))
               for k in range(len(levels))]
    step_at = windows[-1][1] + 0.2e-9
    band_at = step_at + RESPONSE
    stop = band_at + RESPONSE if with_band_step else band_at
    stepped = band ^ (1 << STEP_BIT)
    # The isolating inverters carry the ring bench's 1 fF, without which ngspice gives up at 4 ps at fast.
    body = ring.oscillator_netlist(vdd, levels[0], band, loaded=True).split("\n")
    body = [levels_source(levels, lead, step_at) if line.startswith("vcontrol") else line for line in body]
    body = [line for line in body if not line.startswith(f"vband{STEP_BIT} ")]
    start, end = (vdd if band >> STEP_BIT & 1 else 0.0), (vdd if stepped >> STEP_BIT & 1 else 0.0)
    body.append(f"vband{STEP_BIT} band{STEP_BIT}_source 0 pwl(0 {start:.4g} {band_at:.6g} {start:.4g} "
                f"{band_at + ring.EDGE:.6g} {end:.4g})")
    control = [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}"]
    for k, (begin, finish) in enumerate(windows):
        control += [f"meas tran ring_current_{k} avg i(vring_return) from={begin:.6g} to={finish:.6g}",
                    f"meas tran ring_supply_{k} avg v(vreg) from={begin:.6g} to={finish:.6g}",
                    f"meas tran regulator_current_{k} avg i(vregulator) from={begin:.6g} to={finish:.6g}"]
    control.append("wrdata waves.txt v(p0) v(p4) v(vreg) i(vring_return)")
    text = ring.deck(f"regulator bench: ring load, band {band}", "\n".join(body), control, levels[0], kick)
    return text, windows, step_at, band_at


def load_run(vdd, band, where, levels=LOAD_ORDER, name="load", with_band_step=True, steps=ring.STEPS):
    """Regulator, ring and buffers: the ring's current at each VCTRL level, then a VCTRL step and a band step.

    The ring is the load, so this is the only place where the regulator meets its current steps.
    Without with_band_step the run stops before the band step, and dip and recovery are None. Each
    step is tried kicked, and then each once more from the balanced state."""
    folder = Path(where) / name
    retries = [(step, kick) for kick in (True, False) for step in steps]
    for step, kick in retries:
        text, windows, step_at, band_at = load_deck(vdd, band, levels, kick, with_band_step, step)
        if ring.run_with_retry(text, folder, name, (step, kick) == retries[-1]):
            break
    got = simulate.values((folder / f"{name}.log").read_text(errors="replace"))
    missing = [f"{kind}_{k}" for k in range(len(levels)) for kind in ("ring_current", "ring_supply", "regulator_current")
               if f"{kind}_{k}" not in got]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    time, columns = simulate.read_wrdata(folder / "waves.txt")
    if len(columns) != 4:
        raise BenchError(f"{folder / 'waves.txt'} holds {len(columns)} waveforms, not 4")
    p0, p4, vreg, current = columns

    loads, powers, points = {}, {}, {}
    for k, level in enumerate(levels):
        supply, drawn = got[f"ring_supply_{k}"], got[f"ring_current_{k}"]
        if not drawn > 0:
            raise BenchError(f"the ring draws no current at VCTRL {level:.3f} V")
        loads[level] = supply / drawn
        powers[level] = -got[f"regulator_current_{k}"] * vdd - drawn * supply
        points[level] = (supply, drawn)

    edges = measure.crossings(time, p0 - p4, 0.0)
    last = edges[(edges > windows[-1][0]) & (edges < windows[-1][1])]
    period = 1 / measure.frequency(last)
    early = time < band_at
    rise = ring.step_response(time[early], vreg[early], period, step_at)
    over = overshoot(time[early], vreg[early], period, step_at)
    dip, recovery = band_step(time, vreg, period, band_at) if with_band_step else (None, None)
    small = small_signal(time, vreg, current, period, step_at, band_at)
    incremental = secant_loads(points)
    incremental[levels[-1]] = small
    return {"loads": loads, "powers": powers, "period": period, "rise": rise, "overshoot": over,
            "dip": dip, "recovery": recovery, "small_signal_ohms": small, "incremental": incremental}


def secant_loads(points):
    """Ring's incremental load (ohm) at each VCTRL level, from the chord to the nearest level above or below.

    points maps VCTRL to (VREG, ring current); the highest level takes the chord from below."""
    levels = sorted(points)
    if len(levels) < 2:
        raise BenchError("incremental loads need two levels or more")
    found = {}
    for k, level in enumerate(levels):
        low, high = (levels[k], levels[k + 1]) if k + 1 < len(levels) else (levels[k - 1], levels[k])
        (v_low, i_low), (v_high, i_high) = points[low], points[high]
        if not (v_high > v_low and i_high > i_low):
            raise BenchError("the ring's current did not rise with VREG between two levels")
        found[level] = (v_high - v_low) / (i_high - i_low)
    return found


def smoothed(time, wave, period):
    """Wave averaged over one ring period on a grid of period/40."""
    grid = np.arange(time[0], time[-1], period / 40)
    smooth = np.convolve(np.interp(grid, time, wave), np.ones(40) / 40, mode="valid")
    return grid[39:], smooth


def overshoot(time, vreg, period, start):
    """Peak excursion past the final level after a step, in percent of the step."""
    grid, smooth = smoothed(np.asarray(time, dtype=float), np.asarray(vreg, dtype=float), period)
    before = smooth[(grid > start - 4 * period) & (grid < start)]
    after = smooth[grid > grid[-1] - 4 * period]
    if before.size == 0 or after.size == 0:
        raise BenchError("the VREG record is too short for an overshoot")
    low, high = np.mean(before), np.mean(after)
    if abs(high - low) < 1e-3:
        raise BenchError("VREG did not follow the VCTRL step")
    late = smooth[grid > start]
    peak = np.max(late) if high > low else np.min(late)
    return float(max(0.0, 100 * (peak - high) / (high - low)))


def band_step(time, vreg, period, start, tolerance=1e-3):
    """Largest VREG excursion (V) after a band change, and the time (s) until it stays within tolerance."""
    grid, smooth = smoothed(np.asarray(time, dtype=float), np.asarray(vreg, dtype=float), period)
    before = smooth[(grid > start - 4 * period) & (grid < start)]
    if before.size == 0:
        raise BenchError("the VREG record holds no level before the band step")
    late = grid > start
    final = np.mean(smooth[grid > grid[-1] - 4 * period])
    excursion = smooth[late] - np.mean(before)
    dip = float(excursion[np.argmax(np.abs(excursion))])
    outside = np.nonzero(np.abs(smooth[late] - final) > tolerance)[0]
    if outside.size and outside[-1] == np.count_nonzero(late) - 1:
        raise BenchError("VREG has not settled by the end of the band step record")
    recovery = float(grid[late][outside[-1] + 1] - start) if outside.size else 0.0
    return dip, recovery


def small_signal(time, vreg, current, period, step_at, end):
    """Ring's incremental load (ohm) from the change of its mean current over the small VCTRL step."""
    grid, volts = smoothed(time, vreg, period)
    _, amps = smoothed(time, current, period)
    before = (grid > step_at - 4 * period) & (grid < step_at)
    after = (grid > end - 4 * period) & (grid < end)
    if not (before.any() and after.any()):
        raise BenchError("the record is too short for the ring's incremental load")
    dv, di = np.mean(volts[after]) - np.mean(volts[before]), np.mean(amps[after]) - np.mean(amps[before])
    if not (dv > 0 and di > 0):
        raise BenchError("the ring's current did not rise with VREG")
    return float(dv / di)


# DC CHECKS
def dc_point(vdd, vctrl, load_ohms, where, name, enable=True):
    """VREG, the pass device's gate, and the supply currents of regulator and bias."""
    control = ["op", "let vreg_v = v(vreg)", "let gate_v = v(xregulator.gate)",
               "let regulator_a = -i(vregulator)", "let bias_a = -i(vsupply)", "print vreg_v gate_v regulator_a bias_a"]
    body = support(vdd, vctrl, enable) + "\n" + load_lines(load_ohms)
    report = simulate.run_deck(small_deck(f"regulator bench: {name}", body, control), Path(where) / name, name)
    got = simulate.values(report)
    missing = [key for key in ("vreg_v", "gate_v", "regulator_a", "bias_a") if key not in got]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    return got


def band_in_use(where):
    """Band nearest the target at VHOLD, by the ring bench's search of the bands around the probe's guess."""
    band, found = ring.nearest_band(TARGET, where, VHOLD)
    return band, found[band]


def ring_check(band):
    """Loop gain with the transistor ring as load: the band in use at VHOLD and band 0 at the window top."""
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    print(f"loop gain by voltage injection at {', '.join(f'{tone / 1e6:g}' for tone in RING_TONES)} MHz, "
          "ring and loaded buffers as the load", file=sys.stderr)
    for name, code, vctrl in (("in_use", band, VHOLD), (f"band{FASTEST_BAND}", FASTEST_BAND, FASTEST_LEVELS[-1])):
        found = ring_loop_gain(vdd, code, vctrl, where, f"ring_loop_{name}")
        tag = f"{name}_{vctrl * 1000:.0f}mv"
        print(f"ring_loop_band_{tag} = {code}")
        print(f"ring_loop_frequency_{tag}_ghz = {found['frequency'] / 1e9:.3f}")
        for tone, gain in zip(RING_TONES, found["gain"]):
            print(f"ring_loop_{tag}_{tone / 1e6:.0f}mhz_db = {20 * math.log10(abs(gain)):.2f}")
            print(f"ring_loop_{tag}_{tone / 1e6:.0f}mhz_deg = {math.degrees(np.angle(gain)):.1f}")
        print(f"ring_loop_crossover_{tag}_mhz = {found['crossover'] / 1e6:.1f}")
        print(f"ring_loop_phase_margin_{tag}_deg = {found['margin']:.1f}")


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in KVCO:
        raise BenchError(f"no fitted ring gain for process {process!r}")

    # RING LOAD
    band, frequency = band_in_use(where / "search")
    run = load_run(vdd, band, where)
    fastest = load_run(vdd, FASTEST_BAND, where, levels=FASTEST_LEVELS, name=f"load_band{FASTEST_BAND}",
                       with_band_step=False, steps=FASTEST_STEPS)
    pole = 0.35 / run["rise"]

    # LOOP GAIN AT EVERY LOAD
    loads = stability_loads(run, fastest)
    figures = {load.name: stability(vdd, load, where / "stability") for load in loads}
    weakest, margin = worst(figures, "margin")
    peaked, peaking = worst(figures, "peaking", highest=True)
    no_load = dc_point(vdd, VHOLD, None, where, "no_load")

    # START-UP
    start = startup_run(vdd, band, where)

    # NOISE ACROSS THE WINDOW
    spectra, damped = {}, {}
    for vctrl in CONTROLS:
        spectra[vctrl] = vreg_noise(vdd, vctrl, run["loads"][vctrl], where)
        damped[vctrl] = vreg_noise(vdd, vctrl, run["loads"][vctrl], where, run["incremental"][vctrl])
    fits = {vctrl: flicker_fit(*spectrum) for vctrl, spectrum in spectra.items()}
    jitter = {vctrl: jitter_estimate(*spectrum, KVCO[process], pole) for vctrl, spectrum in spectra.items()}
    noisiest = max(jitter, key=jitter.get)

    # RESPONSE, HEADROOM, ENABLE
    hold_load = run["loads"][VHOLD]
    response_bandwidth, _ = regulator_bandwidth(vdd, VHOLD, hold_load, where, run["small_signal_ohms"])
    top_load = run["loads"][CONTROLS[-1]]
    dropout = dc_point(DROPOUT_VDD, CONTROLS[-1], top_load, where, "dropout")
    dropout_step = dc_point(DROPOUT_VDD, CONTROLS[-1] + 0.01, top_load, where, "dropout_step")
    quiescent = dc_point(vdd, VHOLD, hold_load, where, "quiescent")
    disabled = dc_point(vdd, VHOLD, hold_load, where, "disabled", enable=False)
    amplifier = quiescent["regulator_a"] - quiescent["vreg_v"] / hold_load
    regulator_power = run["powers"][VHOLD]

    print(f"band {band} at VHOLD: {frequency / 1e9:.3f} GHz; VREG noise from .noise with the ring's DC load "
          f"(and with its incremental load where marked); jitter lines are estimates from that noise shaped by the linear loop "
          f"(Icp 40 uA, 526 ohm, 343 pF, 11 pF, Kvco {KVCO[process] / 1e9:.1f} GHz/V)", file=sys.stderr)
    print(f"band_in_use = {band}")
    for vctrl, (frequency_axis, density) in spectra.items():
        tag = f"{vctrl * 1000:.0f}mv"
        for at in REPORTED:
            print(f"noise_{tag}_{at:.0e}hz_nv = {density_at(frequency_axis, density, at) * 1e9:.3f}".replace("+0", ""))
        floor = np.max(density[(frequency_axis >= FLOOR_BAND[0]) & (frequency_axis <= FLOOR_BAND[1])])
        print(f"noise_{tag}_floor_max_nv = {floor * 1e9:.3f}")
        print(f"noise_{tag}_white_nv = {fits[vctrl][0] * 1e9:.3f}")
        print(f"flicker_corner_{tag}_khz = {fits[vctrl][1] / 1e3:.1f}")
        print(f"load_{tag}_ohm = {run['loads'][vctrl]:.1f}")
        print(f"jitter_estimate_{tag}_ps = {jitter[vctrl] * 1e12:.3f}")
        frequency_axis, density = damped[vctrl]
        floor = np.max(density[(frequency_axis >= FLOOR_BAND[0]) & (frequency_axis <= FLOOR_BAND[1])])
        print(f"incremental_load_{tag}_ohm = {run['incremental'][vctrl]:.1f}")
        print(f"noise_{tag}_1e8hz_incremental_nv = {density_at(frequency_axis, density, 1e8) * 1e9:.3f}")
        print(f"noise_{tag}_floor_max_incremental_nv = {floor * 1e9:.3f}")
        print(f"jitter_estimate_{tag}_incremental_ps = {jitter_estimate(*damped[vctrl], KVCO[process], pole) * 1e12:.3f}")
    print(f"jitter_estimate_ps = {jitter[noisiest] * 1e12:.3f}")
    print(f"jitter_estimate_worst_vctrl_v = {noisiest:.3f}")
    print(f"jitter_estimate_17g6_ps = {jitter_estimate(*spectra[noisiest], KVCO_HIGHEST, pole) * 1e12:.3f}")
    print(f"rise_ns = {run['rise'] * 1e9:.3f}")
    print(f"regulator_pole_mhz = {pole / 1e6:.1f}")
    print(f"overshoot_pct = {run['overshoot']:.2f}")
    print(f"band_step_dip_mv = {run['dip'] * 1e3:.2f}")
    print(f"band_step_recovery_ns = {run['recovery'] * 1e9:.3f}")
    print(f"ring_small_signal_ohm = {run['small_signal_ohms']:.1f}")
    print(f"bandwidth_mhz = {response_bandwidth / 1e6:.1f}")
    print(f"load_band{FASTEST_BAND}_{FASTEST_LEVELS[-1] * 1000:.0f}mv_ohm = {fastest['loads'][FASTEST_LEVELS[-1]]:.1f}")
    print(f"incremental_load_band{FASTEST_BAND}_{FASTEST_LEVELS[-1] * 1000:.0f}mv_ohm = "
          f"{fastest['incremental'][FASTEST_LEVELS[-1]]:.1f}")
    for name, found in figures.items():
        print(f"phase_margin_{name}_deg = {found['margin']:.1f}")
        print(f"crossover_{name}_mhz = {found['crossover'] / 1e6:.1f}")
        print(f"loop_gain_{name}_db = {found['dc_gain']:.1f}")
        print(f"peaking_{name}_db = {found['peaking']:.2f}")
        print(f"closed_bandwidth_{name}_mhz = {found['bandwidth'] / 1e6:.1f}")
    print(f"worst phase margin with load {weakest}, largest peaking with load {peaked}", file=sys.stderr)
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"peaking_db = {peaking:.2f}")
    print(f"no_load_error_mv = {(no_load['vreg_v'] - VHOLD) * 1e3:.2f}")
    print(f"startup_overshoot_mv = {start['overshoot'] * 1e3:.2f}")
    print(f"startup_dip_mv = {start['dip'] * 1e3:.2f}")
    print(f"startup_settle_ns = {start['settle'] * 1e9:.2f}")
    print(f"startup_offset_mv = {start['offset'] * 1e3:.2f}")
    print(f"dropout_error_mv = {(dropout['vreg_v'] - CONTROLS[-1]) * 1e3:.2f}")
    print(f"dropout_gain = {(dropout_step['vreg_v'] - dropout['vreg_v']) / 0.01:.3f}")
    print(f"dropout_gate_v = {dropout['gate_v']:.4f}")
    print(f"amplifier_power_mw = {amplifier * vdd * 1e3:.4f}")
    print(f"regulator_power_mw = {regulator_power * 1e3:.4f}")
    print(f"vreg_disabled_mv = {disabled['vreg_v'] * 1e3:.3f}")
    print(f"disabled_current_ua = {disabled['regulator_a'] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["ring-loop"]:
            if len(sys.argv) != 3 or not sys.argv[2].isdigit() or int(sys.argv[2]) not in ring.BANDS:
                raise BenchError("give the band in use after ring-loop, 0 to 15")
            ring_check(int(sys.argv[2]))
        else:
            main()
    except (BenchError, ring.BenchError, simulate.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"regulator bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
