#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings  # noqa: E402
from pfd import average_power  # noqa: E402
from simulate import SimulationError, corner_parameter, folder, header_lines, read_wrdata, run_deck  # noqa: E402

RATIO = 10
STAGES = 5
FREQUENCIES_GHZ = (1.0, 2.5, 4.0)
POWER_GHZ = 2.5
ILLEGAL = (0, 0, 1, 0, 0)  # slowest state to clear, 5 cycles by the logic alone
SETTLE_CYCLES = 12
MEASURED_PERIODS = 3


# STATE ANALYSIS
def johnson_next(state):
    return (1 - state[-1],) + tuple(state[:-1])


def legal_states(stages=STAGES):
    state, legal = (0,) * stages, set()
    for _ in range(2 * stages):
        legal.add(state)
        state = johnson_next(state)
    return legal


def recovery_cycles(states):
    """Clock edges until the sampled states are legal and follow the Johnson sequence from then on.

    states[0] is the state before the first clock edge."""
    states = [tuple(int(bit) for bit in state) for state in states]
    if len(states) < 2 * len(states[0]) + 1:
        raise MeasureError("too few states to see a whole legal cycle")
    legal = legal_states(len(states[0]))
    settled = None
    for index in range(len(states) - 1, -1, -1):
        follows = index == len(states) - 1 or states[index + 1] == johnson_next(states[index])
        if states[index] in legal and follows:
            settled = index
        else:
            break
    if settled is None or len(states) - settled < 2 * len(states[0]) + 1:
        raise MeasureError("the counter never settled into the legal sequence")
    return settled


def sample_states(time, bits, clock, level):
    """Logic state of the flip-flops at each falling clock edge, the first one before any rising edge."""
    sample_times = crossings(time, clock, level, "fall")
    first_rise = crossings(time, clock, level, "rise")
    if first_rise.size == 0 or sample_times.size == 0:
        raise MeasureError("the clock has no edges")
    start = np.array([0.5 * first_rise[0]])
    sample_times = np.concatenate([start, sample_times[sample_times > first_rise[0]]])
    return [tuple(int(np.interp(moment, time, bit) > level) for bit in bits) for moment in sample_times]


# EDGE FIGURES
def edges_per_period(clock_rises, out_rises):
    """Clock rising edges in each output period, from one output rise to the next."""
    clock_rises, out_rises = np.asarray(clock_rises), np.asarray(out_rises)
    if out_rises.size < 2:
        raise MeasureError("an output period needs two output edges")
    counts = np.searchsorted(clock_rises, out_rises[1:]) - np.searchsorted(clock_rises, out_rises[:-1])
    return counts


def worst_ratio(counts, target=RATIO):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no output period")
    return int(counts[np.argmax(np.abs(counts - target))])


def delays(clock_rises, out_rises):
    """Each output rise less the clock rise just before it."""
    clock_rises, out_rises = np.asarray(clock_rises), np.asarray(out_rises)
    index = np.searchsorted(clock_rises, out_rises) - 1
    if np.any(index < 0):
        raise MeasureError("an output rise comes before any clock rise")
    return out_rises - clock_rises[index]


def duty_cycle(time, signal, level, start):
    """High time over period, averaged over whole periods after start."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError("a duty cycle needs two rising edges")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasureError("an output period holds other than one falling edge")
        highs.append(inside[0] - begin)
    return float(np.mean(highs) / np.mean(np.diff(rises)))


# DECKS
def stop_time(frequency, cycles=None):
    cycles = cycles or SETTLE_CYCLES + (MEASURED_PERIODS + 1) * RATIO
    return (cycles + 0.5) / frequency * 1e-9


def deck(frequency, vdd, reset_ns=0.0, cycles=None):
    period = 1e-9 / frequency
    stop = stop_time(frequency, cycles)
    edge = 20e-12
    conditions = []
    for stage, bit in enumerate(ILLEGAL, start=1):
        conditions += [f"v(xdiv.q{stage})={vdd * bit}", f"v(xdiv.qb{stage})={vdd * (1 - bit)}"]
    if reset_ns > 0:
        reset = f"Vrst rstb 0 PWL(0 0 {reset_ns}n 0 {reset_ns + 0.02}n {{vdd}})"
    else:
        reset = "Vrst rstb 0 {vdd}"
    probes = " ".join(["v(clk)", "v(out)"] + [f"v(xdiv.q{stage})" for stage in range(1, STAGES + 1)] + ["i(vdiv)"])
    return f"""* divider bench, {frequency} GHz
{header_lines()}
.options method=trap
Vdd vdd 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}
{reset}

