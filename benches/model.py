#!/usr/bin/env python3
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import corner  # noqa: E402
import cosim  # noqa: E402
import gazfa_model  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import regulator  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402
from behavioural import LoopParameters  # noqa: E402

TARGET = 2.5e9
WINDOW = ring.WINDOW
COLD, HOT = ring.TEMPERATURES
LOW_END_FLOOR = 0.35                    # least frequency at 0.35 V, of that at VHOLD, for the sweep windows
DRIFT_FLOOR = 0.75                      # and at either end of the temperature range
BELOW = (0.31, 0.27, 0.24)              # VCTRL stairs below the window, band in use
STAIR_FIRST = 6e-9                      # the kicked start settles more slowly at low VREG
STAIR_SETTLE = 3e-9
STAIR_PERIODS = 3
STAIR_FLOOR = 0.3e9                     # slower than this counts as stopped
STAIR_WINDOW = STAIR_PERIODS / STAIR_FLOOR
STAIR_SPREAD = 0.10                     # largest period spread; VREG still rings a little below the window
STAIR_SWING = 1.5                       # least peak-to-peak of P0 - P4, in VREG
BUFFER_SWEEP = 0.005                    # V, VHOLD buffer DC sweep
BUFFER_NEAR = 0.03                      # V, every sweep point kept this near the buffer's own level
SWITCH_OFFSET = 0.005                   # V, VCTRL below VHOLD for the hold switch resistance
LOCK_WINDOW = 8.5e-9                    # two FB edges or more
LOCK_STEPS = {"ff": (2e-12, 1e-12)}     # the divider stalls a 4 ps step at the fast corner, as in the loop bench
LOAD_STEP = 0.02                        # V, VCTRL step after the lock window for the ring's incremental load
LOAD_SETTLE = 3e-9
LOAD_WINDOW = 2.4e-9
DEFAULT_LOCK_STEPS = (4e-12, 2e-12)

RSTB_CYCLES = 5
HOLD_NS = 300                           # locked time before each disturbance
REF_STOP_CYCLES = 250                   # 1 us
TIMEOUT_NS = 4000
MAIN_STOP = 15e-6
RAMP_START = 3.5e-6
RAMP_LENGTH = 6e-6
RAMP_TAIL = 0.5e-6
QUARTER_SAFE = 2e-9                     # QUARTER bound while SAFE is high
QUARTER_RUNNING = 4 * 490e-12           # and otherwise (review F8)
# The ring's kicked run at 4 ps at typical, and at 2 ps where ngspice gives up. Its two copies share
# every step, so at typical the sensitivity came within 0.5% of the 2 ps run's at 60% of its CPU time.
# Slow and fast stay at 2 ps, since at slow the 4 ps run read the sensitivity 7.7% high and at fast
# both starts gave up at 4 ps.
RING_STEPS = {"tt": (4e-12, 2e-12)}
DEFAULT_RING_STEPS = (2e-12,)
WORKERS = 3                             # ngspice processes at once, unless GAZFA_MODEL_WORKERS is set


class BenchError(RuntimeError):
    pass


# STEPS
def worker_count(environment=None):
    text = (os.environ if environment is None else environment).get("GAZFA_MODEL_WORKERS")
    if text is None:
        return WORKERS
    if not re.fullmatch(r"\s*[0-9]+\s*", text) or int(text) < 1:
        raise BenchError(f"GAZFA_MODEL_WORKERS must be a whole number of at least 1, not {text!r}")
    return int(text)


class Steps:
    """Bench steps on a pool of threads, each running its own decks in its own folder.

    Only the steps run decks, while the calling thread starts them and waits, so the pool size is
    the number of ngspice processes. With one worker every step runs at once in the calling thread."""

    def __init__(self, workers):
        self.pool = ThreadPoolExecutor(workers, thread_name_prefix="model") if workers > 1 else None
        self.started = []

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        # After a failure the queued steps are dropped. Decks already running are left to end or to
        # reach their own time-outs, since simulate starts ngspice out of this module's reach.
        if self.pool is not None:
            self.pool.shutdown(wait=kind is None, cancel_futures=kind is not None)

    def start(self, function, *args, **keywords):
        if self.pool is not None:
            future = self.pool.submit(function, *args, **keywords)
        else:
            future = Future()
            future.set_result(function(*args, **keywords))
        self.started.append(future)
        return future

    def result(self, future):
        """The step's result, or the failure of any step started so far as soon as one fails."""
        while True:
            for step in self.started:
                if step.done() and not step.cancelled() and step.exception() is not None:
                    raise step.exception()
            if future.done():
                return future.result()
            wait([step for step in self.started if not step.done()], return_when=FIRST_COMPLETED)


