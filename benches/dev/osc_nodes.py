#!/usr/bin/env python3
"""Design run: the osc bench's stepped deck with the varactor's inner nodes traced (1 ns means).

Usage (after tools/devsim --prepare DIR; env from it):
  python3 benches/dev/osc_nodes.py TAG --vds 0.66,0.55,0.50,0.40 [--band 3] [--tstep 60e-9]
      [--nodes "vp vn xvar.vq xvar.vh"] [--currents "vpsrc"]
Prints, after the last step, the frequency error (MHz, 1.5 ns windows as the bench reads them)
and each node's 1 ns mean (mV) against its value at the run's end.
"""
import argparse, os, pathlib, sys
import numpy as np
ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT)); sys.path.insert(0, str(ROOT / "benches"))
import osc
from tias import measure as m

ap = argparse.ArgumentParser()
ap.add_argument("tag"); ap.add_argument("--band", type=int, default=3)
ap.add_argument("--vds", default="0.66,0.55,0.50,0.40")
ap.add_argument("--tfirst", type=float, default=20e-9); ap.add_argument("--tstep", type=float, default=60e-9)
ap.add_argument("--temp", type=float)
ap.add_argument("--nodes", default="vp vn xvar.vq xvar.vh xvar.vqs xvar.cts xvar.w xvar.gl_p xvar.gh_p")
a = ap.parse_args()
osc.T_FIRST, osc.T_STEP = a.tfirst, a.tstep
work = pathlib.Path(os.environ["SIGNOFF_DIR"])
temp = a.temp if a.temp is not None else float(os.environ["SIGNOFF_TEMP"])
vds = [float(x) for x in a.vds.split(",")]
bias = osc.bias_currents(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], work, temp)
text, _ = osc.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], a.band, vds, temp, a.tag, bias=bias)
nodes = a.nodes.split()
names = [f"n{k}" for k in range(len(nodes))]
text = text.replace("save v(tank_p) v(tank_n) v(ct) i(vddo)",
                    "save v(tank_p) v(tank_n) v(ct) i(vddo) " + " ".join(f"v({n})" for n in nodes))
text = text.replace(f"wrdata {a.tag}_all.txt dif vct iosc",
                    " ".join(f"let {k} = v({n})" for k, n in zip(names, nodes)).replace(" let", "\nlet")
                    + f"\nwrdata {a.tag}_all.txt dif vct iosc " + " ".join(names))
osc._run(work, a.tag, text)
d = m.read_wrdata(work / f"{a.tag}_all.txt", ["dif", "vct", "iosc"] + names)
ends = osc.point_ends(vds)
t0, t1 = ends[-2], ends[-1]
fin = osc._window(d, t1)[0]
ks = [k for k in range(8, int((t1 - t0) * 1e9) + 1)]
print(f"{a.tag}: final f {fin / 1e9:.5f} GHz; bench's point at {(ends[-1] - ends[-2]) * 1e9:.2f} ns in the sweep")
print("ns      " + " ".join(f"{k:6d}" for k in ks))
print("f MHz   " + " ".join(f"{(osc._window(d, t0 + k * 1e-9)[0] - fin) / 1e6:6.2f}" for k in ks))
t = d["time"]
for k, n in zip(names, nodes):
    col = d[k]
    mean = lambda te: float(np.mean(col[(t > te - 1e-9) & (t <= te)]))
    f = mean(t1)
    print(f"{n[:7]:7s} " + " ".join(f"{(mean(t0 + j * 1e-9) - f) * 1e3:6.1f}" for j in ks) + f"   (final {f * 1e3:.1f} mV)")
