"""Edges, periods, phase and frequency error, and power from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(edges, count):
    """Mean frequency over the last count periods of an edge list."""
    edges = np.asarray(edges, dtype=float)
    if count < 1 or edges.size < count + 1:
        raise MeasureError(f"need {count + 1} edges, have {edges.size}")
    return count / (edges[-1] - edges[-1 - count])


def pair_edges(reference, feedback):
    """Pair each feedback edge with the nearest reference edge; returns fb - ref for each pair.

    Feedback edges more than half a reference period outside the reference edges have no
    partner and are dropped.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2:
        raise MeasureError("too few edges to pair")
    half = np.median(np.diff(reference)) / 2
    feedback = feedback[(feedback > reference[0] - half) & (feedback < reference[-1] + half)]
    if feedback.size < 1:
        raise MeasureError("no feedback edge near the reference edges")
    index = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    left, right = reference[index - 1], reference[index]
    nearest = np.where(feedback - left < right - feedback, left, right)
    return feedback - nearest


def phase_error(reference, feedback, count):
    """Mean of fb - ref over the last count feedback edges (positive: feedback late)."""
    errors = pair_edges(reference, feedback)
    if errors.size < count:
        raise MeasureError(f"need {count} feedback edges, have {errors.size}")
    return float(np.mean(errors[-count:]))


def freq_error_ppm(feedback, ref_period, count):
    """Frequency error of the feedback clock against the reference over its last count periods."""
    if ref_period <= 0:
        raise MeasureError("reference period must be positive")
    return float((frequency(feedback, count) * ref_period - 1.0) * 1e6)


def average_power(t, current, voltage, start, stop):
    """Mean power delivered by a supply over [start, stop]; current as ngspice gives it for a source."""
    t, current = _check(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start}..{stop} outside {t[0]}..{t[-1]}")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    power = -np.interp(grid, t, current) * voltage
    return float(np.trapezoid(power, grid) / (stop - start))


def phase_error_pp(reference, feedback, count):
    """Peak-to-peak of fb - ref over the last count feedback edges."""
    errors = pair_edges(reference, feedback)
    if errors.size < count:
        raise MeasureError(f"need {count} feedback edges, have {errors.size}")
    window = errors[-count:]
    return float(np.max(window) - np.min(window))


def response_difference_pct(first, second, scale):
    """Largest difference of two sampled responses over their common length, in percent of scale."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    count = min(first.size, second.size)
    if first.ndim != 1 or second.ndim != 1 or count < 2:
        raise MeasureError("responses must be 1-D with two samples or more")
    if not (np.all(np.isfinite(first[:count])) and np.all(np.isfinite(second[:count]))):
        raise MeasureError("response holds a non-finite value")
    if not np.isfinite(scale) or scale == 0:
        raise MeasureError(f"scale must be finite and non-zero, not {scale}")
    return float(np.max(np.abs(first[:count] - second[:count])) / abs(scale) * 100)
