#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from simulate import SimulationError, corner_parameter, folder, header_lines, read_wrdata, run_deck, values  # noqa: E402

WINDOW_V = (0.35, 0.425, 0.50)
RESET_PS = 40
REFERENCE_NS = 4.0
PULSES = 6
ENABLE_NS = 5.0
HOLD_RELEASE_NS = 600.0      # past the 0.4 us slot, so that a slow precharge is still measured
DROOP_NS = 1000.0
SETTLE_MV = 1.0
START_MV = 1.0               # the regulator's bias line within 1 mV, about 2% of its current
STARTED_MV = 10.0
TOP_V = 0.50                 # VCTRL left at the window top before a relock
VHOLD_RATIO = 169 / 279      # the supply divider of the bias cell
FB_OFFSETS_PS = (0, 0, 0, 20, -20)  # FB late is positive, so UP is the wider pulse


# MEASUREMENTS
def mismatch_pct(up, down):
    """Worst |up - down| over their mean, in percent, across matching points."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasureError("up and down need the same number of points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("a pump current is not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("pump currents must be positive (a switch or source is dead, or a sign is swapped)")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def net_charge(time, current, start, stop):
    """Integral of the current from start to stop, with the ends interpolated."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError("the window must lie inside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def settle_time(time, signals, target, tolerance, start=0.0):
    """Time after start from which every signal stays within tolerance of the target."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2 or not signals or any(s.shape != time.shape for s in signals):
        raise MeasureError("signals must match the time axis")
    outside = np.zeros(time.shape, dtype=bool)
    for signal in signals:
        outside |= np.abs(signal - target) > tolerance
    if outside[-1]:
        raise MeasureError("a signal has not settled by the end of the run")
    if not outside.any():
        raise MeasureError("the signals start settled, so no settling was seen")
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def start_time(time, line, expected, start=0.0):
    """Time after start from which a bias line stays within START_MV of its final value, which must be its DC value."""
    line = np.asarray(line, dtype=float)
    if line.ndim != 1 or line.size < 2:
        raise MeasureError("the bias line needs a waveform")
    final = float(line[-1])
    if not np.isfinite(final) or abs(final - expected) > STARTED_MV * 1e-3:
        raise MeasureError(f"the bias cell did not start ({final:.4f} V against {expected:.4f} V at DC)")
    return settle_time(time, [line], final, START_MV * 1e-3, start)


# DECKS
def loads():
    # The consumers' pin diodes: the regulator's 2-fin device and eight 1-fin buffer devices
    lines = ["Vireg ireg ireg_d 0", "Nreg ireg_d ireg_d 0 0 nmos_lvt l=40n nfin=2", "Vibuf ibuf ibuf_d 0"]
    lines += [f"Nbuf{k} ibuf_d ibuf_d 0 0 nmos_lvt l=40n nfin=1" for k in range(8)]
    return "\n".join(lines) + "\n"


def static_deck(vdd):
    lines = [".title pump static currents", header_lines(), ".options method=trap",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias vdd 0 en ipump ireg ibuf vhold bias", loads(),
             "Vipump ipump ipump_p 0", "Vpump vddp 0 {vdd}", "Vpen pen 0 {vdd}",
             "Xpump vddp 0 pen ipump_p up upb dn dnb vctrl pump",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Vctrl vctrl 0 0.425",
             ".control"]
    on, off = f"{vdd:.4f}", "0"

    def state(up, down):
        return [f"alter Vup dc={on if up else off}", f"alter Vupb dc={off if up else on}",
                f"alter Vdn dc={on if down else off}", f"alter Vdnb dc={off if down else on}", "op"]

    # Current into VCTRL is positive, so i(Vctrl) is the current into the node from the pump
    for level in WINDOW_V:
        tag = f"{round(level * 1000)}"
        lines += [f"alter Vctrl dc={level}"]
        lines += state(True, False) + [f"let up_{tag} = i(Vctrl)", f"print up_{tag}"]
        lines += state(False, True) + [f"let down_{tag} = -i(Vctrl)", f"print down_{tag}"]
    lines += ["alter Vctrl dc=0.425"] + state(False, False)
    lines += ["let ipump = i(Vipump)", "let ireg = i(Vireg)", "let ibuf = i(Vibuf)",
              "let bias_supply = -i(Vdd)", "let pump_supply = -i(Vpump)", "let vhold = v(vhold)",
              "let vireg = v(ireg_d)", "print ipump ireg ibuf bias_supply pump_supply vhold vireg"]
    # Pump disabled with both switches closed, the bias still on
    lines += ["alter Vpen dc=0"] + state(True, True)
    lines += ["let leak_on = i(Vctrl)", "print leak_on"]
    lines += ["alter Ven dc=0", "op", "let bias_off = -i(Vdd)", "print bias_off", "rusage", ".endc", ".end"]
    return "\n".join(lines)


def driver(name, waveform):
    # Bench drivers: a source through 1 kohm into an inverter, so the pump sees gate-driven edges
    return f"""V{name} {name}_s 0 {waveform}
