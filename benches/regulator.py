#!/usr/bin/env python3
import math
import os
import sys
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

# Transient with the ring as load
TRAN_STEP = 2e-12
LEVEL_SETTLE = 3e-9                      # after each VCTRL level change
LEVEL_MEASURE = 2.4e-9                   # six ring periods at 2.5 GHz
RESPONSE = 6e-9                          # record after the small VCTRL step and after the band step


class BenchError(RuntimeError):
    pass


# NETLIST
def support(vdd, vctrl, enable=True):
    """Supplies, bias with its other outputs loaded, and VCTRL through a source impedance."""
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
        f"vcontrol control_source 0 dc {vctrl:.5f} ac 1",
        "rcontrol control_source vctrl 1k noisy=0",
        "cwire_vctrl vctrl 0 {cwire}",
        "cwire_en en 0 {cwire}",
        "",
        "* REGULATOR",
        "xregulator vdd_regulator 0 en ireg vctrl vreg regulator",
    ])


def load_lines(load_ohms, small_signal_ohms=None):
    """The ring's DC load, and where asked an AC-coupled branch that brings the small-signal load to its value."""
    if not load_ohms > 0:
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
def vreg_response(vdd, vctrl, load_ohms, where, small_signal_ohms=None):
    """Frequency (Hz) and complex VREG/VCTRL of the regulator, from an AC run."""
    name = f"response_{vctrl * 1000:.1f}mV_{vdd * 1000:.0f}mV"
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


def load_deck(vdd, band, levels, kick):
    """Deck and its times: measurement windows, VCTRL step, band step."""
    # An unkicked ring starts from numerical noise, so it gets the ring bench's extra start-up time.
    lead = 0.0 if kick else ring.UNKICKED
    windows = [(lead + k * (LEVEL_SETTLE + LEVEL_MEASURE) + LEVEL_SETTLE, lead + (k + 1) * (LEVEL_SETTLE + LEVEL_MEASURE))
               for k in range(len(levels))]
    step_at = windows[-1][1] + 0.2e-9
    band_at = step_at + RESPONSE
    stop = band_at + RESPONSE
    stepped = band ^ (1 << STEP_BIT)
    body = ring.oscillator_netlist(vdd, levels[0], band).split("\n")
    body = [levels_source(levels, lead, step_at) if line.startswith("vcontrol") else line for line in body]
    body = [line for line in body if not line.startswith(f"vband{STEP_BIT} ")]
    start, end = (vdd if band >> STEP_BIT & 1 else 0.0), (vdd if stepped >> STEP_BIT & 1 else 0.0)
    body.append(f"vband{STEP_BIT} band{STEP_BIT}_source 0 pwl(0 {start:.4g} {band_at:.6g} {start:.4g} "
                f"{band_at + ring.EDGE:.6g} {end:.4g})")
    control = [f"tran {TRAN_STEP:.3g} {stop:.6g} 0 {TRAN_STEP:.3g}"]
    for k, (begin, finish) in enumerate(windows):
        control += [f"meas tran ring_current_{k} avg i(vring_return) from={begin:.6g} to={finish:.6g}",
                    f"meas tran ring_supply_{k} avg v(vreg) from={begin:.6g} to={finish:.6g}",
                    f"meas tran regulator_current_{k} avg i(vregulator) from={begin:.6g} to={finish:.6g}"]
    control.append("wrdata waves.txt v(p0) v(p4) v(vreg) i(vring_return)")
    text = ring.deck(f"regulator bench: ring load, band {band}", "\n".join(body), control, levels[0], kick)
    return text, windows, step_at, band_at


def load_run(vdd, band, where, levels=LOAD_ORDER, name="load"):
    """Regulator, ring and buffers: the ring's current at each VCTRL level, then a VCTRL step and a band step.

    The ring is the load, so this is the only place where the regulator meets its current steps."""
    folder = Path(where) / name
    for kick in (True, False):
        text, windows, step_at, band_at = load_deck(vdd, band, levels, kick)
        if ring.run_with_retry(text, folder, name, not kick):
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
    dip, recovery = band_step(time, vreg, period, band_at)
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
    """Band nearest the target at VHOLD, from one sweep of the ring bench."""
    at_hold, _ = ring.frequencies([(band, VHOLD) for band in ring.BANDS], where)
    band = int(np.argmin(np.abs(np.asarray(at_hold) - TARGET)))
    return band, at_hold[band]


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in KVCO:
        raise BenchError(f"no fitted ring gain for process {process!r}")

    # RING LOAD
    band, frequency = band_in_use(where / "search")
    run = load_run(vdd, band, where)
    pole = 0.35 / run["rise"]

    # NOISE ACROSS THE WINDOW
    spectra, damped = {}, {}
    for vctrl in CONTROLS:
        spectra[vctrl] = vreg_noise(vdd, vctrl, run["loads"][vctrl], where)
        damped[vctrl] = vreg_noise(vdd, vctrl, run["loads"][vctrl], where, run["incremental"][vctrl])
    fits = {vctrl: flicker_fit(*spectrum) for vctrl, spectrum in spectra.items()}
    jitter = {vctrl: jitter_estimate(*spectrum, KVCO[process], pole) for vctrl, spectrum in spectra.items()}
    worst = max(jitter, key=jitter.get)

    # RESPONSE, HEADROOM, ENABLE
    hold_load = run["loads"][VHOLD]
    response_bandwidth, peaking = regulator_bandwidth(vdd, VHOLD, hold_load, where, run["small_signal_ohms"])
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
    print(f"jitter_estimate_ps = {jitter[worst] * 1e12:.3f}")
    print(f"jitter_estimate_worst_vctrl_v = {worst:.3f}")
    print(f"jitter_estimate_17g6_ps = {jitter_estimate(*spectra[worst], KVCO_HIGHEST, pole) * 1e12:.3f}")
    print(f"rise_ns = {run['rise'] * 1e9:.3f}")
    print(f"regulator_pole_mhz = {pole / 1e6:.1f}")
    print(f"overshoot_pct = {run['overshoot']:.2f}")
    print(f"band_step_dip_mv = {run['dip'] * 1e3:.2f}")
    print(f"band_step_recovery_ns = {run['recovery'] * 1e9:.3f}")
    print(f"ring_small_signal_ohm = {run['small_signal_ohms']:.1f}")
    print(f"bandwidth_mhz = {response_bandwidth / 1e6:.1f}")
    print(f"peaking_db = {peaking:.2f}")
    print(f"dropout_error_mv = {(dropout['vreg_v'] - CONTROLS[-1]) * 1e3:.2f}")
    print(f"dropout_gain = {(dropout_step['vreg_v'] - dropout['vreg_v']) / 0.01:.3f}")
    print(f"dropout_gate_v = {dropout['gate_v']:.4f}")
    print(f"amplifier_power_mw = {amplifier * vdd * 1e3:.4f}")
    print(f"regulator_power_mw = {regulator_power * 1e3:.4f}")
    print(f"vreg_disabled_mv = {disabled['vreg_v'] * 1e3:.3f}")
    print(f"disabled_current_ua = {disabled['regulator_a'] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring.BenchError, simulate.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"regulator bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
