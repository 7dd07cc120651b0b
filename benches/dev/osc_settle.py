#!/usr/bin/env python3
"""Design run: the oscillator group's frequency against time through vd steps (osc bench deck).

Usage (after tools/devsim --prepare DIR; env from it):
  python3 benches/dev/osc_settle.py TAG --band 3 --vds 0.66,0.48,0.40 --tfirst 40e-9 --tstep 40e-9
      [--temp T] [--full] [--step 3e-12] [--set NAME=VALUE ...]
Writes DIR/TAG_trace.csv (time, f from 8-cycle windows) and prints each point's reading at
several settle times.
"""
import argparse, os, pathlib, sys, time
import numpy as np
ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT)); sys.path.insert(0, str(ROOT / "benches"))
import osc
from tias import measure as m

ap = argparse.ArgumentParser()
ap.add_argument("tag"); ap.add_argument("--band", type=int, default=3)
ap.add_argument("--vds", default="0.66,0.48,0.40"); ap.add_argument("--tfirst", type=float, default=40e-9)
ap.add_argument("--tstep", type=float, default=40e-9); ap.add_argument("--temp", type=float)
ap.add_argument("--full", action="store_true"); ap.add_argument("--set", action="append", default=[])
a = ap.parse_args()
for s in a.set:
    k, v = s.split("=", 1)
    cur = getattr(osc, k)
    setattr(osc, k, type(cur)(v) if not isinstance(cur, str) else v)
osc.T_FIRST, osc.T_STEP = a.tfirst, a.tstep
work = pathlib.Path(os.environ["SIGNOFF_DIR"])
temp = a.temp if a.temp is not None else float(os.environ["SIGNOFF_TEMP"])
vds = [float(x) for x in a.vds.split(",")]
kw = {"tstop": a.tfirst} if len(vds) == 1 else {}
text, _ = osc.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], a.band, vds, temp, a.tag,
                   full_loads=a.full, **kw)
c0 = os.times()
osc._run(work, a.tag, text)
c1 = os.times()
cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
d = m.read_wrdata(work / f"{a.tag}_all.txt", ["dif", "vct", "iosc"])
t, v = d["time"], d["dif"]
e = m.crossings(t, v, 0.0)
n = 8
tc = e[n:]; f = n / (e[n:] - e[:-n])
np.savetxt(work / f"{a.tag}_trace.csv", np.c_[tc, f], delimiter=",")
ends = osc.point_ends(len(vds))
print(f"{a.tag}: cpu {cpu:.1f} s, {len(t)} points, sim {t[-1]*1e9:.1f} ns")
starts = [0.0] + ends[:-1]
for vd, t0, t1 in zip(vds, starts, ends):
    out = []
    for dt in (3e-9, 5e-9, 8e-9, 10e-9, 15e-9, 20e-9, 25e-9, 30e-9, 40e-9, 60e-9):
        te = t0 + dt
        if te > t1 + 1e-15: break
        try:
            fw = osc._window(d, te)[0]
            out.append(f"{dt*1e9:.0f}ns {fw/1e9:.5f}")
        except Exception as ex:
            out.append(f"{dt*1e9:.0f}ns --")
    print(f"  vd {vd:.2f}: " + "  ".join(out))
if os.environ.get("TRACE"):
    dt = float(os.environ["TRACE"])
    for t0 in np.arange(dt, t[-1], dt):
        sel = (e > t0 - 0.75e-9) & (e < t0 + 0.75e-9)
        ee = e[sel]
        s = (t > t0 - 0.75e-9) & (t < t0 + 0.75e-9)
        if len(ee) > 2:
            print(f"{t0*1e9:6.1f} f {(len(ee)-1)/(ee[-1]-ee[0])/1e9:.5f} ct {d['vct'][s].mean():.4f} i {d['iosc'][s].mean()*1e3:.4f}")