# PUMP, VHOLD AND HOLD SWITCHES
def pump_table(vdd, where):
    """Up and down currents over the window, the leakage with PUMP_EN low, and VHOLD, from the pump's DC deck."""
    got = simulate.values(simulate.run_deck(pump.static_deck(vdd), where, "pump_static"))
    try:
        levels = pump.WINDOW_V
        up = [got[f"up_{round(level * 1000)}"] for level in levels]
        down = [got[f"down_{round(level * 1000)}"] for level in levels]
        return {"v": tuple(levels), "up": tuple(up), "down": tuple(down), "leak": got["leak_on"], "vhold": got["vhold"]}
    except KeyError as missing:
        raise BenchError(f"the pump's DC deck printed no {missing}") from None


def hold_deck(vdd, vhold):
    """The VHOLD buffer's DC output current against its output voltage, and one DC point of the hold switches."""
    sweep_top = vhold + 0.06
    lines = [".title model bench: VHOLD buffer and hold switches", simulate.header_lines(),
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias vdd 0 en ipump ireg ibuf vhold_out bias", pump.loads(),
             "Npump ipump ipump 0 0 nmos_lvt l=20n nfin=4", "Vbuffer vhold_out 0 0",
             "Vswitch vhold_switch 0 {:.5f}".format(vhold), "Vhold hold 0 {vdd}",
             "Vcontrol vctrl 0 {:.5f}".format(vhold - SWITCH_OFFSET),
             "Xfilter 0 vctrl hold vhold_switch filter",
             ".control", "set num_threads=1", "op",
             "let switch_current = -i(Vswitch)", "let c1_node = v(xfilter.vc1)", "print switch_current c1_node",
             f"dc Vbuffer 0 {sweep_top:.4f} {BUFFER_SWEEP}", "let sourced = i(Vbuffer)",
             "wrdata buffer.txt sourced", ".endc", ".end"]
    return "\n".join(lines)


def buffer_table(voltage, current, near=BUFFER_NEAR):
    """Points of the VHOLD buffer's curve for the model: every point near its zero, every fourth elsewhere."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 4:
        raise BenchError("the buffer curve needs four or more points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) or np.any(np.diff(voltage) <= 0):
        raise BenchError("the buffer curve must be finite with rising voltage")
    crossing = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if crossing.size != 1:
        raise BenchError("the VHOLD buffer must source current below its level and sink above it, once")
    level = voltage[crossing[0]]
    keep = (np.abs(voltage - level) <= near) | (np.arange(voltage.size) % 4 == 0)
    keep[[0, -1]] = True
    return tuple(map(float, voltage[keep])), tuple(map(float, current[keep]))


def hold_path(vdd, vhold, r, where):
    report = simulate.run_deck(hold_deck(vdd, vhold), where, "hold")
    got = simulate.values(report)
    if "switch_current" not in got or "c1_node" not in got:
        raise BenchError("the hold deck printed no switch current or C1 node voltage")
    switch_c1, switch_vctrl = corner.switch_resistances(vhold, vhold - SWITCH_OFFSET, got["c1_node"], got["switch_current"], r)
    voltage, (current,) = simulate.read_wrdata(Path(where) / "buffer.txt")
    buffer_v, buffer_i = buffer_table(voltage, current)
    return {"switch_c1": switch_c1, "switch_vctrl": switch_vctrl, "buffer_v": buffer_v, "buffer_i": buffer_i}


# RING BELOW THE WINDOW
def stair_deck(vdd, band, levels, kick=True, step=ring.STEPS[0]):
    """One transient that steps VCTRL down through the levels, and each level's measurement window."""
    settle = STAIR_FIRST if kick else STAIR_FIRST + ring.UNKICKED
    windows, points, time = [], [(0.0, levels[0])], settle
    for k, level in enumerate(levels):
        if k:
            points += [(time, levels[k - 1]), (time + ring.EDGE, level)]
            time += ring.EDGE + STAIR_SETTLE
        windows.append((time, time + STAIR_WINDOW))
        time += STAIR_WINDOW
    source = "vcontrol control_source 0 pwl(" + " ".join(f"{t:.5g} {v:.5f}" for t, v in points) + ")"
    body = [source if line.startswith("vcontrol ") else line
            for line in ring.oscillator_netlist(vdd, levels[0], band).split("\n")]
    control = [f"tran {step:.3g} {time:.5g} 0 {step:.3g}", "wrdata stairs.txt v(p0) v(p4) v(vreg)"]
    return ring.deck(f"model bench: band {band} below the window", "\n".join(body), control, levels[0], kick), windows