R{name} {name}_s {name}_i 1k
Cin{name} {name}_i 0 {{cwire}}
Np{name} {name} {name}_i vdd vdd pmos_lvt l=20n nfin=4
Nn{name} {name} {name}_i 0 0 nmos_lvt l=20n nfin=4
Cw{name} {name} 0 {{cwire}}
"""


def pulse_train(active_high):
    # The inverter flips the source, so an active-high output needs an active-low source
    period, width, edge = REFERENCE_NS * 1e-9, RESET_PS * 1e-12, 10e-12
    idle, active = ("{vdd}", "0") if active_high else ("0", "{vdd}")
    return f"PULSE({idle} {active} {REFERENCE_NS / 2}n {edge} {edge} {width - edge} {period})"


def reset_deck(level):
    # Gear, because trap leaves a constant false current in a source that holds a
    # capacitive node after a step (0.17 uA here, which would swamp the charge).
    lines = [".title pump reset pulse", header_lines(), ".options method=gear chgtol=1e-17",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias vdd 0 en ipump ireg ibuf vhold bias", loads(),
             "Xpump vdd 0 en ipump up upb dn dnb vctrl pump", f"Vctrl vctrl 0 {level}",
             driver("up", pulse_train(True)), driver("upb", pulse_train(False)),
             driver("dn", pulse_train(True)), driver("dnb", pulse_train(False)),
             f".tran 1p {PULSES * REFERENCE_NS}n 0 2p",
             ".control", "run", f"wrdata reset_{round(level * 1000)}.dat i(Vctrl)", "rusage", ".endc", ".end"]
    return "\n".join(lines)


def clock_edges(offsets_ps, high="{vdd}", low="0"):
    """PWL of a 50% clock at the reference rate, its rising edge k moved by offsets_ps[k]."""
    edge, half = 10e-12, REFERENCE_NS * 1e-9 / 2
    points = [(0.0, low)]
    for k, offset in enumerate(offsets_ps):
        rise = (k + 0.5) * REFERENCE_NS * 1e-9 + offset * 1e-12
        points += [(rise, low), (rise + edge, high), (rise + half, high), (rise + half + edge, low)]
    return "PWL(" + " ".join(f"{t:.5e} {level}" for t, level in points) + ")"


def pfd_deck():
    lines = [".title pump behind the detector", header_lines(), ".options method=gear chgtol=1e-17",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias vdd 0 en ipump ireg ibuf vhold bias", loads(),
             "Xpfd vdd 0 ref fb up upb dn dnb pfd", "Xpump vdd 0 en ipump up upb dn dnb vctrl pump",
             "Vctrl vctrl 0 0.425",
             driver("ref", clock_edges([0] * len(FB_OFFSETS_PS), high="0", low="{vdd}")),
             driver("fb", clock_edges(FB_OFFSETS_PS, high="0", low="{vdd}")),
             f".tran 1p {len(FB_OFFSETS_PS) * REFERENCE_NS}n 0 2p",
             ".control", "run", "wrdata pfd.dat i(Vctrl)", "rusage", ".endc", ".end"]
    return "\n".join(lines)


def period_charges(time, current, count):
    """Net charge of each reference period, each window centred on that period's clock edge."""
    period = REFERENCE_NS * 1e-9
    return [net_charge(time, current, k * period, (k + 1) * period) for k in range(count)]


def hold_deck(level=0.0):
    stop = HOLD_RELEASE_NS + DROOP_NS + 20
    # Bias enable through 1 kohm with a 50 ps edge. The tight charge tolerance keeps
    # the BSIM-CMG devices from stalling the time step at the enable edge.
    lines = [".title bias start, precharge and hold", header_lines(), ".options method=trap chgtol=1e-17",
             "Vdd vdd 0 {vdd}", f"Ven en_s 0 PWL(0 0 {ENABLE_NS}n 0 {ENABLE_NS + 0.05}n {{vdd}})",
             "Ren en_s en 1k", "Cen en 0 {cwire}",
             "Xbias vdd 0 en ipump ireg ibuf vhold bias", loads(),
             "Vpen pen 0 0", "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Xpump vdd 0 pen ipump up upb dn dnb vctrl pump",
             f"Vhold hold_s 0 PWL(0 {{vdd}} {HOLD_RELEASE_NS}n {{vdd}} {HOLD_RELEASE_NS + 0.05}n 0)",
             "Rhold hold_s hold 1k", "Chold hold 0 {cwire}",
             "Xfilter 0 vctrl hold vhold filter",
             f".ic v(vctrl)={level} v(xfilter.vc1)={level} v(vhold)={level}",
             f".tran 10p {stop}n 0 50p",
             ".control", "run", "wrdata hold.dat v(vhold) v(vctrl) v(xfilter.vc1) v(ireg)", "rusage", ".endc", ".end"]
    return "\n".join(lines)


