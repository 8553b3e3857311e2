#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import ring  # noqa: E402
import simulate  # noqa: E402

SEEDS = 30
SEED_WORKERS = 2              # unless GAZFA_WORKERS says otherwise, sized with the sign-off's slots
STRETCHES = (1.0, 2.0)        # settling time of a seed's run, of the lock run's
# 133 steps a cycle, which read seed spacing-01's worst error within 0.01 ps of the 2 ps step in
# two thirds of the time. A finer step where ngspice gives up in the transient, then the default
# sparse solver: with the offsets of seed spacing-23 KLU found no operating point at any step,
# and SPARSE 1.3 found it.
ATTEMPTS = ((3e-12, "klu"), (ring.FINE_STEPS[0], "klu"), (ring.FINE_STEPS[0], "sparse"))


class BenchError(RuntimeError):
    pass


# SEED RUN
def seed_deck(vdd, band, vctrl, step, seed, stretch=1.0):
    """The lock run's oscillator and divider, stopped after the measured cycles (no regulator step)."""
    period = 1 / ring.TARGET
    settle = 1.2 * ring.START_SETTLE * ring.slowing(vctrl) * stretch
    measured = settle + (ring.FINE_CYCLES + 1) * period
    body = ring.oscillator_netlist(vdd, vctrl, band, divider=True, loaded=True) + "\n" + ring.kicks([ring.KICK_AT])
    control = [f"tran {step:.3g} {measured:.5g} 0 {step:.3g}",
               "wrdata waves.txt " + " ".join(f"v(ph{k})" for k in range(8))]
    text = ring.transient_deck(f"spacing bench: seed {seed}, band {band}", body, control)
    return text, settle


def settled_edges(time, columns, level, settle, label):
    """Rising edges of the eight phases after settle, once each phase's periods agree as in the lock run."""
    if len(columns) != 8:
        raise BenchError(f"{label}: {len(columns)} phase waveforms, not 8")
    window = np.asarray(time) > settle
    edges = []
    for k, wave in enumerate(columns):
        found = measure.crossings(np.asarray(time)[window], np.asarray(wave)[window], level)
        if found.size < ring.PERIODS + 1:
            raise BenchError(f"{label}: phase {k} has {max(found.size - 1, 0)} periods after the settling time")
        periods = np.diff(found)
        if np.ptp(periods) > ring.SPREAD * np.mean(periods):
            raise BenchError(f"{label}: phase {k} has not settled, its periods spread by "
                             f"{100 * np.ptp(periods) / np.mean(periods):.2f}%")
        edges.append(found)
    return edges


def seed_run(vdd, band, vctrl, where, seed):
    """Spacings of one seed at the target. A seed whose ring is still settling runs once more with
    the settling time doubled, since an offset in the bias or the regulator can slow the start."""
    folder = where / seed
    for stretch in STRETCHES:
        name = seed if stretch == STRETCHES[0] else f"{seed}_again"
        for number, (step, solver) in enumerate(ATTEMPTS):
            text, settle = seed_deck(vdd, band, vctrl, step, seed, stretch)
            text, devices = mismatch.draw_for_bench(ring.with_solver(text, solver), seed)
            if ring.run_with_retry(text, folder, name, number == len(ATTEMPTS) - 1):
                break
        time, columns = simulate.read_wrdata(folder / "waves.txt")
        try:
            edges = settled_edges(time, columns, vdd / 2, settle, seed)
            break
        except BenchError as failure:
            if stretch == STRETCHES[-1]:
                raise
            print(f"{failure}; run again with the settling time doubled", file=sys.stderr)
    frequency = measure.frequency(edges[0])
    spacing = ring.at_target(ring.adjacent_spacing(edges, 1 / frequency), frequency)
    return {"seed": seed, "frequency": frequency, "spacing": spacing, "devices": devices, "stretch": stretch}


# FIGURES
def worst_pair(table, target=ring.TARGET):
    """(error, seed, phase) of the largest |spacing - period/8| over every seed and adjacent pair.

    table maps a seed name to its eight spacings at the target; phase k is the pair ph k to ph k+1.
    A tie goes to the first seed in name order, then the lowest phase."""
    if not table:
        raise BenchError("no seed to pick the worst spacing from")
    worst = None
    for seed in sorted(table):
        spacing = table[seed]
        if len(spacing) != 8:
            raise BenchError(f"{seed}: {len(spacing)} spacings, not 8")
        for phase, value in enumerate(spacing):
            error = abs(value - 1 / target / 8)
            if worst is None or error > worst[0]:
                worst = (error, seed, phase)
    return worst


