#!/usr/bin/env python3
"""The oscillator group's tuning sweep: its deck, its stepped runs and its figures, read settled.

The model bench (benches/model.py, through model.characterise) runs this sweep once a corner
and prints the figures below; the file also runs by hand as a bench of its own (the same
sweep and figures, under signoff's environment) and redraws the plot from a table.

The deck is the oscillator group as it sits in Tias: vco (core), coil, varactor, bank,
ctlbuf (centre-tap buffer) and bias, with the tank's real loads: div2 and outbuf with
adcload. Models, .temp and .param vdd/coil_l come from $SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST. The control pair is driven through the real filter cell as the level wires
it (its devices inlined, so the kit gives its R, C2 and switches at the corner): the bench's
sources hold each side's C1 node (C1, 50 pF, is the filter's memory at these time scales),
the switches' taps at the ladder's levels and preset low. A bench aid, a conductance of
1/50 ohm from each control node to a copy of its source, is on for T_AID (10 ns) from each
step's edge and exactly off before each point's reading, so that the nodes reach each level
without the filter's R (C2 + the varactors) time constant (about 10 ns). The band code and
ctlbuf's enable are bench sources behind 1 kohm (static CMOS levels).

The grid (grid()): VDS_BASE with the thresholds in place of the base points within MERGE of
them; the model bench takes each temperature's grid from tunelim's trip points measured at
that temperature and the common mode from cmwin's trip points (model.characterise), and so
does this file by hand; VDS is the grid around 0.19 / 0.61 V.

One ngspice transient a band and temperature (the corner's and -40, 27, 125 C): the first
vd point from the operating point and a current kick, settled for T_FIRST (20 ns); then vd
steps (T_EDGE edges) to each next point, and each settles for 19 ns after a 0.08 V step,
4 ns less per e-fold of a smaller step (15 ns after 0.03 V), so every point is read within
about 0.7 MHz of its settled value. The frequency of each point is the mean period of the
zero crossings of tank_p - tank_n over the last WINDOW of its time; trapezoidal steps of at
most 6 ps (the readings sit about 0.3 % below the step-size limit, the same in every run).
In these runs div15 (div2's own load) is replaced by its input capacitance and the bias
cell by DC sources of its own output currents (an operating point of the group with the
cell, at each temperature); a 60 ns run of the whole group, div15 and bias cell in it, at
one point (band 3, vd 0.40 V, corner temperature) checks the stepped reading, stand-ins
included (settle_err_mhz).

Prints (name = number):
  (the thresholds: at each temperature the trip points given to figures(), by default
  THR_LO / THR_HI)
  f_low_ghz, f_high_ghz   lowest / highest frequency between the thresholds, all bands, corner
                          temperature
  overlap_min             min over adjacent bands of their overlap between the thresholds over
                          the step between their centres (corner temperature); overlap_min_all
                          the same over the three temperatures
  dfdvd_sign              -1 when f falls as vd rises between the thresholds in every band and
                          temperature, else +1; dfdvd_sign_full the same over vd 0.12..0.66 V
  gain_min_ratio          min over bands and temperatures of (least -df/dvd between neighbouring
                          points over 0.12..0.66 V) / (the band's mean gain between the thresholds)
  kvco_spread             largest over smallest |df/dvd| between neighbouring points inside the
                          thresholds, every band and temperature
  kvco_mhz_per_v, kvco_max_mhz_per_v   lowest / highest band mean gain between the thresholds
                          (corner temperature); kvco_local_min/max_mhz_per_v the local extremes
  step_min_mhz, step_max_mhz, span_steps_min (and _m40, _27, _125): band span between the
                          thresholds over the step between neighbouring band centres
  swing_min_b0_v..b7_v    each band's smallest differential tank swing (peak), over vd and the
                          three temperatures; swing_min_v the least of them
  settle_err_mhz          |stepped reading - 60 ns whole-group run| at band 3, vd 0.40 V
  osc_power_mw, amp_diff_v, ct_v, i_osc_ma  at band 3, vd 0.40 V, corner temperature
Writes $SIGNOFF_DIR/osc_table.csv; --plot FILE draws the tuning curves; --table CSV --plot FILE
draws them from a run's table without simulating (doc/plots/tuning_tt.png comes from the tt
model bench's osc_table.csv that way). By hand it measures the thresholds first (model.characterise's
comparator run at each temperature).
Exits non-zero when a run fails or a figure can't be measured.

Importable: grid(lo, hi), deck(header, netlist, band, vds, temp, prefix, bias=None, vcm=None,
fallback=False), sweep(header, netlist, workdir, band, vds, temp, vcm=None) -> [(vd, f_hz)],
sweep_full (adds swing, ct and supply current), sweep_all (every band at each temperature on
its grid, and the settling check), figures and bench_figures (the figures above from a table
and the thresholds), write_table / read_table (osc_table.csv), point_ends(vds) (each point's
reading time), bias_currents(header, netlist, workdir, temp) (and the ladder's taps).
"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import cpu  # noqa: E402
from tias import measure as m  # noqa: E402
from tias import spice  # noqa: E402

VCM = 0.50                           # the short benches' common mode (the model bench measures the window's)
FULL_LO, FULL_HI = 0.12, 0.66        # the grid's ends: the span of dfdvd_sign_full and gain_min_ratio
VDS_BASE = [0.12, 0.15, 0.25, 0.32, 0.40, 0.48, 0.55, 0.66]   # the grid less the thresholds
KEEP = (0.12, 0.40, 0.66)            # never dropped: the ends and the settling check's point
MERGE = 0.025                        # a base point this near a threshold gives way to it
THR_LO, THR_HI = 0.19, 0.61          # the by-hand grid's thresholds (VDS) when none are measured
TEMPS = [-40, 27, 125]
# Settling: a vd step of D_REF moves vn, and so ct, by D_REF / 2; the frequency then rings
# with the centre-tap buffer's loop (80 to 90 MHz, Q near 1) and settles last with the core's
# V/R reference (A1), disturbed through the replica's drain: 19 ns brings a 0.08 V step within
# 0.7 MHz at tt, slow and fast. A smaller step settles the same error sooner: T_LOG per e-fold.
T_FIRST = float(os.environ.get("TIAS_OSC_TFIRST", "20e-9"))   # first point: start-up and settling
T_STEP = float(os.environ.get("TIAS_OSC_TSTEP", "19e-9"))     # a point after a step of D_REF
D_REF = 0.08
T_LOG = 4e-9
WINDOW = 1.5e-9                      # frequency from the zero crossings in the last 1.5 ns (9 cycles)
T_EDGE = 0.2e-9                      # vd steps with 200 ps edges
T_AID = float(os.environ.get("TIAS_OSC_TAID", "10e-9"))  # the settling aid's on time a step
R_AID = float(os.environ.get("TIAS_OSC_RAID", "50"))     # the settling aid's resistance while on
T_MIN = T_AID + T_EDGE + WINDOW + 3e-9   # a point's least time: the aid, its edge, the window and 3 ns
T_REF = 60e-9                        # the settling check's run
STEP = 6e-12                         # max step: 1/28 of a 6 GHz period (trap reads about 0.3 % low)
CHECK = (3, 0.40)                    # settling check: band, vd
JOBS = int(os.environ.get("TIAS_OSC_JOBS", "2"))
BIAS_OUT = ("ib_vco", "ib_ctl", "ib_div2", "ib_out")   # the bias outputs that the group uses


class BenchError(RuntimeError):
    pass


def thr_point(v):
    """A threshold as a point of the grid: to 0.1 mV."""
    return round(float(v), 4)


def grid(lo, hi):
    """The sweep's vd points at one temperature: VDS_BASE with the thresholds lo and hi (the
    trip points measured at that temperature, to 0.1 mV) in place of the base points within
    MERGE of them (the ends and 0.40 V stay)."""
    lo, hi = thr_point(lo), thr_point(hi)
    if not lo < hi:
        raise BenchError(f"thresholds {lo} / {hi} V: the lower is not below the upper")
    keep = [v for v in VDS_BASE if v in KEEP or min(abs(v - lo), abs(v - hi)) >= MERGE]
    return sorted(set(keep) | {lo, hi})


VDS = grid(THR_LO, THR_HI)          # 0.12, 0.15, 0.19, 0.25, 0.32, 0.40, 0.48, 0.55, 0.61, 0.66


def _run(workdir, name, text):
    return spice.run(workdir, name, text, BenchError)


def _subckts(netlist):
    text = pathlib.Path(netlist).read_text(errors="replace").lower()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M))


def point_ends(vds, t_first=None, t_step=None):
    """End time of each point's window in a stepped run through vds (a list of vd, or a
    count for equal steps of D_REF): the first point T_FIRST, each next one T_STEP after a step
    of D_REF, T_LOG less (more) per e-fold of a smaller (larger) step, and never less than T_MIN
    (a threshold within 16 mV of the grid's end: 14.7 ns; every step of 28 mV or more is above it)."""
    t_first = T_FIRST if t_first is None else t_first
    t_step = T_STEP if t_step is None else t_step
    if isinstance(vds, int):
        vds = [k * D_REF for k in range(vds)]
    ends = [t_first]
    for a, b in zip(vds, vds[1:]):
        d = max(abs(b - a), 1e-3)
        ends.append(ends[-1] + max(t_step + T_LOG * float(np.log(d / D_REF)), T_MIN))
    return ends


def run_ends(vds, fallback=False):
    """Each point's reading time in a deck's run: point_ends of vd; in fallback the first point
    T_FIRST and each next one T_MIN after its step (ctlbuf is off and vn held, so a vp step
    moves neither vn nor ct: once the aid lets go the reading is within 0.22 MHz of one 8 to
    10 ns later, vp steps of 0.10 and 0.15 V at tt, slow and fast)."""
    if not fallback:
        return point_ends(list(vds))
    return [T_FIRST + k * T_MIN for k in range(len(vds))]


def aid_lines(vp, vn, ends):
    """The settling aid: a bench conductance (1/50 ohm while on, ramped on and off in T_EDGE)
    from each control node to a copy of its C1 source, on for T_AID from the start and from each
    step's edge and off (exactly zero) long before each point's reading, so that the nodes reach
    each level without waiting out the filter's R C2 time constant."""
    starts = [0.0] + list(ends[:-1])
    if min(b - a for a, b in zip(starts, ends)) < T_AID + T_EDGE + WINDOW + 1e-9:
        raise BenchError(f"a point shorter than the aid's {T_AID * 1e9:.0f} ns, its reading window and 1 ns")
    pts = ["0 1", f"{T_AID:.6g} 1", f"{T_AID + T_EDGE:.6g} 0"]
    for t0 in ends[:-1]:                    # on with each step's edge (the same breakpoints)
        pts += [f"{t0:.6g} 0", f"{t0 + T_EDGE:.6g} 1", f"{t0 + T_AID:.6g} 1", f"{t0 + T_AID + T_EDGE:.6g} 0"]
    return [f"vpaid vpa 0 {_pwl(vp, ends)}", f"vnaid vna 0 {_pwl(vn, ends)}",
            "vaid aidc 0 pwl(" + " ".join(pts) + ")",
            f"baidp vp vpa i = v(aidc) * (v(vp) - v(vpa)) / {R_AID:g}",
            f"baidn vn vna i = v(aidc) * (v(vn) - v(vna)) / {R_AID:g}"]


def _pwl(values, ends):
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t0 = ends[k - 1]
        pts += [(t0, values[k - 1]), (t0 + T_EDGE, values[k])]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in pts) + ")"


