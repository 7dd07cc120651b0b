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


def mean_power(t, current, volts, start, stop):
    """Mean of volts * current over [start, stop], current drawn from the supply (positive)."""
    t, current = _series(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window [{start}, {stop}] lies outside the run [{t[0]}, {t[-1]}]")
    grid = np.linspace(start, stop, 20001)
    return float(volts * np.mean(np.interp(grid, t, current)))


def correction_sign_ok(t, vd, t_edge, period, offset0, dfdvd):
    """1 when the first correction, at the reference edge t_edge, moves vd the way that reduces the phase error.

    The change is the mean of vd over the reference cycle after t_edge less its mean
    over the cycle before (means over whole cycles, so the tank's ripple on the
    control pair averages out). offset0 > 0: the reference leads, so the oscillator
    must speed up; with df/dvd of sign dfdvd, vd must then move by the sign of
    offset0 * dfdvd (Tias architecture, section 1: the PMOS varactor makes df/dvd
    negative, so vd must fall). Returns (flag, change).
    """
    t, vd = _series(t, vd)
    if offset0 == 0 or dfdvd == 0:
        raise MeasureError("the initial phase error and df/dvd need a sign")
    if not (t[0] <= t_edge - period and t_edge + period <= t[-1]):
        raise MeasureError("the cycles around the first correction lie outside the run")
    before = np.mean(np.interp(np.linspace(t_edge - period, t_edge, 2001), t, vd))
    after = np.mean(np.interp(np.linspace(t_edge, t_edge + period, 2001), t, vd))
    change = float(after - before)
    if change == 0:
        raise MeasureError("vd did not move in the first enabled cycle")
    return int(np.sign(change) == np.sign(offset0) * np.sign(dfdvd)), change
