"""Edge times, periods, phase errors and spurs from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _series(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses the level, linearly interpolated, on rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, signal = _series(time, signal)
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    span = np.where(after != before, after - before, 1.0)
    return time[index] + (level - before) / span * (time[index + 1] - time[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edges)


def frequency(edges, skip=0):
    """Mean frequency over the edges after the first `skip` ones."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        raise MeasureError("a frequency needs two edges after the skipped ones")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge's time minus the reference edge's (positive: feedback late).

    Reference edges with no feedback edge within half a reference period are left out."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase errors need two reference edges and a feedback edge")
    half = np.median(np.diff(reference)) / 2
    index = np.searchsorted(feedback, reference)
    left = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    right = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(left - reference) <= np.abs(right - reference), left, right)
    error = nearest - reference
    keep = np.abs(error) < half
    return reference[keep], error[keep]


def edge_counts(reference, feedback):
    """Feedback edges counted in each reference period (the lock detector's count)."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if reference.size < 2:
        raise MeasureError("counts need two reference edges")
    half = np.median(np.diff(reference)) / 2
    starts = reference[:-1] - half
    return np.searchsorted(feedback, starts + 2 * half) - np.searchsorted(feedback, starts)


def spur_dbc(edges, offset):
    """Level of the phase-modulation sidebands at the offset frequency, relative to the carrier.

    The edges' time error against a straight-line fit is projected on the offset frequency. A peak
    time deviation A at carrier f0 is a phase deviation beta = 2 pi f0 A, and each sideband of a
    small sinusoidal phase modulation is beta / 2 of the carrier."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise MeasureError("a spur needs at least 16 edges")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError("edge times must increase")
    index = np.arange(edges.size)
    fit = np.polyfit(index, edges, 1)
    carrier = 1.0 / fit[0]
    error = edges - np.polyval(fit, index)
    whole = int(np.floor((edges[-1] - edges[0]) * offset))
    if whole < 2:
        raise MeasureError("a spur needs at least two whole periods of the offset frequency")
    keep = edges <= edges[0] + whole / offset
    angle = 2 * np.pi * offset * edges[keep]
    error = error[keep] - np.mean(error[keep])
    amplitude = 2 * np.abs(np.mean(error * np.exp(-1j * angle)))
    beta = 2 * np.pi * carrier * amplitude
    return 20 * np.log10(max(beta / 2, 1e-15))