FILTER_PORTS = {"vp": "vp", "vn": "vn", "preset": "preset", "fallback": "fallback", "vps": "vps", "vns": "vns",
                "vpf": "thl_n", "vdd": "vdd", "vss": "0"}   # as the level wires the filter
LADDER = ("vps", "vns", "thl_n")     # the ladder's taps on the filter's switches


def filter_lines(netlist):
    """The filter cell's devices, inlined (instance names and inner nodes prefixed flt_) on the
    level's nodes, and (the vp side's C1 node, the vn side's): the bench holds each C1 node at
    its control voltage (C1, 50 pF, is the filter's memory; the cell's R, C2, switches and their
    loads stay on the control node as built)."""
    from model import characterise as ch          # the netlist reader (imported late: it imports this file)
    ports = ch.subckt_ports(netlist, "filter")
    missing = [q for q in ports if q not in FILTER_PORTS]
    if missing:
        raise BenchError(f"the filter cell has ports {missing} that the sweep does not know")
    body = [ln.split("$")[0].rstrip() for ln in ch.subckt_body(netlist, "filter")]
    out, c1 = [], {}
    for line in body:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][0].lower() == "x":
            n_nodes = len([x for x in w[1:] if "=" not in x]) - 1
        elif w[0][0].lower() in "rc":
            n_nodes = 2
        else:
            raise BenchError(f"filter: a device the sweep can't inline: {line!r}")

        def node(x):
            x = x.lower()
            return FILTER_PORTS[x] if x in ports else ("0" if x == "0" else f"flt_{x}")
        nodes = [node(x) for x in w[1:1 + n_nodes]]
        out.append(" ".join([w[0][0] + "flt_" + w[0][1:]] + nodes + w[1 + n_nodes:]))
        model = " ".join(w[1 + n_nodes:]).lower()
        if "rppd" in model or "rhigh" in model or "rsil" in model or w[0][0].lower() == "r":
            for a, b in (nodes[:2], nodes[1::-1]):
                if a in ("vp", "vn") and b.startswith("flt_"):
                    c1[a] = b
    if set(c1) != {"vp", "vn"}:
        raise BenchError(f"filter: no resistor from each control node to a C1 node ({c1})")
    return out, c1["vp"], c1["vn"]


