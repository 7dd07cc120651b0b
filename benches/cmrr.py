#!/usr/bin/env python3
"""Control common-mode rejection bench (sign-off bench `cmrr`): the technique's own figure.

The deck is the oscillator group as it sits in Tias, with its real loads: vco, coil, the
varactor, bank, ctlbuf, bias, div2 + div15, outbuf + adcload. Models, .temp, the corner's
.params and, for a mismatch sample, the seed come from $SIGNOFF_HEADER (the bench sets
no seed); the cells from $SIGNOFF_NETLIST. The control pair reaches the oscillator as in
the loop: the nodes vp and vn carry the filter cell's own resistors and capacitors, read
from its subcircuit in $SIGNOFF_NETLIST (R, C1 and C2 a node, kit rppd and MIM at the
corner, its wire estimates), and the level's 20 fF of wire each, so they have the filter's
impedance at 2f; the cell's switches and their gates, off in differential mode, are left
out (with them each run cost about a quarter more). Each node is set by a bench source
through RDRIVE in the pump's place (the pump's outputs are current sources), so it sits at
the source at the operating point and C1 holds it through the run. The pump's, window's
and limits' own capacitance on the pair is not in this deck. Band code and ctlbuf's enable
reach the cells through kit buffers.

Centre of tuning: vd = 0.40 V, vcm = 0.50 V (the architecture's centre), in the band
nearest 6.0 GHz there. Short runs of bands 3 and 4 find that band; then four settled points,
each a transient from its own operating point:
  vd 0.40 -+ 0.02 V at vcm 0.50 V (differential), vcm 0.50 -+ 0.03 V at vd 0.40 V (common mode).
The common-mode points and the AC run on the whole group (one ngspice run). The band pick and
the differential points (another run) have div15's front end in its place: its converter and
the two inverters after it, so div2 sees the cell's load; the rest of div15 is what it drives.
With it, the frequencies move by under 0.1 MHz and df/dvd by 0.22 % at most (ten samples at
each corner; cmrr_db by 0.02 dB at most); the common-mode pair's difference, about 1/200 of
the differential one, keeps the whole cell. Each device left out is replaced by dummy draws, so
every device after div15 keeps the sample's mismatch; the bench checks it (outbuf's operating
point the same in both runs, else a failure).
Each frequency is the mean of the zero crossings of tank_p - tank_n over the last window of
its run: 8 ns of 28 for the common-mode points, 4 ns of 12 for the differential ones (their
difference is about 160 times larger, and df/dvd read over 8 to 12 ns is within 0.4 % of its
reading over 12 to 16 ns), 5 ps steps; the runs of a pair start alike, so their common
start-up drift cancels in the difference.

Prints (name = number):
  cmrr_db          20 log10 (|df/dvd| / |df/dvcm|) at DC, no trim
  kdm_mhz_per_v    df/dvd (negative: the frequency falls as vd rises)
  kcm_mhz_per_v    df/dvcm
  f_centre_ghz     mean frequency of the four points; band: the band used
  cmrr_1mhz_db     the same ratio at 1 MHz: the frequency's response to the pair, from the
                   two control paths' small-signal transfer at 1 MHz (AC at the operating
                   point: vp to the varactors' common node, vn to the centre tap) with the
                   frequency's DC sensitivities to those two nodes, solved from the four
                   points and the paths' DC transfer; the response to each excitation is
                   referred to the pair's difference and common mode at vp and vn
  vp_ripple_mv     2f ripple on the control node vp: the tone at twice the oscillator's
                   frequency, peak to peak, the larger of the two common-mode points
  vn_ripple_mv     the same on vn
  cpu_s            CPU seconds of the bench and its ngspice runs (tias.cpu), also on a failure
Exits non-zero when a simulation fails or a figure can't be measured.
"""

import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import cpu  # noqa: E402
from tias import measure as m  # noqa: E402
from tias import spice  # noqa: E402