def stair_frequency(time, difference, vreg, start, end):
    """Frequency of a settled oscillation in the window, or 0 where the ring stopped or is still dying away.

    Settled means at least STAIR_PERIODS whole periods that agree within STAIR_SPREAD, and a swing of
    P0 - P4 of at least STAIR_SWING times VREG in the last of them."""
    time, difference, vreg = (np.asarray(values, dtype=float) for values in (time, difference, vreg))
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise BenchError("a stair window holds fewer than three samples")
    rises = measure.crossings(time[inside], difference[inside], 0.0)
    if rises.size < STAIR_PERIODS + 1:
        return 0.0
    lengths = np.diff(rises)
    if np.ptp(lengths) > STAIR_SPREAD * np.mean(lengths):
        return 0.0
    last = (time >= rises[-2]) & (time <= rises[-1])
    if np.ptp(difference[last]) < STAIR_SWING * np.mean(vreg[last]):
        return 0.0
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def below_window(vdd, band, where, levels=BELOW):
    name = "stairs"
    folder = Path(where) / name
    for step, kick in ring.RETRIES:
        text, windows = stair_deck(vdd, band, levels, kick, step)
        if ring.run_with_retry(text, folder, name, (step, kick) == ring.RETRIES[-1]):
            break
    time, columns = simulate.read_wrdata(folder / "stairs.txt")
    if len(columns) != 3:
        raise BenchError(f"stairs.txt holds {len(columns)} waveforms, not 3")
    p0, p4, vreg = columns
    return [stair_frequency(time, p0 - p4, vreg, start, end) for start, end in windows]


# LOCK POINT
def lock_deck(vdd, band, vctrl, kick=True, step=DEFAULT_LOCK_STEPS[0]):
    settle = ring.SETTLE if kick else ring.SETTLE + ring.UNKICKED
    stop = settle + LOCK_WINDOW
    stepped = stop + LOAD_SETTLE
    control = [f"tran {step:.3g} {stepped + LOAD_WINDOW:.5g} 0 {step:.3g}",
               f"meas tran ring_current avg i(vring_return) from={settle:.5g} to={stop:.5g}",
               f"meas tran ring_supply avg v(vreg) from={settle:.5g} to={stop:.5g}",
               f"meas tran stepped_current avg i(vring_return) from={stepped:.5g} to={stepped + LOAD_WINDOW:.5g}",
               f"meas tran stepped_supply avg v(vreg) from={stepped:.5g} to={stepped + LOAD_WINDOW:.5g}",
               "wrdata lock.txt v(p0) v(p4) v(ph0) v(divided)"]
    # The 1 Gohm shunts give the divider's dynamic nodes an operating point at the fast corner, as in the loop bench.
    body = ".options rshunt=1e9\n" + ring.oscillator_netlist(vdd, vctrl, band, divider=True).replace(
        f"vcontrol control_source 0 {vctrl:.5f}",
        f"vcontrol control_source 0 pwl(0 {vctrl:.5f} {stop:.5g} {vctrl:.5f} {stop + 20e-12:.5g} {vctrl + LOAD_STEP:.5f})")
    text = ring.deck(f"model bench: lock point, band {band}", body, control, vctrl, kick)
    return text, settle, stop


