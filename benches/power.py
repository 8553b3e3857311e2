#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import power_logic  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

REFERENCE = loop.REFERENCE
TARGET = loop.TARGET
OUTPUT_PERIOD = 500e-12       # FREQ 10.0, ten phases of 50 ps
PERIOD_TOLERANCE = 5e-12      # every CLK_OUT period in the window
PHASE_TOLERANCE = loop.TOLERANCE

# In lock at FREQ 10.0 the synth logic launches I = 10 and C = 0 at every QUARTER edge: the word is
# 0xA00000, so its fraction r is 0, no carry ever rises, the dither bound min(D, r, 1 - r) is 0 and
# the ramp holds at the target. The pins are therefore held at that word.
INTEGER = 10
CARRIES = 0

RELEASE = loop.RELEASE        # RSTB, once the kicked ring has settled
OPEN_LOOP = 8e-9              # open-loop run after the release
FREQUENCY_WINDOW = 6e-9       # ring frequency over the end of the open-loop run
SETTLE_CYCLES = 2             # REF cycles from the first REF edge before the average starts
AVERAGE_CYCLES = 4
TAIL = 0.3e-9                 # past the last averaged REF edge
LOAD_FINS = 2                 # next-stage inverter on CLK_OUT, QUARTER and FB

SUPPLIES = ["bias", "pfd", "pump", "regulator", "buffers", "divider", "synthesizer"]
BLOCKS = ["ring", "regulator", "buffers", "pump", "pfd", "divider", "bias", "synthesizer"]
BLOCK_SUPPLY = {"xbias": "bias", "xpfd": "pfd", "xpump": "pump", "xregulator": "regulator",
                "xdivider": "divider", "xsynthesizer": "synthesizer"}
BUFFER = re.compile(r"(?i)^xbuffer[0-7]$")
ISOLATING = re.compile(r"(?i)^np_iso[0-7]$")  # the PMOS of the isolating inverters that the buffers drive
VDD_TOKEN = re.compile(r"(?i)(?<![\w.])vdd(?![\w.])")


class BenchError(RuntimeError):
    pass