VD0, VCM0 = 0.40, 0.50
DVD, DVCM = 0.02, 0.03
F_TARGET = 6.0e9
# run lengths: the common-mode points settle 28 ns and are read over the last 8 ns; the
# differential points, whose difference is about 160 times larger and settles sooner, 12 ns
# and the last 4 ns
TSTOP = float(os.environ.get("TIAS_CMRR_TSTOP", "28e-9"))
WINDOW = float(os.environ.get("TIAS_CMRR_WINDOW", "8e-9"))
TSTOP_DM = float(os.environ.get("TIAS_CMRR_TSTOP_DM", "12e-9"))
WINDOW_DM = float(os.environ.get("TIAS_CMRR_WINDOW_DM", "4e-9"))
STEP = float(os.environ.get("TIAS_CMRR_STEP", "5e-12"))     # 1/33 of a 6.0 GHz period
PICK_TSTOP, PICK_WINDOW = 6e-9, 2.5e-9
RDRIVE = 1e6                # the bench drive into each control node (the pump's place)
# extra .options of the bench's own decks (design runs: "klu" for ngspice's KLU solver)
OPTIONS = os.environ.get("TIAS_CMRR_OPTIONS", "").strip()


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def run(workdir, name, text):
    return spice.run(workdir, name, text, BenchError)


def subckt_body(netlist, name):
    text = pathlib.Path(netlist).read_text(errors="replace")
    found = re.search(rf"^\s*\.subckt\s+{name}\s+(.*?)$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {name} in {netlist}")
    return found.group(1).split(), found.group(2)


def varactor_node(netlist):
    """The varactors' common node: the far end of the resistor from the cell's vp port."""
    ports, body = subckt_body(netlist, "varactor")
    if "vp" not in [p.lower() for p in ports]:
        raise BenchError(f"varactor has no vp port: {ports}")
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("xr") and "rppd" in [w.lower() for w in words] + [""]:
            a, b = words[1].lower(), words[2].lower()
            if "vp" in (a, b):
                return b if a == "vp" else a
    for line in body.split("\n"):
        words = line.split()
        if len(words) > 3 and words[0].lower().startswith("xr") and "vp" in (words[1].lower(), words[2].lower()):
            return words[2].lower() if words[1].lower() == "vp" else words[1].lower()
    raise BenchError("can't find the resistor from vp inside the varactor cell")


PASSIVE_MODELS = ("rppd", "cap_cmim")


def filter_passives(netlist):
    """The filter cell's resistors and capacitors as lines of the deck: its ports vp, vn and vss
    kept (vss as 0), its inner nodes renamed flt_*. Its switches and their gates are left out
    (off in differential mode). BenchError when a passive reaches another port, or a node of
    the pair gets no resistor and no capacitor."""
    ports, body = subckt_body(netlist, "filter")
    ports = [p.lower() for p in ports if "=" not in p]
    out, seen = [], {"vp": set(), "vn": set()}
    for line in re.sub(r"\n\+", " ", body).split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("x"):
            model = [w for w in words[1:] if "=" not in w][-1].lower()
            if model not in PASSIVE_MODELS:
                continue
            nodes = [w.lower() for w in words[1:] if "=" not in w][:-1]
            if model == "rppd":
                nodes = nodes[:2]          # its third pin is the substrate, vss
        elif name[0] in "cr":
            model, nodes = name[0], [w.lower() for w in words[1:3]]
        else:
            continue
        mapped = []
        for n in nodes:
            if n in ("vp", "vn"):
                seen[n].add(model[0])
                mapped.append(n)
            elif n == "vss":
                mapped.append("0")
            elif n in ports:
                raise BenchError(f"filter: {words[0]} reaches the port {n}")
            else:
                mapped.append(f"flt_{n}")
        rename = dict(zip(nodes, mapped))
        text = " ".join([f"{words[0]}_flt"] + [rename.get(w, "0" if w == "vss" else w) for w in
                                               (x.lower() for x in words[1:])])
        out.append((text, {n for n in mapped if n != "0"}))
    # only what hangs on the pair (the switch gates' wire estimates do not)
    reach, grew = {"vp", "vn"}, True
    while grew:
        grew = False
        for _, nodes in out:
            if nodes & reach and not nodes <= reach:
                reach |= nodes
                grew = True
    out = [text for text, nodes in out if nodes & reach]
    for node, kinds in seen.items():
        if not {"r", "c"} <= kinds:
            raise BenchError(f"filter: no resistor and capacitor on {node} ({sorted(kinds)})")
    return out


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DRAWS_A_MOS = 24            # agauss draws of one kit MOS instance (every branch of its model's .if)
FRONT_LEVELS = 2            # div15's stages kept in the front-end deck, after its converter