def chain_delays(time, difference, buffered, divided, vdd, start):
    """Buffer delay (P0 - P4 crossing to the buffer output's crossing) and divider delay (buffer output to FB),
    each from the nearest earlier crossing of either direction, averaged over the FB rising edges after start."""
    ring_edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")]))
    buffer_edges = np.sort(np.concatenate([measure.crossings(time, buffered, vdd / 2, edge) for edge in ("rise", "fall")]))
    feedback = measure.crossings(time, divided, vdd / 2)
    feedback = feedback[feedback > start]
    if feedback.size < 2:
        raise BenchError("fewer than two FB edges in the lock window")
    buffer_delays, divider_delays = [], []
    for edge in feedback:
        earlier = buffer_edges[buffer_edges < edge]
        if earlier.size == 0:
            raise BenchError("an FB edge has no buffer edge before it")
        source = ring_edges[ring_edges < earlier[-1]]
        if source.size == 0:
            raise BenchError("a buffer edge has no ring edge before it")
        divider_delays.append(edge - earlier[-1])
        buffer_delays.append(earlier[-1] - source[-1])
    return float(np.mean(buffer_delays)), float(np.mean(divider_delays)), feedback


def lock_point(vdd, band, vctrl, where):
    """Ring frequency, chain delays and the ring's DC load at the model's lock point, on transistors."""
    name = "lock"
    folder = Path(where) / name
    steps = LOCK_STEPS.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_LOCK_STEPS)
    retries = [(step, kick) for kick in (True, False) for step in steps]
    for step, kick in retries:
        text, settle, stop = lock_deck(vdd, band, vctrl, kick, step)
        if ring.run_with_retry(text, folder, name, (step, kick) == retries[-1]):
            break
    got = simulate.values((folder / f"{name}.log").read_text(errors="replace"))
    time, columns = simulate.read_wrdata(folder / "lock.txt")
    if len(columns) != 4:
        raise BenchError(f"lock.txt holds {len(columns)} waveforms, not 4")
    locked = time <= stop
    time, (p0, p4, buffered, divided) = time[locked], [column[locked] for column in columns]
    later = time >= settle
    rises = measure.crossings(time[later], (p0 - p4)[later], 0.0)
    buffer_delay, divider_delay, _ = chain_delays(time, p0 - p4, buffered, divided, vdd, settle)
    missing = [key for key in ("ring_current", "ring_supply", "stepped_current", "stepped_supply") if key not in got]
    if missing:
        raise BenchError(f"lock point: no {', '.join(missing)} in the log")
    if not got["ring_current"] > 0:
        raise BenchError("the ring draws no current at the lock point")
    rise, more = got["stepped_supply"] - got["ring_supply"], got["stepped_current"] - got["ring_current"]
    if not (rise > 0 and more > 0):
        raise BenchError("the ring's current did not rise with VREG after the VCTRL step")
    return {"frequency": measure.frequency(rises), "buffer_delay": buffer_delay, "divider_delay": divider_delay,
            "vreg": got["ring_supply"], "load": got["ring_supply"] / got["ring_current"], "incremental": rise / more}


# RUN FIGURES
def cold_start(events, time, waves, rstb):
    """Lock time, time to the first count window and the precharge's settling, from RSTB rising."""
    locked = cosim.first_after(cosim.edges(events, "locked"), rstb)
    if locked is None:
        raise BenchError("the cold start never locked")
    window = cosim.state_entry(events, cosim.SEARCH_STATE, rstb)
    if window is None:
        raise BenchError("the sequencer never entered the band search")
    settled = cosim.settle_time(time, [waves["vctrl"], waves["vc1"]], waves["vhold"], 1e-3, rstb, window)
    return {"lock": locked - rstb, "first_window": window - rstb, "precharge": settled, "locked_at": locked}


def relock(events, written):
    """Time from the REF edge that takes the relock write until LOCKED rises again, having fallen."""
    fell = cosim.first_after(cosim.edges(events, "locked", 0), written - 1e-12)
    if fell is None:
        raise BenchError("LOCKED did not fall after the relock write")
    rose = cosim.first_after(cosim.edges(events, "locked"), fell)
    if rose is None:
        raise BenchError("the loop did not lock again after the relock write")
    return rose - written


