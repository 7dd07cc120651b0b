#!/usr/bin/env python3
"""Control network's .ac response and the loop it makes (development deck, not a sign-off bench).

From the pump's outputs to the tank's effective vd: an AC current into vp and out of vn (the
pump's differential output, dn direction) drives the control pair as the level wires it
(levels/tias_analog.spice: filter, varactors with R_ct and C_f, ctlbuf with the oscillator
core, coil and bank as its load, cmwin, tunelim, the idle pump's outputs, the bias and the
wire estimates); the response is the varactors' gate-to-well voltage, v(w) - (v(tank_p) +
v(tank_n))/2, over the injected current: Z(f) in ohm, vd_eff = Z I.

Each point is a small-signal .ac at the DC operating point of the whole group (the core not
oscillating; its current and ct's level are then the DC ones). vp and vn are held at
vcm +- vd/2 by 1 MH inductors from DC sources (no effect above 1 kHz).

Runs (one ngspice at a time, through tools/devsim's header):
  full   the network with the filter cell: Z(f) and the loop it makes.
  rest   the network without the filter, excited at vp alone and at vn alone: its 2-port
         (Z matrix and the transfer to vd_eff), so that trial filter values (R, C1, C2 a node,
         ideal passives) can be combined with the measured loads (--trial R C1 C2p C2n).

Loop: G(f) = Icp Z(f) Kvco / (j 2 pi f N) exp(-j pi f T_ref) (the PFD's half-period sampling
lag), Icp = 80 uA at tt (--icp elsewhere: Icp = V/R tracks vdd/R), N = 30, T_ref = 5 ns; crossover, phase margin and the closed-loop -3 dB
bandwidth of G/(1+G), for Kvco 489, 600 and 924 MHz/V.

Usage: python3 benches/dev/ctlnet.py [--corner tt] [--vd 0.40] [--band 3] [--dir /tmp/x]
       [--trial R C1 C2p C2n ...]   (values in ohm and F; each group of four is one trial)
"""
import argparse, cmath, math, os, pathlib, re, subprocess, sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

ICP = 80e-6
N = 30
T_REF = 5e-9
KVCOS = (489e6, 600e6, 924e6)
KEEP = ("xbias", "xpump", "xcmw", "xlim", "xflt", "xmode", "xctl", "xvco", "xcoil", "xvar", "xbank",
        "cwvp", "cwvn")


def level_lines(with_filter):
    """The control network's instances, taken from the level as it stands."""
    text = (ROOT / "levels/tias_analog.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+tias_analog\b.*?\n(.*?)^\.ends", text)[1]
    joined = re.sub(r"\n\+", " ", body)
    out = []
    for ln in joined.splitlines():
        name = ln.split()[0].lower() if ln.strip() else ""
        if not name or name.startswith("*"):
            continue
        if any(name == k or (k == "xvar" and name.startswith("xvar")) for k in KEEP):
            if name == "xflt" and not with_filter:
                continue
            out.append(ln.split("$")[0].rstrip())
    if not any(l.lower().startswith("xflt") for l in out) and with_filter:
        raise SystemExit("ctlnet: the level has no xflt line")
    return out


def varactor_w():
    """The varactor cell's inner node behind R_ct (the rppd from its vp port) and its instances."""
    text = (ROOT / "cells/varactor.spice").read_text()
    m = re.search(r"(?im)^\.subckt\s+varactor\s+(.*)$", text)
    ports = m[1].split()
    vp_port = "vp" if "vp" in ports else ports[-2]
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower().startswith("x") and "rppd" in f and vp_port in f[1:3]:
            return f[2] if f[1] == vp_port else f[1]
    raise SystemExit("ctlnet: no rppd from the varactor's vp port")


