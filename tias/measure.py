"""Measurements on simulated waveforms: edge times, phase error, counts, frequency, power.

Product code of Tias's benches. Every function refuses input that it cannot read
(MeasureError), so a bench never turns a garbled or missing waveform into a figure.
Sign convention (Tias architecture, section 1): the phase error of a reference
cycle is t_fb - t_ref, positive when the reference leads (fb lags), which is when
the PFD's up pulse is the wider one.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def _series(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise strictly")
    return t, v


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    names are the vectors expected after the scale, in order; a file whose header
    or rows do not match them raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if len(header) != len(names) + 1 or [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        raise MeasureError(f"{path.name}: header {header} is not time followed by {names}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numbers: {line[:60]!r}") from None
        if len(row) != len(header):
            raise MeasureError(f"{path.name}: line {number} has {len(row)} columns, not {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two rows")
    data = np.array(rows)
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising) or downwards, by linear interpolation."""
    t, v = _series(t, v)
    above = v > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[where], t[where + 1], v[where], v[where + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a list of same-direction edge times."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("a frequency needs at least two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pair_offsets(ref_edges, fb_edges, period):
    """For each reference edge, t_fb - t_ref of the nearest feedback edge within half a period.

    Returns (ref times, offsets). A reference edge with no feedback edge that near
    raises MeasureError: the loop is not in lock there, and no phase error is defined.
    """
    ref, fb = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if period <= 0 or not math.isfinite(period):
        raise MeasureError(f"period {period} is not a positive number")
    if len(ref) == 0 or len(fb) == 0:
        raise MeasureError("no edges to pair")
    k = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), int)
    candidates = np.stack([fb[k - 1], fb[k]]) if len(fb) > 1 else fb[k][None, :]
    nearest = candidates[np.argmin(np.abs(candidates - ref), axis=0), np.arange(len(ref))]
    offsets = nearest - ref
    if np.any(np.abs(offsets) >= period / 2):
        bad = ref[np.abs(offsets) >= period / 2][0]
        raise MeasureError(f"the reference edge at {bad * 1e9:.3f} ns has no feedback edge within half a period")
    return ref, offsets


def last_cycles(ref, offsets, count=10):
    """Mean and peak-to-peak of the offsets of the last count reference cycles."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < count:
        raise MeasureError(f"only {len(offsets)} paired cycles, {count} needed")
    tail = offsets[-count:]
    return float(np.mean(tail)), float(np.max(tail) - np.min(tail))


def count_edges(edges, start, stop):
    """Edges in [start, stop)."""
    if not stop > start:
        raise MeasureError(f"window [{start}, {stop}) is empty")
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def nearest_edge(edges, when):
    """Index of the edge nearest to when; it must lie within half the local period.

    edges are same-direction edge times, rising; the period is their median
    spacing. An end of a window that falls between two edges takes the nearer one;
    an end with no edge that near (a missing edge, or a window beyond the
    waveform) raises MeasureError.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need at least two rising edge times in order")
    k = int(np.argmin(np.abs(edges - when)))
    period = float(np.median(np.diff(edges)))
    if abs(edges[k] - when) >= period / 2:
        raise MeasureError(f"no edge within half a period of {when * 1e9:.4f} ns")
    return k


def count_periods(edges, start, stop):
    """Whole periods between the edges nearest to start and to stop (design review L3).

    A window's ends fall between edges; counting the edges inside it reads one
    less or one more when an end lies a little after or before an edge. Counting
    the periods between the edges nearest each end gives the same whole number
    either way.
    """
    if not stop > start:
        raise MeasureError(f"window [{start}, {stop}] is empty")
    return nearest_edge(edges, stop) - nearest_edge(edges, start)


def mean_power(t, current, volts, start, stop):
    """Mean of volts * current over [start, stop], current drawn from the supply (positive)."""
    t, current = _series(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window [{start}, {stop}] lies outside the run [{t[0]}, {t[-1]}]")
    grid = np.linspace(start, stop, 20001)
    return float(volts * np.mean(np.interp(grid, t, current)))


def cycle_means(t, v, starts, period, points=2001):
    """Mean of v over each whole cycle [s, s + period] for s in starts."""
    t, v = _series(t, v)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if not (t[0] <= starts.min() and starts.max() + period <= t[-1]):
        raise MeasureError("a cycle to average lies outside the run")
    return np.array([np.mean(np.interp(np.linspace(s, s + period, points), t, v)) for s in starts])


def correction_sign_ok(t, vc1, t_edge, period, offset0, dfdvd, before=2):
    """1 when the first correction, at the reference edge t_edge, moves vc1 the way that reduces the phase error.

    vc1 is C1's differential voltage (it integrates the pump's net charge). The
    change is the mean over the reference cycle after t_edge less the mean over
    the cycle before (whole cycles, so the tank's 2f ripple averages out), less
    the drift that vc1 already had: the mean change a cycle over the `before`
    cycles ahead of that (design review L13). offset0 > 0: the reference leads, so
    the oscillator must speed up; with df/dvd of sign dfdvd, vd must then move by
    the sign of offset0 * dfdvd (Tias architecture, section 1). The correction
    counts only when it stands out of the drift's own unevenness before the
    enable (the largest departure of those cycles from a straight line, and at
    least 1 nV): drift alone reads 0. Returns (flag, correction in volts).
    """
    t, vc1 = _series(t, vc1)
    if offset0 == 0 or dfdvd == 0:
        raise MeasureError("the initial phase error and df/dvd need a sign")
    if before < 2 or int(before) != before:
        raise MeasureError("the drift needs at least two whole cycles before the enable")
    starts = t_edge + period * np.arange(-before - 1, 1)      # before+1 cycles ahead, then the first corrected
    means = cycle_means(t, vc1, starts, period)
    ahead, after = means[:-1], means[-1]
    k = np.arange(len(ahead))
    slope, intercept = np.polyfit(k, ahead, 1)
    uneven = float(np.max(np.abs(ahead - (slope * k + intercept))))
    correction = float(after - ahead[-1] - slope)
    if abs(correction) <= max(2 * uneven, 1e-9):
        return 0, correction
    return int(np.sign(correction) == np.sign(offset0) * np.sign(dfdvd)), correction


def settle_drift(offsets, count=10):
    """Mean of the last count offsets less the mean of the count before (design review L2)."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 * count:
        raise MeasureError(f"only {len(offsets)} paired cycles, {2 * count} needed")
    return float(np.mean(offsets[-count:]) - np.mean(offsets[-2 * count:-count]))


def tone_amplitude(t, v, f, start, stop, points_per_cycle=40):
    """Amplitude (peak) of v's component at frequency f over [start, stop].

    The window is cut to a whole number of cycles of f, v resampled on a uniform
    grid, and projected on cos and sin: a DC level or a tone at another multiple
    of the window's fundamental reads zero.
    """
    t, v = _series(t, v)
    if not f > 0:
        raise MeasureError(f"frequency {f} is not positive")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window [{start}, {stop}] lies outside the run [{t[0]}, {t[-1]}]")
    cycles = int(np.floor((stop - start) * f))
    if cycles < 1:
        raise MeasureError("the window holds no whole cycle of the tone")
    n = cycles * points_per_cycle
    grid = start + np.arange(n) / (points_per_cycle * f)
    x = np.interp(grid, t, v)
    phase = 2 * np.pi * f * (grid - start)
    return float(2 * abs(np.mean(x * np.exp(-1j * phase))))
