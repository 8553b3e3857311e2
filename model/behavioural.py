import math
import re
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

import linear_loop

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "gazfa_vco.osdi"

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import simulate  # noqa: E402

FIRST_CUT = linear_loop.filter_values(40e-6, 3e9)
LOCK_WINDOW = 20                              # reference cycles
LOCK_LIMIT = 5e-12                            # s
EDGE = 10e-12                                 # REF, UP and DN edges
MIN_DELAY = 1e-12                             # XSPICE refuses less


@dataclass
class LoopParameters:
    kvco: float = 3e9                         # Hz/V
    kvco2: float = 0.0                        # Hz/V^2
    f_hold: float = 2.5e9                     # Hz at VHOLD
    band: int = 8                             # code in use, the one f_hold and kvco belong to
    icp: float = 40e-6                        # A
    mismatch: float = 0.0                     # (Iup - Idn) / Icp
    regulator_pole: float = 50e6              # Hz
    divider_delay: float = 20e-12             # VCO edge to FB edge, s
    reset_delay: float = 40e-12               # PFD reset pulse, s
    r: float = FIRST_CUT["r"]
    c1: float = FIRST_CUT["c1"]
    c2: float = FIRST_CUT["c2"]
    vctrl0: float = 0.425                     # both capacitors at t = 0
    phase_error0: float = 100e-12             # first FB edge after its REF edge, s
    f_ref: float = 250e6
    n: int = 10
    vhold: float = 0.425
    vdd: float = 0.7

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{item.name} must be a finite number, not {value!r}")
        for name in ("kvco", "f_hold", "icp", "regulator_pole", "r", "c1", "c2", "f_ref", "vdd"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)!r}")
        if abs(self.mismatch) >= 1:
            raise ValueError(f"mismatch must lie within -1 to 1, not {self.mismatch!r}")
        if self.divider_delay < 2 * MIN_DELAY or self.reset_delay < 2 * MIN_DELAY:
            raise ValueError("divider_delay and reset_delay must be at least 2 ps")
        if int(self.band) != self.band or not 0 <= self.band <= 15:
            raise ValueError(f"band must be a code from 0 to 15, not {self.band!r}")
        if int(self.n) != self.n or self.n < 2:
            raise ValueError(f"n must be a whole number of at least 2, not {self.n!r}")
        if abs(self.phase_error0) >= 0.45 / self.f_ref:
            raise ValueError(f"phase_error0 must lie within 0.45 of a reference period, not {self.phase_error0!r}")


@dataclass
class LoopRun:
    reference: np.ndarray                     # REF rising edges, s
    errors: np.ndarray                        # FB edge minus REF edge, s, one a reference cycle
    counts: np.ndarray                        # FB edges in each reference period
    time: np.ndarray = field(repr=False)      # VCTRL samples, 1 ns apart
    vctrl: np.ndarray = field(repr=False)

    def locked(self):
        tail = self.errors[-LOCK_WINDOW:]
        return bool(tail.size == LOCK_WINDOW and np.all(np.abs(tail) < LOCK_LIMIT)
                    and np.all(self.counts[-LOCK_WINDOW:] == 1))

    def lock_time(self):
        """First REF edge from which every phase error stays under the limit, or None."""
        if not self.locked():
            return None
        outside = np.nonzero(np.abs(self.errors) >= LOCK_LIMIT)[0]
        return float(self.reference[0] if outside.size == 0 else self.reference[outside[-1] + 1])


# DECK
def pfd_netlist(vdd, reset_delay):
    """Two XSPICE flip-flops reset through an AND gate, with UP and DN bridged back to analog."""
    return f"""* PFD
APULLUP one logic_one
.model logic_one d_pullup(load=1e-15)
APULLDOWN zero logic_zero
.model logic_zero d_pulldown(load=1e-15)
AUP one ref_d zero reset_d up_d up_b flop
ADN one fb_d zero reset_d dn_d dn_b flop
.model flop d_dff(clk_delay={MIN_DELAY} set_delay={MIN_DELAY} reset_delay={MIN_DELAY} ic=0 rise_delay={MIN_DELAY} fall_delay={MIN_DELAY})
ARESET [up_d dn_d] reset_d reset_gate
.model reset_gate d_and(rise_delay={reset_delay - MIN_DELAY:.6e} fall_delay={MIN_DELAY})
ATOANALOG [up_d dn_d] [up dn] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise={EDGE} t_fall={EDGE})
"""