def div15_front(netlist, levels=FRONT_LEVELS):
    """div15's front end as the subcircuit div15_front (in_p in_n vdd vss): the devices gated by
    its inputs and what shares their channels (the converter), then `levels` stages of the devices
    gated by those nodes, with what shares their channels; its input load on div2 is the cell's.
    Each MOS left out is replaced, in its place, by as many dummy draws (1 Gohm resistors from one
    node to ground whose value draws agauss and drops it) as the kit's MOS draws, so every device
    after div15 in the deck (outbuf, adcload) gets the mismatch it has with the whole cell."""
    ports, body = subckt_body(netlist, "div15")
    rails = {"vdd", "vss"}
    devs = []
    for line in re.sub(r"\n\+", " ", body).split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        if words[0].lower().startswith("x"):
            model, nodes = nodes[-1], nodes[:-1]
        else:
            model, nodes = words[0][0].lower(), nodes[:2]
        if model in MOS:
            gates, chans = {nodes[1]}, {nodes[0], nodes[2]}
        elif model in ("rppd", "rhigh", "rsil"):
            gates, chans = set(), set(nodes[:2])
        elif model in ("c", "cap_cmim", "r"):
            gates, chans = set(nodes), set()
        else:
            raise BenchError(f"div15: {words[0]} is a {model}, which the front-end deck does not know")
        devs.append((" ".join(words), model, gates, chans))
    keep, front = [], {"in_p", "in_n"}
    for _ in range(levels + 1):
        new = [d for d in devs if d not in keep and d[2] & front]
        nodes = set().union(set(), *(d[3] for d in new)) - rails
        grew = True
        while grew:
            grew = False
            for d in devs:
                if d not in keep and d not in new and d[3] & nodes:
                    new.append(d)
                    nodes |= d[3] - rails
                    grew = True
        keep += new
        front = nodes
    out = [".subckt div15_front in_p in_n vdd vss"]
    for k, d in enumerate(devs):
        if d in keep:
            out.append(d[0])
        elif d[1] in MOS:
            out += [f"rdraw{k}_{j} draws 0 r={{1e9+0*agauss(0,1,1)}}" for j in range(DRAWS_A_MOS)]
    return out + [".ends div15_front"]


def group(header, netlist, band, ob_supply="vdd", div15="cell"):
    """The oscillator group with its loads and the control-pair sources (one band); outbuf on
    the supply node ob_supply (a bench may give it its own source, for its power). div15 "cell"
    is the whole cell; "front" its front end (div15_front), for the readings it does not move."""
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [f"* cmrr bench: oscillator group, band {band}",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 dc {vdd}",
             "xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh "
             "thh_p thh_n thl_p thl_n vps vns vdd 0 bias",
             # control pair: the filter cell's resistors and capacitors on vp and vn (its switches
             # are off in differential mode) and the level's wire estimates; a bench source in the
             # pump's place at each node, behind RDRIVE (the pump's outputs are current sources):
             # the node sits at the source at the operating point and C1 holds it through the run
             f"vpsrc vp_s 0 dc {VCM0 + VD0 / 2:.4f} ac 0",
             f"vnsrc vn_s 0 dc {VCM0 - VD0 / 2:.4f} ac 0",
             f"rdp vp_s vp {RDRIVE:g}", f"rdn vn_s vn {RDRIVE:g}"] + filter_passives(netlist) + [
             "cwvp vp 0 20f", "cwvn vn 0 20f"]
    if div15 == "front":
        lines += div15_front(netlist)
    for k, bit in enumerate(bits):
        lines += [f"vb{k} bl{k} 0 dc {{{bit}*vdd}}", f"xbb{k} b{k} bl{k} vdd 0 sg13g2_buf_1"]
    lines += ["ven enl 0 dc {vdd}", "xben en enl vdd 0 sg13g2_buf_1",
              "xctl vn ct en ib_ctl vdd 0 ctlbuf",
              "xvco tank_p tank_n ct ib_vco vdd 0 vco",
              "xcoil tank_p tank_n ct 0 coil",
              "xvar tank_p tank_n vp vdd 0 varactor",
              "xbank tank_p tank_n b0 b1 b2 vdd 0 bank",
              "xd2 tank_p tank_n d2p d2n ib_div2 vdd 0 div2",
              "xd15 d2p d2n fb fbs vdd 0 div15" if div15 == "cell" else "xd15 d2p d2n vdd 0 div15_front",
              "cfb fb 0 12f" if div15 == "cell" else "* div15's front end: fb not built",
              f"xob tank_p tank_n out_p out_n ib_out {ob_supply} 0 outbuf",
              "xld out_p out_n 0 adcload",
              # start-up kick across the tank, as in the osc bench
              "ikick tank_n tank_p dc 0 pulse(0 5m 10p 10p 10p 60p 1)",
              ".options method=trap rshunt=1e10"]
    return lines


