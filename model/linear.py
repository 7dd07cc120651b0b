"""Tias linearised loop: G(f), closed-loop bandwidth and phase margin (Tias architecture, section 6).

The plant (model/plant.py) linearised about a lock point (band, vd, T):

  G(s) = |K| (I_p H_wp(s) + I_n H_ctn(s)) / (N s) * (1 - e^{-s T_ref}) / (s T_ref)

  K       df/dvd of the band at vd and T (the measured tuning tables; fallback table in fallback)
  I_p     the pump's current on the vp side, the mean of up's and dn's at vd (the band's code's
          tables where the set has them); I_n on the vn side
  H_wp    vp-side current to the varactors' node w: the filter with its measured loads, R_ct, C_f
  H_ctn   vn-side current to the centre tap ct: the filter with its loads, then ctlbuf's
          second-order response
          (in fallback vn and ct are held at vss: H_ctn = 0)
  the last factor: the PFD's sampling (a zero-order hold of one reference period)

A phase error of one radian at the reference gives an average current of I/(2 pi) on each
side; the effective vd moves by -(I_p H_wp + I_n H_ctn)/(2 pi) per radian, the frequency by
K times that, and the feedback phase integrates it over N: hence G. K < 0 (the sign chain)
makes -K > 0; a reversed gain gives a negative G and a negative margin.

bw_hz: the closed-loop -3 dB frequency of the phase transfer G/(1+G); pm_deg: 180 deg plus
G's phase where |G| = 1.
"""

import math

import numpy as np

from model.params import Tuning, interp, lock_point, pump_at, span_at
from model.plant import CT, N_STATES, W, network_matrices

F_GRID = np.logspace(3, math.log10(5e8), 3000)        # 1 kHz to 500 MHz


def network_response(net, mode, f_hz):
    """(H_wp, H_ctn) at f_hz: w per unit current into vp, ct per unit current into vn."""
    a, b = network_matrices(net, mode)
    f = np.atleast_1d(np.asarray(f_hz, float))
    out_w, out_ct = np.zeros(len(f), complex), np.zeros(len(f), complex)
    eye = np.eye(N_STATES)
    for k, fk in enumerate(f):
        x = np.linalg.solve(2j * math.pi * fk * eye - a, b)      # states per unit of (i_p, i_n)
        out_w[k] = x[W, 0] - x[CT, 0]                           # effective vd from i_p
        out_ct[k] = x[CT, 1] - x[W, 1]                          # -(effective vd) from i_n
    if mode == 1:
        out_ct[:] = 0.0
    return out_w, out_ct


def currents(params, vd, mode, band=None):
    """(I_p, I_n): mean of up's and dn's current on each side at vd (vp in fallback), from the
    pump's tables at the band's code where the set holds each code's (model.params.pump_at)."""
    p = pump_at(params["pump"], band)
    if mode == 1 and p.get("fallback"):
        fb = p["fallback"]
        i_p = 0.5 * (interp(fb["vp_v"], fb["i_up_vp_a"], vd) + interp(fb["vp_v"], fb["i_dn_vp_a"], vd))
        return i_p, 0.0
    i_p = 0.5 * (interp(p["vd_v"], p["i_up_vp_a"], vd) + interp(p["vd_v"], p["i_dn_vp_a"], vd))
    i_n = 0.5 * (interp(p["vd_v"], p["i_up_vn_a"], vd) + interp(p["vd_v"], p["i_dn_vn_a"], vd))
    return i_p, i_n


def slope(params, band, vd, temp_c, mode, tuning=None):
    tuning = tuning or Tuning(params)
    row = tuning.row(band, temp_c, mode == 1)
    return tuning.f_and_slope(row, vd)


def open_loop(params, band, vd, f_ref_hz, temp_c, mode):
    """G(f_hz) -> complex, the loop gain at the lock point (band, vd, temp_c, mode)."""
    _, k = slope(params, band, vd, temp_c, mode)
    i_p, i_n = currents(params, vd, mode, band)
    n = int(params["n_div"])
    net = params["network"]
    t_ref = 1.0 / f_ref_hz

    def g(f_hz):
        f = np.atleast_1d(np.asarray(f_hz, float))
        hw, hc = network_response(net, mode, f)
        return _gain(f, hw, hc, k, i_p, i_n, n, t_ref) if np.ndim(f_hz) else complex(
            _gain(f, hw, hc, k, i_p, i_n, n, t_ref)[0])
    return g


