"""Tias model parameter sets: load, save, check, and the look-ups the plant and the linear loop share.

A parameter set is a dict (JSON on disk) measured by model.characterise at one corner;
its keys are listed in model.characterise's docstring. load() refuses a file that lacks a
key or holds a value that is not a finite number where one is needed, so a garbled
parameter file never runs a model.
"""

import json
import math
import pathlib

import numpy as np

N_DIV = 30                      # feedback division (Tias architecture, section 1)

REQUIRED = {
    "corner": str, "vdd": float, "temp_c": float, "n_div": int,
    "tuning": dict, "pump": dict, "pfd": dict, "network": dict, "levels": dict,
}
NETWORK_KEYS = ["r_p", "c1_p", "c2_p", "r_ct", "c_f", "r_n", "c1_n", "c2_n", "f_ctl_hz", "q_ctl", "g_fallback"]
PUMP_KEYS = ["vd_v", "i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a", "i_off_a", "trim_step"]
LEVEL_KEYS = ["vd_hi_v", "vd_lo_v", "hyst_v", "vcm_hi_v", "vcm_lo_v", "vps_v", "vns_v"]


class ParamError(ValueError):
    """A parameter set that can't drive the model."""


def _finite(value, where):
    arr = np.asarray(value, dtype=float)
    if arr.size == 0 or not np.all(np.isfinite(arr)):
        raise ParamError(f"{where}: not a finite number or list of numbers: {value!r}")
    return arr


def check(p):
    """Raise ParamError unless p holds every key the model reads, with finite values."""
    if not isinstance(p, dict):
        raise ParamError("a parameter set is a JSON object")
    for key, kind in REQUIRED.items():
        if key not in p:
            raise ParamError(f"missing key {key!r}")
        if kind is float:
            _finite(p[key], key)
        elif not isinstance(p[key], kind):
            raise ParamError(f"{key!r} is not a {kind.__name__}")
    t = p["tuning"]
    for key in ("temps_c", "vd_v", "f_hz"):
        if key not in t:
            raise ParamError(f"tuning: missing {key!r}")
    temps = _finite(t["temps_c"], "tuning.temps_c")
    for temp in temps:
        vd = _finite(vd_grid(t, temp), f"tuning.vd_v at {temp} C")
        if np.any(np.diff(vd) <= 0):
            raise ParamError(f"tuning.vd_v at {temp} C does not rise strictly")
        rows = t["f_hz"].get(_tkey(temp))
        if rows is None:
            raise ParamError(f"tuning.f_hz has no table at {temp} C")
        if len(rows) != 8 or all(r is None for r in rows):
            raise ParamError(f"tuning.f_hz[{temp}] does not hold 8 bands")
        for band, row in enumerate(rows):
            if row is not None and _finite(row, f"tuning.f_hz[{temp}][{band}]").shape != (len(vd),):
                raise ParamError(f"tuning.f_hz[{temp}][{band}] has {len(row)} points, tuning.vd_v {len(vd)}")
    for key in PUMP_KEYS:
        if key not in p["pump"]:
            raise ParamError(f"pump: missing {key!r}")
        _finite(p["pump"][key], f"pump.{key}")
    n = len(p["pump"]["vd_v"])
    for key in ("i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a"):
        if len(p["pump"][key]) != n:
            raise ParamError(f"pump.{key} has {len(p['pump'][key])} points, pump.vd_v {n}")
    fb = p["pump"].get("fallback")
    if fb is not None:
        for key in ("vp_v", "i_up_vp_a", "i_dn_vp_a"):
            _finite(fb.get(key, []), f"pump.fallback.{key}")
    by = p["pump"].get("by_band")
    if by is not None:
        if not isinstance(by, dict) or sorted(by) != [str(b) for b in range(8)]:
            raise ParamError("pump.by_band does not hold bands 0..7")
        for b, tb in by.items():
            for key in ("i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a"):
                if _finite(tb.get(key, []), f"pump.by_band[{b}].{key}").shape != (n,):
                    raise ParamError(f"pump.by_band[{b}].{key} has not pump.vd_v's {n} points")
            _finite(tb.get("i_off_a", []), f"pump.by_band[{b}].i_off_a")
            if tb.get("fallback") is not None:
                for key in ("i_up_vp_a", "i_dn_vp_a"):
                    _finite(tb["fallback"].get(key, []), f"pump.by_band[{b}].fallback.{key}")
    for key in ("t_overlap_s", "window_s"):
        _finite(p["pfd"].get(key, []), f"pfd.{key}")
    for key in NETWORK_KEYS:
        if _finite(p["network"].get(key, []), f"network.{key}") <= 0:
            raise ParamError(f"network.{key} must be positive")
    for key in LEVEL_KEYS:
        _finite(p["levels"].get(key, []), f"levels.{key}")
    by = p["levels"].get("by_temp")
    if by is not None:
        if not isinstance(by, dict) or not by:
            raise ParamError("levels.by_temp is not a table of temperatures")
        for key, lv in by.items():
            _finite(float(key), f"levels.by_temp key {key!r}")
            for k in ("vd_lo_v", "vd_hi_v", "vcm_lo_v", "vcm_hi_v"):
                _finite(lv.get(k, []) if isinstance(lv, dict) else [], f"levels.by_temp[{key}].{k}")
    _finite(p.get("cm_gain_hz_per_v", []), "cm_gain_hz_per_v")
    return p