def deck(corner, vd, band, mode, with_filter):
    w = varactor_w()
    inst = [l for l in level_lines(with_filter)]
    var_names = [l.split()[0] for l in inst if l.lower().startswith("xvar")]
    out_w = " + ".join(f"v({n}.{w})" for n in var_names)
    bits = [(band >> k) & 1 for k in range(3)]
    src = {"full": ("1", "1"), "a": ("1", "0"), "b": ("0", "1")}[mode]
    lines = [f"ctlnet: control network .ac, {mode}",
             "* cells: bias pump cmwin tunelim filter ctlbuf vco coil varactor bank",
             "vvdd vdd 0 dc {vdd}", "vvss vss 0 dc 0",
             "vfb fallback 0 dc 0", "vpr preset 0 dc 0", "vpe pump_en 0 dc {vdd}",
             "vt0 trim0 0 dc 0", "vt1 trim1 0 dc 0", "vt2 trim2 0 dc 0", "vt3 trim3 0 dc {vdd}",
             f"vb0 b0 0 dc {'{vdd}' if bits[0] else 0}", f"vb1 b1 0 dc {'{vdd}' if bits[1] else 0}",
             f"vb2 b2 0 dc {'{vdd}' if bits[2] else 0}",
             "vup up 0 dc 0", "vupb upb 0 dc {vdd}", "vdn dn 0 dc 0", "vdnb dnb 0 dc {vdd}",
             f"vps0 vph 0 dc {0.5 + vd / 2:.4f}", f"vns0 vnh 0 dc {0.5 - vd / 2:.4f}",
             "lhp vph vp 1meg", "lhn vnh vn 1meg",
             # the pump's differential output: into vp and out of vn (dn direction)
             f"iacp 0 vp dc 0 ac {src[0]}", f"iacn vn 0 dc 0 ac {src[1]}"] + inst
    lines += [".control", "set noaskquit", "op",
              "let ovp = v(vp)", "let ovn = v(vn)", "let vct = v(ct)",
              "let vwo = (" + out_w + f")/{len(var_names)}",
              'echo "op_vp = $&ovp"', 'echo "op_vn = $&ovn"', 'echo "op_ct = $&vct"',
              'echo "op_w = $&vwo"',
              "ac dec 40 1e4 1e9",
              f"let vo = ({out_w})/{len(var_names)} - 0.5*(v(tank_p)+v(tank_n))",
              "let a1 = real(v(vp))", "let a2 = imag(v(vp))", "let b1 = real(v(vn))", "let b2 = imag(v(vn))",
              "let o1 = real(vo)", "let o2 = imag(vo)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata ctlnet_{mode}.txt a1 a2 b1 b2 o1 o2", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, vd, band, mode, with_filter, work):
    work.mkdir(parents=True, exist_ok=True)
    dk = work / f"ctlnet_{mode}.sp"
    dk.write_text(deck(corner, vd, band, mode, with_filter))
    done = subprocess.run([str(ROOT / "tools/devsim"), str(dk), "--corner", corner, "--dir", str(work)],
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = (work / "run.log").read_text() if (work / "run.log").exists() else done.stdout
    (work / f"run_{mode}.log").write_text(log)
    if done.returncode != 0 or not (work / f"ctlnet_{mode}.txt").exists():
        raise SystemExit(f"ctlnet: ngspice failed ({mode}); see {work}/run_{mode}.log")
    text = (work / f"ctlnet_{mode}.txt").read_text().splitlines()
    head = text[0].split()
    rows = [[float(x) for x in l.split()] for l in text[1:] if l.strip()]
    col = {n: head.index(n) for n in ("a1", "a2", "b1", "b2", "o1", "o2")}
    f = [r[0] for r in rows]
    vp = [complex(r[col["a1"]], r[col["a2"]]) for r in rows]
    vn = [complex(r[col["b1"]], r[col["b2"]]) for r in rows]
    vo = [complex(r[col["o1"]], r[col["o2"]]) for r in rows]
    ops = dict(re.findall(r"(op_\w+) = ([-\d.eE+]+)", log))
    return f, vp, vn, vo, ops


def loop_figures(f, z, kvco):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of the loop with network Z."""
    g = [ICP * zz * kvco / (1j * 2 * math.pi * ff * N) * cmath.exp(-1j * math.pi * ff * T_REF) for ff, zz in zip(f, z)]
    fc = pm = bw = None
    for k in range(1, len(f)):
        if fc is None and abs(g[k - 1]) >= 1 > abs(g[k]):
            x = math.log(abs(g[k - 1])) / (math.log(abs(g[k - 1])) - math.log(abs(g[k])))
            fc = math.exp(math.log(f[k - 1]) + x * (math.log(f[k]) - math.log(f[k - 1])))
            ph = cmath.phase(g[k - 1]) + x * (cmath.phase(g[k]) - cmath.phase(g[k - 1]))
            pm = 180 + math.degrees(ph)
        h = [abs(gg / (1 + gg)) for gg in g]
    for k in range(1, len(f)):
        if h[k - 1] >= 1 / math.sqrt(2) > h[k]:
            x = (h[k - 1] - 1 / math.sqrt(2)) / (h[k - 1] - h[k])
            bw = f[k - 1] + x * (f[k] - f[k - 1])
            break
    return fc, pm, bw


def trial_z(f, rest_a, rest_b, r, c1, c2p, c2n):
    """Z from the measured rest network (2-port) with ideal filter sections added."""
    out, ys = [], []
    for k, ff in enumerate(f):
        s = 1j * 2 * math.pi * ff
        z11, z21, o1 = rest_a[0][k], rest_a[1][k], rest_a[2][k]
        z12, z22, o2 = rest_b[0][k], rest_b[1][k], rest_b[2][k]
        # iacn pulls current out of vn, so run b's column is for -1 A into vn
        z12, z22, o2 = -z12, -z22, -o2
        det = z11 * z22 - z12 * z21
        y = [[z22 / det, -z12 / det], [-z21 / det, z11 / det]]
        ys.append(y)
        t = [(o1 * y[0][0] + o2 * y[1][0]), (o1 * y[0][1] + o2 * y[1][1])]
        yp = 1 / (r + 1 / (s * c1)) + s * c2p
        yn = 1 / (r + 1 / (s * c1)) + s * c2n
        a = [[y[0][0] + yp, y[0][1]], [y[1][0], y[1][1] + yn]]
        d = a[0][0] * a[1][1] - a[0][1] * a[1][0]
        vp = (a[1][1] * 1 - a[0][1] * (-1)) / d
        vn = (-a[1][0] * 1 + a[0][0] * (-1)) / d
        out.append(t[0] * vp + t[1] * vn)
    return out, ys


def report(tag, f, z):
    for kv in KVCOS:
        fc, pm, bw = loop_figures(f, z, kv)
        fcs = f"{fc / 1e6:.2f}" if fc else "nan"
        pms = f"{pm:.1f}" if pm is not None else "nan"
        bws = f"{bw / 1e6:.2f}" if bw else "nan"
        print(f"{tag} kvco_{kv / 1e6:.0f} crossover_mhz = {fcs} pm_deg = {pms} bw_mhz = {bws}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vd", type=float, default=0.40)
    ap.add_argument("--band", type=int, default=3)
    ap.add_argument("--dir", default="/tmp/ctlnet")
    ap.add_argument("--trial", type=float, nargs="*", default=[])
    ap.add_argument("--skip-full", action="store_true")
    ap.add_argument("--icp", type=float, default=80e-6, help="pump current, A (80 uA at tt; Icp = V/R tracks vdd/R)")
    a = ap.parse_args()
    global ICP
    ICP = a.icp
    print(f"icp_ua = {ICP * 1e6:.2f}")
    work = pathlib.Path(a.dir)
    if not a.skip_full:
        f, vp, vn, vo, ops = run(a.corner, a.vd, a.band, "full", True, work)
        print(" ".join(f"{k} = {v}" for k, v in ops.items()))
        z = vo
        k1 = min(range(len(f)), key=lambda k: abs(f[k] - 1e6))
        print(f"full |Z| at 1 MHz = {abs(z[k1]):.1f} ohm, phase {math.degrees(cmath.phase(z[k1])):.1f} deg")
        report("full", f, z)
        (work / "ctlnet_full_z.csv").write_text("f_hz,re_ohm,im_ohm\n" + "".join(
            f"{ff:.6g},{zz.real:.6g},{zz.imag:.6g}\n" for ff, zz in zip(f, z)))
    if a.trial:
        fa, pa, na, oa, _ = run(a.corner, a.vd, a.band, "a", False, work)
        fb, pb, nb, ob, _ = run(a.corner, a.vd, a.band, "b", False, work)
        for i in range(0, len(a.trial), 4):
            r, c1, c2p, c2n = a.trial[i:i + 4]
            z, ys = trial_z(fa, (pa, na, oa), (pb, nb, ob), r, c1, c2p, c2n)
            k1 = min(range(len(fa)), key=lambda k: abs(fa[k] - 1e6))
            y = ys[k1]
            if i == 0:
                s = 2 * math.pi * fa[k1]
                print(f"rest loads at 1 MHz: vp {((y[0][0] + y[0][1]).imag / s) * 1e12:.3f} pF, "
                      f"vn {((y[1][1] + y[1][0]).imag / s) * 1e12:.3f} pF (to ground), "
                      f"mutual {(-y[0][1]).imag / s * 1e12:.3f} pF")
            report(f"trial R={r:g} C1={c1:g} C2p={c2p:g} C2n={c2n:g}", fa, z)


if __name__ == "__main__":
    main()
