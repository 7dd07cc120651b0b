#!/usr/bin/env python3
"""Design run: the cmrr bench's four points read over sliding windows (after a run of
benches/cmrr.py with TIAS_CMRR_WINDOW close to TIAS_CMRR_TSTOP, both pairs): cmrr_db against
window, from the sources' steps and from the control nodes' means over the same window."""
import math, pathlib, sys
import numpy as np
ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from tias import measure as m  # noqa: E402

work = pathlib.Path(sys.argv[1])
DVD, DVCM = 0.02, 0.03
data = [m.read_wrdata(work / f"pt_{k}.txt", ["dif", "vpn", "vnn"]) for k in range(4)]
tend = min(d["time"][-1] for d in data) * 1e9
wins = [(a, b) for a, b in [(4, 8), (8, 12), (12, 16), (16, 20), (20, 24), (24, 28), (28, 32), (32, 36), (36, 40),
                            (6, 10), (10, 14), (14, 18), (8, 14), (10, 16), (16, 24), (20, 28), (24, 32), (32, 40)]
        if b <= tend + 1e-6]
for a, b in wins:
    f, vd, vc = [], [], []
    for d in data:
        t = d["time"]
        sel = (t >= a * 1e-9) & (t <= b * 1e-9)
        e = m.crossings(t[sel], d["dif"][sel], 0.0)
        f.append(m.frequency(e))
        g = (t >= e[0]) & (t <= e[-1])
        vp, vn = np.trapezoid(d["vpn"][g], t[g]) / (e[-1] - e[0]), np.trapezoid(d["vnn"][g], t[g]) / (e[-1] - e[0])
        vd.append(vp - vn)
        vc.append((vp + vn) / 2)
    kdm = (f[1] - f[0]) / (2 * DVD)
    kcm = (f[3] - f[2]) / (2 * DVCM)
    a2 = np.array([[vd[1] - vd[0], vc[1] - vc[0]], [vd[3] - vd[2], vc[3] - vc[2]]])
    kd2, kc2 = np.linalg.solve(a2, np.array([f[1] - f[0], f[3] - f[2]]))
    print(f"{a:2d}-{b:2d} ns: kdm {kdm / 1e6:8.2f} kcm {kcm / 1e6:7.3f} MHz/V cmrr {20 * math.log10(abs(kdm / kcm)):6.2f} dB"
          f" | nodes: kdm {kd2 / 1e6:8.2f} kcm {kc2 / 1e6:7.3f} cmrr {20 * math.log10(abs(kd2 / kc2)):6.2f} dB"
          f" | cm pair dvd {(vd[3] - vd[2]) * 1e6:7.2f} uV dvcm {(vc[3] - vc[2]) * 1e3:7.3f} mV"
          f" vp0 {(vc[0] + vd[0] / 2):.5f} vn0 {(vc[0] - vd[0] / 2):.5f}")
