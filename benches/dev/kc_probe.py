#!/usr/bin/env python3
"""Design run: the frequency's sensitivity to the centre tap's level at a fixed varactor
voltage (kc), with the centre tap held by an ideal source, for variants of the group.

Run after `eval "$(tools/devsim --prepare DIR --corner C --cells '...')"`:
  python3 benches/dev/kc_probe.py VARIANT [VARIANT ...]
Variants (comma-joined within one name, e.g. noloads,itail):
  group     the oscillator group as in the cmrr bench, ctlbuf replaced by a source at ct
  noloads   without div2, div15, outbuf and adcload
  nobank    without the bank
  itail     the core's tail as an ideal current source (TIAS_KC_ITAIL amperes)
  novar     the varactor replaced by a fixed 0.4 pF a side
  tailx=C   an ideal capacitor C at the core's tail node
  wx=C      an ideal capacitor C at the varactors' node w
  ctlbuf    ct driven by ctlbuf from a source at vn (the source's current is then not the core's)
  ctx=C     an ideal capacitor C at ct
  ctr=R     2 pF in series with R at ct
Prints kc (MHz/V) at w - ct = 0.40 V from ct = 0.30 -+ DCT.
"""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from tias import measure as m  # noqa: E402
from tias import spice  # noqa: E402

CT0, VD, DCT = 0.30, 0.40, float(os.environ.get("TIAS_KC_DCT", "0.03"))
TSTOP = float(os.environ.get("TIAS_KC_TSTOP", "40e-9"))
WINDOW = float(os.environ.get("TIAS_KC_WINDOW", "12e-9"))
STEP = float(os.environ.get("TIAS_KC_STEP", "2.5e-12"))
BAND = int(os.environ.get("TIAS_KC_BAND", "3"))


def vco_cell(netlist, opts):
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt vco .*?^\.ends vco", text, re.M | re.S | re.I).group(0)
    if "itail" in opts:
        cur = os.environ.get("TIAS_KC_ITAIL", "2.7m")
        body = re.sub(r"^xmt tail .*$", f"itail vdd tail dc {cur}", body, flags=re.M)
    for o in opts:
        if o.startswith("tailx="):
            body = body.replace(".ends vco", f"cxtail tail vss {o[6:]}\n.ends vco")
    body = body.replace(".subckt vco ", ".subckt vcox ").replace(".ends vco", ".ends vcox")
    var = re.search(r"^\.subckt varactor .*?^\.ends varactor", text, re.M | re.S | re.I).group(0)
    for o in opts:
        if o.startswith("wx="):
            var = var.replace(".ends varactor", f"cxw w vss {o[3:]}\n.ends varactor")
    return body + "\n" + var.replace(".subckt varactor ", ".subckt varx ").replace(".ends varactor", ".ends varx")


def deck(header, netlist, opts, points, tag):
    bits = [(BAND >> k) & 1 for k in range(3)]
    lines = [f"* kc probe {','.join(sorted(opts))}", f'.include "{header}"', f'.include "{netlist}"',
             vco_cell(netlist, opts),
             "vdd vdd 0 dc {vdd}",
             "xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh "
             "thh_p thh_n thl_p thl_n vps vns vdd 0 bias",
             f"vct {'vn' if 'ctlbuf' in opts else 'ct'} 0 dc {CT0}", f"vpsrc vp 0 dc {CT0 + VD}"]
    if "ctlbuf" in opts:
        lines += ["ven en 0 dc {vdd}", "xctl vn ct en ib_ctl vdd 0 ctlbuf"]
    for o in opts:
        if o.startswith("ctx="):
            lines += [f"cctx ct 0 {o[4:]}"]
        if o.startswith("ctr="):
            lines += [f"cctr ct ctr 2p", f"rctr ctr 0 {o[4:]}"]
    for k, bit in enumerate(bits):
        lines += [f"vb{k} b{k} 0 dc {{{bit}*vdd}}"]
    lines += ["xvco tank_p tank_n ct ib_vco vdd 0 vcox", "xcoil tank_p tank_n ct 0 coil"]
    if "novar" in opts:
        lines += ["cvp tank_p 0 0.4p", "cvn tank_n 0 0.4p"]
    else:
        lines += ["xvar tank_p tank_n vp 0 varx"]
    if "nobank" not in opts:
        lines += ["xbank tank_p tank_n b0 b1 b2 vdd 0 bank"]
    if "noloads" not in opts:
        lines += ["xd2 tank_p tank_n d2p d2n ib_div2 vdd 0 div2", "xd15 d2p d2n fb fbs vdd 0 div15", "cfb fb 0 12f",
                  "xob tank_p tank_n out_p out_n ib_out vdd 0 outbuf", "xld out_p out_n 0 adcload"]
    lines += ["ikick tank_n tank_p dc 0 pulse(0 5m 10p 10p 10p 60p 1)", ".options method=trap rshunt=1e10",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(tank_p) v(tank_n) i(vct)"]
    for k, ct in enumerate(points):
        lines += [f"alter vct dc = {ct:.5f}", f"alter vpsrc dc = {ct + VD:.5f}",
                  f"tran {STEP:.4g} {TSTOP:.4g} {TSTOP - WINDOW:.4g} {STEP:.4g}",
                  "let dif = v(tank_p)-v(tank_n)", "let ict = i(vct)", f"wrdata {tag}_{k}.txt dif ict", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    points = [CT0 - DCT, CT0 + DCT]
    for name in sys.argv[1:]:
        opts = set(name.split(","))
        tag = "kc_" + name.replace(",", "_")
        spice.run(work, tag, deck(header, netlist, opts, points, tag))
        f, amp, cur = [], [], []
        for k in range(len(points)):
            d = m.read_wrdata(work / f"{tag}_{k}.txt", ["dif", "ict"])
            t = d["time"]
            sel = t >= t[-1] - WINDOW * 0.98
            e = m.crossings(t[sel], d["dif"][sel], 0.0)
            f.append(m.frequency(e))
            amp.append(0.5 * (d["dif"][sel].max() - d["dif"][sel].min()))
            cur.append(-np.mean(d["ict"][sel]))
        kc = (f[1] - f[0]) / (2 * DCT)
        print(f"{name}: f {f[0] / 1e9:.6f} {f[1] / 1e9:.6f} GHz, kc {kc / 1e6:+.2f} MHz/V, "
              f"amp {amp[0]:.4f} {amp[1]:.4f} V, i_ct {cur[0] * 1e3:.4f} {cur[1] * 1e3:.4f} mA", flush=True)


if __name__ == "__main__":
    main()