def hold_run(where, level, name):
    """Precharge from VCTRL = level: VCTRL, the regulator's bias line, the settled VHOLD, and the time
    from the enable to within SETTLE_MV of it."""
    run_deck(hold_deck(level), where, name)
    (where / "hold.dat").replace(where / f"{name}.dat")
    time, (vhold, vctrl, vc1, line) = read_wrdata(where / f"{name}.dat")
    held = time < HOLD_RELEASE_NS * 1e-9
    target = float(vhold[held][-1])
    precharge = settle_time(time[held], [vctrl[held], vc1[held]], target, SETTLE_MV * 1e-3, ENABLE_NS * 1e-9)
    return time, vctrl, line, target, precharge


# FIGURES
def main():
    try:
        where = folder()
        vdd = corner_parameter("vdd")
        figures = {}

        static = values(run_deck(static_deck(vdd), where, "pump_static"))
        up = [static[f"up_{round(level * 1000)}"] * 1e6 for level in WINDOW_V]
        down = [static[f"down_{round(level * 1000)}"] * 1e6 for level in WINDOW_V]
        for level, u, d in zip(WINDOW_V, up, down):
            figures[f"up_ua_{round(level * 1000)}mv"] = u
            figures[f"down_ua_{round(level * 1000)}mv"] = d
        figures["mismatch_pct"] = mismatch_pct(up, down)
        figures["disabled_na"] = abs(static["leak_on"]) * 1e9

        # Last whole reference period, the reset pulse in its middle
        start = (PULSES - 1) * REFERENCE_NS * 1e-9
        resets = []
        for level in WINDOW_V:
            tag = round(level * 1000)
            run_deck(reset_deck(level), where, f"pump_reset_{tag}")
            time, (current,) = read_wrdata(where / f"reset_{tag}.dat")
            resets.append(net_charge(time, current, start, start + REFERENCE_NS * 1e-9) * 1e15)
            figures[f"reset_charge_fc_{tag}mv"] = resets[-1]
        figures["reset_charge_fc"] = max(resets, key=abs)

        if ".subckt pfd " not in Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower():
            raise SimulationError("the netlist has no pfd, which drives the pump in the lock figures")
        run_deck(pfd_deck(), where, "pump_pfd")
        time, (current,) = read_wrdata(where / "pfd.dat")
        charges = period_charges(time, current, len(FB_OFFSETS_PS))
        figures["locked_charge_fc"] = charges[2] * 1e15
        up_gain = (charges[3] - charges[2]) / ((FB_OFFSETS_PS[3] - FB_OFFSETS_PS[2]) * 1e-12) * 1e6
        down_gain = (charges[2] - charges[4]) / ((FB_OFFSETS_PS[2] - FB_OFFSETS_PS[4]) * 1e-12) * 1e6
        figures["pump_gain_ua"] = (up_gain + down_gain) / 2
        figures["dynamic_mismatch_pct"] = mismatch_pct([up_gain], [down_gain])

        time, vctrl, line, target, precharge = hold_run(where, 0.0, "bias_hold")
        held = time < HOLD_RELEASE_NS * 1e-9
        figures["vhold_v"] = target
        figures["vhold_error_mv"] = (target - VHOLD_RATIO * vdd) * 1e3
        figures["precharge_us"] = precharge * 1e6
        # The line's voltage, not the current in its 0 V source, which trap rings from step to step
        figures["bias_start_ns"] = start_time(time[held], line[held], static["vireg"], ENABLE_NS * 1e-9) * 1e9
        after = (HOLD_RELEASE_NS + 10) * 1e-9
        droop = np.interp(after + DROOP_NS * 1e-9, time, vctrl) - np.interp(after, time, vctrl)
        figures["hold_droop_mv"] = droop * 1e3
        figures["hold_step_mv"] = (np.interp(after, time, vctrl) - target) * 1e3
        figures["precharge_top_us"] = hold_run(where, TOP_V, "bias_hold_top")[4] * 1e6

        for name in ("ipump", "ireg", "ibuf"):
            figures[f"{name}_ua"] = static[name] * 1e6
        figures["bias_uw"] = static["bias_supply"] * vdd * 1e6
        figures["pump_uw"] = static["pump_supply"] * vdd * 1e6
        figures["bias_off_na"] = static["bias_off"] * 1e9
    except (SimulationError, MeasureError) as problem:
        print(f"pump bench failed: {problem}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"pump bench failed: no value {missing} in a log", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
