#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SYNTH = ROOT / "rtl" / "synth.sv"
PHASE_STEP = 50e-12
FRACTION_BITS = 20
CYCLES = 1 << 16                 # output cycles of a record
LINE_MARGIN_DB = 15              # a new line stands this far above its neighbourhood
NEIGHBOURHOOD = 64               # bins either side for the local median
LINES_KEPT_DB = 40               # undithered lines within this of the largest are followed
FLAT_TOP = (0.21557895, -0.41663158, 0.277263158, -0.083578947, 0.006947368)
MAIN_LOBE = 6                    # bins next to the carrier, where the detrended error's own lobe sits
KNOWN_PORTS = {"QUARTER", "RSTB", "SAFE", "FREQ", "RAMP_ENABLE", "RAMP_SHIFT", "DITHER_ENABLE", "DITHER_PAIRED",
               "DITHER", "I", "C"}
LEAD_GROUPS = 4                  # groups printed past the reset release
MODES = ("independent", "paired")

# the synth logic's dither generator
SEED = 0x9E3779B97F4A7C15
LFSR_BITS = 64
LFSR_MASK = 0xD800000000000000   # x^64 + x^63 + x^61 + x^60 + 1, shifted right
SIZE_BITS = 10


class InterleavingError(ValueError):
    pass


# FREQUENCY WORD
def word_of(freq):
    """24-bit FREQ word, I[23:20] and r[19:0], nearest to the value."""
    if not 10.0 <= freq < 16.0:
        raise InterleavingError(f"FREQ {freq!r} lies outside 10.0 to 15.999999")
    whole = int(freq)
    fraction = round((freq - whole) * (1 << FRACTION_BITS))
    if fraction == 1 << FRACTION_BITS:
        whole, fraction = whole + 1, 0
    return whole << FRACTION_BITS | fraction


def value_of(word):
    return (word >> FRACTION_BITS) + (word & ((1 << FRACTION_BITS) - 1)) / (1 << FRACTION_BITS)


# PERIOD SEQUENCES
def mirror_steps(word, cycles=CYCLES):
    """Phase steps of each output cycle from a Python copy of the fraction accumulator, without dither."""
    if cycles < 2:
        raise InterleavingError("a sequence needs two cycles or more")
    whole, fraction = word >> FRACTION_BITS, word & ((1 << FRACTION_BITS) - 1)
    increments = np.full(cycles, fraction, dtype=np.int64)
    carries = np.diff(np.concatenate([[0], np.cumsum(increments) >> FRACTION_BITS]))
    return whole + carries


def advance(state):
    """The dither LFSR one logic cycle on, a whole register of shifts."""
    for _ in range(LFSR_BITS):
        state = (state >> 1) ^ (LFSR_MASK if state & 1 else 0)
    return state


def magnitude_of(dither):
    if not 0 <= dither < 1:
        raise InterleavingError(f"the dither magnitude must lie from 0 to 1, not {dither!r}")
    return round(dither * (1 << FRACTION_BITS))


def mode_check(mode):
    if mode not in MODES:
        raise InterleavingError(f"dither mode {mode!r}, not one of {', '.join(MODES)}")
    return mode == "paired"


def replay_steps(word, cycles=CYCLES, dither=0.0, mode="independent", seed=SEED):
    """Phase steps of each output cycle from a bit-exact copy of the synth logic at a fixed word, ramp off.

    It follows the logic's registers from the first group after its reset: the LFSR, the four sizes
    drawn with the last word's bound, their signs, that bound and the accumulator."""
    if cycles < 2:
        raise InterleavingError("a sequence needs two cycles or more")
    paired = mode_check(mode)
    one = 1 << FRACTION_BITS
    whole, fraction = word >> FRACTION_BITS, word & (one - 1)
    bound = min(magnitude_of(dither), fraction, one - fraction)
    lfsr, limit, accumulator = seed, 0, 0
    sizes, signs = [0] * 4, [0] * 4
    steps = []
    while len(steps) < cycles:
        total = accumulator
        for k in range(4):
            source = k & 2 if paired else k
            offset = min(sizes[source], bound)
            lower = signs[source] ^ (k & 1) if paired else signs[k]
            carried = total >> FRACTION_BITS
            total += fraction - offset if lower else fraction + offset
            steps.append(whole + (total >> FRACTION_BITS) - carried)
        accumulator = total & (one - 1)
        for k in range(4):
            draw = lfsr >> (11 * k)
            sizes[k] = ((2 * (draw & ((1 << SIZE_BITS) - 1)) + 1) * limit) >> (SIZE_BITS + 1)
            signs[k] = draw >> SIZE_BITS & 1
        limit = bound
        lfsr = seed if lfsr == 0 else advance(lfsr)
    return np.array(steps[:cycles])