def deck(header, netlist, band, vds, temp, prefix, tstop=None, full_loads=False, bias=None, op=False,
         vcm=None, fallback=False):
    """One ngspice deck: the oscillator group in band `band`, vd stepped through vds in one
    transient, at common mode vcm (default VCM). Writes {prefix}_all.txt (and {prefix}_0.txt
    for a single point). The control pair: the filter cell as the level wires it, the bench's
    sources on its C1 nodes. bias: None, the bias cell; a dict {output: A} (and the ladder's
    taps in V), its outputs' currents as DC sources and its taps as DC sources (the cell's own
    values at this corner and temperature, from bias_currents). op: the operating point only,
    printing the bias cell's output currents and taps. fallback: ctlbuf off, the filter's
    fallback switch on (vn held at vss), vp = vd."""
    have = _subckts(netlist)
    bits = [(band >> k) & 1 for k in range(3)]
    vcm = VCM if vcm is None else vcm
    notes = []
    ends = run_ends(vds, fallback)
    if tstop is not None:
        ends = [tstop]
    lines = [f"* osc bench: oscillator group, band {band}, temp {temp}",
             f'.include "{header}"', f'.include "{netlist}"', f".temp {temp}",
             "vdd vdd 0 dc {vdd}",
             "* the oscillator group (vco, ctlbuf) on its own supply source, for its power",
             "vddo vddo 0 dc {vdd}"]
    if bias is not None:
        lines += [f"ib{k} vdd {node} dc {bias[node]:.6e}" for k, node in enumerate(BIAS_OUT)]
        # the taps behind 10 kohm, about the ladder's own impedance: as ideal sources they stopped
        # the slow corner's sweep (time step too small) with the filter's switches off
        lines += [f"vlad{k} {node}_s 0 dc {bias[node]:.5f}" for k, node in enumerate(LADDER)]
        lines += [f"rlad{k} {node}_s {node} 10k" for k, node in enumerate(LADDER)]
    elif "bias" in have:
        outs = {node: (f"{node}_m" if op else node) for node in BIAS_OUT}
        lines.append(f"xbias {outs['ib_vco']} {outs['ib_ctl']} ib_pump ib_cmw ib_lim {outs['ib_div2']} {outs['ib_out']} "
                     "vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias")
        if op:
            lines += [f"vm{k} {node}_m {node} dc 0" for k, node in enumerate(BIAS_OUT)]
    else:
        notes.append("bias: ideal 20 uA sources")
        lines += ["ibv vdd ib_vco dc 20u", "ibc vdd ib_ctl dc 20u", "ibd vdd ib_div2 dc 20u", "ibo vdd ib_out dc 20u"]
    if fallback:
        vp, vn = list(vds), [0.0] * len(vds)
    else:
        vp = [vcm + vd / 2 for vd in vds]
        vn = [vcm - vd / 2 for vd in vds]
    if "filter" in have:
        flt, c1p, c1n = filter_lines(netlist)
        if "bias" not in have and bias is None:
            raise BenchError("no bias cell: the filter's switches have no ladder taps")
        lines += flt + [f"vpsrc {c1p} 0 {_pwl(vp, ends)}", f"vnsrc {c1n} 0 {_pwl(vn, ends)}",
                        "vpre preset 0 dc 0", f"vfbk fallback 0 dc {'{vdd}' if fallback else 0}"]
        if T_AID > 0 and not op:
            lines += aid_lines(vp, vn, ends)
    else:
        raise BenchError("the netlist has no filter cell: the sweep drives the control pair through it")
    for k, bit in enumerate(bits):
        lines += [f"vb{k} bl{k} 0 dc {{{bit}*vdd}}", f"rbb{k} bl{k} b{k} 1k"]
    lines += [f"ven enl 0 dc {'0' if fallback else '{vdd}'}", "ren enl en 1k",
              "xctl vn ct en ib_ctl vddo 0 ctlbuf",
              "xvco tank_p tank_n ct ib_vco vddo 0 vco",
              "xcoil tank_p tank_n ct 0 coil",
              "xvar tank_p tank_n vp vdd 0 varactor",
              "xbank tank_p tank_n b0 b1 b2 vdd 0 bank"]
    if "div2" in have:
        lines.append("xd2 tank_p tank_n d2p d2n ib_div2 vdd 0 div2")
        if "div15" in have and full_loads:
            lines.append("xd15 d2p d2n fb fbs vdd 0 div15")
        else:
            notes.append("div15: its input capacitance, 10 fF a side")
            lines += ["cd15p d2p 0 10f", "cd15n d2n 0 10f"]
    else:
        notes.append("div2: 30 fF a side stand-in")
        lines += ["cd2p tank_p 0 30f", "cd2n tank_n 0 30f"]
    if "outbuf" in have:
        lines += ["xob tank_p tank_n out_p out_n ib_out vdd 0 outbuf", "xld out_p out_n 0 adcload"]
    else:
        notes.append("outbuf: 30 fF a side stand-in")
        lines += ["cobp tank_p 0 30f", "cobn tank_n 0 30f"]
    tend = ends[-1]
    # start-up kick: a 5 mA, 60 ps current pulse across the tank
    lines += ["ikick tank_n tank_p dc 0 pulse(0 5m 10p 10p 10p 60p 1)",
              # rshunt: 10 Gohm from each node to ground lets the operating point converge
              ".options method=trap rshunt=1e10", ".control"]
    if op:
        if "bias" not in have or bias is not None:
            raise BenchError("the bias currents' operating point needs the bias cell")
        lines += ["op"] + [f"print i(vm{k})" for k in range(len(BIAS_OUT))]
        lines += [f"print v({node})" for node in LADDER] + [".endc", ".end", ""]
        return "\n".join(lines), notes
    lines += ["set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n) v(ct) i(vddo)",
              f"tran {STEP:.4g} {tend:.6g} 0 {STEP:.4g}",
              "let dif = v(tank_p)-v(tank_n)", "let vct = v(ct)", "let iosc = -i(vddo)",
              f"wrdata {prefix}_all.txt dif vct iosc"]
    if len(vds) == 1:
        lines.append(f"wrdata {prefix}_0.txt dif vct iosc")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), notes


