#!/usr/bin/env python3
"""icpsel at each band code with the pump on it (DC, design runs): vicp / vdd, each side's up and
dn current at vd 0.36 V (vcm 0.50 V x vdd/1.2), the pump's and icpsel's supply current, and the
saturation margins (|VDS| - |VDSAT|) of the pump's sources, sinks, cascodes and reference with up
(then dn) on.

  python3 benches/dev/icpsel_dc.py [--corner tt] [--vd 0.36] [--dir DIR]
"""
import argparse, os, pathlib, re, subprocess, sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DEV = {"xpu": "p", "xpd": "p", "xnu": "n", "xndn": "n", "xpcu": "p", "xncu": "n", "xmr": "n", "xo2": "p",
       "xp0": "p", "xpt": "p"}


def deck(vdd, vd, ratio=None):
    vcm = 0.5 * vdd / 1.2
    lines = ["* icpsel_dc", '.include "header.spice"', '.include "cells.spice"', f"vdd vdd 0 dc {vdd}",
             "xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp_lad vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias",
             "vb0 b0 0 dc 0", "vb1 b1 0 dc 0", "vb2 b2 0 dc 0", "vdi vdd vddi dc 0", ("xicp vicp b0 b1 b2 vddi 0 icpsel" if ratio is None else f"vicps vicp 0 dc {ratio * vdd:.5f}"),
             "vdp vdd vddp dc 0",
             "xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ib_pump vicp vddp 0 pump",
             f"ven en 0 dc {vdd}", "vt0 trim0 0 dc 0", "vt1 trim1 0 dc 0", "vt2 trim2 0 dc 0", f"vt3 trim3 0 dc {vdd}",
             "vcmu cm_up 0 dc 0", "vcmd cm_dn 0 dc 0", "vup up 0 dc 0", f"vupb upb 0 dc {vdd}", "vdn dn 0 dc 0",
             f"vdnb dnb 0 dc {vdd}", "vap vpp vp dc 0", "van vnp vn dc 0",
             f"vvp vp 0 dc {vcm + vd / 2:.4f}", f"vvn vn 0 dc {vcm - vd / 2:.4f}"]
    lines += [f"xdv{k} {n} {n} 0 0 sg13_lv_nmos w=2u l=1u" for k, n in
              enumerate(("ib_vco", "ib_ctl", "ib_div2", "ib_out", "ib_cmw", "ib_lim"))]
    lines += [".options gminsteps=0", ".control", "set noaskquit"]
    for code in range(8):
        for k in range(3):
            lines.append(f"alter vb{k} dc = {vdd if (code >> k) & 1 else 0}")
        for st, (u, d) in (("off", (0, 0)), ("up", (1, 0)), ("dn", (0, 1))):
            lines += [f"alter vup dc = {vdd * u}", f"alter vupb dc = {vdd * (1 - u)}",
                      f"alter vdn dc = {vdd * d}", f"alter vdnb dc = {vdd * (1 - d)}", "op",
                      "let a = v(vicp)", "let b = i(vap)", "let c = i(van)", "let e = i(vdp)", "let f = i(vdi)",
                      f'echo "R {code} {st} vicp $&a iap $&b ian $&c idp $&e idi $&f"']
            if st != "off":
                for dev, t in DEV.items():
                    m = f"@n.xp.{dev}.nsg13_lv_{'pmos' if t == 'p' else 'nmos'}"
                    lines += [f"let g = abs({m}[vds]) - abs({m}[vdss])", f'echo "S {code} {st} {dev} $&g"']
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vd", type=float, default=0.36)
    ap.add_argument("--dir")
    ap.add_argument("--ratio", type=float, help="vicp from a source at RATIO x vdd (no icpsel; every code the same)")
    a = ap.parse_args()
    work = pathlib.Path(a.dir or f"/tmp/icpsel_dc_{a.corner}")
    env = subprocess.run([str(ROOT / "tools/devsim"), "--prepare", str(work), "--corner", a.corner],
                         capture_output=True, text=True, check=True).stdout
    ev = dict(re.findall(r"export (\w+)=([^;]*);", env))
    vdd = float(ev["SIGNOFF_VDD"])
    cells = work / "cells.spice"
    if ".subckt icpsel" not in cells.read_text():          # the candidate cell, beside this script
        cells.write_text(cells.read_text() + "\n" + (ROOT / "benches/dev/icpsel.spice").read_text())
    (work / "d.sp").write_text(deck(vdd, a.vd, a.ratio))
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=work, capture_output=True, text=True,
                         env=os.environ | ev).stdout
    r, s = {}, {}
    for ln in out.split("\n"):
        w = ln.split()
        if w[:1] == ["R"]:
            r[(int(w[1]), w[2])] = {w[k]: float(w[k + 1]) for k in range(3, len(w) - 1, 2)}
        elif w[:1] == ["S"]:
            s.setdefault((int(w[1]), w[2]), {})[w[3]] = float(w[4])
    if len(r) != 24:
        print(out[-3000:])
        return 1
    print(f"# corner {a.corner}, vdd {vdd}, vd {a.vd}")
    for code in range(8):
        o, u, d = r[(code, "off")], r[(code, "up")], r[(code, "dn")]
        iu_n = (u["ian"] - o["ian"]) * 1e6
        iu_p = -(u["iap"] - o["iap"]) * 1e6
        id_p = (d["iap"] - o["iap"]) * 1e6
        id_n = -(d["ian"] - o["ian"]) * 1e6
        print(f"code {code}: vicp/vdd {o['vicp'] / vdd:.4f}  up {iu_n:.1f} / {iu_p:.1f}  dn {id_p:.1f} / {id_n:.1f} uA"
              f"  pump {-o['idp'] * 1e6:.0f} uA, icpsel {-o['idi'] * 1e6:.1f} uA")
        for st in ("up", "dn"):
            mg = s[(code, st)]
            print(f"   {st} margins (mV): " + " ".join(f"{k} {v * 1e3:.0f}" for k, v in mg.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