def own_options():
    """The bench's own .options line, after group()'s (group() is shared with the div bench)."""
    return [f".options {OPTIONS}"] if OPTIONS else []


def tran_lines(points, tag, tstop, window):
    """One transient a point; tstop and window a number or a list (one a point)."""
    out = []
    for k, (vcm, vd) in enumerate(points):
        tstop_k = tstop[k] if isinstance(tstop, list) else tstop
        window_k = window[k] if isinstance(window, list) else window
        out += [f"alter vpsrc dc = {vcm + vd / 2:.5f}", f"alter vnsrc dc = {vcm - vd / 2:.5f}",
                f"tran {STEP:.4g} {tstop_k:.4g} {tstop_k - window_k:.4g} {STEP:.4g}",
                "let dif = v(tank_p)-v(tank_n)", "let vpn = v(vp)", "let vnn = v(vn)",
                f"wrdata {tag}_{k}.txt dif vpn vnn", "rusage traniter tranpoints", "destroy all"]
    return out


def measure_point(path, window, least=20):
    data = m.read_wrdata(path, ["dif", "vpn", "vnn"])
    t = data["time"]
    sel = t >= t[-1] - window * 0.98
    edges = m.crossings(t[sel], data["dif"][sel], 0.0)
    if len(edges) < least:
        raise BenchError(f"{path.name}: the tank did not oscillate ({len(edges)} cycles in the window)")
    f = m.frequency(edges)
    # the 2f tone on each control node, peak to peak (a slow settling of the node reads zero)
    start, stop = edges[0], edges[-1]
    rip_p = 2 * m.tone_amplitude(t, data["vpn"], 2 * f, start, stop)
    rip_n = 2 * m.tone_amplitude(t, data["vnn"], 2 * f, start, stop)
    return f, rip_p, rip_n


def pick_band(header, netlist, work):
    """Band nearest F_TARGET at the centre point, from short runs of bands 3 and 4."""
    freqs = {}
    for band in (3, 4):
        tag = f"pick_b{band}"
        lines = group(header, netlist, band, div15="front") + own_options() + [
            ".control", "set wr_singlescale", "set wr_vecnames", "save v(tank_p) v(tank_n) v(vp) v(vn)"]
        lines += tran_lines([(VCM0, VD0)], tag, PICK_TSTOP, PICK_WINDOW) + [".endc", ".end", ""]
        run(work, tag, "\n".join(lines))
        freqs[band] = measure_point(work / f"{tag}_0.txt", PICK_WINDOW, least=10)[0]
    step = freqs[3] - freqs[4]
    if step <= 0:
        raise BenchError(f"band 4 is not below band 3: {freqs}")
    guess = {b: freqs[3] - (b - 3) * step for b in range(8)}
    band = min(guess, key=lambda b: abs(guess[b] - F_TARGET))
    print(f"note: band 3 {freqs[3] / 1e9:.4f} GHz, band 4 {freqs[4] / 1e9:.4f} GHz at the centre point; band {band} used")
    return band


AC_FILE = "ac.txt"     # the AC lines go to a file of their own: in the log, ngspice's notes on
                       # stderr can cut a line in two


