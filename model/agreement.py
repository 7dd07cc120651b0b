"""The model against the transistor loop on the same phase step (model_agreement).

step_error_pct(params, band, vd, f_ref_hz, phase0_s, ferr0_hz, measured_offsets_s)
    -> (pct, model_offsets_s)

The plant (model/plant.py) starts from the transistor run's state at closing: the filter at
rest at vd in band `band`, the oscillator ferr0_hz off N f_ref (its tuning table offset so
that f(vd) = N f_ref + ferr0_hz), the PFD already out of reset, and the first feedback edge
phase0_s after the reference edge (before it when negative). It runs as many reference
cycles as were measured and returns the largest cycle-by-cycle difference of the phase error
(t_fb - t_ref) over the largest measured |error|, in percent, and the model's errors. A cycle
in which the model gives no single feedback edge counts as a difference of the whole
measured error there plus the reference period.

The PFD reacts to its inputs' edges through its own input stages, and the real edges differ
(refbuf's against div15's): pfd.skew_s, where given, is how much later the PFD takes the
feedback edge than the reference edge, against their crossings of vdd/2 at its pins (where
the errors are measured). The plant runs on the PFD's view, t_fb - t_ref + skew_s; its
errors are reported at the pins.
"""

import math

import numpy as np

from model.params import check
from model.plant import Plant


class AgreementError(ValueError):
    pass


def model_offsets(params, band, vd, f_ref_hz, phase0_s, ferr0_hz, cycles, temp_c=None):
    p = check(params)
    skew = float(p["pfd"].get("skew_s", 0.0))
    phase0_s = phase0_s + skew
    pl = Plant(p, f_ref_hz=f_ref_hz, temp_c=float(p["temp_c"] if temp_c is None else temp_c))
    pl.set_lock_state(band, vd)
    pl.f_trim_hz = (pl.n * f_ref_hz + ferr0_hz) - pl.f_vco_hz
    pl.set_lock_state(band, vd)
    f_vco = pl.f_vco_hz
    t_ref = 1.0 / f_ref_hz
    if phase0_s >= 0:
        pl.pfd_on = True                               # enabled before the first reference edge,
        pl.cycles_left = phase0_s * f_vco              # the feedback edge phase0 after it
        first = 0
    else:
        pl.cycles_left = pl.n + phase0_s * f_vco       # the PFD released a period earlier; the
        first = 1                                      # feedback edge -phase0 before the reference
    edges = []
    for k in range(cycles + first + 1):
        fl = pl.step(band, 0, False, True, 8)
        edges += [(k - first) * t_ref + e for e in fl.fb_edges]
    edges = np.array(edges)
    out = []
    for k in range(cycles):                            # each reference edge with its nearest fb edge
        if len(edges) == 0:
            out.append(math.nan)
            continue
        j = int(np.argmin(np.abs(edges - k * t_ref)))
        d = float(edges[j] - k * t_ref)
        out.append(d - skew if abs(d) < t_ref / 2 else math.nan)
    return out


def step_error_pct(params, band, vd, f_ref_hz, phase0_s, ferr0_hz, measured_offsets_s):
    meas = np.asarray(measured_offsets_s, float)
    if meas.ndim != 1 or len(meas) < 2 or not np.all(np.isfinite(meas)):
        raise AgreementError("the measured offsets must be at least two finite numbers")
    scale = float(np.max(np.abs(meas)))
    if scale <= 0:
        raise AgreementError("the measured phase errors are all zero: no step to compare")
    mod = model_offsets(params, band, vd, f_ref_hz, phase0_s, ferr0_hz, len(meas))
    t_ref = 1.0 / f_ref_hz
    diff = [abs(a - b) if math.isfinite(a) else abs(b) + t_ref for a, b in zip(mod, meas)]
    return 100.0 * max(diff) / scale, mod
