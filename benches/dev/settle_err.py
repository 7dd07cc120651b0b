import sys, pathlib
import numpy as np
sys.path.insert(0, '.'); sys.path.insert(0, 'benches')
import osc
from tias import measure as m
# usage: settle_err.py FILE_all.txt tfirst tstep npoints [window]
f, tf, ts, n = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), int(sys.argv[4])
w = float(sys.argv[5]) if len(sys.argv) > 5 else osc.WINDOW
d = m.read_wrdata(f, ["dif", "vct", "iosc"])
ends = [tf + k * ts for k in range(n)]
Ts = np.arange(8e-9, ts + 1e-12, 1e-9)
print("T(ns) " + " ".join(f"{T*1e9:5.0f}" for T in Ts))
for k in range(1, n):
    t0 = ends[k - 1]
    fin = osc._window(d, ends[k], w)[0]
    errs = [(osc._window(d, t0 + T, w)[0] - fin) / 1e6 for T in Ts]
    print(f"pt{k}   " + " ".join(f"{e:5.1f}" for e in errs))