def _window(data, t_end, width=None):
    width = WINDOW if width is None else width
    t, v = data["time"], data["dif"]
    sel = (t >= t_end - width) & (t <= t_end + 1e-15)
    edges = m.crossings(t[sel], v[sel], 0.0)
    if len(edges) < 5:
        raise BenchError(f"the tank did not oscillate ({len(edges)} cycles in the window ending {t_end * 1e9:.2f} ns)")
    f = m.frequency(edges)
    amp = 0.5 * (np.max(v[sel]) - np.min(v[sel]))
    return f, amp, float(np.mean(data["vct"][sel])), float(np.mean(data["iosc"][sel]))


def _measure(path, t_end=None):
    """(f, amp, ct, i) over the window that ends at t_end (default: the file's end)."""
    data = m.read_wrdata(path, ["dif", "vct", "iosc"])
    return _window(data, data["time"][-1] if t_end is None else t_end)


_BIAS = {}
_BIAS_LOCK = threading.Lock()


def bias_currents(header, netlist, workdir, temp):
    """{output: A, tap: V}: the bias cell's output currents into the group and the ladder's taps
    on the filter's switches (operating point, this corner and temperature), for the sweeps' DC
    sources; one .op run, kept for the process."""
    key = (str(header), str(netlist), int(round(temp)))
    with _BIAS_LOCK:
        if key in _BIAS:
            return _BIAS[key]
        tag = f"osc_bias_t{int(round(temp))}".replace("-", "m")
        text, _ = deck(header, netlist, 0, [VDS[-1]], temp, tag, tstop=1e-9, op=True)
        log = _run(pathlib.Path(workdir), tag, text)
        got = {}
        for k, node in enumerate(BIAS_OUT):
            got[node] = _printed(log, f"i(vm{k})", tag, node)
            if not 1e-6 < got[node] < 1e-4:
                raise BenchError(f"{tag}: bias output {node} carries {got[node]:.3e} A, not a bias current")
        for node in LADDER:
            got[node] = _printed(log, f"v({node})", tag, node)
            if not 0.0 < got[node] < 2.0:
                raise BenchError(f"{tag}: the ladder's tap {node} reads {got[node]:.4g} V")
        _BIAS[key] = got
        return got


