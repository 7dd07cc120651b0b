#!/usr/bin/env python3
"""VCO bench (sign-off bench `vco`): the core's current over vn and across the corners, its
start-up margin, the tank's Q and the load that the varactors put on vp.

The deck is the oscillator group as in benches/osc.py (vco, coil, varactor, bank, ctlbuf,
bias, div2, outbuf with adcload; div15 by its input capacitance), band 3. Models, .temp
and .param come from $SIGNOFF_HEADER, the cells from $SIGNOFF_NETLIST; the other corners'
model lines are built here from signoff/tias.limits.toml, as tools/devsim does.

Core current: the DC current that the core sends into the coil's centre tap (a 0 V
ammeter between the coil's centre tap and ct), the mean over a 2 ns window of an
oscillating run, at vn = 0.15, 0.30, 0.46 V with vp = vn + 0.40 V (one transient, vn
stepped upwards; the first point settles 25 ns, each next 40 ns: the 0.16 V step to vn 0.46 V
slews the regulation loop for about 30 ns at the slow corner).

Prints (name = number):
  core_ma_min, core_ma_max   least and largest core current over the three vn points (mA)
  tail_var_pct               (largest - least) / least over vn 0.15 to 0.46 V (%)
  core_ma_ratio              largest over least core current over tt, slow and fast, every vn point
                             (printed by the tt run alone, which simulates the other two corners)
  core_ma_tt, core_ma_slow, core_ma_fast   at vn 0.30 V
  gm_margin                  least over the three vn points of (gm / 2) / G_tank: the pair's
                             small-signal differential conductance over the tank's loss at the
                             frequency where the group's differential admittance is real
                             (operating point, no oscillation)
  tank_q                     the tank's Q there, (w0 / 2 G_tank) dB/dw, at vn 0.30 V
  vp_load_pf, vn_load_pf     the capacitance that the group puts on vp and vn at 1 MHz (vn 0.30 V)
  cpu_s              CPU seconds of the bench and its ngspice runs (tias.cpu), printed on a failure too
Exits non-zero when a run fails or a figure can't be measured.
"""

import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import cpu  # noqa: E402
from tias import measure as m  # noqa: E402
from tias import spice  # noqa: E402

VD = 0.40
VNS = [0.15, 0.30, 0.46]
BAND = 3
T_FIRST, T_STEP, WINDOW, STEP = 25e-9, 40e-9, 2e-9, 3e-12


class BenchError(RuntimeError):
    pass


def run(workdir, name, text):
    return spice.run(workdir, name, text, BenchError)


