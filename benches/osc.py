#!/usr/bin/env python3
"""Oscillator bench (sign-off bench `osc`): tuning curves of the 8 bands at one corner.

The deck is the oscillator group as it sits in Tias: vco (core), coil, two varactors,
bank, ctlbuf (centre-tap buffer), bias, with its real loads: div2 + div15, outbuf +
adcload. Models, .temp and .param vdd/coil_l come from $SIGNOFF_HEADER, the cells
from $SIGNOFF_NETLIST. The filter nodes are modelled by bench sources through the
filter's 6.8 kohm: vp = vcm + vd/2, vn = vcm - vd/2, vcm = 0.50 V (Tias architecture,
section 4). The band code and ctlbuf's enable reach the cells through kit buffers.

For each band b = 0..7 and each temperature (the corner's, and -40, 27, 125 C; .temp
is overridden after the header) one ngspice run steps through the vd points, each a
transient from its own operating point with an .ic kick on the tank; the frequency
is the mean of the zero crossings of tank_p - tank_n over the last WINDOW of each run.

Prints (name = number):
  f_low_ghz        lowest frequency between the thresholds (vd 0.19..0.61 V), all bands,
                   at the corner's temperature
  f_high_ghz       highest
  overlap_min      min over adjacent bands of their overlap between thresholds over the
                   step between their centres (corner temperature)
  overlap_min_all  the same, min over the three temperatures as well
  dfdvd_sign       -1 when the frequency falls as vd rises in every band at every
                   temperature between the thresholds, else +1
  dfdvd_sign_full  the same over the whole usable span vd 0.12..0.66 V
  kvco_mhz_per_v   mean |df/dvd| between the thresholds, worst (lowest) band, corner temperature
  kvco_max_mhz_per_v  highest band's mean between the thresholds
  span_steps_min   min over bands and the three temperatures of (band span between the
                   thresholds) / (step between neighbouring band centres)
  span_steps_min_m40, span_steps_min_27, span_steps_min_125
  osc_power_mw     vco + ctlbuf supply power and their two 20 uA bias currents, vd = 0.40 V
                   band 3, corner temperature
  amp_diff_v, ct_v  differential tank amplitude (peak) and centre-tap voltage there
Writes $SIGNOFF_DIR/osc_table.csv; --plot FILE draws the tuning curves.
Exits non-zero when a run fails or a figure can't be measured.

Importable: sweep(header, netlist, workdir, band, vds, temp) -> [(vd, f_hz)].
"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import measure as m  # noqa: E402

VCM = 0.50
THR_LO, THR_HI = 0.19, 0.61          # tuning thresholds (Tias architecture, section 4)
VDS = [0.12, 0.19, 0.40, 0.61, 0.66]
TEMPS = [-40, 27, 125]
TSTOP = 5.5e-9                       # per vd point: kick, start-up and settling (3.5 ns), then WINDOW
WINDOW = 2.0e-9                      # frequency from the zero crossings in the last 2 ns (12 cycles)
STEP = 3e-12                         # 1/50 of a 6.5 GHz period or finer
R_FILTER = "6.8k"                    # the filter's R: the control nodes' source resistance
JOBS = int(os.environ.get("TIAS_OSC_JOBS", "2"))


class BenchError(RuntimeError):
    pass


def _run(workdir, name, text):
    """Run one deck with ngspice -b in workdir, log to a file; raise BenchError on failure."""
    workdir = pathlib.Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": os.environ.get("SPICE_USERINIT_DIR", str(workdir))})
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted", ln)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")


def _subckts(netlist):
    text = pathlib.Path(netlist).read_text(errors="replace").lower()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M))


def deck(header, netlist, band, vds, temp, prefix):
    """One ngspice deck: the oscillator group in band `band`, a transient per vd in vds."""
    have = _subckts(netlist)
    bits = [(band >> k) & 1 for k in range(3)]
    notes = []
    lines = [f"* osc bench: oscillator group, band {band}, temp {temp}",
             f'.include "{header}"', f'.include "{netlist}"', f".temp {temp}",
             "vdd vdd 0 dc {vdd}",
             "* the oscillator group (vco, ctlbuf) on its own supply source, for its power",
             "vddo vddo 0 dc {vdd}"]
    if "bias" in have:
        lines.append("xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh "
                     "thh_p thh_n thl_p thl_n vps vns vdd 0 bias")
    else:
        notes.append("bias: ideal 20 uA sources")
        lines += ["ibv vdd ib_vco dc 20u", "ibc vdd ib_ctl dc 20u", "ibd vdd ib_div2 dc 20u", "ibo vdd ib_out dc 20u"]
    vd0 = vds[0]
    lines += [f"vpsrc vp_s 0 dc {VCM + vd0 / 2:.4f}", f"vnsrc vn_s 0 dc {VCM - vd0 / 2:.4f}",
              f"rps vp_s vp {R_FILTER}", f"rns vn_s vn {R_FILTER}"]
    for k, bit in enumerate(bits):
        lines += [f"vb{k} bl{k} 0 dc {{{bit}*vdd}}", f"xbb{k} b{k} bl{k} vdd 0 sg13g2_buf_1"]
    lines += ["ven enl 0 dc {vdd}", "xben en enl vdd 0 sg13g2_buf_1",
              "xctl vn ct en ib_ctl vddo 0 ctlbuf",
              "xvco tank_p tank_n ct ib_vco vddo 0 vco",
              "xcoil tank_p tank_n ct 0 coil",
              "xvarp tank_p vp 0 varactor", "xvarn tank_n vp 0 varactor",
              "xbank tank_p tank_n b0 b1 b2 0 bank"]
    if "div2" in have:
        lines.append("xd2 tank_p tank_n d2p d2n ib_div2 vdd 0 div2")
        if "div15" in have:
            lines.append("xd15 d2p d2n fb vdd 0 div15")
        else:
            notes.append("div15: 20 fF a side stand-in")
            lines += ["cd15p d2p 0 20f", "cd15n d2n 0 20f"]
    else:
        notes.append("div2: 30 fF a side stand-in")
        lines += ["cd2p tank_p 0 30f", "cd2n tank_n 0 30f"]
    if "outbuf" in have:
        lines += ["xob tank_p tank_n out_p out_n ib_out vdd 0 outbuf", "xld out_p out_n 0 adcload"]
    else:
        notes.append("outbuf: 30 fF a side stand-in")
        lines += ["cobp tank_p 0 30f", "cobn tank_n 0 30f"]
    # start-up kick: a 5 mA, 60 ps current pulse (about 0.4 V) across the tank (an .ic on the tank would
    # force current through the coil in the operating point and upset the slow nodes)
    lines += ["ikick tank_n tank_p dc 0 pulse(0 5m 10p 10p 10p 60p 1)",
              # rshunt: 10 Gohm from each node to ground (100 pA a volt) lets the operating
              # point converge in every band and corner (band 0 at tt and at the slow
              # corner's -40 C failed without it, and with 1 Tohm at tt)
              ".options method=trap rshunt=1e10", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n) v(ct) i(vddo)"]
    for k, vd in enumerate(vds):
        lines += [f"alter vpsrc dc = {VCM + vd / 2:.4f}", f"alter vnsrc dc = {VCM - vd / 2:.4f}",
                  f"tran {STEP:.4g} {TSTOP:.4g} {TSTOP - WINDOW:.4g} {STEP:.4g}",
                  "let dif = v(tank_p)-v(tank_n)", "let vct = v(ct)", "let iosc = -i(vddo)",
                  f"wrdata {prefix}_{k}.txt dif vct iosc", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), notes


def _measure(path):
    data = m.read_wrdata(path, ["dif", "vct", "iosc"])
    t, v = data["time"], data["dif"]
    t0 = t[-1] - WINDOW * 0.98
    sel = t >= t0
    edges = m.crossings(t[sel], v[sel], 0.0)
    if len(edges) < 8:
        raise BenchError(f"{path.name}: the tank did not oscillate ({len(edges)} cycles in the window)")
    f = m.frequency(edges)
    amp = 0.5 * (np.max(v[sel]) - np.min(v[sel]))
    return f, amp, float(np.mean(data["vct"][sel])), float(np.mean(data["iosc"][sel]))


def sweep_full(header, netlist, workdir, band, vds, temp):
    """[(vd, f_hz, amp_diff_v, ct_v, i_osc_a)] for one band at one temperature."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tag = f"osc_b{band}_t{int(round(temp))}".replace("-", "m")
    text, _ = deck(header, netlist, band, list(vds), temp, tag)
    for k in range(len(vds)):
        (workdir / f"{tag}_{k}.txt").unlink(missing_ok=True)
    _run(workdir, tag, text)
    out = []
    for k, vd in enumerate(vds):
        f, amp, ct, i = _measure(workdir / f"{tag}_{k}.txt")
        out.append((vd, f, amp, ct, i))
    return out