def _printed(log, what, tag, node):
    mt = re.search(rf"(?mi)^{re.escape(what)}\s*=\s*(\S+)\s*$", log)
    if not mt:
        raise BenchError(f"{tag}: no value printed for {node}")
    try:
        return float(mt[1])
    except ValueError:
        raise BenchError(f"{tag}: {node}: not a number: {mt[1]!r}") from None


def sweep_full(header, netlist, workdir, band, vds, temp, vcm=None):
    """[(vd, f_hz, amp_diff_v, ct_v, i_osc_a)] for one band at one temperature."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tag = f"osc_b{band}_t{int(round(temp))}".replace("-", "m")
    order = sorted(vds, reverse=True)      # from the lowest vn up: the core's headroom shrinks step by step
    bias = bias_currents(header, netlist, workdir, temp) if "bias" in _subckts(netlist) else None
    text, _ = deck(header, netlist, band, order, temp, tag, bias=bias, vcm=vcm)
    (workdir / f"{tag}_all.txt").unlink(missing_ok=True)
    _run(workdir, tag, text)
    data = m.read_wrdata(workdir / f"{tag}_all.txt", ["dif", "vct", "iosc"])
    got = {vd: _window(data, t_end) for vd, t_end in zip(order, point_ends(order))}
    return [(vd,) + got[vd] for vd in vds]


def sweep(header, netlist, workdir, band, vds, temp, vcm=None):
    """[(vd, f_hz)] for one band at one temperature (for the loop bench and the model)."""
    return [(r[0], r[1]) for r in sweep_full(header, netlist, workdir, band, vds, temp, vcm)]


def settle_check(header, netlist, workdir, temp, vcm=None):
    """Frequency of a T_REF run of the whole group (div15 included) at the CHECK point."""
    band, vd = CHECK
    tag = f"osc_ref_b{band}_t{int(round(temp))}".replace("-", "m")
    text, _ = deck(header, netlist, band, [vd], temp, tag, tstop=T_REF, full_loads=True, vcm=vcm)
    (pathlib.Path(workdir) / f"{tag}_all.txt").unlink(missing_ok=True)
    _run(workdir, tag, text)
    return _measure(pathlib.Path(workdir) / f"{tag}_all.txt")[0]


def _f_at(rows, vd):
    for r in rows:
        if abs(r[0] - vd) < 1e-9:
            return r[1]
    raise BenchError(f"no point at vd = {vd}")


def local_gains(rows, lo, hi):
    """-df/dvd between neighbouring points with both ends inside [lo, hi] (Hz/V)."""
    pts = sorted((r[0], r[1]) for r in rows if lo - 1e-9 <= r[0] <= hi + 1e-9)
    return [-(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(pts, pts[1:])]


def figures(table, temp_corner, thresholds=None):
    """table[(temp, band)] = rows of sweep_full; thresholds {temp: (lo, hi)}, the span between
    the thresholds at each temperature (default THR_LO, THR_HI at every one), each a point of
    that temperature's rows. Returns a dict of figures."""
    fig = {}
    spans, overlaps, kv = {}, {}, {}
    sign, sign_full = -1, -1
    ratios, local = [], []
    for temp in sorted({t for t, _ in table}):
        if thresholds is None:
            t_lo, t_hi = THR_LO, THR_HI
        elif temp in thresholds:
            t_lo, t_hi = (thr_point(v) for v in thresholds[temp])    # the grid's points
        else:
            raise BenchError(f"no thresholds at {temp} C")
        hi = [_f_at(table[(temp, b)], t_lo) for b in range(8)]     # band top: vd at the low threshold
        lo = [_f_at(table[(temp, b)], t_hi) for b in range(8)]
        centre = [(h + l) / 2 for h, l in zip(hi, lo)]
        steps = [centre[b] - centre[b + 1] for b in range(7)]
        if min(steps) <= 0:
            raise BenchError(f"bands not ordered at {temp} C: centres {centre}")
        overlaps[temp] = min((hi[b + 1] - lo[b]) / steps[b] for b in range(7))
        sp = []
        for b in range(8):
            near = [steps[k] for k in (b - 1, b) if 0 <= k < 7]
            sp.append((hi[b] - lo[b]) / np.mean(near))
        spans[temp] = min(sp)
        kv[temp] = [(hi[b] - lo[b]) / (t_hi - t_lo) for b in range(8)]
        for b in range(8):
            rows = table[(temp, b)]
            inner = local_gains(rows, t_lo, t_hi)
            full = local_gains(rows, FULL_LO, FULL_HI)
            if min(inner) <= 0:
                sign = 1
            if min(full) <= 0:
                sign_full = 1
            ratios.append(min(full) / kv[temp][b])
            local += inner
        if temp == temp_corner:
            inrange = [r[1] for b in range(8) for r in table[(temp, b)] if t_lo - 1e-9 <= r[0] <= t_hi + 1e-9]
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
    fig["gain_min_ratio"] = min(ratios)
    if min(local) <= 0:
        raise BenchError("a local gain between the thresholds is zero or reversed: kvco_spread has no meaning")
    fig["kvco_spread"] = max(local) / min(local)
    fig["kvco_local_min_mhz_per_v"] = min(local) / 1e6
    fig["kvco_local_max_mhz_per_v"] = max(local) / 1e6
    fig["span_steps_min"] = min(spans[t] for t in TEMPS if t in spans)
    for t in TEMPS:
        if t in spans:
            fig[f"span_steps_min_{'m40' if t < 0 else t}"] = spans[t]
    for b in range(8):
        fig[f"swing_min_b{b}_v"] = min(r[2] for (t, bb), rows in table.items() if bb == b for r in rows)
    fig["swing_min_v"] = min(fig[f"swing_min_b{b}_v"] for b in range(8))
    return fig