# SPLIT SUPPLIES
def split_supplies(text):
    """A copy of the gazfa subcircuit in which every block's VDD pin is a port of its own.

    The copy is named gazfa_split. Its VDD port gives way to VDD_BIAS, VDD_PFD and so on, in the
    order of SUPPLIES, and the ring's supply leaves the regulator's VREG through the new ports VREG
    and VREG_RING. The isolating inverters count with the buffers that they load."""
    found = re.search(r"(?ims)^\.subckt\s+gazfa\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise BenchError("no .subckt gazfa ... .ends in the IP netlist")
    ports = found.group(1).split()
    if [port.upper() for port in ports].count("VDD") != 1:
        raise BenchError("the gazfa subcircuit must have exactly one VDD port")
    supplies = [f"VDD_{name.upper()}" for name in SUPPLIES]
    new_ports = []
    for port in ports:
        new_ports += supplies if port.upper() == "VDD" else [port]
    new_ports += ["VREG", "VREG_RING"]

    lines, seen = [], {}
    for line in found.group(2).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            lines.append(line)
            continue
        if stripped.startswith("+"):
            raise BenchError("continuation lines in the gazfa subcircuit are not handled")
        code, comment = re.match(r"^(.*?)(\s+[;$]\s.*)?$", line).groups()
        tokens = code.split()
        name = tokens[0].lower()
        if name == "xring":
            if tokens[1].lower() != "vreg":
                raise BenchError("the ring's first pin is not VREG")
            tokens[1] = "VREG_RING"
            block = "ring"
        elif ISOLATING.match(name):
            if not any(VDD_TOKEN.fullmatch(token) for token in tokens):
                raise BenchError(f"{tokens[0]} is not on VDD")
            tokens = ["VDD_BUFFERS" if VDD_TOKEN.fullmatch(token) else token for token in tokens]
            block = "buffers"
        elif name in BLOCK_SUPPLY or BUFFER.match(name):
            block = BLOCK_SUPPLY.get(name, "buffers")
            if tokens[1].upper() != "VDD":
                raise BenchError(f"the first pin of {tokens[0]} is not VDD")
            tokens[1] = f"VDD_{block.upper()}"
        else:
            block = None
        if any(VDD_TOKEN.fullmatch(token) for token in tokens):
            raise BenchError(f"{tokens[0]} is on VDD but belongs to no supply of the split")
        if block:
            seen[block] = seen.get(block, 0) + 1
        lines.append(" ".join(tokens) + (comment or ""))

    expected = {name: 1 for name in SUPPLIES + ["ring"]} | {"buffers": 16}
    if seen != expected:
        raise BenchError(f"the split found the blocks {seen}, expected {expected}")
    return "\n".join([".subckt gazfa_split " + " ".join(new_ports)] + lines + [".ends gazfa_split", ""]), new_ports


# NETLIST
def instance(ports):
    nets = {"VSS": "0"}
    return "xgazfa " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + " gazfa_split"


def held(name, level):
    return [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 1k", f"cwire_{name} {name} 0 {{cwire}}"]


def bench_netlist(vdd, band, ports, reference_delay, pump_on=True):
    """The whole IP on split supplies, its pins driven through 1 kohm, REF through the loop bench's source."""
    period = 1 / REFERENCE
    lines = ["* SUPPLIES"]
    lines += [f"vsupply_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    lines += ["vring vreg vreg_ring 0", "vloads vdd_loads 0 {vdd}", "", "* PINS"]
    lines += held("en", "{vdd}") + held("pump_en", "{vdd}" if pump_on else 0) + held("hold", 0) + held("safe", 0)
    lines += [f"vrstb rstb_source 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 20e-12:.4g} {{vdd}})",
              "rrstb rstb_source rstb 1k", "cwire_rstb rstb 0 {cwire}"]
    for bit in range(4):
        lines += held(f"b{bit}", "{vdd}" if band >> bit & 1 else 0)
        lines += held(f"i{bit}", "{vdd}" if INTEGER >> bit & 1 else 0)
        lines += held(f"c{bit}", "{vdd}" if CARRIES >> bit & 1 else 0)
    if reference_delay is None:
        lines.append("vreference reference_source 0 0")
    else:
        lines.append(f"vreference reference_source 0 pulse(0 {{vdd}} {reference_delay:.6g} {loop.EDGE:.3g} "
                     f"{loop.EDGE:.3g} {period / 2 - loop.EDGE:.6g} {period:.6g})")
    lines += [f"rreference reference_source ref {loop.SOURCE_OHMS}", "cwire_ref ref 0 {cwire}", "", "* IP",
              instance(ports), "", "* NEXT STAGES"]
    for net in ("clk_out", "quarter", "fb"):
        lines += [f"Nload_p_{net} {net}_load {net} vdd_loads vdd_loads pmos_lvt l=20n nfin={LOAD_FINS}",
                  f"Nload_n_{net} {net}_load {net} 0 0 nmos_lvt l=20n nfin={LOAD_FINS}",
                  f"cwire_{net} {net} 0 {{cwire}}", f"cwire_{net}_load {net}_load 0 {{cwire}}"]
    return "\n".join(lines)


SAVED = (["v(ref)", "v(fb)", "v(clk_out)", "v(quarter)", "v(xgazfa.ph0)", "v(vreg)", "v(vctrl)", "i(vring)"]
         + [f"i(vsupply_{name})" for name in SUPPLIES])
NAMES = ["ref", "fb", "clk_out", "quarter", "ph0", "vreg", "vctrl", "ring"] + SUPPLIES


def bench_deck(vdd, band, vctrl, ports, split_file, reference_delay, stop, step, pump_on=True):
    pfd = "xgazfa.xpfd"
    idle = " ".join([f"v({pfd}.{node})=0" for node in ("ua", "da", "ulb", "dlb")]
                    + [f"v({pfd}.{node})={vdd}" for node in ("upi", "dni", "ul", "dl", "rstd")]
                    + ["v(xgazfa.up)=0", "v(xgazfa.dn)=0", f"v(xgazfa.upb)={vdd}", f"v(xgazfa.dnb)={vdd}"])
    start = (f".ic v(xgazfa.p0)=0 v(xgazfa.p4)={vctrl:.5f} v(xgazfa.p1)=0 v(xgazfa.p5)={vctrl:.5f} "
             f"v(vctrl)={vctrl:.5f} v(xgazfa.xfilter.vc1)={vctrl:.5f} v(vreg)={vctrl:.5f} {idle}")
    control = ["set num_threads=1", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", "rusage time",
               "wrdata waves.txt " + " ".join(SAVED)]
    includes = [simulate.header_lines(), f'.include "{ROOT / "spice" / "synthesizer.sp"}"', f'.include "{split_file}"']
    return "\n\n".join([f"power bench: whole IP at FREQ 10.0, band {band}", "\n".join(includes),
                        ".options method=trap reltol=1e-4 rshunt=1e9",
                        bench_netlist(vdd, band, ports, reference_delay, pump_on), start,
                        ".control\n" + "\n".join(control) + "\n.endc\n.end"])


def run(deck_at, where, name):
    """Run at the loop bench's step for the corner, finer where ngspice gives up; waveforms and CPU seconds."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop.run_steps(deck_at, where, name, minutes=40)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    time, columns = simulate.read_wrdata(where / "waves.txt")
    if len(columns) != len(NAMES):
        raise BenchError(f"{where / 'waves.txt'} holds {len(columns)} waveforms, not {len(NAMES)}")
    return time, dict(zip(NAMES, columns)), seconds


# LOCK POINT
def open_loop_edges(time, wave, vdd, stop):
    """Ring frequency over the end of the open-loop run and the divider's first rising edge after RSTB."""
    output = measure.crossings(time, wave["ph0"], vdd / 2)
    output = output[output > stop - FREQUENCY_WINDOW]
    periods = measure.periods(output)
    if np.ptp(periods) > ring.SPREAD * np.mean(periods):
        raise BenchError(f"the open-loop ring has not settled (periods spread {np.ptp(periods) * 1e12:.2f} ps)")
    feedback = measure.crossings(time, wave["fb"], vdd / 2)
    feedback = feedback[feedback > RELEASE]
    if feedback.size == 0:
        raise BenchError("the divider gave no rising edge in the open-loop run")
    return measure.frequency(output), float(feedback[0])


def corrected_setting(vctrl, gain, frequency, first_edge):
    """VCTRL for 2.5 GHz on the IP deck, and the first FB edge moved to match.

    The ring runs from the start of the run, so its edges up to the first FB edge scale with the period."""
    return vctrl + (TARGET - frequency) / gain, first_edge * frequency / TARGET


# FIGURES
def cycle_average(time, values, edges, first, count):
    """Mean of the waveform from edge `first` to edge `first + count`, trapezoids cut at the edge times."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if count < 1 or first < 0 or first + count > edges.size - 1:
        raise BenchError(f"an average over edges {first} to {first + count} needs {first + count + 1} edges, "
                         f"the record holds {edges.size}")
    start, stop = edges[first], edges[first + count]
    if start < time[0] or stop > time[-1]:
        raise BenchError("the averaging window runs past the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def block_powers(averages, vdd):
    """Power (W) of each block from the averaged supply currents (A, ngspice's sign) and the ring's VREG power.

    averages holds i(vsupply_NAME) for every supply, and ring_power, the mean of i(vring) x VREG. The
    ring draws from VREG, which the regulator makes from its own VDD, so the regulator is charged its VDD
    power less the ring's."""
    found = {name: -averages[name] * vdd for name in SUPPLIES}
    found["ring"] = averages["ring_power"]
    found["regulator"] -= found["ring"]
    for name, value in found.items():
        if not value > 0:
            raise BenchError(f"the {name} draws {value * 1e3:.4f} mW, which is not a load")
    return found


def lock_check(reference, feedback, clock, start, stop):
    """Raise unless REF and FB stay within the phase tolerance, one FB edge a REF cycle, and every CLK_OUT
    period is 500 ps, over the REF cycles from start to stop."""
    times, errors = measure.phase_errors(reference, feedback)
    keep = (times >= start) & (times <= stop)
    cycles = int(round((stop - start) * REFERENCE))
    if np.count_nonzero(keep) < cycles + 1:
        raise BenchError(f"{np.count_nonzero(keep)} REF edges of the window have an FB edge, {cycles + 1} needed")
    worst = float(np.max(np.abs(errors[keep])))
    if worst > PHASE_TOLERANCE:
        raise BenchError(f"not in lock: FB is {worst * 1e12:.2f} ps from REF in the window")
    window = reference[(reference >= start) & (reference <= stop)]
    counts = measure.edge_counts(window, feedback)
    if np.any(counts != 1):
        raise BenchError("not in lock: a REF cycle of the window holds other than one FB edge")
    edges = np.asarray(clock, dtype=float)
    periods = np.diff(edges[(edges >= start) & (edges <= stop)])
    if periods.size < 8 * cycles - 1:
        raise BenchError(f"{periods.size} CLK_OUT periods in the window, {8 * cycles - 1} expected")
    off = float(np.max(np.abs(periods - OUTPUT_PERIOD)))
    if off > PERIOD_TOLERANCE:
        raise BenchError(f"a CLK_OUT period is {off * 1e12:.2f} ps from {OUTPUT_PERIOD * 1e12:.0f} ps")
    return worst, off


def table(powers, logic):
    rows = ["block         power_mw   source"]
    for name in BLOCKS:
        rows.append(f"{name:12s}  {powers[name] * 1e3:8.4f}   schematic, whole IP in lock at FREQ 10.0")
    rows.append(f"{'logic':12s}  {logic * 1e3:8.4f}   OpenSTA on the placed logic with its clock tree, "
                "simulated activity")
    rows.append(f"{'total':12s}  {(sum(powers.values()) + logic) * 1e3:8.4f}")
    return "\n".join(rows) + "\n"


# BENCH
def ip_runs(where, vdd, band, vctrl, gain):
    """Open-loop run at the preset, then the closed loop from the corrected lock point; powers and figures."""
    split_text, ports = split_supplies((ROOT / "spice" / "gazfa.sp").read_text())
    split_file = where / "gazfa_split.sp"
    split_file.write_text(split_text)

    stop = RELEASE + OPEN_LOOP
    time, wave, open_seconds = run(lambda step: bench_deck(vdd, band, vctrl, ports, split_file, None, stop, step,
                                                           pump_on=False), where / "open_loop", "open_loop")
    frequency, first_edge = open_loop_edges(time, wave, vdd, stop)
    locked_vctrl, edge = corrected_setting(vctrl, gain, frequency, first_edge)

    reference_delay = edge - loop.EDGE / 2
    stop = edge + (SETTLE_CYCLES + AVERAGE_CYCLES) / REFERENCE + TAIL
    time, wave, seconds = run(lambda step: bench_deck(vdd, band, locked_vctrl, ports, split_file, reference_delay,
                                                      stop, step), where / "lock", "lock")
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")

    level = vdd / 2
    reference = measure.crossings(time, wave["ref"], level)
    feedback = measure.crossings(time, wave["fb"], level)
    clock = measure.crossings(time, wave["clk_out"], level)
    if reference.size < SETTLE_CYCLES + AVERAGE_CYCLES + 1:
        raise BenchError(f"{reference.size} REF edges in the run, {SETTLE_CYCLES + AVERAGE_CYCLES + 1} needed")
    start, end = reference[SETTLE_CYCLES], reference[SETTLE_CYCLES + AVERAGE_CYCLES]
    worst, off = lock_check(reference, feedback, clock, start, end)

    def average(values):
        return cycle_average(time, values, reference, SETTLE_CYCLES, AVERAGE_CYCLES)

    averages = {name: average(wave[name]) for name in SUPPLIES}
    averages["ring_power"] = average(wave["ring"] * wave["vreg"])
    figures = {"vctrl_preset_v": vctrl, "vctrl_start_v": locked_vctrl, "open_loop_ghz": frequency / 1e9,
               "vreg_v": average(wave["vreg"]), "worst_phase_error_ps": worst * 1e12,
               "worst_period_error_ps": off * 1e12, "open_loop_cpu_s": open_seconds, "lock_cpu_s": seconds,
               "lock_run_ns": stop * 1e9}
    return block_powers(averages, vdd), figures


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")

    logic = power_logic.logic_power(where / "logic")
    band, vctrl, gain = ring.setting_with_gain(TARGET, where / "search")
    powers, figures = ip_runs(where, vdd, band, vctrl, gain)

    analog = sum(powers.values())
    (where / "power.txt").write_text(table(powers, logic["total"]))
    print(table(powers, logic["total"]), file=sys.stderr)
    print(f"total_mw = {(analog + logic['total']) * 1e3:.4f}")
    for name in BLOCKS:
        print(f"power_{name}_mw = {powers[name] * 1e3:.4f}")
    print(f"power_logic_mw = {logic['total'] * 1e3:.4f}")
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"logic_annotated_pins = {logic['annotated']}")
    print(f"logic_pins = {logic['pins']}")
    print(f"logic_cells = {logic['cells']}")
    print(f"band_in_use = {band}")
    print(f"gain_ghz_per_v = {gain / 1e9:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"average_cycles = {AVERAGE_CYCLES}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring.BenchError, loop.BenchError, power_logic.LogicPowerError, simulate.SimulationError,
            measure.MeasureError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
