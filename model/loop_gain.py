"""Loop gain Icp x |K| wherever the loop can sit, from a model parameter set's tuning tables.

Every band, at -40, 27 and 125 C (the tables' temperatures), vd on a 2 mV grid between the
thresholds that hold at that temperature (the circuit's: tunelim's trip points measured there,
levels.by_temp, or a measure's own). The gain is the pump's mean current at vd (the parameter
set's pump tables, both sides) times |df/dvd| (model.params.Tuning: monotone cubic through the
measured points), times the band's pump scale where the measure scales Icp (a uniform factor
and (F0 / f_b)^e). Where the set holds the pump's tables at each band's code (pump.by_band, the
band-scaled reference), each band's own tables are taken, and a measure's scale multiplies them. The spread is the
largest over the least. span_steps: each band's span between the thresholds over the mean step
to its neighbours' centres, least over bands and temperatures. Bandwidth and phase margin at the
least and the largest gain come from model.linear's Loop with the pump's currents scaled by the
band's factor.

The model bench prints spread() as loop_gain_spread; tools/loop_gain.py runs the measures and
the search by hand.
"""
import copy
import csv
import math
import pathlib

import numpy as np

from model import linear
from model.params import Tuning, check, interp, pump_at, span_at

TEMPS = (-40.0, 27.0, 125.0)
F0 = 6.0e9                      # the pump scale's reference frequency: Icp x (F0 / f_band)^e
I_NOM = 80e-6                   # figures in MHz/V are the gain over this current
SPAN_MIN = 1.6


class GainError(ValueError):
    """An input that can't give a loop gain (garbled, or a gain zero or reversed)."""