TABLE_COLUMNS = ["temp_c", "band", "vd_v", "f_ghz", "amp_diff_v", "ct_v", "i_osc_ma"]
ORDER = ["f_low_ghz", "f_high_ghz", "overlap_min", "overlap_min_all", "dfdvd_sign", "dfdvd_sign_full",
         "gain_min_ratio", "kvco_spread", "kvco_mhz_per_v", "kvco_max_mhz_per_v", "kvco_local_min_mhz_per_v",
         "kvco_local_max_mhz_per_v", "step_min_mhz", "step_max_mhz", "span_steps_min", "span_steps_min_m40",
         "span_steps_min_27", "span_steps_min_125"] + [f"swing_min_b{b}_v" for b in range(8)] + [
         "swing_min_v", "settle_err_mhz", "f_ref_ghz", "osc_power_mw", "amp_diff_v", "ct_v", "i_osc_ma"]


def sweep_temps(temp_corner):
    """The sweep's temperatures: -40, 27, 125 C and the corner's own."""
    return sorted(set(TEMPS) | {int(round(temp_corner))})


def sweep_all(header, netlist, workdir, temps, temp_check, jobs=JOBS, grids=None, vcm=None):
    """Every band at each of temps (sweep_full on grids[temp], default VDS) and the settling
    check at temp_check, on `jobs` ngspice runs at once, at common mode vcm (default VCM).
    Returns (table[(temp, band)] = rows, f_ref_hz)."""
    grids = grids or {}
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        ref = pool.submit(settle_check, header, netlist, workdir, temp_check, vcm)
        fut = {pool.submit(sweep_full, header, netlist, workdir, b, grids.get(temp, VDS), temp, vcm): (temp, b)
               for temp in temps for b in range(8)}
        for f in concurrent.futures.as_completed(fut):
            table[fut[f]] = f.result()
        return table, ref.result()


