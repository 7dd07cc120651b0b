#!/usr/bin/env python3
"""Design runs of the core's start-up margin for candidate pair and fixed-capacitor sizes.

Usage: python3 benches/dev/vco_gm.py --corner C [--temp T] [--vdd V] --variant "NAME:W:L:NG:CF" ...
  W, L in um, NG fingers, CF the side in um of a fixed MIM a side in place of any in the cell (0: none). For each variant, the
  vco bench's small-signal deck (operating point, .ac of the group's differential admittance,
  band 3, vd 0.40 V) at vn 0.15, 0.30, 0.46 V: the pair's gm, gds, |VGS|, Id, the tail's
  V_DS, the resonance f0, G_tank and the margin (gm / 2) / G_tank. For design only.
"""
import argparse, os, pathlib, re, subprocess, sys
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import vco  # noqa: E402

CELLS = "coil vco varactor bank ctlbuf bias div2 outbuf adcload"


def variant_netlist(base, w, l, ng, cf):
    text = base
    for dev in ("xm1 tank_p tank_n", "xm2 tank_n tank_p"):
        text, n = re.subn(rf"^({dev} tail tail sg13_lv_pmos) w=\S+ l=\S+ ng=\S+", rf"\1 w={w}u l={l}u ng={ng}", text, flags=re.M)
        assert n == 1, dev
    for dev in ("xcfp tank_p", "xcfn tank_n"):       # a fixed MIM a side, CF um square (none: CF 0)
        text = re.sub(rf"^{dev} vss cap_cmim.*$", "", text, flags=re.M)
        if cf > 0:
            text = text.replace("\n.ends vco", f"\n{dev} vss cap_cmim w={cf}u l={cf}u\n.ends vco", 1)
    return text


def small(header, netlist, work, tag):
    lines = vco.group(header, netlist, f"dc {vco.VNS[0] + vco.VD}", f"dc {vco.VNS[0]}", "gm design")
    lines = [ln.replace("rps vp_s vp 100", "rps vp_s vp 1m").replace("rns vn_s vn 100", "rns vn_s vn 1m") for ln in lines]
    lines = [ln for ln in lines if not ln.startswith(("cps ", "cns "))]
    lines += ["iinj tank_n tank_p dc 0 ac 1", ".options rshunt=1e10", ".control", "set wr_singlescale"]
    p = "@n.xvco.xm1.nsg13_lv_pmos"
    for k, vn in enumerate(vco.VNS):
        lines += [f"alter vpsrc dc = {vn + vco.VD}", f"alter vnsrc dc = {vn}", "op",
                  f"let gm1 = {p}[gm]", f"let gds1 = {p}[gds]", f"let id1 = {p}[ids]",
                  f"let vgs1 = v(xvco.tail)-v(tank_n)", "let vdst = v(vdd)-v(xvco.tail)",
                  f'echo "pt {k} $&gm1 $&gds1 $&id1 $&vgs1 $&vdst"',
                  "ac lin 1201 3e9 9e9", "let y = 1/(v(tank_p)-v(tank_n))",
                  "let yr = real(y)", "let yi = imag(y)", f"wrdata {tag}_y{k}.txt yr yi", "destroy all"]
    lines += [".endc", ".end", ""]
    log = vco.run(work, f"{tag}", "\n".join(lines))
    pts = {int(a[0]): [float(x) for x in a[1:]] for a in re.findall(r"^pt (\d) (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.M)}
    out = []
    for k in range(len(vco.VNS)):
        rows = np.loadtxt(pathlib.Path(work) / f"{tag}_y{k}.txt", skiprows=1)
        f, yr, yi = rows[:, 0], rows[:, 1], rows[:, 2]
        i = np.where(np.diff(np.sign(yi)) > 0)[0][0]
        a = yi[i] / (yi[i] - yi[i + 1])
        f0 = f[i] + a * (f[i + 1] - f[i])
        g_tot = yr[i] + a * (yr[i + 1] - yr[i])
        gm, gds, ids, vgs, vdst = pts[k]
        g_tank = g_tot + gm / 2
        out.append((vco.VNS[k], gm, gds, abs(ids), vgs, vdst, f0, g_tank, gm / 2 / g_tank))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp")
    ap.add_argument("--vdd")
    ap.add_argument("--variant", action="append", required=True)
    a = ap.parse_args()
    tag = a.corner + (f"_t{a.temp}" if a.temp else "") + (f"_v{a.vdd}" if a.vdd else "")
    work = (ROOT / "build/dev" / f"gm_{tag}").resolve()
    cmd = [sys.executable, str(ROOT / "tools/devsim"), "--prepare", str(work), "--corner", a.corner, "--cells", CELLS]
    cmd += (["--temp", a.temp] if a.temp else []) + (["--vdd", a.vdd] if a.vdd else [])
    subprocess.run(cmd, capture_output=True, text=True, check=True)
    os.environ["SPICE_USERINIT_DIR"] = str(work)
    os.environ["PDK"] = "ihp-sg13g2"
    header = str(work / "header.spice")
    base = (work / "cells.spice").read_text()
    for v in a.variant:
        name, w, l, ng, cf = v.split(":")
        net = work / f"cells_{name}.spice"
        net.write_text(variant_netlist(base, float(w), float(l), int(ng), float(cf)))
        for vn, gm, gds, ids, vgs, vdst, f0, gt, mg in small(header, str(net), work, f"gm_{name}"):
            print(f"{tag} {name:>10} vn {vn:.2f}: gm {gm * 1e3:6.2f} mS gds {gds * 1e3:5.2f} id {ids * 1e3:5.3f} mA "
                  f"gm/id {gm / ids:5.2f} |vgs| {vgs:.3f} vds_tail {vdst:.3f} f0 {f0 / 1e9:.4f} "
                  f"G_tank {gt * 1e3:5.3f} mS margin {mg:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