def sweep(header, netlist, workdir, band, vds, temp):
    """[(vd, f_hz)] for one band at one temperature (for the loop bench and the model)."""
    return [(r[0], r[1]) for r in sweep_full(header, netlist, workdir, band, vds, temp)]


def _f_at(rows, vd):
    for r in rows:
        if abs(r[0] - vd) < 1e-9:
            return r[1]
    raise BenchError(f"no point at vd = {vd}")


def figures(table, temp_corner):
    """table[(temp, band)] = rows of sweep_full. Returns a dict of figures."""
    fig = {}
    spans = {}
    overlaps = {}
    kv = {}
    sign = -1
    sign_full = -1
    for temp in sorted({t for t, _ in table}):
        hi = [_f_at(table[(temp, b)], THR_LO) for b in range(8)]     # band top: vd at the low threshold
        lo = [_f_at(table[(temp, b)], THR_HI) for b in range(8)]
        centre = [(h + l) / 2 for h, l in zip(hi, lo)]
        steps = [centre[b] - centre[b + 1] for b in range(7)]
        if min(steps) <= 0:
            raise BenchError(f"bands not ordered at {temp} C: centres {centre}")
        overlaps[temp] = min((hi[b + 1] - lo[b]) / steps[b] for b in range(7))
        sp = []
        for b in range(8):
            local = [steps[k] for k in (b - 1, b) if 0 <= k < 7]
            sp.append((hi[b] - lo[b]) / np.mean(local))
        spans[temp] = min(sp)
        kv[temp] = [(hi[b] - lo[b]) / (THR_HI - THR_LO) for b in range(8)]
        for b in range(8):
            rows = sorted(table[(temp, b)])
            f = [r[1] for r in rows if THR_LO - 1e-9 <= r[0] <= THR_HI + 1e-9]
            if any(np.diff(f) >= 0):
                sign = 1
            if any(np.diff([r[1] for r in rows]) >= 0):
                sign_full = 1
        if temp == temp_corner:
            inrange = [r[1] for b in range(8) for r in table[(temp, b)] if THR_LO - 1e-9 <= r[0] <= THR_HI + 1e-9]
            fig["f_low_ghz"] = min(inrange) / 1e9
            fig["f_high_ghz"] = max(inrange) / 1e9
            fig["overlap_min"] = overlaps[temp]
            fig["kvco_mhz_per_v"] = min(kv[temp]) / 1e6
            fig["kvco_max_mhz_per_v"] = max(kv[temp]) / 1e6
            fig["step_min_mhz"] = min(steps) / 1e6
            fig["step_max_mhz"] = max(steps) / 1e6
    fig["overlap_min_all"] = min(overlaps.values())
    fig["dfdvd_sign"] = sign
    fig["dfdvd_sign_full"] = sign_full
    fig["span_steps_min"] = min(spans[t] for t in TEMPS if t in spans)
    for t in TEMPS:
        if t in spans:
            fig[f"span_steps_min_{'m40' if t < 0 else t}"] = spans[t]
    return fig