def reference_loss(events, time, vctrl, stopped, restarted):
    """Flag latency from the last REF rising edge, VCTRL droop over the stop, and the relock time after it."""
    reference = cosim.edges(events, "ref_d")
    last = reference[reference <= stopped]
    if last.size == 0:
        raise BenchError("no REF edge before the stop")
    flag = cosim.first_after(cosim.edges(events, "ref_lost"), stopped)
    if flag is None or flag > restarted:
        raise BenchError("REF_LOST did not rise while the reference was stopped")
    fell = cosim.first_after(cosim.edges(events, "locked", 0), stopped)
    if fell is None or fell > restarted:
        raise BenchError("LOCKED did not fall while the reference was stopped")
    rose = cosim.first_after(cosim.edges(events, "locked"), restarted)
    if rose is None:
        raise BenchError("the loop did not lock again after the reference came back")
    droop = np.interp(stopped, time, vctrl) - np.interp(restarted, time, vctrl)
    inside = (time >= stopped) & (time <= restarted)
    dip = np.interp(stopped, time, vctrl) - np.min(vctrl[inside])
    return {"latency": flag - last[-1], "droop": float(droop), "dip": float(dip), "relock": rose - restarted}


def temperature_hold(events, time, vctrl, ramp_start, ramp_end):
    """Whether LOCKED stays high from the start of the ramp to the end of the run, and VCTRL at both ends."""
    locked_then = cosim.level_at(events, "locked", ramp_start) == 1
    falls = cosim.edges(events, "locked", 0)
    held = locked_then and not np.any(falls > ramp_start)
    return {"held": held, "locked_at_start": locked_then,
            "vctrl_start": float(np.interp(ramp_start, time, vctrl)), "vctrl_end": float(np.interp(ramp_end, time, vctrl)),
            "band": cosim.band_code(events, ramp_start)}


def output_periods(events, start):
    """Shortest CLK_OUT period, and the shortest QUARTER periods with SAFE high and otherwise, with the
    number of QUARTER periods under their bounds."""
    clock = cosim.edges(events, "clk_out")
    _, clock_periods = cosim.periods(clock, start)
    quarter = cosim.edges(events, "quarter")
    quarter = quarter[quarter >= start]
    if clock_periods.size == 0 or quarter.size < 2:
        raise BenchError("the run holds no whole CLK_OUT or QUARTER period")
    safe_times, safe_levels = events["safe"]
    _, lengths, safe = cosim.quarter_classes(quarter, safe_times, safe_levels)
    violations = int(np.count_nonzero(lengths[safe] < QUARTER_SAFE) + np.count_nonzero(lengths[~safe] < QUARTER_RUNNING))
    return {"clock": float(np.min(clock_periods)),
            "quarter_safe": float(np.min(lengths[safe])) if np.any(safe) else None,
            "quarter_running": float(np.min(lengths[~safe])) if np.any(~safe) else None,
            "violations": violations}


