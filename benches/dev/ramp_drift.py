#!/usr/bin/env python3
"""Design aid: each band's vd at a lock frequency at -40 and 125 C from a model parameter set,
the band's drift in vd over the ramp's 165 C, and the span between the thresholds.

Usage: python3 benches/dev/ramp_drift.py build/signoff/NAME/spec/model/C/model_params.json
Linear interpolation between the set's tuning points (f falls as vd rises).
"""
import json, sys
import numpy as np

p = json.load(open(sys.argv[1]))
t = p["tuning"]
lv = p["levels"]["by_temp"]


def vd_at(temp, band, f):
    vds = np.array(t["vd_v"][temp], dtype=float)
    fs = np.array(t["f_hz"][temp][band], dtype=float)
    if not fs.min() <= f <= fs.max():
        return None
    order = np.argsort(fs)
    return float(np.interp(f, fs[order], vds[order]))


print(f"corner {p['corner']}: thresholds " + ", ".join(
    f"{k} C {lv[k]['vd_lo_v']:.3f} / {lv[k]['vd_hi_v']:.3f} V" for k in ("-40", "27", "125")))
for fl in (196e6, 200e6, 204e6):
    f = fl * p["n_div"]
    for b in range(8):
        a, c = vd_at("-40", b, f), vd_at("125", b, f)
        if a is None and c is None:
            continue
        fa = "-" if a is None else f"{a:.3f}"
        fc = "-" if c is None else f"{c:.3f}"
        d = "" if a is None or c is None else f"  drift {a - c:+.3f} V"
        print(f"{fl/1e6:.0f} MHz band {b}: vd at -40 C {fa}, at 125 C {fc}{d}")
