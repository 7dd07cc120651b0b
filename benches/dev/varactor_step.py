#!/usr/bin/env python3
"""Settling of a varactor cell's C after a vd step (the osc bench's 0.08 V step, vcm held), cell alone.

The cell's gates are driven by a 6 GHz sine a side around the tank's DC (vn), as in
benches/dev/varactor_cell.py; at T0 vd steps from VD0 to VD1 (vn and vp each by half, 0.2 ns
edges, through the bench's 100 ohm and 2.4 pF on vp). Prints C (fF a side) in 1 ns windows after
the step against its value 40 ns later, and the times at which the error stays within 1 % and
0.3 % of the step. Design runs only.

  python3 benches/dev/varactor_step.py CELL.spice --corner tt --temp 27 [--vd0 0.48 --vd1 0.40]
"""
import argparse, importlib.util, math, os, pathlib, subprocess, sys, tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("varactor_cell", HERE / "varactor_cell.py")
vc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vc)
T0, TEND, F0, AMP, STEP = 40e-9, 100e-9, 6e9, 0.28, 2e-12
NODES = []


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--vd0", type=float, default=0.48)
    ap.add_argument("--vd1", type=float, default=0.40)
    ap.add_argument("--vcm", type=float, default=0.50)
    ap.add_argument("--nodes", default="", help="internal nodes to trace (1 ns means)")
    a = ap.parse_args()
    NODES.extend(a.nodes.split())
    work = pathlib.Path(tempfile.mkdtemp(prefix="varstep-"))
    (work / ".spiceinit").write_text((pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
                                     .read_text() + "\nset num_threads=1\n")
    cell = str(pathlib.Path(a.cell).resolve())
    pl = vc.ports(pathlib.Path(cell).read_text())
    conn = {"g_p": "g_p", "g_n": "g_n", "vp": "vp", "vdd": "vdd", "vss": "0"}
    vn0, vn1 = a.vcm - a.vd0 / 2, a.vcm - a.vd1 / 2
    vp0, vp1 = a.vcm + a.vd0 / 2, a.vcm + a.vd1 / 2
    pw = lambda x0, x1: f"pwl(0 {x0} {T0} {x0} {T0 + 0.2e-9} {x1})"
    lines = ["* varactor step", vc.header(a.corner, a.temp), f".include {cell}", "vdd vdd 0 dc {vdd}",
             f"vps vps 0 {pw(vp0, vp1)}", "rps vps vp 100", "cps vp 0 2.4p",
             f"vnn vnb 0 {pw(vn0, vn1)}",
             f"vgp g_p vnb sin(0 {AMP} {F0:g} 0 0 0)", f"vgn g_n vnb sin(0 {-AMP} {F0:g} 0 0 0)",
             "xvar " + " ".join(conn[p] for p in pl) + " varactor",
             ".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP:g} {TEND:g} {T0 - 2e-9:g} {STEP:g}", "let ip = -i(vgp)"] + [f"let n_{n} = v(xvar.{n})" for n in NODES] + [
             "wrdata st.txt ip " + " ".join(f"n_{n}" for n in NODES), ".endc", ".end", ""]
    (work / "st.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "st.sp"], cwd=work, capture_output=True, check=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(work), "PDK": "ihp-sg13g2"})
    d = np.loadtxt(work / "st.txt", skiprows=1)
    t, ip = d[:, 0], d[:, 1]
    w = 2 * math.pi * F0

    def c_at(t_end, width=1e-9):
        sel = (t > t_end - width) & (t <= t_end)
        return 2 * np.trapezoid(ip[sel] * np.cos(w * t[sel]), t[sel]) / (t[sel][-1] - t[sel][0]) / (w * AMP)
    before = c_at(T0)
    final = c_at(TEND)
    step = final - before
    rows = [(k, c_at(T0 + k * 1e-9)) for k in range(2, 41)]
    print(f"{a.corner} {a.temp:g} C vd {a.vd0} -> {a.vd1}: C {before * 1e15:.1f} -> {final * 1e15:.1f} fF")
    print("  ns after the step: error % of the step  " + " ".join(f"{k}:{100 * (c - final) / step:+.1f}" for k, c in rows if k % 2 == 0))
    for k, n in enumerate(NODES):
        col = d[:, 2 + k]
        mean = lambda t_end: float(np.mean(col[(t > t_end - 1e-9) & (t <= t_end)]))
        print(f"  {n}: before {mean(T0) * 1e3:.1f} mV, after the step (mV from its final value) "
              + " ".join(f"{k}:{(mean(T0 + k * 1e-9) - mean(TEND)) * 1e3:+.1f}" for k in (1, 2, 4, 8, 12, 16, 20, 30, 40)))
    for lim in (1.0, 0.3):
        bad = [k for k, c in rows if abs(100 * (c - final) / step) > lim]
        print(f"  within {lim} % from {max(bad) + 1 if bad else 2} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