def _gain(f, hw, hc, k, i_p, i_n, n, t_ref):
    s = 2j * math.pi * f
    hold = (1 - np.exp(-s * t_ref)) / (s * t_ref)
    return -k * (i_p * hw + i_n * hc) / (n * s) * hold


def bw_pm(f, g):
    """(bw_hz, pm_deg) from G on a rising frequency grid; None where not found."""
    h = np.abs(g / (1 + g))
    bw = pm = None
    low = np.nonzero(h >= 1 / math.sqrt(2))[0]
    if len(low):
        k = low[0]
        while k + 1 < len(h) and h[k + 1] >= 1 / math.sqrt(2):
            k += 1
        if k + 1 < len(h):
            bw = _cross(f, h, k, 1 / math.sqrt(2))
    mag = np.abs(g)
    above = np.nonzero(mag >= 1)[0]
    if len(above) and above[-1] + 1 < len(mag):
        k = above[0]
        while k + 1 < len(mag) and mag[k + 1] >= 1:
            k += 1
        fc = _cross(f, mag, k, 1.0)
        ang = np.degrees(np.angle(np.interp(math.log(fc), np.log(f[k:k + 2]), g[k:k + 2].real)
                                  + 1j * np.interp(math.log(fc), np.log(f[k:k + 2]), g[k:k + 2].imag)))
        if ang > 0:
            ang -= 360
        pm = 180 + ang
    return bw, pm


def _cross(f, y, k, level):
    """Frequency between grid points k and k+1 where y passes level (log-log interpolation)."""
    x0, x1 = math.log(f[k]), math.log(f[k + 1])
    y0, y1 = math.log(max(y[k], 1e-300)), math.log(max(y[k + 1], 1e-300))
    if y1 == y0:
        return f[k]
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


class Loop:
    """bw and pm at many points with the network's response computed once a mode."""

    def __init__(self, params, f_grid=F_GRID):
        self.p = params
        self.f = f_grid
        self.tuning = Tuning(params)
        self.h = {m: network_response(params["network"], m, f_grid) for m in (0, 1)}
        self.n = int(params["n_div"])

    def point(self, band, vd, temp_c, mode, f_ref_hz=None):
        row = self.tuning.row(band, temp_c, mode == 1)
        f_vco, k = self.tuning.f_and_slope(row, vd)
        f_ref = f_ref_hz or f_vco / self.n
        i_p, i_n = currents(self.p, vd, mode, band)
        hw, hc = self.h[mode]
        g = _gain(self.f, hw, hc, k, i_p, i_n, self.n, 1.0 / f_ref)
        bw, pm = bw_pm(self.f, g)
        return {"band": band, "vd": vd, "temp_c": temp_c, "mode": mode, "f_ref_hz": f_ref,
                "kvco_hz_per_v": k, "i_p": i_p, "i_n": i_n, "bw_hz": bw, "pm_deg": pm}

    def lock_points(self, temp_c, mode, refs=(196e6, 200e6, 204e6)):
        out = []
        lv = self.p["levels"]
        for f_ref in refs:
            band, vd = lock_point(self.tuning, self.n * f_ref, temp_c, mode == 1, lv["vd_lo_v"], lv["vd_hi_v"])
            if vd is None:
                out.append({"band": band, "vd": None, "f_ref_hz": f_ref, "mode": mode, "temp_c": temp_c,
                            "bw_hz": None, "pm_deg": None})
            else:
                out.append(self.point(band, vd, temp_c, mode, f_ref))
        return out

    def span(self, mode, temps=None, points=22):
        """Every band at each temperature, `points` vd from the lower threshold to the upper one
        that tunelim trips at there (model.params.span_at)."""
        temps = temps or self.tuning.temps
        out = []
        for temp in temps:
            vds = np.linspace(*span_at(self.p["levels"], temp), points)
            for band in range(8):
                if not self.tuning.has(band):
                    continue
                for vd in vds:
                    out.append(self.point(band, float(vd), temp, mode))
        return out


def worst(rows):
    """(bw_min, bw_max, pm_min) over rows; a row with no figure makes the result None."""
    bws = [r["bw_hz"] for r in rows]
    pms = [r["pm_deg"] for r in rows]
    if not rows or any(x is None for x in bws + pms):
        return None, None, None
    return min(bws), max(bws), min(pms)