def ac_lines(wnode):
    """Small-signal transfer of the pair to the varactors' node and the centre tap, at 1 Hz and 1 MHz."""
    out = [f"alter vpsrc dc = {VCM0 + VD0 / 2:.5f}", f"alter vnsrc dc = {VCM0 - VD0 / 2:.5f}"]
    for mode, (ap, an) in (("dm", (0.5, -0.5)), ("cm", (1.0, 1.0))):
        out += [f"alter vpsrc acmag = {abs(ap)}", f"alter vpsrc acphase = {0 if ap > 0 else 180}",
                f"alter vnsrc acmag = {abs(an)}", f"alter vnsrc acphase = {0 if an > 0 else 180}"]
        for tag, freq in (("dc", "1"), ("1m", "1e6")):
            out += [f"ac lin 1 {freq} {freq}",
                    f"let wr = real(v(xvar.{wnode}))", f"let wi = imag(v(xvar.{wnode}))",
                    "let cr = real(v(ct))", "let ci = imag(v(ct))",
                    "let pr = real(v(vp))", "let pi_ = imag(v(vp))", "let nr = real(v(vn))", "let ni = imag(v(vn))",
                    f'echo "acx {mode} {tag} $&wr $&wi $&cr $&ci $&pr $&pi_ $&nr $&ni" >> {AC_FILE}', "destroy all"]
    return out


def parse_ac(text):
    """{(mode, tag): (varactor node, centre tap, vp, vn)} as complex numbers, from the acx lines;
    BenchError on any other line, a line not read, a transfer twice or one missing."""
    ac = {}
    for line in text.split("\n"):
        w = line.split()
        if not w:
            continue
        if len(w) != 11 or w[0] != "acx" or (w[1], w[2]) in ac:
            raise BenchError(f"an AC line can't be read: {line!r}")
        try:
            v = [float(x) for x in w[3:]]
        except ValueError:
            raise BenchError(f"an AC line can't be read: {line!r}") from None
        ac[(w[1], w[2])] = tuple(complex(v[k], v[k + 1]) for k in range(0, 8, 2))
    if sorted(ac) != [("cm", "1m"), ("cm", "dc"), ("dm", "1m"), ("dm", "dc")]:
        raise BenchError(f"the AC transfers were not all printed: {sorted(ac)}")
    return ac


def pair_map(pd, nd, pc, nc):
    """Rows (vd, vcm) of the control pair under the dm and cm excitations, at the nodes."""
    return np.array([[pd - nd, (pd + nd) / 2], [pc - nc, (pc + nc) / 2]])


def ac_ratio(ac, kdm, kcm):
    """(kv, kc, cmrr at 1 MHz in dB). The frequency f = kv (w - ct) + kc ct (w the varactors'
    node, ct the centre tap) is solved at DC from the two sensitivities and the paths' DC
    transfer; at 1 MHz its response to each excitation is referred to the pair's difference
    and common mode at the nodes vp and vn (the bench drives them through the filter)."""
    (wd, cd, pd, nd), (wc, cc, pc, nc) = ac[("dm", "dc")], ac[("cm", "dc")]
    a = np.array([[(wd - cd).real, cd.real], [(wc - cc).real, cc.real]])
    kv, kc = np.linalg.solve(a, pair_map(pd, nd, pc, nc).real @ np.array([kdm, kcm]))
    (wd1, cd1, pd1, nd1), (wc1, cc1, pc1, nc1) = ac[("dm", "1m")], ac[("cm", "1m")]
    f1 = np.array([kv * (wd1 - cd1) + kc * cd1, kv * (wc1 - cc1) + kc * cc1])
    hdm, hcm = np.linalg.solve(pair_map(pd1, nd1, pc1, nc1), f1)
    return kv, kc, 20 * math.log10(abs(hdm) / abs(hcm))


DRAW_NODES = ("v(xob.o1p)", "v(xob.o1n)", "v(xob.t1)", "v(xob.t2)")   # outbuf's, after div15 in the deck


def draw_lines(name):
    """An operating point after the deck's other analyses, outbuf's inner nodes to draws_NAME.txt."""
    return ["op", f'echo "{" ".join("$&" + n for n in DRAW_NODES)}" > draws_{name}.txt', "destroy all"]