def corner_header(c, path):
    """Model lines of corner c (an entry of signoff/tias.limits.toml), as tools/devsim writes them."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
             f".lib {models}/cornerRES.lib res_{c.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
             f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def group(header, netlist, vp, vn, title):
    bits = [(BAND >> k) & 1 for k in range(3)]
    lines = [f"* vco bench: {title}", f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 dc {vdd}",
             "xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias",
             f"vpsrc vp_s 0 {vp}", f"vnsrc vn_s 0 {vn}", "rps vp_s vp 100", "rns vn_s vn 100",
             "cps vp 0 2.4p", "cns vn 0 2.4p"]
    for k, bit in enumerate(bits):
        lines += [f"vb{k} bl{k} 0 dc {{{bit}*vdd}}", f"rbb{k} bl{k} b{k} 1k"]
    lines += ["ven enl 0 dc {vdd}", "ren enl en 1k",
              "xctl vn ct en ib_ctl vdd 0 ctlbuf",
              "xvco tank_p tank_n ct ib_vco vdd 0 vco",
              "* ammeter: the core's current into the coil's centre tap",
              "xcoil tank_p tank_n ctc 0 coil", "vict ctc ct dc 0",
              "xvar tank_p tank_n vp vdd 0 varactor",
              "xbank tank_p tank_n b0 b1 b2 vdd 0 bank",
              "xd2 tank_p tank_n d2p d2n ib_div2 vdd 0 div2", "cd15p d2p 0 10f", "cd15n d2n 0 10f",
              "xob tank_p tank_n out_p out_n ib_out vdd 0 outbuf", "xld out_p out_n 0 adcload"]
    return lines


def pwl(values, ends):
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        pts += [(ends[k - 1], values[k - 1]), (ends[k - 1] + 0.2e-9, values[k])]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in pts) + ")"


def core_currents(header, netlist, work, tag):
    """Core current (A) at each vn of VNS, from one oscillating transient."""
    ends = [T_FIRST + k * T_STEP for k in range(len(VNS))]
    lines = group(header, netlist, pwl([vn + VD for vn in VNS], ends), pwl(VNS, ends), f"core current, {tag}")
    lines += ["ikick tank_n tank_p dc 0 pulse(0 5m 10p 10p 10p 60p 1)",
              ".options method=trap rshunt=1e10", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n) i(vict)", f"tran {STEP} {ends[-1]:.6g} 0 {STEP}",
              "let dif = v(tank_p)-v(tank_n)", "let icore = i(vict)",
              f"wrdata {tag}.txt dif icore", ".endc", ".end", ""]
    run(work, tag, "\n".join(lines))
    data = m.read_wrdata(pathlib.Path(work) / f"{tag}.txt", ["dif", "icore"])
    out = []
    for t_end in ends:
        sel = (data["time"] > t_end - WINDOW) & (data["time"] <= t_end)
        if len(m.crossings(data["time"][sel], data["dif"][sel], 0.0)) < 6:
            raise BenchError(f"{tag}: the tank did not oscillate by {t_end * 1e9:.0f} ns")
        out.append(float(np.mean(data["icore"][sel])))
    return out


def small_signal(header, netlist, work):
    """gm margin at each vn, tank Q and the control-node loads, from operating points and .ac."""
    lines = group(header, netlist, f"dc {VNS[0] + VD}", f"dc {VNS[0]}", "small signal")
    lines = [ln.replace("rps vp_s vp 100", "rps vp_s vp 1m").replace("rns vn_s vn 100", "rns vn_s vn 1m")
             .replace(f"vpsrc vp_s 0 dc {VNS[0] + VD}", f"vpsrc vp_s 0 dc {VNS[0] + VD} ac 0")
             .replace(f"vnsrc vn_s 0 dc {VNS[0]}", f"vnsrc vn_s 0 dc {VNS[0]} ac 0") for ln in lines]
    lines = [ln for ln in lines if not ln.startswith(("cps ", "cns "))]     # the loads of the group alone
    lines += ["iinj tank_n tank_p dc 0 ac 0", ".options rshunt=1e10", ".control", "set wr_singlescale"]
    for k, vn in enumerate(VNS):
        lines += [f"alter vpsrc dc = {vn + VD}", f"alter vnsrc dc = {vn}",
                  "alter iinj acmag = 1", "alter vpsrc acmag = 0", "alter vnsrc acmag = 0",
                  "op", "let gm1 = @n.xvco.xm1.nsg13_lv_pmos[gm]", "let gm2 = @n.xvco.xm2.nsg13_lv_pmos[gm]",
                  f'echo "gm {k} $&gm1 $&gm2"',
                  "ac lin 801 3e9 9e9", "let y = 1/(v(tank_p)-v(tank_n))",
                  "let yr = real(y)", "let yi = imag(y)", f"wrdata y{k}.txt yr yi", "destroy all"]
    vn = VNS[1]
    lines += [f"alter vpsrc dc = {vn + VD}", f"alter vnsrc dc = {vn}", "alter iinj acmag = 0",
              "alter vpsrc acmag = 1", "alter vnsrc acmag = 0", "ac lin 1 1e6 1e6",
              "let cp = -imag(i(vpsrc)) / (2*pi*1e6)", 'echo "load p $&cp"', "destroy all",
              "alter vpsrc acmag = 0", "alter vnsrc acmag = 1", "ac lin 1 1e6 1e6",
              "let cn = -imag(i(vnsrc)) / (2*pi*1e6)", 'echo "load n $&cn"', "destroy all",
              ".endc", ".end", ""]
    log = run(work, "vco_ss", "\n".join(lines))
    gms = {int(a): (float(b), float(c)) for a, b, c in re.findall(r"^gm (\d) (\S+) (\S+)", log, re.M)}
    loads = {a: float(b) for a, b in re.findall(r"^load ([pn]) (\S+)", log, re.M)}
    if len(gms) != len(VNS) or len(loads) != 2:
        raise BenchError(f"vco_ss: missing operating-point or load figures ({gms}, {loads})")
    margins, q = [], None
    for k in range(len(VNS)):
        rows = np.loadtxt(pathlib.Path(work) / f"y{k}.txt", skiprows=1)
        f, yr, yi = rows[:, 0], rows[:, 1], rows[:, 2]
        zero = np.where(np.diff(np.sign(yi)) > 0)[0]
        if len(zero) != 1:
            raise BenchError(f"vco_ss: the group's admittance has {len(zero)} resonances between 3 and 9 GHz")
        i = zero[0]
        a = yi[i] / (yi[i] - yi[i + 1])
        f0 = f[i] + a * (f[i + 1] - f[i])
        g_tot = yr[i] + a * (yr[i + 1] - yr[i])
        gm = 0.5 * (gms[k][0] + gms[k][1])
        g_tank = g_tot + gm / 2
        if g_tank <= 0:
            raise BenchError("vco_ss: the tank's loss came out zero or negative")
        margins.append((gm / 2) / g_tank)
        if k == 1:
            dbdw = (yi[i + 1] - yi[i]) / (2 * np.pi * (f[i + 1] - f[i]))
            q = 2 * np.pi * f0 / (2 * g_tank) * dbdw
    return min(margins), q, loads["p"], loads["n"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        name = os.environ.get("SIGNOFF_CORNER", "")
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"note: {e} is not set", file=sys.stderr)
        return 2
    limits = tomllib.loads((ROOT / "signoff/tias.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"] if c["name"] in ("tt", "slow", "fast")}
    try:
        own = core_currents(header, netlist, work, "core_own")
        per = {}
        # the ratio spans the three corners, so it is made once, in the tt run; TIAS_VCO_OWN_ONLY=1
        # (runs by hand at the crossings): this corner alone, no core_ma_ratio
        ratio_here = name == "tt" and not os.environ.get("TIAS_VCO_OWN_ONLY")
        for cname, c in (corners if ratio_here else {}).items():
            if cname == name and abs(c["temp"] - temp) < 0.5 and abs(c["vdd"] - vdd) < 1e-6:
                per[cname] = own
            else:
                per[cname] = core_currents(corner_header(c, work / f"header_{cname}.spice"), netlist, work, f"core_{cname}")
        margin, q, cp, cn = small_signal(header, netlist, work)
    except (BenchError, m.MeasureError, OSError, ValueError) as e:
        print(f"note: bench failed: {e}", file=sys.stderr)
        return 1
    fig = {"core_ma_min": min(own) * 1e3, "core_ma_max": max(own) * 1e3,
           "tail_var_pct": (max(own) - min(own)) / min(own) * 100}
    if per:
        every = [i for cur in per.values() for i in cur]
        fig["core_ma_ratio"] = max(every) / min(every)
    for cname, cur in per.items():
        fig[f"core_ma_{cname}"] = cur[1] * 1e3
    for vn, i in zip(VNS, own):
        fig[f"core_ma_vn{int(round(vn * 100)):03d}"] = i * 1e3
    fig |= {"gm_margin": margin, "tank_q": q, "vp_load_pf": cp * 1e12, "vn_load_pf": cn * 1e12}
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    code = main()
    cpu.report()
    sys.exit(code)