def bench_figures(table, temp_corner, f_ref, vdd, thresholds=None):
    """figures() and the settling check's and the centre point's figures (CHECK: band 3,
    vd 0.40 V, corner temperature): settle_err_mhz, f_ref_ghz, osc_power_mw (the group and
    its 40 uA of bias), amp_diff_v, ct_v, i_osc_ma."""
    fig = figures(table, temp_corner, thresholds)
    mid = [r for r in table[(temp_corner, CHECK[0])] if abs(r[0] - CHECK[1]) < 1e-9]
    if len(mid) != 1:
        raise BenchError(f"the table has no point at band {CHECK[0]}, vd {CHECK[1]} V, {temp_corner} C")
    mid = mid[0]
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise BenchError(f"the settling check read no frequency ({f_ref})")
    fig["settle_err_mhz"] = abs(mid[1] - f_ref) / 1e6
    fig["f_ref_ghz"] = f_ref / 1e9
    fig["osc_power_mw"] = vdd * (mid[4] + 40e-6) * 1e3
    fig["amp_diff_v"] = mid[2]
    fig["ct_v"] = mid[3]
    fig["i_osc_ma"] = mid[4] * 1e3
    return fig


def print_figures(fig):
    for k in ORDER:
        if k in fig:
            print(f"{k} = {fig[k]:.6g}")


