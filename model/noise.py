#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import gazfa_model  # noqa: E402
import interleaving  # noqa: E402
import isf  # noqa: E402
import linear_loop  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import pump  # noqa: E402
import regulator  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

CARRIER = 2.5e9
BAND = (10e3, 100e6)
GRID = np.logspace(4, 8, 801)
BOLTZMANN = 1.380649e-23
NOISE_SWEEP = "dec 10 1k 1g"
REFERENCE_FLOOR = -140.0         # dBc/Hz at 250 MHz, an assumption of the datasheet
REFERENCE_CORNER = 1e6           # Hz, 1/f corner of the reference
SPLIT_TOLERANCE = 0.02           # device spectra must add up to the output spectrum
SOURCES = ("ring", "regulator", "filter_resistor", "pump_bias", "reference")
ESTIMATE = ("random jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent "
            "in transient, so it comes from the ring's simulated impulse sensitivity and .noise of each block")


class NoiseError(RuntimeError):
    pass


# INTEGRAL
def integrated_jitter(frequency, phase_psd, carrier=CARRIER, band=BAND):
    """RMS jitter (s) of a one-sided phase noise (rad^2/Hz) integrated over the band."""
    frequency, phase_psd = np.asarray(frequency, dtype=float), np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_psd.shape or frequency.size < 2:
        raise NoiseError("frequency and phase noise must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_psd))):
        raise NoiseError("a frequency or a density is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(phase_psd < 0):
        raise NoiseError("frequencies must rise and densities must not be negative")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the densities cover {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the whole band")
    inside = (frequency > band[0]) & (frequency < band[1])
    f = np.concatenate([[band[0]], frequency[inside], [band[1]]])
    s = np.interp(np.log(f), np.log(frequency), phase_psd)
    return math.sqrt(np.trapezoid(s, f)) / (2 * math.pi * carrier)


# LOOP SHAPING
def loop_shapes(frequency, icp, kvco, r, c1, c2, n=linear_loop.N, regulator_pole=linear_loop.REGULATOR_POLE,
                delay=linear_loop.PFD_DELAY):
    """|1/(1+G)|^2 for noise entering at the oscillator, |G/(1+G)|^2 for noise at the detector, |H_reg|^2."""
    gain = linear_loop.open_loop(frequency, icp, kvco, r, c1, c2, n, regulator_pole, delay)
    regulator = 1 / (1 + (np.asarray(frequency) / regulator_pole) ** 2)
    return {"error": np.abs(1 / (1 + gain)) ** 2, "tracking": np.abs(gain / (1 + gain)) ** 2,
            "regulator": regulator, "kvco": kvco, "icp": icp, "n": n}


def at_oscillator(open_psd, shapes):
    return np.asarray(open_psd) * shapes["error"]


def at_vreg(frequency, vreg_psd, shapes):
    """Output phase noise from VREG noise (V^2/Hz), which moves the ring after the regulator."""
    return np.asarray(vreg_psd) * (shapes["kvco"] / np.asarray(frequency)) ** 2 * shapes["error"]


def at_vctrl(frequency, vctrl_psd, shapes):
    """Output phase noise from an open-loop voltage noise (V^2/Hz) at VCTRL, through the regulator."""
    return at_vreg(frequency, np.asarray(vctrl_psd) * shapes["regulator"], shapes)


def at_pump(current_psd, shapes):
    """Output phase noise from pump output current noise (A^2/Hz)."""
    return np.asarray(current_psd) * (2 * math.pi * shapes["n"] / shapes["icp"]) ** 2 * shapes["tracking"]


def at_reference(reference_psd, shapes):
    return np.asarray(reference_psd) * shapes["n"] ** 2 * shapes["tracking"]


# SOURCES
def resistor_psd(frequency, r, c1, c2, temperature):
    """Open-loop noise (V^2/Hz) at VCTRL from the filter resistor's 4kTR, divided by C1 and C2."""
    if not (r > 0 and c1 > 0 and c2 > 0 and temperature > -273.15):
        raise NoiseError("the filter needs positive R, C1 and C2 and a temperature above absolute zero")
    ctot = c1 + c2
    divider = (c1 / ctot) ** 2 / (1 + (2 * math.pi * np.asarray(frequency) * r * c1 * c2 / ctot) ** 2)
    return 4 * BOLTZMANN * (temperature + 273.15) * r * divider


def reference_psd(frequency, floor=REFERENCE_FLOOR, corner=REFERENCE_CORNER):
    """One-sided phase noise (rad^2/Hz) of the reference: a floor in dBc/Hz rising as 1/f below the corner."""
    return 2 * 10 ** (floor / 10) * (1 + corner / np.asarray(frequency))


def switched(white, flicker, duty):
    """Density of a current that reaches VCTRL only for a fraction duty of each reference cycle.

    White noise keeps duty of its power. Flicker, slow against the reference, is sampled and keeps
    duty squared, since its images from the switching harmonics are negligible."""
    if not 0 < duty <= 1:
        raise NoiseError(f"the pump's on fraction must lie in (0, 1], not {duty!r}")
    return duty * np.asarray(white) + duty**2 * np.asarray(flicker)


def on_grid(frequency, density, grid=GRID):
    """A density sampled by a noise sweep, interpolated on log scales onto the grid."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise NoiseError("the noise sweep does not cover the band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def device_groups(vectors, group_of):
    """Total and flicker power spectra of each group of devices, from an output-referred noise sweep.

    group_of maps a device path (xpump.nsn) to a group name. The groups must add up to the output
    spectrum, which catches a device that was not read."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("the sweep has no output spectrum")
    devices = [name[len("onoise_"):] for name in vectors
               if name.startswith("onoise_") and name != "onoise_spectrum" and f"{name}_1overf" in vectors]
    if not devices:
        raise NoiseError("the sweep holds no device spectra; run it with a points-per-summary of 1")
    totals, flickers = {}, {}
    for device in devices:
        path = device.split(".", 1)[1] if "." in device else device
        group = group_of(path)
        totals[group] = totals.get(group, 0.0) + vectors[f"onoise_{device}"] ** 2
        flickers[group] = flickers.get(group, 0.0) + vectors[f"onoise_{device}_1overf"] ** 2
    output = vectors["onoise_spectrum"] ** 2
    summed = sum(totals.values())
    if np.max(np.abs(summed / output - 1)) > SPLIT_TOLERANCE:
        raise NoiseError("the device spectra do not add up to the output spectrum")
    return totals, flickers


def regulator_noise(vdd, vctrl, load, where):
    """VREG noise (V^2/Hz) of the regulator and of the bias cell through IREG, with the ring as DC load.

    The total comes from the regulator bench's own VREG-noise deck, so it follows whatever
    spice/regulator.sp holds. A second sweep of the same deck with device spectra splits it."""
    frequency, density = regulator.vreg_noise(vdd, vctrl, load, where)
    body = regulator.support(vdd, vctrl) + "\n" + regulator.load_lines(load)
    control = [f"noise v(vreg) vcontrol {NOISE_SWEEP} 1", "setplot noise1", "set filetype=ascii", "write vreg.raw"]
    folder = Path(where) / "split"
    simulate.run_deck(regulator.small_deck("regulator and bias noise at VREG by device", body, control),
                      folder, "vreg_split")
    split_frequency, vectors = isf.read_raw(folder / "vreg.raw")
    totals, _ = device_groups(vectors, lambda path: "regulator" if path.startswith("xregulator.") else "bias")
    total = on_grid(frequency, density**2)
    bias_share = on_grid(split_frequency, totals["bias"] / (totals["bias"] + totals["regulator"]))
    return {"total": total, "regulator": total * (1 - bias_share), "bias": total * bias_share,
            "density_1mhz": float(on_grid(frequency, density, np.array([1e6]))[0]),
            "density_10mhz": float(on_grid(frequency, density, np.array([1e7]))[0])}


def pump_deck(vctrl):
    lines = ["pump and bias current noise at VCTRL with UP and DN both on", simulate.header_lines(), ".options sparse",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias vdd 0 en ipump ireg ibuf vhold bias", pump.loads(),
             "Xpump vdd 0 en ipump up upb dn dnb vctrl pump",
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
             "Vsense vctrl held 0", f"Vcontrol held 0 dc {vctrl:.5f} ac 1",
             # ngspice takes only a voltage as the output of .noise, so the current is sensed through 0 V.
             "Hsense sensed 0 Vsense 1",
             ".control", "set num_threads=1", "op", "let pump_offset = i(Vsense)", "print pump_offset",
             f"noise v(sensed) Vcontrol {NOISE_SWEEP} 1", "setplot noise1", "set filetype=ascii", "write pump.raw",
             ".endc", ".end"]
    return "\n".join(lines)


def pump_overlap(vdd, f_ref, overlap=None):
    """UP and DN overlap (s) at zero offset, measured on the PFD bench at this corner unless given."""
    if overlap is None:
        _, figures = pfd.measure(0.0, "noise_overlap", vdd)
        overlap = figures.get("reset")
    if overlap is None or not 0 < overlap < 0.5 / f_ref:
        raise NoiseError(f"the PFD overlap must lie between 0 and half a reference period, not {overlap!r}")
    return float(overlap)


def pump_noise(vctrl, duty, where):
    """Output current noise (A^2/Hz) of pump and bias in lock, on for a fraction duty of each cycle."""
    where = Path(where)
    report = simulate.run_deck(pump_deck(vctrl), where, "pump_noise")
    offset = simulate.values(report).get("pump_offset")
    if offset is None:
        raise NoiseError("the pump deck printed no current at VCTRL")
    frequency, vectors = isf.read_raw(where / "pump.raw")
    totals, flickers = device_groups(vectors, lambda path: "pump" if path.startswith("xpump.") else "bias")
    result = {"offset": offset}
    for group in ("pump", "bias"):
        white = np.maximum(totals[group] - flickers[group], 0.0)
        result[group] = on_grid(frequency, switched(white, flickers[group], duty))
    result["density_10mhz"] = float(on_grid(frequency, totals["pump"] + totals["bias"], np.array([1e7]))[0])
    return result


# BOOK
def rss(*values):
    return math.sqrt(sum(value**2 for value in values))


def ring_noise(vdd, vctrl, band, folder, carrier=CARRIER, ring_steps=(isf.STEP,)):
    """The ring's sensitivity and open-loop phase noise at the lock point, from its kicked run in folder/ring."""
    return isf.measure_ring(vdd, vctrl, band, Path(folder) / "ring", GRID, carrier, steps=ring_steps)


def budget(parameters, folder, vctrl, band, reference=(REFERENCE_FLOOR, REFERENCE_CORNER), overlap=None,
           ring_steps=(isf.STEP,), oscillator=None):
    """Random-jitter and deterministic books at the corner in the environment, for the fitted loop.

    parameters is a gazfa_model.LoopParameters, vctrl the lock point, band the code in use and
    reference the assumed floor (dBc/Hz) and 1/f corner (Hz) of the reference. overlap is the PFD
    bench's UP and DN overlap (s) at this corner. It sets the pump's on fraction, and it is
    measured here when left out, since the default reset_delay of the parameters is not a
    measurement. ring_steps are the time steps of the ring's kicked run, each tried where
    ngspice gave up on the one before. oscillator, where given, is the result of ring_noise for
    the same lock point and carrier, run beforehand. Returns the jitter
    of every line and their RSS (ps), the phase noise by source (rad^2/Hz on "frequency"), and the
    deterministic figures. Every random figure is an estimate from simulated sensitivity and
    device noise, and says so in "note"."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = parameters
    folder = Path(folder)
    vdd = simulate.corner_parameter("vdd")
    temperature = simulate.corner_parameter("temp")
    carrier = p.n * p.f_ref
    kvco = gazfa_model.lock_gain(p)
    shapes = loop_shapes(GRID, p.icp, kvco, p.r, p.c1, p.c2, p.n, p.regulator_pole, 0.5 / p.f_ref)
    overlap = pump_overlap(vdd, p.f_ref, overlap)
    duty = overlap * p.f_ref

    if oscillator is None:
        oscillator = ring_noise(vdd, vctrl, band, folder, carrier, ring_steps)
    load = oscillator["vreg"] / oscillator["ring_current"]
    vreg = regulator_noise(vdd, vctrl, load, folder / "regulator")
    current = pump_noise(vctrl, duty, folder / "pump")

    parts = {"ring": at_oscillator(oscillator["phase_psd"], shapes),
             "regulator": at_vreg(GRID, vreg["regulator"], shapes),
             "filter_resistor": at_vctrl(GRID, resistor_psd(GRID, p.r, p.c1, p.c2, temperature), shapes),
             "pump": at_pump(current["pump"], shapes),
             "bias_ipump": at_pump(current["bias"], shapes),
             "bias_ireg": at_vreg(GRID, vreg["bias"], shapes),
             "reference": at_reference(reference_psd(GRID, *reference), shapes)}
    parts_jitter = {name: integrated_jitter(GRID, psd, carrier) for name, psd in parts.items()}
    book = {"ring": parts["ring"], "regulator": parts["regulator"], "filter_resistor": parts["filter_resistor"],
            "pump_bias": parts["pump"] + parts["bias_ipump"] + parts["bias_ireg"], "reference": parts["reference"]}
    lines = {name: integrated_jitter(GRID, psd, carrier) for name, psd in book.items()}
    deterministic = interleaving.book(folder / "synth")

    result = {"jitter_ps": rss(*lines.values()) * 1e12, "note": ESTIMATE,
              "frequency": GRID, "phase_psd": book, "ring_open_psd": oscillator["phase_psd"],
              "ring_positions": oscillator["positions"], "ring_sensitivity": oscillator["sensitivity"]}
    result |= {f"{name}_ps": value * 1e12 for name, value in lines.items()}
    result |= {f"{name}_part_ps": value * 1e12 for name, value in parts_jitter.items()
               if name in ("pump", "bias_ipump", "bias_ireg")}
    result |= {"ring_open_dbc_1mhz": float(10 * np.log10(np.interp(1e6, GRID, oscillator["phase_psd"]) / 2)),
               "ring_frequency_ghz": oscillator["frequency"] / 1e9,
               "ring_power_mw": oscillator["vreg"] * oscillator["ring_current"] * 1e3,
               "ring_sensitivity_rms": oscillator["sensitivity_rms"], "ring_sensitivity_mean": oscillator["sensitivity_mean"],
               "ring_kicks": oscillator["kicks"], "ring_step_ps": oscillator["step"] * 1e12,
               "ring_cpu_s": oscillator["cpu_s"], "ring_load_ohm": load,
               "ring_start": oscillator["start"], "ring_copy_offset_fs": oscillator["copy_offset"] * 1e15,
               "vreg_noise_1mhz_nv": vreg["density_1mhz"] * 1e9, "vreg_noise_10mhz_nv": vreg["density_10mhz"] * 1e9,
               "pfd_overlap_ps": overlap * 1e12, "pump_on_fraction": duty,
               "pump_on_noise_10mhz_pa": math.sqrt(current["density_10mhz"]) * 1e12,
               "pump_offset_na": current["offset"] * 1e9, "kvco_ghz_per_v": kvco / 1e9,
               "reference_floor_dbc_hz": reference[0], "reference_corner_mhz": reference[1] / 1e6}
    result |= {key: value for key, value in deterministic.items() if key not in ("word", "freq")}
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    save(folder, result)
    return result


def save(folder, result):
    """The book's phase noise by source (dBc/Hz) beside the run, for the plot and the record."""
    folder.mkdir(parents=True, exist_ok=True)
    levels = {name: 10 * np.log10(np.maximum(result["phase_psd"][name], 1e-30) / 2) for name in SOURCES}
    np.savez(folder / "noise_book.npz", frequency=result["frequency"], **levels,
             **{f"{name}_ps": result[f"{name}_ps"] for name in SOURCES}, jitter_ps=result["jitter_ps"])
    header = f"{result['note']}\nfrequency_hz " + " ".join(f"{name}_dbc_hz" for name in SOURCES)
    np.savetxt(folder / "noise_book.txt", np.column_stack([result["frequency"]] + [levels[name] for name in SOURCES]),
               header=header, fmt="%.6g")


# HAND RUN
def measured_loop(where, band=None, vctrl=None):
    """Band, lock point and loop parameters measured at the corner with the project's own benches."""
    vdd = simulate.corner_parameter("vdd")
    if band is None or vctrl is None:
        at_hold, _ = ring.frequencies([(code, ring.VHOLD) for code in ring.BANDS], where / "search")
        band = int(np.argmin(np.abs(np.asarray(at_hold) - CARRIER)))
    ends, _ = ring.frequencies([(band, level) for level in (ring.WINDOW[0], ring.VHOLD, ring.WINDOW[1])],
                               where / "search")
    curve = ring.fit([ring.WINDOW[0], ring.VHOLD, ring.WINDOW[1]], ends)
    if vctrl is None:
        vctrl = ring.control_for(curve, CARRIER)
    kvco = float(np.polyval(np.polyder(curve), vctrl))
    icp, _ = loop.pump_current(vdd, vctrl, where / "pump_static")
    response = ring.lock_run(vdd, band, vctrl, where / "regulator_step")["response"]
    _, figures = pfd.measure(0.0, "calibrate", vdd)
    r, c1, c2 = loop.filter_values(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    parameters = gazfa_model.LoopParameters(kvco=kvco, f_hold=CARRIER, vhold=vctrl, band=band, icp=icp,
                                            regulator_pole=0.35 / response, reset_delay=figures["reset"],
                                            r=r, c1=c1, c2=c2, vctrl0=vctrl, vdd=vdd)
    return parameters, band, vctrl


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget at the corner in the environment (run under tools/hand_run.py).")
    parser.add_argument("--band", type=int, help="band in use (measured when left out)")
    parser.add_argument("--vctrl", type=float, help="lock point (V, measured when left out)")
    args = parser.parse_args(argv)
    where = simulate.folder()

    parameters, band, vctrl = measured_loop(where, args.band, args.vctrl)
    margin, bandwidth = gazfa_model.margin_and_bandwidth(parameters)
    result = budget(parameters, where / "budget", vctrl, band, overlap=parameters.reset_delay)

    print(ESTIMATE, file=sys.stderr)
    print(f"ring: {result['ring_start']} start", file=sys.stderr)
    print(f"loop: Icp {parameters.icp * 1e6:.2f} uA, Kvco {result['kvco_ghz_per_v']:.2f} GHz/V, "
          f"R {parameters.r:.0f} ohm, C1 {parameters.c1 * 1e12:.1f} pF, C2 {parameters.c2 * 1e12:.2f} pF, "
          f"regulator pole {parameters.regulator_pole / 1e6:.1f} MHz, PFD overlap {parameters.reset_delay * 1e12:.1f} ps",
          file=sys.stderr)
    figures = {"band_in_use": band, "vctrl_lock_v": vctrl, "icp_ua": parameters.icp * 1e6,
               "regulator_pole_mhz": parameters.regulator_pole / 1e6, "pfd_overlap_ps": parameters.reset_delay * 1e12,
               "phase_margin_deg": margin, "bandwidth_mhz": bandwidth / 1e6}
    figures |= {key: value for key, value in result.items() if isinstance(value, (int, float))}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, isf.IsfError, interleaving.InterleavingError, simulate.SimulationError, measure.MeasureError,
            ring.BenchError, loop.BenchError, regulator.BenchError, ValueError) as failure:
        print(f"noise budget failed: {failure}", file=sys.stderr)
        sys.exit(1)