def plot(table, temp_corner, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=72)
    styles = {-40: ":", 27: "-.", 125: "--"} | {temp_corner: "-"}
    for temp in sorted({t for t, _ in table}):
        for b in range(8):
            rows = sorted(table[(temp, b)])
            ax.plot([r[0] for r in rows], [r[1] / 1e9 for r in rows], styles.get(temp, "-"),
                    color=f"C{b}", lw=1.5 if temp == temp_corner else 0.8,
                    label=f"b={b}" if temp == temp_corner else None)
    for v in (THR_LO, THR_HI):
        ax.axvline(v, color="k", lw=0.6)
    for f in (5.85, 6.15):
        ax.axhline(f, color="grey", lw=0.6)
    ax.set_xlabel("vd = vp - vn (V)")
    ax.set_ylabel("tank frequency (GHz)")
    others = ", ".join(f"{'dotted' if t == -40 else 'dash-dot' if t == 27 else 'dashed'} {t} C"
                       for t in sorted({t for t, _ in table}) if t != temp_corner)
    ax.set_title(f"Tias oscillator tuning, {corner}: solid {temp_corner} C, {others}", fontsize=8)
    ax.legend(fontsize=6, ncol=4)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot")
    ap.add_argument("--temps", help="comma list; default: corner temperature and -40, 27, 125 C")
    a = ap.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        temp_corner = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"note: {e} is not set", file=sys.stderr)
        return 2
    temp_corner = int(round(temp_corner))
    temps = [int(t) for t in a.temps.split(",")] if a.temps else sorted(set(TEMPS) | {temp_corner})
    _, notes = deck(header, netlist, 0, VDS, temp_corner, "probe")
    for n in notes:
        print(f"note: stand-in, {n}")
    jobs = [(temp, b) for temp in temps for b in range(8)]
    table = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(JOBS, 2))) as pool:
            fut = {pool.submit(sweep_full, header, netlist, work, b, VDS, temp): (temp, b) for temp, b in jobs}
            for f in concurrent.futures.as_completed(fut):
                table[fut[f]] = f.result()
        with open(work / "osc_table.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["temp_c", "band", "vd_v", "f_ghz", "amp_diff_v", "ct_v", "i_osc_ma"])
            for (temp, b) in sorted(table):
                for vd, f, amp, ct, i in table[(temp, b)]:
                    w.writerow([temp, b, f"{vd:.3f}", f"{f / 1e9:.5f}", f"{amp:.4f}", f"{ct:.4f}", f"{i * 1e3:.4f}"])
        fig = figures(table, temp_corner)
        mid = [r for r in table[(temp_corner, 3)] if abs(r[0] - 0.40) < 1e-9][0]
        fig["osc_power_mw"] = vdd * (mid[4] + 40e-6) * 1e3
        fig["amp_diff_v"] = mid[2]
        fig["ct_v"] = mid[3]
        fig["i_osc_ma"] = mid[4] * 1e3
    except (BenchError, m.MeasureError) as e:
        print(f"note: bench failed: {e}", file=sys.stderr)
        return 1
    order = ["f_low_ghz", "f_high_ghz", "overlap_min", "overlap_min_all", "dfdvd_sign", "dfdvd_sign_full", "kvco_mhz_per_v",
             "kvco_max_mhz_per_v", "step_min_mhz", "step_max_mhz", "span_steps_min", "span_steps_min_m40",
             "span_steps_min_27", "span_steps_min_125", "osc_power_mw", "amp_diff_v", "ct_v", "i_osc_ma"]
    for k in order:
        if k in fig:
            print(f"{k} = {fig[k]:.6g}")
    if a.plot:
        plot(table, temp_corner, a.plot, os.environ.get("SIGNOFF_CORNER", ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