def pump_at(pump, band):
    """The pump's tables at a band's code: pump["by_band"][band] over the top-level tables where
    the set holds each code's (the band-scaled reference), else the top-level tables."""
    by = pump.get("by_band")
    if not by or band is None:
        return pump
    tb = by[str(int(band))]
    out = {k: v for k, v in pump.items() if k != "by_band"}
    out.update({k: v for k, v in tb.items() if k != "fallback"})
    if tb.get("fallback") is not None and pump.get("fallback") is not None:
        out["fallback"] = dict(pump["fallback"], **tb["fallback"])
    return out


def _tkey(temp):
    return f"{float(temp):g}"


def vd_grid(tuning, temp):
    """The tuning table's vd points at temp: tuning["vd_v"], one list for every temperature or
    {temp: list} (a grid a temperature, around the thresholds measured there)."""
    vd = tuning.get("vd_v")
    if isinstance(vd, dict):
        if _tkey(temp) not in vd:
            raise ParamError(f"tuning.vd_v has no grid at {temp} C")
        vd = vd[_tkey(temp)]
    if not isinstance(vd, list) or not vd:
        raise ParamError(f"tuning.vd_v: not a list of points ({vd!r})")
    return vd


def span_at(levels, temp):
    """(vd_lo, vd_hi): the thresholds that tunelim trips at, at temp: levels["by_temp"] where
    measured at that temperature (nearest within 0.5 C), else the corner temperature's."""
    by = levels.get("by_temp") or {}
    for key, lv in by.items():
        if abs(float(key) - float(temp)) <= 0.5:
            return float(lv["vd_lo_v"]), float(lv["vd_hi_v"])
    if by:
        raise ParamError(f"levels.by_temp has no thresholds at {temp} C")
    return float(levels["vd_lo_v"]), float(levels["vd_hi_v"])


