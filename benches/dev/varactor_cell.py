#!/usr/bin/env python3
"""Large-signal C and loss of a varactor cell alone, its gates driven by a 6 GHz sine a side.

Each point is one ngspice transient: g_p = vn + A sin(w t), g_n = vn - A sin(w t) from
ideal bench sources (the tank's DC is the centre tap, which follows vn), vp from a DC
source; the cell's own supply (if it has a vdd port) from vdd. After SETTLE the current
into g_p over the last WINDOW is projected on the drive: C = its quadrature part over
(w A), G = its in-phase part over A (the cell's loss a side, as a parallel conductance).

  python3 benches/dev/varactor_cell.py CELL.spice --corner tt --temps -40,27,125
      [--vd 0.12,0.19,...] [--vcm 0.50] [--amp 0.28] [--cm] [--seed N]   (--cm: dC/dvcm and dC/dvd at vd 0.40)

Prints C(vd) (fF a side), the local dC/dvd, and with --cm the ratio in dB (the cell's
share of cmrr: 20 log10 |dC/dvd| / |dC/dvcm|). Design runs only (tools/devsim's header).
"""
import argparse, math, os, pathlib, re, subprocess, sys, tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
F0 = 6.0e9
SETTLE = 40e-9
WINDOW = 2e-9
STEP = 2e-12


def header(corner, temp, seed=None):
    import importlib.util, importlib.machinery
    loader = importlib.machinery.SourceFileLoader("devsim", str(ROOT / "tools/devsim"))
    spec = importlib.util.spec_from_loader("devsim", loader)
    devsim = importlib.util.module_from_spec(spec)
    loader.exec_module(devsim)
    head = devsim.header(devsim.corner(corner), temp=temp, cells=[])
    if seed is None:
        return head
    # a mismatch sample as sign-off draws it: the kit's *_mismatch sections and a fixed seed
    head = re.sub(r"^(\.lib \S+/corner(?:MOSlv|RES|CAP)\.lib \w+)$", r"\1_mismatch", head, flags=re.M)
    return head + f".option seed={seed}\n"


def ports(cell_text):
    mt = re.search(r"(?mi)^\s*\.subckt\s+varactor\s+(.*)$", cell_text)
    return mt[1].split()


NODES = []


def point(work, head, cell, vd, vcm, amp, tag, settle=SETTLE):
    vn, vp = vcm - vd / 2, vcm + vd / 2
    pl = ports(pathlib.Path(cell).read_text())
    conn = {"g_p": "g_p", "g_n": "g_n", "vp": "vp", "vdd": "vdd", "vss": "0", "ct": "ctn"}
    inst = "xvar " + " ".join(conn[p] for p in pl) + " varactor"
    lines = ["* varactor cell alone", head, f".include {cell}", "vdd vdd 0 dc {vdd}",
             f"vpp vp 0 dc {vp:.5f}", f"vct ctn 0 dc {vn:.5f}",
             f"vgp g_p 0 dc {vn:.5f} sin({vn:.5f} {amp} {F0:g} 0 0 0)",
             f"vgn g_n 0 dc {vn:.5f} sin({vn:.5f} {-amp} {F0:g} 0 0 0)",
             inst, ".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP:g} {settle + WINDOW:g} {settle:g} {STEP:g}",
             "let ip = -i(vgp)", "let in = -i(vgn)"]
    lines += [f"let n_{n} = v(xvar.{n})" for n in NODES]
    lines += [f"wrdata {tag}.txt ip in " + " ".join(f"n_{n}" for n in NODES), ".endc", ".end", ""]
    (work / f"{tag}.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=work, capture_output=True, check=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(work), "PDK": "ihp-sg13g2"})
    d = np.loadtxt(work / f"{tag}.txt", skiprows=1)
    t, ip, inn = d[:, 0], d[:, 1], d[:, 2]
    w = 2 * math.pi * F0
    sel = t >= settle
    t, ip, inn = t[sel], ip[sel], inn[sel]
    if NODES:
        print(f"   vd {vd:.3f} vcm {vcm:.3f}: " + " ".join(f"{n} {np.mean(d[sel, 3 + k]):.5f}" for k, n in enumerate(NODES)))
    span = t[-1] - t[0]
    cos, sin = np.cos(w * t), np.sin(w * t)
    # the drive is amp sin(w t) on g_p: a capacitor's current is C w amp cos(w t)
    c_p = 2 * np.trapezoid(ip * cos, t) / span / (w * amp)
    g_p = 2 * np.trapezoid(ip * sin, t) / span / amp
    c_n = -2 * np.trapezoid(inn * cos, t) / span / (w * amp)
    return (c_p + c_n) / 2, g_p


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temps", default="27")
    ap.add_argument("--vd", default="0.12,0.19,0.25,0.32,0.40,0.48,0.55,0.61,0.66")
    ap.add_argument("--vcm", type=float, default=0.50)
    ap.add_argument("--amp", type=float, default=0.28)
    ap.add_argument("--cm", action="store_true")
    ap.add_argument("--settle", type=float, default=SETTLE)
    ap.add_argument("--nodes", default="", help="internal nodes of the cell to print (window mean)")
    ap.add_argument("--seed", type=int, help="a mismatch sample (the kit's mismatch sections, .option seed)")
    a = ap.parse_args()
    NODES.extend(a.nodes.split())
    cell = str(pathlib.Path(a.cell).resolve())
    work = pathlib.Path(tempfile.mkdtemp(prefix="varcell-"))
    (work / ".spiceinit").write_text((pathlib.Path(os.environ["PDK_ROOT"]) /
                                      "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
    for temp in [float(x) for x in a.temps.split(",")]:
        head = header(a.corner, temp, a.seed)
        if a.cm:
            pts = {}
            for vd, vcm in ((0.38, 0.50), (0.42, 0.50), (0.40, 0.47), (0.40, 0.53)):
                pts[(vd, vcm)] = point(work, head, cell, vd, vcm, a.amp, f"p{len(pts)}", a.settle)
            dvd = (pts[(0.42, 0.50)][0] - pts[(0.38, 0.50)][0]) / 0.04
            dcm = (pts[(0.40, 0.53)][0] - pts[(0.40, 0.47)][0]) / 0.06
            print(f"{a.corner} {temp:g} C amp {a.amp}: dC/dvd {dvd * 1e15:.1f} fF/V, dC/dvcm {dcm * 1e15:.2f} fF/V, "
                  f"ratio {20 * math.log10(abs(dvd) / max(abs(dcm), 1e-21)):.1f} dB; "
                  f"C {pts[(0.38, 0.50)][0] * 1e15:.1f} fF, G {pts[(0.38, 0.50)][1] * 1e6:.1f} uS a side", flush=True)
            continue
        vds = [float(x) for x in a.vd.split(",")]
        got = [point(work, head, cell, vd, a.vcm, a.amp, f"v{k}", a.settle) for k, vd in enumerate(vds)]
        cs = [g[0] * 1e15 for g in got]
        print(f"{a.corner} {temp:g} C amp {a.amp} vcm {a.vcm}: C fF " + " ".join(f"{c:.1f}" for c in cs)
              + " | G uS " + " ".join(f"{g[1] * 1e6:.0f}" for g in got))
        slopes = [(c1 - c0) / (v1 - v0) for c0, c1, v0, v1 in zip(cs, cs[1:], vds, vds[1:])]
        print("   dC/dvd fF/V " + " ".join(f"{s:.0f}" for s in slopes), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