def synth_ports(source=SYNTH):
    """Port names of module synth."""
    text = Path(source).read_text()
    match = re.search(r"module\s+synth\s*(?:#\s*\(.*?\))?\s*\((.*?)\);", text, re.S)
    if not match:
        raise InterleavingError(f"{source} has no module synth")
    body = re.sub(r"//[^\n]*", "", match[1])
    return set(re.findall(r"\b(?:input|output)\s+(?:logic|wire|reg)?\s*(?:\[[^\]]*\]\s*)?(\w+)", body))


DRIVER = """`timescale 1ps / 1ps
module interleaving_driver;
    logic        quarter = 1'b0;
    logic        rstb = 1'b0;
    logic [3:0]  integer_part;
    logic [3:0]  carries;

    synth dut (
        .QUARTER      (quarter),
        .RSTB         (rstb),
        .SAFE         (1'b0),
        .FREQ         (24'h{word:06X}),
        .RAMP_ENABLE  (1'b0),
        .RAMP_SHIFT   (5'd0),
        .DITHER_ENABLE(1'b{enable}),
        .DITHER_PAIRED(1'b{paired}),
        .DITHER       (20'h{dither:05X}),
        .I            (integer_part),
        .C            (carries)
    );

    always #1000 quarter = ~quarter;

    initial begin
        #1500 rstb = 1'b1;
        repeat ({groups}) begin
            @(posedge quarter) #1;
            $display("group %b %b", integer_part, carries);
        end
        $finish;
    end
endmodule
"""