# FIT
def fit(vdd, temperature, where, steps):
    """Every block measurement that the corner model needs, the model built from them and its lock voltage."""
    r, c1, c2 = loop.filter_values(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    pumped = steps.result(steps.start(pump_table, vdd, where / "pump"))
    vhold = pumped["vhold"]
    holding = steps.start(hold_path, vdd, vhold, r, where / "hold")

    # BANDS AT VHOLD AND THE BAND IN USE
    at_hold, _ = steps.result(steps.start(ring.frequencies, [(code, vhold) for code in ring.BANDS], where / "bands"))
    band = int(np.argmin(np.abs(np.asarray(at_hold) - TARGET)))

    # DRIFT AND THE STAIRS
    drifting = {end: steps.start(ring.frequencies, [(band, vhold)], where / "drift", end,
                                 expected={band: DRIFT_FLOOR * at_hold[band]})
                for end in (COLD, HOT) if end != temperature}
    stepping = steps.start(below_window, vdd, band, where)
    measured = {end: steps.result(future)[0][0] for end, future in drifting.items()}
    ratio_cold, ratio_hot = corner.drift_ratios(temperature, at_hold[band], measured, COLD, HOT)

    # WINDOW ENDS
    # Only a band that a search can end in at either temperature leaves VHOLD, so only those and their
    # neighbours are measured at the window's ends. Both ends stay in one call, because the 500 mV
    # sweep sizes its windows from the 350 mV frequencies.
    cold_band = int(np.argmin(np.abs(np.asarray(at_hold) * ratio_cold - TARGET)))
    ends_of = sorted({code for centre in (band, cold_band) for code in (centre - 1, centre, centre + 1) if 0 <= code <= 15})
    points = [(code, level) for level in WINDOW for code in ends_of]
    found, _ = steps.result(steps.start(ring.frequencies, points, where / "bands",
                                        expected={code: LOW_END_FLOOR * at_hold[code] for code in ends_of}))
    at_ends = dict(zip(points, found))
    at_low = [at_ends.get((code, WINDOW[0])) for code in ring.BANDS]
    at_high = [at_ends.get((code, WINDOW[1])) for code in ring.BANDS]
    band_low, band_hold, band_high = corner.band_ratios(at_low, at_hold, at_high, band)

    # BELOW THE WINDOW
    stairs = steps.result(stepping)
    curve_v, curve_f, curve_slope = corner.running_curve(
        list(BELOW) + [WINDOW[0], vhold, WINDOW[1]], stairs + [at_low[band], at_hold[band], at_high[band]])

    held = steps.result(holding)
    parameters = LoopParameters(kvco=(at_high[band] - at_low[band]) / (WINDOW[1] - WINDOW[0]), f_hold=TARGET, band=band,
                                icp=float(np.mean(pumped["up"] + pumped["down"])), r=r, c1=c1, c2=c2,
                                vhold=vhold, vdd=vdd)
    model = corner.CornerModel(loop=parameters, curve_v=curve_v, curve_f=curve_f, curve_slope=curve_slope,
                               band_low=band_low, band_hold=band_hold, band_high=band_high,
                               pump_v=pumped["v"], pump_up=pumped["up"], pump_down=pumped["down"],
                               pump_leak=pumped["leak"], temp_nominal=temperature, temp_cold=COLD, temp_hot=HOT,
                               ratio_cold=ratio_cold, ratio_hot=ratio_hot, **held)
    blocks = {"band": band, "cold_band": cold_band, "vhold": vhold, "pumped": pumped, "held": held,
              "filter": (r, c1, c2), "ratios": (ratio_cold, ratio_hot), "stairs": stairs}
    return model, model.lock_voltage(TARGET), blocks


def lock_and_regulator(vdd, band, vctrl, where):
    point = lock_point(vdd, band, vctrl, where)
    # The ring's DC and incremental loads, as in the regulator bench, since the closed loop peaks on the DC load alone.
    pole, peaking = regulator.regulator_bandwidth(vdd, vctrl, point["load"], where / "regulator", point["incremental"])
    return point, pole, peaking


def settle(model, vctrl, blocks, point, pole, peaking):
    """The model with the pump, regulator and divider delay at the lock point, and the fit's figures."""
    pumped, held = blocks["pumped"], blocks["held"]
    icp_up, icp_down = (float(np.interp(vctrl, pumped["v"], pumped[side])) for side in ("up", "down"))
    icp = (icp_up + icp_down) / 2
    model = replace(model, loop=replace(model.loop, icp=icp, mismatch=(icp_up - icp_down) / icp, regulator_pole=pole,
                                        divider_delay=point["buffer_delay"] + point["divider_delay"]))
    (r, c1, c2), (ratio_cold, ratio_hot) = blocks["filter"], blocks["ratios"]
    figures = {"band_in_use": blocks["band"], "band_cold": blocks["cold_band"], "vhold_v": blocks["vhold"],
               "vctrl_lock_v": vctrl, "stop_vctrl_v": model.stop, "stop_frequency_ghz": model.curve_f[0] / 1e9,
               "lock_frequency_ghz": point["frequency"] / 1e9, "kvco_ghz_per_v": model.kvco(vctrl) / 1e9,
               "icp_ua": icp * 1e6, "pump_mismatch_pct": 100 * (icp_up - icp_down) / icp,
               "pump_leak_na": pumped["leak"] * 1e9, "switch_c1_ohm": held["switch_c1"],
               "switch_vctrl_ohm": held["switch_vctrl"], "vhold_source_ma": held["buffer_i"][0] * 1e3,
               "regulator_pole_mhz": pole / 1e6, "regulator_peaking_db": peaking,
               "buffer_delay_ps": point["buffer_delay"] * 1e12, "divider_delay_ps": point["divider_delay"] * 1e12,
               "ring_load_ohm": point["load"], "ring_incremental_load_ohm": point["incremental"], "drift_cold_pct": 100 * (ratio_cold - 1), "drift_hot_pct": 100 * (ratio_hot - 1),
               "filter_r_ohm": r, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12}
    for level, value in zip(BELOW, blocks["stairs"]):
        figures[f"below_{round(level * 1000)}mv_ghz"] = value / 1e9
    return model, figures


def at_lock(model, vctrl):
    """The fitted loop linearised at the lock point, for the linear loop and the noise budget."""
    return replace(model.loop, kvco=model.kvco(vctrl), kvco2=0.0, f_hold=TARGET, vhold=vctrl, vctrl0=vctrl)


# RUNS
def run_main(model, image, where):
    spec = cosim.Run("disturbances", stop=MAIN_STOP,
                     plusargs={"rstb_cycles": RSTB_CYCLES, "disturb": 1, "hold_ns": HOLD_NS,
                               "ref_stop_cycles": REF_STOP_CYCLES, "timeout_ns": TIMEOUT_NS})
    result = cosim.run(model, spec, where / spec.name, image)
    events, time, waves = result.events, result.time, result.waves
    if cosim.level_at(events, "done", result.end) != 1:
        raise BenchError(f"the run stopped at {result.end * 1e6:.3f} us before its last lock")
    rstb = cosim.first_after(cosim.edges(events, "rstb"), 0.0)
    marks = np.sort(np.concatenate([cosim.edges(events, "mark", 1), cosim.edges(events, "mark", 0)]))
    if rstb is None or marks.size != 3:
        raise BenchError(f"the run shows {marks.size} of its 3 disturbances")
    started = cold_start(events, time, waves, rstb)
    lost = reference_loss(events, time, waves["vctrl"], marks[1], marks[2])
    return {"start": started, "relock": relock(events, marks[0]), "lost": lost,
            "periods": output_periods(events, rstb), "end": result.end}


def run_temperature(model, image, where):
    ramp_end = RAMP_START + RAMP_LENGTH
    spec = cosim.Run("temperature", stop=ramp_end + RAMP_TAIL, plusargs={"rstb_cycles": RSTB_CYCLES},
                     temperature=[(0.0, COLD), (RAMP_START, COLD), (ramp_end, HOT)])
    result = cosim.run(model, spec, where / spec.name, image)
    events, time, waves = result.events, result.time, result.waves
    if result.end < spec.stop * 0.999:
        raise BenchError(f"the temperature run stopped at {result.end * 1e6:.3f} us")
    rstb = cosim.first_after(cosim.edges(events, "rstb"), 0.0)
    if rstb is None:
        raise BenchError("RSTB never rose in the temperature run")
    locked = cosim.first_after(cosim.edges(events, "locked"), rstb)
    held = temperature_hold(events, time, waves["vctrl"], RAMP_START, ramp_end)
    return {"held": held, "lock": None if locked is None else locked - rstb, "periods": output_periods(events, rstb)}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def noise_step(function, *args, **keywords):
    try:
        return function(*args, **keywords)
    except Exception as failure:
        raise BenchError(f"the noise budget failed: {type(failure).__name__}: {failure}") from None


def main():
    begun_wall = time.monotonic()
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    temperature = simulate.corner_parameter("temp")
    workers = worker_count()
    image = cosim.build_image(folder=where / "cosim")

    begun = cpu_seconds()
    with Steps(workers) as steps:
        model, vctrl, blocks = fit(vdd, temperature, where, steps)
        measured = cpu_seconds() - begun

        # LOCK POINT, PFD OVERLAP AND RING NOISE
        # The ring's kicked run is the longest deck of the bench and needs only the lock voltage and the
        # band, so it starts beside the lock point rather than after the model runs.
        ring_steps = RING_STEPS.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_RING_STEPS)
        band, carrier = model.loop.band, model.loop.n * model.loop.f_ref
        locking = steps.start(lock_and_regulator, vdd, blocks["band"], vctrl, where)
        overlapping = steps.start(noise_step, noise.pump_overlap, vdd, model.loop.f_ref)
        oscillating = steps.start(noise_step, noise.ring_noise, vdd, vctrl, band, where / "noise", carrier, ring_steps)

        model, fitted = settle(model, vctrl, blocks, *steps.result(locking))
        (where / "corner_model.json").write_text(json.dumps({"vctrl": vctrl, **asdict(model)}, indent=1) + "\n")
        for name, value in fitted.items():
            show(name, value)

        # LINEAR LOOP
        linear = at_lock(model, vctrl)
        margin, bandwidth = gazfa_model.margin_and_bandwidth(linear)
        show("phase_margin_deg", margin)
        show("bandwidth_mhz", bandwidth / 1e6)

        # MODEL RUNS AND NOISE BUDGET
        disturbing = steps.start(run_main, model, image, where)
        warming = steps.start(run_temperature, model, image, where)
        overlap, oscillator = steps.result(overlapping), steps.result(oscillating)
        booking = steps.start(noise_step, noise.budget, linear, where / "noise", vctrl, band, overlap=overlap,
                              ring_steps=ring_steps, oscillator=oscillator)
        main_run, warm = steps.result(disturbing), steps.result(warming)

        start, lost = main_run["start"], main_run["lost"]
        show("lock_us", start["lock"] * 1e6)
        show("first_window_us", start["first_window"] * 1e6)
        show("precharge_settled", int(start["precharge"] is not None))
        if start["precharge"] is not None:
            show("precharge_us", start["precharge"] * 1e6)
        else:
            print("model bench: VCTRL and C1 were not within 1 mV of VHOLD at the first count window", file=sys.stderr)
        show("relock_us", main_run["relock"] * 1e6)
        show("ref_lost_latency_ns", lost["latency"] * 1e9)
        show("ref_lost_droop_mv", lost["droop"] * 1e3)
        show("ref_lost_dip_mv", lost["dip"] * 1e3)
        show("ref_relock_us", lost["relock"] * 1e6)
        held = warm["held"]
        show("temperature_ramp_locked", int(held["held"]))
        if warm["lock"] is not None:
            show("temperature_lock_us", warm["lock"] * 1e6)
        show("temperature_band", held["band"])
        show("temperature_vctrl_cold_v", held["vctrl_start"])
        show("temperature_vctrl_hot_v", held["vctrl_end"])

        clock = [run["periods"] for run in (main_run, warm)]
        show("min_period_ps", min(periods["clock"] for periods in clock) * 1e12)
        safe = [periods["quarter_safe"] for periods in clock if periods["quarter_safe"] is not None]
        running = [periods["quarter_running"] for periods in clock if periods["quarter_running"] is not None]
        if not safe or not running:
            raise BenchError("the runs hold no QUARTER period with SAFE high, or none with it low")
        show("quarter_min_safe_ns", min(safe) * 1e9)
        show("quarter_min_locked_ns", min(running) * 1e9)
        show("quarter_violations", sum(periods["violations"] for periods in clock))

        book = steps.result(booking)
    show("jitter_ps", book["jitter_ps"])
    show("frac_spur_dbc", book["frac_spur_dbc"])
    for name, value in book.items():
        # The ring's own CPU time is a difference of the children's rusage, which takes in every other
        # step that ended meanwhile, so it is shown only when the steps run one at a time.
        if name == "ring_cpu_s" and workers > 1:
            continue
        if name not in ("jitter_ps", "frac_spur_dbc", "cpu_s") and isinstance(value, (int, float)) and not isinstance(value, bool):
            show(f"noise_{name}", float(value))

    # CPU AND WALL TIME
    # The fit ends before any later step starts, so its CPU time stands alone. The lock point,
    # regulator, model runs and noise budget overlap and are only counted together.
    finished = cpu_seconds()
    show("measure_cpu_s", measured)
    show("tail_cpu_s", finished - begun - measured)
    show("bench_cpu_s", finished - begun)
    show("bench_wall_s", time.monotonic() - begun_wall)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cosim.CosimError, corner.FitError, ring.BenchError, regulator.BenchError, loop.BenchError,
            simulate.SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