def deck(parameters, cycles, max_step=1e-12):
    p = parameters
    period = 1 / p.f_ref
    phase0 = 0.75                             # p0 low at t = 0, first rising edge a quarter cycle later
    first_edge = p.n // 2                     # the VCO edge that makes the first FB edge
    i_count = (-first_edge) % p.n
    fb_first = (first_edge + 1 - phase0) / p.f_hold + p.divider_delay
    ref_delay = fb_first - p.phase_error0 - EDGE / 2 - MIN_DELAY
    stop = ref_delay + (cycles + 0.5) * period
    up, down = p.icp * (1 + p.mismatch / 2), p.icp * (1 - p.mismatch / 2)
    regulator_c = 1 / (2 * math.pi * 1e3 * p.regulator_pole)
    bits = "\n".join(f"VB{bit} b{bit} 0 {p.vdd if int(p.band) >> bit & 1 else 0}" for bit in range(4))

    return f"""* GAZFA behavioural loop, generated by model/behavioural.py
.options method=trap

* REFERENCE
VREF ref 0 PULSE(0 {p.vdd} {ref_delay:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
AREF [ref] [ref_d] to_digital
.model to_digital adc_bridge(in_low={p.vdd / 2} in_high={p.vdd / 2} rise_delay={MIN_DELAY} fall_delay={MIN_DELAY})

{pfd_netlist(p.vdd, p.reset_delay)}
* PUMP
BPUMP 0 vctrl I = {up:.6e} * v(up) / {p.vdd} - {down:.6e} * v(dn) / {p.vdd}

* FILTER
RFILTER vctrl vc1 {p.r:.6e}
C1 vc1 0 {p.c1:.6e}
C2 vctrl 0 {p.c2:.6e}

* REGULATOR
EREGULATOR regulator_in 0 vctrl 0 1
RREGULATOR regulator_in vreg 1e3
CREGULATOR vreg 0 {regulator_c:.6e}

* OSCILLATOR
{bits}
NVCO vreg 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 0 vco
.model vco gazfa_vco f_hold={p.f_hold:.9e} kvco={p.kvco:.6e} kvco2={p.kvco2:.6e} band_fit={int(p.band)} vhold={p.vhold} phase0={phase0} vdd={p.vdd}

* DIVIDER
AP0 [p0] [p0_d] to_digital
ADIVIDER p0_d fb_d divider
.model divider d_fdiv(div_factor={int(p.n)} high_cycles={int(p.n) // 2} i_count={i_count} rise_delay={p.divider_delay - MIN_DELAY:.6e} fall_delay={p.divider_delay - MIN_DELAY:.6e})

.ic v(vctrl)={p.vctrl0} v(vc1)={p.vctrl0} v(regulator_in)={p.vctrl0} v(vreg)={p.vctrl0}

.control
pre_osdi {OSDI}
set num_threads=1
tran 1e-9 {stop:.6e} 0 {max_step:.3e} uic
rusage time
eprint ref_d fb_d > edges.txt
linearize v(vctrl)
wrdata vctrl.txt v(vctrl)
.endc
.end
"""


# EDGES
EVENT = re.compile(r"^\s*([-+0-9.eE]+)\s+([01XUxu])\S*\s+([01XUxu])\S*\s*$")


def read_edges(path):
    """Rising edges of the two event nodes of an eprint table."""
    path = Path(path)
    if not path.is_file():
        raise simulate.SimulationError(f"{path} is missing")
    rows = [EVENT.match(line) for line in path.read_text(errors="replace").splitlines()]
    rows = [(float(row[1]), row[2], row[3]) for row in rows if row]
    if len(rows) < 4:
        raise simulate.SimulationError(f"{path} holds no event table")
    rises = ([], [])
    for previous, current in zip(rows, rows[1:]):
        for column in (0, 1):
            if previous[column + 1] != "1" and current[column + 1] == "1":
                rises[column].append(current[0])
    return np.array(rises[0]), np.array(rises[1])


def phase_sequence(reference, feedback):
    """One phase error a reference cycle (FB late positive), and the FB edges counted within half a period of each REF edge."""
    kept, errors = measure.phase_errors(reference, feedback)
    if kept.size != reference.size:
        raise simulate.SimulationError(f"{reference.size - kept.size} reference cycles have no FB edge within half a period")
    period = np.median(np.diff(reference))
    counts = measure.edge_counts(np.append(reference, reference[-1] + period), feedback)
    return errors, counts


def run(parameters, folder, cycles=250, max_step=1e-12, name="loop"):
    if not OSDI.is_file():
        raise simulate.SimulationError(f"{OSDI} is missing; build it with make -C model")
    if int(cycles) != cycles or cycles < LOCK_WINDOW + 2:
        raise ValueError(f"cycles must be a whole number above {LOCK_WINDOW + 1}, not {cycles!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("edges.txt", "vctrl.txt"):
        (folder / stale).unlink(missing_ok=True)
    simulate.run_deck(deck(parameters, cycles, max_step), folder, name)

    reference, feedback = read_edges(folder / "edges.txt")
    if reference.size < cycles or feedback.size < cycles // 2:
        raise simulate.SimulationError(f"{reference.size} REF and {feedback.size} FB edges in a run of {cycles} cycles")
    errors, counts = phase_sequence(reference, feedback)
    time, (vctrl,) = simulate.read_wrdata(folder / "vctrl.txt")
    np.savetxt(folder / "phase_errors.csv", np.column_stack([reference, errors, counts]), delimiter=",",
               header="ref_edge_s,phase_error_s,fb_count", comments="")
    return LoopRun(reference, errors, counts, time, vctrl)