def with_osc_table(params, path):
    """A copy of params whose tuning tables are an osc bench table's (every band at each temp)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GainError(f"no osc table {path}")
    rows = {}
    with open(path) as fh:
        reader = csv.DictReader(fh)
        need = {"temp_c", "band", "vd_v", "f_ghz"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise GainError(f"{path}: columns {reader.fieldnames}, need {sorted(need)}")
        for r in reader:
            try:
                t, b, vd, f = float(r["temp_c"]), int(r["band"]), float(r["vd_v"]), float(r["f_ghz"]) * 1e9
            except (TypeError, ValueError):
                raise GainError(f"{path}: unparsed row {r}") from None
            if not all(map(math.isfinite, (t, vd, f))):
                raise GainError(f"{path}: not finite: {r}")
            rows.setdefault(t, {}).setdefault(b, {})[vd] = f
    temps = sorted(t for t in rows if t in TEMPS)
    if temps != list(TEMPS):
        raise GainError(f"{path}: temperatures {sorted(rows)}, need {TEMPS}")
    out = copy.deepcopy(params)
    grids = {t: sorted(rows[t].get(0, {})) for t in temps}
    same = all(g == grids[temps[0]] for g in grids.values())
    out["tuning"] = {"temps_c": temps, "vd_v": grids[temps[0]] if same else {f"{t:g}": grids[t] for t in temps},
                     "vcm_v": params["tuning"].get("vcm_v", 0.5), "f_hz": {}}
    for t in temps:
        grid = grids[t]
        if sorted(rows[t]) != list(range(8)):
            raise GainError(f"{path}: bands {sorted(rows[t])} at {t} C, need 0..7")
        table = []
        for b in range(8):
            if sorted(rows[t][b]) != grid:
                raise GainError(f"{path}: band {b} at {t} C has vd {sorted(rows[t][b])}, need {grid}")
            table.append([rows[t][b][v] for v in grid])
        out["tuning"]["f_hz"][f"{t:g}"] = table
    return check(out)


def thresholds(measure, params, temp):
    """(lo, hi) at temp: fixed, or moving with temperature from their 27 C values."""
    lo, hi = measure["lo"], measure["hi"]
    if lo is None:                          # the circuit's own thresholds at temp (the set's levels)
        lo, hi = span_at(params["levels"], temp)
    d = measure.get("slope_mv_per_k", 0.0) * 1e-3 * (temp - 27.0)
    return lo + d, hi + d


def band_scales(tuning, params, measure):
    """Icp factor a band: factor x (F0 / f_b)^e, f_b the band's centre between the thresholds at
    27 C, over the pump's measured current at the band's code (one Icp, or each code's own where
    the set holds them: model.params.pump_at)."""
    e = measure.get("e", 0.0)
    factor = measure.get("factor", 1.0)
    lo, hi = thresholds(measure, params, 27.0)
    out = []
    for b in range(8):
        row = tuning.row(b, 27.0)
        f_c = 0.5 * (tuning.f_and_slope(row, lo)[0] + tuning.f_and_slope(row, hi)[0])
        out.append(factor * (F0 / f_c) ** e)
    return out


def evaluate(params, measure, tuning=None, bw=False):
    """Loop gain over the span for one measure: a dict of figures (see the module's text)."""
    tuning = tuning or Tuning(params)
    scales = band_scales(tuning, params, measure)
    pump = params["pump"]
    gains = []                               # (G in A Hz / V, band, vd, temp)
    spans = []
    for temp in TEMPS:
        lo, hi = thresholds(measure, params, temp)
        if not 0.0 < lo < hi:
            raise GainError(f"thresholds {lo:.3f} / {hi:.3f} V at {temp} C")
        vds = np.arange(lo, hi + 1e-9, Tuning.STEP)
        f_top, f_bot = [], []
        for b in range(8):
            row = tuning.row(b, temp)
            f_top.append(tuning.f_and_slope(row, lo)[0])
            f_bot.append(tuning.f_and_slope(row, hi)[0])
            for vd in vds:
                _, k = tuning.f_and_slope(row, float(vd))
                if not k < 0:
                    raise GainError(f"band {b}, {temp} C, vd {vd:.3f} V: df/dvd {k:.3g} Hz/V, not negative")
                pb = pump_at(pump, b)
                i_cp = 0.25 * sum(interp(pb["vd_v"], pb[key], float(vd))
                                  for key in ("i_up_vp_a", "i_dn_vp_a", "i_up_vn_a", "i_dn_vn_a"))
                gains.append((scales[b] * i_cp * -k, b, float(vd), temp))
        centre = [(a + c) / 2 for a, c in zip(f_top, f_bot)]
        steps = [centre[b] - centre[b + 1] for b in range(7)]
        if min(steps) <= 0:
            raise GainError(f"band centres not ordered at {temp} C")
        for b in range(8):
            near = [steps[k] for k in (b - 1, b) if 0 <= k < 7]
            spans.append((f_top[b] - f_bot[b]) / float(np.mean(near)))
    g_min = min(gains)
    g_max = max(gains)
    out = {"spread": g_max[0] / g_min[0], "g_min_mhz_per_v": g_min[0] / I_NOM / 1e6,
           "g_max_mhz_per_v": g_max[0] / I_NOM / 1e6, "at_min": g_min[1:], "at_max": g_max[1:],
           "span_steps_min": min(spans)}
    if bw:
        for tag, (_, b, vd, temp) in (("min", g_min), ("max", g_max)):
            p2 = copy.deepcopy(params)
            p2["pump"] = copy.deepcopy(pump_at(params["pump"], b))
            for key in ("i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a"):
                p2["pump"][key] = [x * scales[b] for x in p2["pump"][key]]
            pt = linear.Loop(p2).point(b, vd, temp, 0)
            out[f"bw_{tag}_mhz"] = None if pt["bw_hz"] is None else pt["bw_hz"] / 1e6
            out[f"pm_{tag}_deg"] = pt["pm_deg"]
    return out


CIRCUIT = {"lo": None, "hi": None, "about": "the circuit's thresholds at each temperature, one Icp"}


def spread(params, tuning=None):
    """The loop gain's largest over least with the circuit's thresholds and one Icp (evaluate's
    dict): the model bench's loop_gain_spread."""
    return evaluate(params, CIRCUIT, tuning)


def search(params, tuning, slopes=(0.0, -0.3, -0.6, -0.8), exps=(0.0, 1.0, 1.5, 2.0)):
    """Least spread on a grid of (lo, hi at 27 C, slope, e) with span_steps >= SPAN_MIN."""
    best = None
    for lo in np.arange(0.14, 0.381, 0.02):
        for hi in np.arange(0.40, 0.641, 0.02):
            for slope in slopes:
                for e in exps:
                    m = {"lo": float(lo), "hi": float(hi), "slope_mv_per_k": slope, "e": e}
                    try:
                        r = evaluate(params, m, tuning)
                    except GainError:
                        continue
                    if r["span_steps_min"] >= SPAN_MIN and (best is None or r["spread"] < best[0]["spread"]):
                        best = (r, m)
    return best