def random_sigma(table, nominal):
    """Spread (s) of every adjacent spacing about its nominal value, over all seeds."""
    offsets = np.array([np.asarray(spacing) - np.asarray(nominal) for spacing in table.values()])
    if offsets.shape[0] < 2 or offsets.shape[1] != 8:
        raise BenchError("the spread needs two or more seeds of eight spacings")
    return float(np.std(offsets, ddof=1))


def write_seeds(where, runs, failures, nominal, note):
    """Table of the seeds in seeds.txt, each failed seed in its place with the reason, then the nominal run."""
    lines = {}
    for run in runs:
        error, _, _ = worst_pair({run["seed"]: run["spacing"]})
        lines[run["seed"]] = (f"{run['seed']}  {run['frequency'] / 1e9:.4f}  "
                              + "  ".join(f"{value * 1e12:6.3f}" for value in run["spacing"])
                              + f"  {error * 1e12:8.3f}  x{run['stretch']:g}")
    lines |= {seed: f"{seed}  failed: {failure}" for seed, failure in failures.items()}
    frequency, spacing = nominal
    rows = ["seed        GHz     " + "  ".join(f"ph{k}-{(k + 1) % 8}" for k in range(8)) + "  worst ps  settling"]
    rows += [lines[seed] for seed in sorted(lines)]
    rows.append(f"nominal     {frequency / 1e9:.4f}  " + "  ".join(f"{value * 1e12:6.3f}" for value in spacing)
                + f"  {ring.worst_error(spacing) * 1e12:8.3f}")
    rows.append(note)
    (where / "seeds.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)


def main():
    where = simulate.folder()
    vdd = simulate.corner_parameter("vdd")
    vtsigma = mismatch.vtsigma_from_environment()
    band, vctrl = ring.setting_for(ring.TARGET, where)

    # NOMINAL RUN
    result = ring.lock_run(vdd, band, vctrl, where, divider=True, name="nominal")
    nominal = ring.at_target(result["spacing"], result["frequency"])
    systematic = ring.worst_error(nominal)
    print(f"band {band}, VCTRL {vctrl:.4f} V, {result['frequency'] / 1e9:.4f} GHz", file=sys.stderr)

    # MISMATCH SEEDS
    seeds = mismatch.seed_names("spacing", SEEDS)
    before = mismatch.children_cpu()
    note = f"band {band}, VCTRL {vctrl:.4f} V, vtsigma {vtsigma * 1e3:.1f} mV for one fin at 20 nm"
    try:
        runs = mismatch.run_seeds(lambda seed: seed_run(vdd, band, vctrl, where, seed), seeds,
                                  mismatch.worker_count(default=SEED_WORKERS))
    except mismatch.SeedFailure as failure:
        write_seeds(where, list(failure.results.values()), failure.failures, (result["frequency"], nominal), note)
        raise
    seed_minutes = (mismatch.children_cpu() - before) / 60 / len(seeds)
    table = {run["seed"]: run["spacing"] for run in runs}
    error, worst_seed, worst_phase = worst_pair(table)
    low, high = mismatch.sigma_range(runs[0]["devices"])
    write_seeds(where, runs, {}, (result["frequency"], nominal),
                note + f", {len(runs[0]['devices'])} devices from {low * 1e3:.2f} to {high * 1e3:.2f} mV")

    print(f"band_in_use = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"lock_frequency_ghz = {result['frequency'] / 1e9:.4f}")
    for k, value in enumerate(nominal):
        print(f"spacing_ps_{k} = {value * 1e12:.3f}")
    print(f"systematic_error_ps = {systematic * 1e12:.3f}")
    print(f"vtsigma_mv = {vtsigma * 1e3:.2f}")
    print(f"device_sigma_min_mv = {low * 1e3:.3f}")
    print(f"device_sigma_max_mv = {high * 1e3:.3f}")
    print(f"seeds = {len(runs)}")
    print(f"random_sigma_ps = {random_sigma(table, nominal) * 1e12:.3f}")
    print(f"error_seed = {mismatch.seed_number(worst_seed)}")
    print(f"error_phase = {worst_phase}")
    print(f"seed_cpu_minutes = {seed_minutes:.2f}")
    print(f"error_ps = {error * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring.BenchError, simulate.SimulationError, measure.MeasureError,
            mismatch.MismatchError) as failure:
        print(f"spacing bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