def write_table(table, path):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(TABLE_COLUMNS)
        for (temp, b) in sorted(table):
            for vd, f, amp, ct, i in table[(temp, b)]:
                w.writerow([temp, b, f"{vd:.4f}", f"{f / 1e9:.5f}", f"{amp:.4f}", f"{ct:.4f}", f"{i * 1e3:.4f}"])


def read_table(path):
    """table[(temp, band)] = [(vd, f_hz, amp, ct, i_a)] from an osc_table.csv."""
    table = {}
    with open(path) as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames != TABLE_COLUMNS:
            raise BenchError(f"{path}: columns {rd.fieldnames}, not {TABLE_COLUMNS}")
        for row in rd:
            try:
                key = (int(row["temp_c"]), int(row["band"]))
                table.setdefault(key, []).append((float(row["vd_v"]), float(row["f_ghz"]) * 1e9,
                                                  float(row["amp_diff_v"]), float(row["ct_v"]),
                                                  float(row["i_osc_ma"]) * 1e-3))
            except (TypeError, ValueError):
                raise BenchError(f"{path}: a row that is not numbers: {row}") from None
    if not table:
        raise BenchError(f"{path}: no rows")
    return table


def plot(table, temp_corner, path, corner, thresholds=None):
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
    for v in (thresholds or {}).get(temp_corner, (THR_LO, THR_HI)):
        ax.axvline(v, color="k", lw=0.6)
    for f in (5.85, 6.15):
        ax.axhline(f, color="grey", lw=0.6)
    ax.set_xlabel("vd = vp - vn (V)")
    ax.set_ylabel("tank frequency (GHz)")
    others = ", ".join(f"{'dotted' if t == -40 else 'dash-dot' if t == 27 else 'dashed'} {t} C"
                       for t in sorted({t for t, _ in table}) if t != temp_corner)
    ax.set_title(f"Tias oscillator tuning, {corner} (model bench's sweep): solid {temp_corner} C" + (f", {others}" if others else ""),
                 fontsize=8)
    ax.legend(fontsize=6, ncol=4)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot")
    ap.add_argument("--temps", help="comma list; default: corner temperature and -40, 27, 125 C")
    ap.add_argument("--table", help="draw --plot from a run's osc_table.csv (with --corner-temp), no simulation")
    ap.add_argument("--corner-temp", type=int, default=27)
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    if a.table:
        try:
            table = read_table(a.table)
        except BenchError as e:
            print(f"note: {e}", file=sys.stderr)
            return 1
        if a.plot:
            plot(table, a.corner_temp, a.plot, a.corner)
        return 0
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
    temps = [int(t) for t in a.temps.split(",")] if a.temps else sweep_temps(temp_corner)
    from model import characterise as ch          # the comparators' run (imported late: it imports this file)
    try:
        by_temp, _ = ch.measure_thresholds(header, netlist, work, vdd, sorted(set(temps) | {temp_corner}), JOBS)
        grids, vcm = ch.sweep_plan(by_temp, temp_corner)
        thr = {t: (lv["vd_lo_v"], lv["vd_hi_v"]) for t, lv in by_temp.items()}
        _, notes = deck(header, netlist, 0, grids[temp_corner], temp_corner, "probe", vcm=vcm)
        for n in notes:
            print(f"note: stand-in, {n}")
        table, f_ref = sweep_all(header, netlist, work, temps, temp_corner, JOBS, grids, vcm)
        write_table(table, work / "osc_table.csv")
        fig = bench_figures(table, temp_corner, f_ref, vdd, thr)
    except (BenchError, ch.BenchError, m.MeasureError) as e:
        print(f"note: bench failed: {e}", file=sys.stderr)
        return 1
    print_figures(fig)
    if a.plot:
        plot(table, temp_corner, a.plot, os.environ.get("SIGNOFF_CORNER", ""), thr)
    cpu.report()
    return 0

if __name__ == "__main__":
    sys.exit(main())