def same_draws(work, tol=1e-5):
    """BenchError unless outbuf's inner nodes (set by its mismatch) agree in the two decks: the
    front-end deck's dummy draws keep every later device's mismatch only if they match the kit's."""
    vals = {}
    for name in ("dm", "cmrr"):
        path = work / f"draws_{name}.txt"
        if not path.is_file():
            raise BenchError(f"no {path.name}: outbuf's operating point was not written")
        try:
            vals[name] = [float(x) for x in path.read_text().split()]
        except ValueError:
            raise BenchError(f"{path.name} can't be read: {path.read_text()!r}") from None
        if len(vals[name]) != len(DRAW_NODES):
            raise BenchError(f"{path.name} holds {len(vals[name])} values, not {len(DRAW_NODES)}")
    worst = max(abs(a - b) for a, b in zip(vals["dm"], vals["cmrr"]))
    if worst > tol:
        raise BenchError(f"outbuf's operating point differs by {worst * 1e3:.3f} mV between the decks: "
                         f"the front-end deck's dummy draws do not keep the sample's mismatch")


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = pathlib.Path(env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    wnode = varactor_node(netlist)
    band = pick_band(header, netlist, work)
    points = [(VCM0, VD0 - DVD), (VCM0, VD0 + DVD), (VCM0 - DVCM, VD0), (VCM0 + DVCM, VD0)]
    tstops, windows = [TSTOP_DM, TSTOP_DM, TSTOP, TSTOP], [WINDOW_DM, WINDOW_DM, WINDOW, WINDOW]
    # the differential points on the group with div15's front end (their reading moves by under
    # 0.25 %), the common-mode points and the AC on the whole group
    save = f"save v(tank_p) v(tank_n) v(vp) v(vn) v(ct) v(xvar.{wnode}) " + " ".join(DRAW_NODES)
    for name, div15, pts in (("dm", "front", [0, 1]), ("cmrr", "cell", [2, 3])):
        lines = group(header, netlist, band, div15=div15) + own_options() + [
            ".control", "set wr_singlescale", "set wr_vecnames", save]
        for k in pts:
            lines += tran_lines([points[k]], f"pt{k}", tstops[k], windows[k])
        if name == "cmrr":
            lines += ac_lines(wnode)
        lines += draw_lines(name) + [".endc", ".end", ""]
        for stale in [AC_FILE, f"draws_{name}.txt"] + [f"pt{k}_0.txt" for k in pts]:
            (work / stale).unlink(missing_ok=True)
        run(work, name, "\n".join(lines))
    if not (work / AC_FILE).is_file():
        raise BenchError(f"no {AC_FILE}: the AC transfers were not written")
    ac_text = (work / AC_FILE).read_text()
    same_draws(work)
    res = [measure_point(work / f"pt{k}_0.txt", windows[k]) for k in range(len(points))]
    f = [r[0] for r in res]
    kdm = (f[1] - f[0]) / (2 * DVD)
    kcm = (f[3] - f[2]) / (2 * DVCM)
    if kdm >= 0:
        raise BenchError(f"df/dvd is not negative ({kdm / 1e6:.1f} MHz/V): the sign chain is broken")
    if kcm == 0:
        raise BenchError("the common-mode points gave the same frequency to the last digit")
    cmrr = 20 * math.log10(abs(kdm) / abs(kcm))

    kv, kc, cmrr_1m = ac_ratio(parse_ac(ac_text), kdm, kcm)

    print(f"note: frequencies {[round(x / 1e9, 6) for x in f]} GHz (vd -+, vcm -+); "
          f"kv {kv / 1e6:.1f} MHz/V (varactor control), kc {kc / 1e6:.2f} MHz/V (centre tap)")
    print(f"band = {band}")
    print(f"f_centre_ghz = {np.mean(f) / 1e9:.6f}")
    print(f"kdm_mhz_per_v = {kdm / 1e6:.4f}")
    print(f"kcm_mhz_per_v = {kcm / 1e6:.5f}")
    print(f"cmrr_db = {cmrr:.3f}")
    print(f"cmrr_1mhz_db = {cmrr_1m:.3f}")
    print(f"vp_ripple_mv = {max(res[2][1], res[3][1]) * 1e3:.4f}")
    print(f"vn_ripple_mv = {max(res[2][2], res[3][2]) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (BenchError, m.MeasureError, np.linalg.LinAlgError, OSError) as err:
        print(f"cmrr bench: {err}", file=sys.stderr)
        code = 1
    cpu.report()
    sys.exit(code)