def load(path):
    """Read and check a JSON parameter set; ParamError if missing or garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamError(f"no parameter file {path}")
    try:
        p = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ParamError(f"{path}: not JSON ({e})") from None
    return check(p)


def save(p, path):
    check(p)
    pathlib.Path(path).write_text(json.dumps(p, indent=1, sort_keys=False) + "\n")


# ---------------------------------------------------------------- tuning look-ups

class Tuning:
    """f(vd, T) of each band: the measured tables at -40, 27, 125 C, monotone-cubic in vd
    (resampled on a 2 mV grid, straight lines beyond the measured span), quadratic in T
    through the three temperatures. A fallback table (f against vp with vn and the centre
    tap at vss), where measured, replaces the differential one in fallback mode."""

    STEP = 0.002

    def __init__(self, p):
        t = p["tuning"]
        self.temps = [float(x) for x in t["temps_c"]]
        grids = {temp: np.asarray(vd_grid(t, temp), float) for temp in self.temps}
        self.vd_min = max(float(g[0]) for g in grids.values())
        self.vd_max = min(float(g[-1]) for g in grids.values())
        self.grid = np.arange(-0.3, 1.3 + 1e-9, self.STEP)
        self.table = {}                     # temp -> array [band, grid]
        for temp in self.temps:
            rows = t["f_hz"][_tkey(temp)]
            vd = grids[temp]
            self.table[temp] = [None if r is None else _resample(vd, np.asarray(r, float), self.grid) for r in rows]
        self.fallback = {}
        fbt = p.get("tuning_fallback")
        if fbt:
            vp = np.asarray(fbt["vp_v"], float)
            self.fallback_temp = float(fbt["temp_c"])
            for band, f in fbt["f_hz"].items():
                self.fallback[int(band)] = _resample(vp, np.asarray(f, float), self.grid)
        self._tw = {}

    def _weights(self, temp):
        key = round(float(temp), 3)
        w = self._tw.get(key)
        if w is None:
            x = self.temps
            if len(x) == 1:
                w = [1.0]
            else:
                w = []
                for i in range(len(x)):                 # Lagrange weights through the temperatures
                    wi = 1.0
                    for j in range(len(x)):
                        if j != i:
                            wi *= (temp - x[j]) / (x[i] - x[j])
                    w.append(wi)
            self._tw[key] = w
        return w

    def row(self, band, temp, fallback=False):
        """The resampled f(vd) row of a band at temp (fallback table where one was measured)."""
        if fallback and band in self.fallback:
            shift = self._row_diff(band, temp) - self._row_diff(band, self.fallback_temp)
            return self.fallback[band] + shift          # the fallback curve moved by the band's drift
        return self._row_diff(band, temp)

    def has(self, band):
        return all(self.table[t][band] is not None for t in self.temps)

    def _row_diff(self, band, temp):
        if not self.has(band):
            raise ParamError(f"band {band} was not measured")
        w = self._weights(temp)
        return sum(wi * self.table[ti][band] for wi, ti in zip(w, self.temps))

    def f_and_slope(self, row, vd):
        """f and df/dvd of a resampled row at vd (linear between grid points)."""
        x = (vd - self.grid[0]) / self.STEP
        k = int(math.floor(x))
        k = min(max(k, 0), len(self.grid) - 2)
        a = x - k
        f0, f1 = row[k], row[k + 1]
        return f0 + a * (f1 - f0), (f1 - f0) / self.STEP


def _resample(x, y, grid):
    """Monotone cubic (Fritsch-Carlson) through (x, y) on grid, straight end slopes outside."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    out = np.empty_like(grid)
    for i, g in enumerate(grid):
        if g <= x[0]:
            out[i] = y[0] + d[0] * (g - x[0])
        elif g >= x[-1]:
            out[i] = y[-1] + d[-1] * (g - x[-1])
        else:
            k = int(np.searchsorted(x, g) - 1)
            t = (g - x[k]) / h[k]
            h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
            h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
            out[i] = h00 * y[k] + h10 * h[k] * m[k] + h01 * y[k + 1] + h11 * h[k] * m[k + 1]
    return out


def lock_point(tuning, f_target, temp, fallback=False, lo=None, hi=None):
    """(band, vd) where a search lands for f_target: the band whose centre between the
    thresholds is nearest the target, and the vd in it where f = f_target (None if the
    target is outside that band's curve over the grid)."""
    lo = 0.19 if lo is None else lo
    hi = 0.61 if hi is None else hi
    best = None
    for band in range(8):
        if not tuning.has(band):
            continue
        row = tuning.row(band, temp, fallback)
        f_lo, _ = tuning.f_and_slope(row, hi)
        f_hi, _ = tuning.f_and_slope(row, lo)
        dist = abs((f_lo + f_hi) / 2 - f_target)
        if best is None or dist < best[0]:
            best = (dist, band)
    band = best[1]
    return band, vd_for(tuning, tuning.row(band, temp, fallback), f_target)


def vd_for(tuning, row, f_target):
    """vd in [vd_min - 0.1, vd_max + 0.1] where the row crosses f_target (f falls with vd)."""
    g = tuning.grid
    sel = (g >= tuning.vd_min - 0.1) & (g <= tuning.vd_max + 0.1)
    x, y = g[sel], row[sel]
    for k in range(len(x) - 1):
        if (y[k] - f_target) * (y[k + 1] - f_target) <= 0 and y[k] != y[k + 1]:
            return float(x[k] + (f_target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    return None


def interp(xs, ys, x):
    """Straight-line look-up of a measured table, held at its end values outside it."""
    return float(np.interp(x, xs, ys))