* clock source with real edges
* Keep the maximum step under the source's RC, because trap rings on a node with a
* shorter time constant and aborts at the fast corner.
Vsrc src 0 PULSE(0 {{vdd}} {period / 4} {edge} {edge} {period / 2 - edge} {period})
Rsrc src drive 1k
Csrc drive 0 10f
Nps bout drive vdd vdd pmos_lvt l=20n nfin=4
Nns bout drive 0 0 nmos_lvt l=20n nfin=4
Npm mux bout vdd vdd pmos_lvt l=20n nfin=2
Nnm mux bout 0 0 nmos_lvt l=20n nfin=2
Npi clk bout vdd vdd pmos_lvt l=20n nfin=2
Nni clk bout 0 0 nmos_lvt l=20n nfin=2
Cw1 bout 0 {{cwire}}
Cw2 clk 0 {{cwire}}
Cw3 mux 0 {{cwire}}

* divider and its PFD input load
Xdiv vdiv 0 clk rstb out divider
Npf fbb out vdd vdd pmos_lvt l=20n nfin=2
Nnf fbb out 0 0 nmos_lvt l=20n nfin=2
Cw4 fbb 0 {{cwire}}

.ic {" ".join(conditions)}
.tran 0.5p {stop} 0 {min(period / 200, 2e-12)}
.control
run
rusage time
wrdata divider.dat {probes}
.endc
.end
"""


def simulate(name, frequency, vdd, **options):
    where = folder()
    run_deck(deck(frequency, vdd, **options), where, name)
    (where / "divider.dat").replace(where / f"{name}.dat")
    time, columns = read_wrdata(where / f"{name}.dat")
    if time[-1] < 0.99 * stop_time(frequency, options.get("cycles")):
        raise SimulationError(f"{name} stopped at {time[-1] * 1e9:.2f} ns")
    return time, columns


def measure(frequency, vdd):
    time, columns = simulate(f"divider_{frequency:g}ghz", frequency, vdd)
    clock, out, bits, current = columns[0], columns[1], columns[2:2 + STAGES], columns[-1]
    level = vdd / 2
    states = sample_states(time, bits, clock, level)
    recovery = recovery_cycles(states)
    clock_rises = crossings(time, clock, level, "rise")
    start = clock_rises[recovery] if recovery < clock_rises.size else np.inf
    out_rises = crossings(time, out, level, "rise")
    out_rises = out_rises[out_rises > start]
    if out_rises.size < MEASURED_PERIODS:
        raise MeasureError(f"only {out_rises.size} output rises after recovery at {frequency} GHz")
    figures = {
        "ratio": worst_ratio(edges_per_period(clock_rises, out_rises)),
        "delay": float(np.mean(delays(clock_rises, out_rises))),
        "duty": duty_cycle(time, out, level, start),
        "recovery": recovery,
    }
    figures["power"] = average_power(time, current, out_rises[0], out_rises[-1], vdd)
    return figures


def reset_check(frequency, vdd):
    """From the illegal state with RSTB low for 2 ns, the count must start legal at the first edge."""
    cycles = int(2e-9 * frequency * 1e9) + 3 * RATIO
    time, columns = simulate("divider_reset", frequency, vdd, reset_ns=2.0, cycles=cycles)
    clock, bits = columns[0], columns[2:2 + STAGES]
    states = sample_states(time, bits, clock, vdd / 2)
    released = crossings(time, clock, vdd / 2, "rise")
    held = int(np.searchsorted(released, 2.02e-9))
    if any(state != (0,) * STAGES for state in states[1:held + 1]):
        raise MeasureError("reset did not clear the counter")
    return max(recovery_cycles(states) - held, 0)


def main():
    vdd = corner_parameter("vdd")
    try:
        results = {frequency: measure(frequency, vdd) for frequency in FREQUENCIES_GHZ}
        reset_recovery = reset_check(POWER_GHZ, vdd)
    except (SimulationError, MeasureError) as problem:
        print(f"divider bench failed: {problem}", file=sys.stderr)
        return 1

    for frequency in FREQUENCIES_GHZ:
        tag = f"{frequency:g}ghz".replace(".", "p")
        figures = results[frequency]
        print(f"divide_ratio_{tag} = {figures['ratio']}")
        print(f"delay_ps_{tag} = {figures['delay'] * 1e12:.2f}")
        print(f"duty_pct_{tag} = {figures['duty'] * 100:.2f}")
        print(f"recovery_cycles_{tag} = {figures['recovery']}")
    ratios = [results[frequency]["ratio"] for frequency in FREQUENCIES_GHZ]
    print(f"divide_ratio = {worst_ratio(ratios)}")
    print(f"delay_ps = {results[POWER_GHZ]['delay'] * 1e12:.2f}")
    print(f"duty_pct = {results[POWER_GHZ]['duty'] * 100:.2f}")
    print(f"recovery_cycles = {max(results[frequency]['recovery'] for frequency in FREQUENCIES_GHZ)}")
    print(f"reset_recovery_cycles = {reset_recovery}")
    print(f"power_uw = {results[POWER_GHZ]['power'] * 1e6:.2f}")
    return 0 if all(ratio == RATIO for ratio in ratios) else 1


if __name__ == "__main__":
    sys.exit(main())
