#!/usr/bin/env python3
"""Design run: the cmrr bench's four points read over sliding windows (after a run of
benches/cmrr.py with TIAS_CMRR_WINDOW close to TIAS_CMRR_TSTOP): cmrr_db against window."""
import math, pathlib, sys
import numpy as np
ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from tias import measure as m  # noqa: E402

work = pathlib.Path(sys.argv[1])
DVD, DVCM = 0.02, 0.03
data = [m.read_wrdata(work / f"pt_{k}.txt", ["dif", "vpn", "vnn"]) for k in range(4)]
for a, b in [(4, 8), (8, 12), (12, 16), (16, 20), (20, 24), (24, 28), (16, 24), (20, 28), (24, 32), (28, 40), (32, 40), (28, 34), (30, 36)]:
    f = []
    for d in data:
        t = d["time"]
        sel = (t >= a * 1e-9) & (t <= b * 1e-9)
        f.append(m.frequency(m.crossings(t[sel], d["dif"][sel], 0.0)))
    kdm = (f[1] - f[0]) / (2 * DVD)
    kcm = (f[3] - f[2]) / (2 * DVCM)
    print(f"{a:2d}-{b:2d} ns: kdm {kdm / 1e6:8.2f} kcm {kcm / 1e6:7.3f} MHz/V cmrr {20 * math.log10(abs(kdm / kcm)):6.2f} dB")