def rtl_steps(word, folder, cycles=CYCLES, dither=0.0, source=SYNTH, mode="independent"):
    """Phase steps of each output cycle from the synth logic itself, run in Icarus, ramp off.

    dither is the magnitude D as a fraction of one phase step, and zero turns the dither off."""
    ports = synth_ports(source)
    if ports != KNOWN_PORTS:
        raise InterleavingError(f"module synth has ports {sorted(ports)}, and the driver knows {sorted(KNOWN_PORTS)}")
    paired = mode_check(mode)
    magnitude = magnitude_of(dither)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    groups = -(-cycles // 4) + LEAD_GROUPS
    tag = f"{word:06x}_{magnitude:05x}_{mode}"
    driver = folder / f"interleaving_{tag}.sv"
    driver.write_text(DRIVER.format(word=word, enable=int(magnitude > 0), paired=int(paired), dither=magnitude,
                                    groups=groups))
    image = folder / f"interleaving_{tag}.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(driver), str(source)],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                                cwd=folder, timeout=600)
    except FileNotFoundError as missing:
        raise InterleavingError(f"Icarus is not installed: {missing}") from None
    except subprocess.CalledProcessError as failure:
        raise InterleavingError(f"Icarus failed: {(failure.stderr or failure.stdout).strip()[:300]}") from None
    (folder / f"interleaving_{tag}.log").write_text(result.stdout)
    found = re.findall(r"^group ([01xz]{4}) ([01xz]{4})$", result.stdout, re.M)
    if len(found) != groups:
        raise InterleavingError(f"the driver printed {len(found)} groups, not {groups}")
    if any(set(integer_part + carries) - {"0", "1"} for integer_part, carries in found):
        raise InterleavingError("the synth logic gave an unknown integer or carry")

    # The reset word (I = 15, every carry set) stands until the synchronised reset lets go.
    lead = 0
    while lead < len(found) and found[lead] == ("1111", "1111"):
        lead += 1
    if lead == 0 or lead > LEAD_GROUPS:
        raise InterleavingError(f"the synth logic left reset after {lead} groups, not 1 to {LEAD_GROUPS}")
    steps = []
    for integer_part, carries in found[lead:]:
        # C[0] belongs to the first output cycle of the group
        steps += [int(integer_part, 2) + int(bit) for bit in reversed(carries)]
    if len(steps) < cycles:
        raise InterleavingError(f"only {len(steps)} output cycles after reset, not {cycles}")
    return np.array(steps[:cycles])


# TIME ERROR AND SPURS
def time_error(steps, freq, phase_step=PHASE_STEP):
    """Edge time minus the ideal clock of period FREQ x phase_step, for every output edge."""
    steps = np.asarray(steps)
    if steps.ndim != 1 or steps.size < 2 or not np.all(np.isfinite(steps)):
        raise InterleavingError("steps must be a sequence of two or more numbers")
    if not freq > 0:
        raise InterleavingError("FREQ must be positive")
    edges = np.concatenate([[0.0], np.cumsum(steps.astype(float))]) * phase_step
    return edges - np.arange(edges.size) * freq * phase_step


def line_spectrum(error, period):
    """Offset frequency (Hz) and sideband level (dBc) of the phase modulation in each bin.

    The error is detrended and windowed, and a bin's amplitude is read as a sinusoid's. The
    flat-top window keeps a line's level within 0.02 dB wherever it falls between bins. A peak time deviation A gives a phase deviation beta = 2 pi A / period, and
    each sideband is beta / 2 of the carrier."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 64 or not np.all(np.isfinite(error)):
        raise InterleavingError("a spectrum needs 64 or more finite time errors")
    if not period > 0:
        raise InterleavingError("the period must be positive")
    index = np.arange(error.size)
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    n = error.size
    angle = 2 * np.pi * index / (n - 1)
    window = sum(weight * np.cos(k * angle) for k, weight in enumerate(FLAT_TOP))
    amplitude = 2 * np.abs(np.fft.rfft(error * window)) / np.sum(window)
    offset = np.fft.rfftfreq(n, period)
    level = 20 * np.log10(np.maximum(np.pi * amplitude / period, 1e-15))
    return offset[MAIN_LOBE:], level[MAIN_LOBE:]


def largest_spur(error, period, lines_of=None):
    """Level (dBc) and offset (Hz) of the largest line in the time error's spectrum.

    Without lines_of every bin is a candidate. With it (the undithered error of the same word)
    the candidates are that sequence's own lines, read in this spectrum, and any bin standing
    LINE_MARGIN_DB above the median of its neighbours, so that the noise of a dither is not
    taken for a spur."""
    offset, level = line_spectrum(error, period)
    if lines_of is None:
        best = int(np.argmax(level))
        return float(level[best]), float(offset[best])
    reference_offset, reference_level = line_spectrum(lines_of, period)
    if reference_offset.size != offset.size:
        raise InterleavingError("the two sequences must be of equal length")
    candidates = reference_level >= reference_level.max() - LINES_KEPT_DB
    padded = np.pad(level, NEIGHBOURHOOD, mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * NEIGHBOURHOOD + 1)
    candidates |= level >= np.median(windows, axis=1) + LINE_MARGIN_DB
    best = int(np.argmax(np.where(candidates, level, -np.inf)))
    return float(level[best]), float(offset[best])


def noise_density(error, period, offset, width=0.2):
    """Single-sideband phase noise (dBc/Hz) of the time error near an offset, from bins within +-width of it."""
    error = np.asarray(error, dtype=float)
    index = np.arange(error.size)
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    window = np.hanning(error.size)
    spectrum = np.abs(np.fft.rfft(error * window)) ** 2 / (np.sum(window**2) / period) * 2
    frequency = np.fft.rfftfreq(error.size, period)
    near = np.abs(frequency / offset - 1) <= width
    if not near.any():
        raise InterleavingError(f"no bin lies near {offset / 1e6:.3g} MHz")
    phase = (2 * np.pi / period) ** 2 * np.mean(spectrum[near])
    return float(10 * np.log10(phase / 2))


# BOOK
def book(folder, freq=10.1, dither=0.1, cycles=CYCLES, mode="independent"):
    """The deterministic book at one FREQ: interleaving without dither, and the largest spur with the dither
    of the given mode."""
    word = word_of(freq)
    exact = value_of(word)
    period = exact * PHASE_STEP
    plain = rtl_steps(word, folder, cycles)
    if not np.array_equal(plain, mirror_steps(word, cycles)):
        raise InterleavingError("the synth logic and the Python accumulator disagree without dither")
    dithered = rtl_steps(word, folder, cycles, dither, mode=mode)
    if not np.array_equal(dithered, replay_steps(word, cycles, dither, mode)):
        raise InterleavingError(f"the synth logic and its Python replay disagree with the {mode} dither")
    if set(np.unique(dithered)) - {word >> FRACTION_BITS, (word >> FRACTION_BITS) + 1}:
        raise InterleavingError("a dithered step is neither I nor I + 1")

    error = time_error(plain, exact)
    error_dithered = time_error(dithered, exact)
    spur, spur_offset = largest_spur(error, period)
    frac, frac_offset = largest_spur(error_dithered, period, lines_of=error)
    return {"word": word, "freq": exact,
            "short_ps": float(np.min(plain) * PHASE_STEP * 1e12), "long_ps": float(np.max(plain) * PHASE_STEP * 1e12),
            "interleave_pp_ps": float(np.ptp(error) * 1e12), "interleave_spur_dbc": spur,
            "interleave_spur_mhz": spur_offset / 1e6, "frac_spur_dbc": frac, "frac_spur_mhz": frac_offset / 1e6,
            "dithered_pp_ps": float(np.ptp(error_dithered) * 1e12),
            "dithered_mean_error": float(np.mean(dithered) - exact),
            "dither_noise_1mhz_dbc_hz": noise_density(error_dithered, period, 1e6)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deterministic book of the synthesizer at one FREQ.")
    parser.add_argument("--freq", type=float, default=10.1)
    parser.add_argument("--dither", type=float, default=0.1, help="magnitude D, of one phase step")
    parser.add_argument("--mode", choices=MODES, default="independent", help="dither mode of the synth logic")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="output cycles of the record")
    parser.add_argument("--folder", default=str(ROOT / "build" / "interleaving"))
    args = parser.parse_args(argv)
    try:
        figures = {name: value for name, value in book(args.folder, args.freq, args.dither, args.cycles, args.mode).items()
                   if name != "word"}
    except InterleavingError as failure:
        print(f"interleaving failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
