#!/usr/bin/env python3
"""Pump bench (sign-off bench `pump`): spur, static phase after trim, fallback charge.

The pump as it sits in Tias: the PFD (clocks from 50 ohm sources with 40 ps edges through
kit buffers), the pump, the common-mode window, the tuning-limit comparators, the filter
and the bias block, with the wire estimates of the Tias level; the varactors load vp (their
tank side held at the tank's DC level, vn) and 60 fF stands in for ctlbuf's input on vn.
Models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; work in $SIGNOFF_DIR.
The reference is 200 MHz; the feedback clock's edge in each cycle is placed by a PWL
source, so one run holds several phase offsets (and trim codes), each cycle measured alone.

1. Oscillator gain: the oscillator group of the osc bench (benches/osc.py, sweep) in
   bands 3 and 4 at vd 0.30, 0.40, 0.50 V (a neighbour band added if 6.0 GHz is not
   inside): the lock point vd_lock where f = 30 x 200 MHz, and Kvco there (the slope of
   the segment that holds it).
2. Balance at vd_lock (vcm at the window's centre, 0.50 V x vdd/1.2, window quiet): the net differential charge a cycle
   (charge into vp less charge into vn, from ammeters at the pump's outputs) at phase
   offsets -15 and +15 ps with trim code 8, and at +15 ps with code 12; the trim code
   that the logic would write is the one nearest zero charge (codes 0..15, linear in the
   code); static phase = the offset of zero charge at that code (the line through two
   offsets). The same at vd 0.12 and 0.66 V with that code.
3. Spur: in lock (the offset of 2, that code, vd_lock), the control common mode started
   30 mV above the window's upper edge, so the window injects in every cycle; 8
   cycles, the last 6 analysed: vd = vp - vn at the filter nodes, linear trend removed,
   its component at k x f_ref (k = 1..5, peak amplitude V_k), spur_k = 20 log10(Kvco V_k /
   (2 k f_ref)) (narrow-band FM). The filter nodes are taken before the varactors' R_ct-C_f
   and ctlbuf, both of which only lower the ripple that reaches the tank.
4. Dummies (DC, up and dn low, vp and vn held by sources): dmn - vn and dmp - vp over vd
   0.12 to 0.66 V at the window's centre, and dmp - vp over vp 0.15 to 0.70 V in fallback.
5. Fallback (fallback pin high: vn held at vss by the filter, window off): net charge into
   vp a pulse pair at zero offset at vp 0.19, 0.30, 0.45 and 0.61 V, and its equivalent
   static phase (charge over the charge a picosecond of offset moves, measured at vp 0.45 V).
   Then the spur in fallback: vp at vd_lock (vn at vss), the feedback edge at the offset of
   zero charge there (the four points' static phases interpolated), trim code 8, 8 cycles,
   the last 6 analysed as in 3. (vd = vp - vn, the same Kvco: the oscillator sees vd in both
   modes).

6. Ceiling on vn (review S1): up held high and dn low (as when fb has stopped), from the search
   preset (vp 0.68, vn 0.32 V x vdd/1.2) for 1.2 us, at the corner's temperature and at -40 C
   (at the slow corner, the slow-cold crossing): vn's held level (its mean over the last 200 ns)
   and its highest value on the way (the ceiling's comparator toggles while C1 charges).

0. Loads: when the netlist's pump is an extraction (its subcircuit holds capacitors), the
   capacitance on each side's inner nodes (LOAD_NODES), coupling included.

Prints (name = number): load_dmn_ff .. load_vcgp_ff (0., extraction only), kvco_mhz_per_v,
vd_lock_v, band_lock, trim_code, trim_code_exact (zero charge, before rounding), static_phase_ps
(the largest |static phase| of vd_lock, 0.12 and 0.66 V; the stretch row's figure),
static_phase_lock_ps, static_phase_012_ps, static_phase_066_ps, q_per_ps_fc, spur_dbc (the
largest harmonic), spur_k1_dbc..spur_k5_dbc, window_events (cycles of the spur run with
cm_dn or cm_up high), window_pull_fc (the common-mode charge a cycle into each node in the
balance run at vd_lock, window quiet, less that of the spur run: the window's pull toward the
centre, positive when right), vcm_start_v, q_fb_019_fc .. q_fb_061_fc, fallback_phase_ps (largest |equivalent
static phase| of the four), spur_fallback_dbc (the largest harmonic in fallback; printed, no
row), spur_fb_k1_dbc..spur_fb_k5_dbc, fb_offset_lock_ps, vp_fb_drift_mv, vn_ceil_v and vn_ceil_peak_v (6., corner temperature),
vn_ceil_cold_v and vn_ceil_cold_peak_v (6., -40 C), vn_ceil_ratio (the larger held level over
vdd; row pump_vn_ceiling), cpu_s (tias.cpu: the bench and its ngspice runs). Exits non-zero when a run fails or a figure can't be
measured.

With --window it runs only the window's pull at vd 0.40 V (trim code 8, zero offset; three
cycles centred, four with vcm 30 mV above the window, the last two of each read) and prints
window_pull_fc and cpu_s.

With --kit-drive (development runs only; no sign-off bench passes it) the PFD's four outputs
reach the pump and the window through kit buffers (sg13g2_buf_4): the drawn block's inputs
with the PFD's drive taken out of the figures.
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import tias.cpu  # noqa: E402
from tias import measure as m  # noqa: E402
import osc  # noqa: E402

T_REF = 5e-9              # 200 MHz
N_DIV = 30
F_TARGET = N_DIV / T_REF  # 6.0 GHz
T0 = 1e-9                 # first reference edge
EDGE = 40e-12             # source edges
STEP = 10e-12             # trap, largest step (5 ps moved the charges by 0.03 fC, 0.2 ps of phase)
VCM = 0.50                # the window's centre at 1.2 V; it scales with vdd (ladder taps), as the window does
WINDOW_HI = 0.52          # the window's upper edge (ladder tap vwh at 1.2 V, x vdd/1.2)
OFFS = 15e-12             # the phase offsets of the balance runs
FALLBACK_VP = [0.19, 0.30, 0.45, 0.61]
SPUR_CYCLES, SPUR_SKIP = 8, 2
HARMONICS = 5
# each run ends 0.5 ns after its last cycle, 3.3 ps off the STEP grid: a run that ends on the grid
# can end in a step of about 1e-23 s (the sum of the steps a few ulps short of the end), which the
# extracted pump's netlist fails to converge in ("timestep too small" at the last time point)
END_PAD = 0.5e-9 + 3.3e-12


# the pump's inner nodes of its two sides (vn side, vp side): the dummies, the up source's and dn
# sink's drains (vn side) against the up sink's and dn source's (vp side), the cascodes' gates
LOAD_NODES = ("dmn", "dmp", "yup", "yun", "ydn", "ydp", "vcgn", "vcgp")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number (1.5e-15, 5f, 2.2p, 1meg) in SI units; raise on anything else."""
    got = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not got:
        raise BenchError(f"not a number: {text!r}")
    return float(got.group(1)) * SUFFIX.get(got.group(2) or "", 1.0)


def pump_loads(netlist_text, nodes=LOAD_NODES):
    """Capacitance (F) that the pump subcircuit's own capacitors put on each of `nodes` (a coupling
    capacitor counts on both its nets), or None when the subcircuit has no capacitor (the schematic).
    Raise when there is no pump subcircuit or a capacitor line can't be read."""
    text = re.sub(r"\n\+", " ", netlist_text)
    body = None
    for part in re.split(r"(?im)^\s*\.subckt\s+", text)[1:]:
        if part.split(None, 1)[0].lower() == "pump":
            body = re.split(r"(?im)^\s*\.ends\b", part, maxsplit=1)[0]
            break
    if body is None:
        raise BenchError("no pump subcircuit in the netlist")
    loads, count = dict.fromkeys(nodes, 0.0), 0
    for ln in body.split("\n")[1:]:
        w = ln.split()
        if not w or not w[0][0] in "cC":
            continue
        if len(w) < 4:
            raise BenchError(f"pump: a capacitor line can't be read: {ln.strip()!r}")
        value = spice_number(w[3])
        count += 1
        for n in {w[1].lower(), w[2].lower()}:
            if n in loads:
                loads[n] += value
    return loads if count else None


DUMMY_VD = [0.12, 0.19, 0.30, 0.40, 0.50, 0.61, 0.66]   # differential mode, the window's centre
DUMMY_VP_FB = [0.15, 0.19, 0.30, 0.45, 0.61, 0.70]      # fallback, vn at vss
# source stepping at once: gmin stepping took about 9 of the 10 CPU-s a run spent on its operating
# point on these decks (tt, 07:50), source stepping about 3, to the same operating point
OPTIONS = ".options method=trap gminsteps=0"
BAD = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted")


class BenchError(RuntimeError):
    pass


def ngspice(work, name, text):
    """Run one deck with ngspice -b in work; return its log text and CPU seconds; raise on failure."""
    work = pathlib.Path(work)
    (work / f"{name}.sp").write_text(text)
    log = work / f"{name}.log"
    before = os.times()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": os.environ.get("SPICE_USERINIT_DIR", str(work))})
    after = os.times()
    body = log.read_text(errors="replace")
    bad = [ln for ln in body.split("\n") if BAD.match(ln)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    cpu_s = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"note: run {name}: {cpu_s:.1f} CPU-s", flush=True)
    return body, cpu_s


def dummy_deck(header, netlist, vcm):
    """DC: the pump with up and dn low, vp and vn held; each dummy against its output."""
    lines = ["* pump bench: dummy buffers against their outputs (DC)",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 dc {vdd}",
             [ln for ln in level_lines(netlist) if ln.lower().startswith("xbias ")][0],
             "xdv1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u", "xdv2 ib_ctl ib_ctl 0 0 sg13_lv_nmos w=2u l=1u",
             "xdv3 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u", "xdv4 ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u",
             "xdv5 ib_cmw ib_cmw 0 0 sg13_lv_nmos w=2u l=1u", "xdv6 ib_lim ib_lim 0 0 sg13_lv_nmos w=2u l=1u",
             "vup up 0 dc 0", "vupb upb 0 dc {vdd}", "vdn dn 0 dc 0", "vdnb dnb 0 dc {vdd}",
             "vt0 trim0 0 dc 0", "vt1 trim1 0 dc 0", "vt2 trim2 0 dc 0", "vt3 trim3 0 dc {vdd}",
             "ven pump_en 0 dc {vdd}", "vfb fallback 0 dc 0", "vcu cm_up 0 dc 0", "vcd cm_dn 0 dc 0",
             [ln for ln in level_lines(netlist) if ln.lower().startswith("xpump ")][0],
             *[ln for ln in level_lines(netlist) if ln.lower().startswith(("xicp ", "vbc"))],
             "vap vpp vp dc 0", "van vnp vn dc 0",
             "vvp vp 0 dc 0.7", "vvn vn 0 dc 0.3",
             OPTIONS, ".control"]
    for vd in DUMMY_VD:
        lines += [f"alter vvp dc = {vcm + vd / 2:.4f}", f"alter vvn dc = {vcm - vd / 2:.4f}", "op",
                  "let en_ = (v(xpump.dmn) - v(vn)) * 1e3", "let ep_ = (v(xpump.dmp) - v(vp)) * 1e3",
                  f'echo "dummy diff {vd:.2f} $&en_ $&ep_"']
    lines += ["alter vfb dc = {vdd}", "alter vvn dc = 0"]
    for vp in DUMMY_VP_FB:
        lines += [f"alter vvp dc = {vp:.4f}", "op", "let ep_ = (v(xpump.dmp) - v(vp)) * 1e3",
                  f'echo "dummy fallback {vp:.2f} $&ep_"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dummy_errors(log):
    """(largest |dmn - vn|, |dmp - vp| in differential mode, mV; {vp: dmp - vp in fallback, mV})."""
    diff, fb = {}, {}
    for ln in log.split("\n"):
        w = ln.split()
        if len(w) == 5 and w[:2] == ["dummy", "diff"]:
            diff[float(w[2])] = (float(w[3]), float(w[4]))
        elif len(w) == 4 and w[:2] == ["dummy", "fallback"]:
            fb[float(w[2])] = float(w[3])
    if len(diff) != len(DUMMY_VD) or len(fb) != len(DUMMY_VP_FB):
        raise BenchError(f"dummy run: read {len(diff)} differential and {len(fb)} fallback points")
    return max(max(abs(a), abs(b)) for a, b in diff.values()), fb


def env(name):
    try:
        return os.environ[name]
    except KeyError:
        raise BenchError(f"{name} is not set") from None


LEVEL = ROOT / "levels/tias_analog.spice"
# the instances that this bench takes from the Tias level, as the level wires them
FROM_LEVEL = ("xbias", "xpfd", "xpump", "xcmw", "xlim", "xflt", "xmode", "xvar")
# the pump's reference from icpsel where the level has it (the band code held by sources)
FROM_LEVEL_IF = ("xicp",)
# the band code on icpsel: the lock point's band (main sets it), 3 in the window's short form;
# TIAS_PUMP_CODE (0..7) sets it for design runs at another band's current
PUMP_CODE = {"code": 3}


def code_sources():
    """DC sources on b0..b2 at PUMP_CODE's code."""
    c = PUMP_CODE["code"]
    return [f"vbc{k} b{k} 0 dc {{vdd}}" if (c >> k) & 1 else f"vbc{k} b{k} 0 dc 0" for k in range(3)]


def subckt_ports(text, name):
    """Port list of subcircuit `name` in a netlist text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    for ln in text.split("\n"):
        w = ln.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1].lower() == name:
            return [x.lower() for x in w[2:] if "=" not in x]
    raise BenchError(f"no subcircuit {name} in the netlist")


def level_lines(netlist):
    """The level's lines for FROM_LEVEL and its wire estimates: vss as 0, the pump's vp and vn
    through ammeters (vpp, vnp), the varactor's tank side on tk (held at vn's level)."""
    text = re.sub(r"\n\+", " ", LEVEL.read_text())
    body = text.split(".subckt tias_analog", 1)[1].split(".ends", 1)[0].split("\n")[1:]
    out, found = [], set()
    pump_ports = subckt_ports(pathlib.Path(netlist).read_text(errors="replace"), "pump")
    for ln in body:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        name = w[0].lower()
        if name in FROM_LEVEL_IF:
            out.append(" ".join([w[0]] + ["0" if n == "vss" else n for n in w[1:-1]] + [w[-1]]))
            out += code_sources()
            continue
        if name in FROM_LEVEL:
            nodes = ["0" if n == "vss" else n for n in w[1:-1]]
            if name == "xpump":
                if len(nodes) != len(pump_ports):
                    raise BenchError(f"the level's xpump has {len(nodes)} nodes, the pump {len(pump_ports)} ports")
                nodes[pump_ports.index("vp")] = "vpp"
                nodes[pump_ports.index("vn")] = "vnp"
            if name == "xvar":
                nodes = ["tk" if n in ("tank_p", "tank_n") else n for n in nodes]
            out.append(" ".join([w[0]] + nodes + [w[-1]]))
            found.add(name)
        elif name.startswith("cw") and len(w) >= 4:
            out.append(" ".join(["0" if n == "vss" else n for n in w[:3]] + [w[3]]))
    missing = set(FROM_LEVEL) - found
    if missing:
        raise BenchError(f"the Tias level has no {sorted(missing)}")
    return out


def pwl_clock(edges, vdd, t_stop):
    """PWL text of a clock whose rising edges are at `edges` (50 % duty, EDGE ramps)."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + EDGE, 0.0)]
    pts.append((t_stop + 1e-9, 0.0))          # past the run's end: no breakpoint at its last point
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)


def pwl_levels(changes, t_stop):
    """PWL text of a logic level that takes value v from time t on: changes = [(t, v)]."""
    pts = [(0.0, changes[0][1])]
    for t, v in changes[1:]:
        pts += [(t - 50e-12, pts[-1][1]), (t, v)]
    pts.append((t_stop + 1e-9, pts[-1][1]))
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)


KIT_DRIVE = "--kit-drive" in sys.argv[1:]
PFD_OUTS = ("up", "upb", "dn", "dnb")


def kit_drive(lines):
    """--kit-drive: the PFD's outputs renamed pfd_*, each into a kit buffer that drives the old net."""
    out = []
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == "xpfd":
            w = [("pfd_" + n) if n in PFD_OUTS else n for n in w]
            ln = " ".join(w)
        out.append(ln)
    return out + [f"xkd_{n} {n} pfd_{n} vdd 0 sg13g2_buf_4" for n in PFD_OUTS]


def loop_deck(header, netlist, vdd, vp0, vn0, offsets, codes, fallback, out):
    """PFD, pump, window, limits, filter, bias; one phase offset and trim code a cycle."""
    n = len(offsets)
    t_stop = T0 + n * T_REF
    ref = [T0 + k * T_REF for k in range(n)]
    fb = [T0 + k * T_REF + offsets[k] for k in range(n)]
    trims = []
    for bit in range(4):
        ch = [(0.0, ((codes[0] >> bit) & 1) * vdd)]
        for k in range(1, n):
            if codes[k] != codes[k - 1]:
                ch.append((T0 + k * T_REF - 1.5e-9, ((codes[k] >> bit) & 1) * vdd))
        trims.append(pwl_levels(ch, t_stop))
    lines = [f"* pump bench: PFD, pump, window, limits, filter, bias; vp {vp0:.4f} vn {vn0:.4f}",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 dc {vdd}",
             # clocks: 50 ohm sources with 40 ps edges, through kit buffers (the refbuf and div15 stand-ins)
             f"vrs rs 0 pwl({pwl_clock(ref, vdd, t_stop)})", "rrs rs rsb 50", "xbr ref rsb vdd 0 sg13g2_buf_1",
             f"vfs fs 0 pwl({pwl_clock(fb, vdd, t_stop)})", "rfs fs fsb 50", "xbf fb fsb vdd 0 sg13g2_buf_1",
             # the lock sampler's fbs input (div15's, not in this bench) held low: ph_ok is not read
             "vfbs fbs 0 dc 0"]
    # logic levels through kit buffers, as the logic drives them
    levels = {"pfd_en": vdd, "pump_en": vdd, "preset": 0.0, "fallback": vdd if fallback else 0.0}
    for name, v in levels.items():
        lines += [f"vl_{name} l_{name} 0 dc {v:.4f}", f"xlb_{name} {name} l_{name} vdd 0 sg13g2_buf_1"]
    for bit in range(4):
        lines += [f"vl_trim{bit} l_trim{bit} 0 pwl({trims[bit]})", f"xlb_trim{bit} trim{bit} l_trim{bit} vdd 0 sg13g2_buf_1"]
    lines += ["* bias, PFD, pump, window, limits, filter, mode inverter, varactor and wire estimates,",
              "* as the Tias level wires them"] + (kit_drive(level_lines(netlist)) if KIT_DRIVE
                                                    else level_lines(netlist)) + [
        "* ammeters: pump to the control nodes",
        "vap vpp vp dc 0", "van vnp vn dc 0",
        "* the bias outputs of the blocks not in this bench, into diode loads",
        "xdv1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u", "xdv2 ib_ctl ib_ctl 0 0 sg13_lv_nmos w=2u l=1u",
        "xdv3 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u", "xdv4 ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u",
        "* the varactor's tank side held at the tank's DC level (the centre tap, which follows vn)",
        f"vtk tk 0 dc {vn0:.4f}",
        "* ctlbuf's input on vn (stand-in)", "cctl vn 0 60f",
        "* logic inputs on the comparators' outputs", "c1 lim_hi 0 2f", "c2 lim_lo 0 2f", "c3 cm_hi 0 2f",
        "c4 cm_lo 0 2f", "c5 ph_ok 0 2f",
        f".ic v(vp)={vp0:.5f} v(vn)={vn0:.5f}",
        OPTIONS,
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save i(vap) i(van) v(vp) v(vn) v(cm_dn) v(cm_up)",
        f"tran 1p {t_stop + END_PAD:.6g} 0 {STEP:.3g}",
        "let iap = i(vap)", "let ian = i(van)", "let vpp = v(vp)", "let vnn = v(vn)",
        "let cmd = v(cm_dn)", "let cmu = v(cm_up)",
        f"wrdata {out} iap ian vpp vnn cmd cmu",
        ".endc", ".end", ""]
    return "\n".join(lines), t_stop


STUCK_T, STUCK_AVG = 1.2e-6, 200e-9


def stuck_deck(header, netlist, vdd, temp, out):
    """Up held high, dn low: the pump, window, limits, filter and bias from the search preset."""
    lines = [f"* pump bench: up held high (ceiling on vn), temp {temp}",
             f'.include "{header}"', f'.include "{netlist}"', f".temp {temp}",
             "vdd vdd 0 dc {vdd}",
             f"vup up 0 dc {vdd}", "vupb upb 0 dc 0", "vdn dn 0 dc 0", f"vdnb dnb 0 dc {vdd}"]
    levels = {"pump_en": vdd, "preset": 0.0, "fallback": 0.0, "trim0": 0.0, "trim1": 0.0, "trim2": 0.0,
              "trim3": vdd}
    for name, v in levels.items():
        lines += [f"vl_{name} l_{name} 0 dc {v:.4f}", f"xlb_{name} {name} l_{name} vdd 0 sg13g2_buf_1"]
    # the level's lines less the PFD and the wire estimates on its inputs (no PFD: they would float)
    lines += [ln for ln in level_lines(netlist)
              if ln.split()[0].lower() not in ("xpfd", "cwref", "cwfb", "cwfbs")] + [
        "vap vpp vp dc 0", "van vnp vn dc 0",
        "xdv1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u", "xdv2 ib_ctl ib_ctl 0 0 sg13_lv_nmos w=2u l=1u",
        "xdv3 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u", "xdv4 ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u",
        f"vtk tk 0 dc {0.32 * vdd / 1.2:.4f}", "cctl vn 0 60f",
        "c1 lim_hi 0 2f", "c2 lim_lo 0 2f", "c3 cm_hi 0 2f", "c4 cm_lo 0 2f",
        f".ic v(vp)={0.68 * vdd / 1.2:.5f} v(vn)={0.32 * vdd / 1.2:.5f}",
        OPTIONS,
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(vn)",
        f"tran 10p {STUCK_T + 3.3e-12:.6g} 0 1n",
        "let vnn = v(vn)", f"wrdata {out} vnn", ".endc", ".end", ""]
    return "\n".join(lines)


def ceiling(work, header, netlist, vdd, temp):
    """(held level, highest value) of vn with up held high, V."""
    name = f"stuck_t{int(round(temp))}".replace("-", "m")
    (pathlib.Path(work) / f"{name}.txt").unlink(missing_ok=True)
    ngspice(work, name, stuck_deck(header, netlist, vdd, temp, f"{name}.txt"))
    d = m.read_wrdata(pathlib.Path(work) / f"{name}.txt", ["vnn"])
    t, v = d["time"], d["vnn"]
    if t[-1] < STUCK_T - 1e-12:
        raise BenchError(f"{name}: the run ended at {t[-1]:.4g} s")
    grid = np.linspace(STUCK_T - STUCK_AVG, STUCK_T, 2001)
    held = float(np.trapezoid(np.interp(grid, t, v), grid) / STUCK_AVG)
    return held, float(np.max(v))


class Runner:
    def __init__(self, header, netlist, work, vdd):
        self.header, self.netlist, self.work, self.vdd = header, netlist, pathlib.Path(work), vdd

    def run(self, name, vp0, vn0, offsets, codes, fallback=False):
        out = f"{name}.txt"
        (self.work / out).unlink(missing_ok=True)
        text, _ = loop_deck(self.header, self.netlist, self.vdd, vp0, vn0, offsets, codes, fallback, out)
        ngspice(self.work, name, text)
        d = m.read_wrdata(self.work / out, ["iap", "ian", "vpp", "vnn", "cmd", "cmu"])
        keep = np.concatenate([[True], np.diff(d["time"]) > 0])     # a breakpoint's repeated time point
        return {k: v[keep] for k, v in d.items()}


def spur_components(t, vd, t0, t1, kvco, period, harmonics):
    """Narrow-band FM spurs of a control voltage: ([dBc], [peak volts]) at k / period, k = 1..harmonics.

    vd(t) over [t0, t1] (a whole number of periods), linear trend removed (it takes under 1 % of
    a sine over nine periods); V_k is the peak amplitude of its component at k / period;
    spur_k = 20 log10(kvco V_k / (2 k / period)). Tested in tests/test_pump_bench.py.
    """
    t, vd = np.asarray(t, dtype=float), np.asarray(vd, dtype=float)
    if t.ndim != 1 or t.shape != vd.shape or len(t) < 2 or not np.all(np.isfinite(vd)):
        raise BenchError("spur: the waveform is not a finite series")
    if np.any(np.diff(t) < 0) or t[0] > t0 or t[-1] < t1:
        raise BenchError(f"spur: the waveform ({t[0]:.4g} to {t[-1]:.4g} s) does not cover {t0:.4g} to {t1:.4g} s")
    cycles = (t1 - t0) / period
    if cycles < 1 - 1e-6 or abs(cycles - round(cycles)) > 1e-6:
        raise BenchError(f"spur: the window holds {cycles:.4f} periods, not a whole number")
    if kvco <= 0:
        raise BenchError("spur: the oscillator's gain must be positive")
    grid = np.linspace(t0, t1, int(round(cycles)) * 2000 + 1)
    v = np.interp(grid, t, vd)
    v = v - np.polyval(np.polyfit(grid - t0, v, 1), grid - t0)
    spurs, amps = [], []
    for k in range(1, harmonics + 1):
        a = 2 / (t1 - t0) * np.trapezoid(v * np.exp(-2j * math.pi * k / period * (grid - t0)), grid)
        amp = float(abs(a))
        beta = kvco * amp / (k / period)
        spurs.append(20 * math.log10(beta / 2) if beta > 0 else -300.0)
        amps.append(amp)
    return spurs, amps


def cycle_charge(data, k):
    """Charge (C) into vp and vn over reference cycle k (from T0 + k T_REF - 1 ns)."""
    t0 = T0 + k * T_REF - 1e-9
    t1 = t0 + T_REF
    t = data["time"]
    if t[-1] < t1 - 1e-12:
        raise BenchError(f"the run ended at {t[-1]:.4g} s, before cycle {k} ({t1:.4g} s)")
    out = []
    for key in ("iap", "ian"):
        grid = np.linspace(t0, t1, 4001)
        out.append(float(np.trapezoid(np.interp(grid, t, data[key]), grid)))
    return out


def diff_charge(data, cycles):
    """Mean net differential charge (vp less vn) a cycle over the given cycles, in C."""
    q = [cycle_charge(data, k) for k in cycles]
    return float(np.mean([a - b for a, b in q]))


def oscillator_gain(header, netlist, work, temp):
    """(vd_lock, kvco_hz_per_v, band) from the oscillator group's tuning near 6.0 GHz."""
    vds = [0.30, 0.40, 0.50]
    rows = {}
    for band in (3, 4):
        rows[band] = osc.sweep(header, netlist, work, band, vds, temp)
    # frequency falls as b rises; add a neighbour when 6.0 GHz lies outside both bands' points
    if max(f for _, f in rows[3]) < F_TARGET:
        rows[2] = osc.sweep(header, netlist, work, 2, vds, temp)
    if min(f for _, f in rows[4]) > F_TARGET:
        rows[5] = osc.sweep(header, netlist, work, 5, vds, temp)
    best = None
    for band, pts in rows.items():
        pts = sorted(pts)
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            if f1 >= f0:
                raise BenchError(f"band {band}: frequency does not fall with vd ({pts})")
            slope = (f1 - f0) / (v1 - v0)
            vd = v0 + (F_TARGET - f0) / slope
            inside = v0 <= vd <= v1
            key = (0 if inside else 1, abs(vd - 0.40))
            if best is None or key < best[0]:
                best = (key, vd, abs(slope), band)
    _, vd, kv, band = best
    if not 0.12 <= vd <= 0.66:
        raise BenchError(f"the lock point vd {vd:.3f} V lies outside the usable span")
    return vd, kv, band


def trim_and_balance(r, vcm0, vd_lock, fig, code=None):
    """Step 2: the trim code nearest zero net charge at vd_lock (or the code given), and the static
    phase (s) with it at vd_lock, 0.12 and 0.66 V; figures into fig. Returns (code, {tag: static phase}, the common-mode
    charge a cycle of the quiet balance run at vd_lock)."""
    vp0, vn0 = vcm0 + vd_lock / 2, vcm0 - vd_lock / 2
    # cycle 0 settles; 1-2 at -OFFS, 3-4 at +OFFS (code 8); 5 settles after the code change, 6 at +OFFS (code 12)
    offs = [-OFFS, -OFFS, -OFFS, OFFS, OFFS, OFFS, OFFS]
    codes = [8, 8, 8, 8, 8, 12, 12]
    d = r.run("trim", vp0, vn0, offs, codes)
    q_m = diff_charge(d, [1, 2])
    q_p = diff_charge(d, [3, 4])
    q_p12 = diff_charge(d, [6])
    slope = (q_p - q_m) / (2 * OFFS)              # C a second of offset (negative: ref leads -> up)
    if slope >= 0:
        raise BenchError(f"net charge does not fall as the reference leads ({q_m:.3g}, {q_p:.3g} C)")
    q0_8 = (q_m + q_p) / 2
    per_code = (q_p12 - q_p) / 4                  # trim legs add to the up source: charge falls with code
    if per_code >= 0:
        raise BenchError(f"trim code 12 does not add up charge ({q_p:.3g} -> {q_p12:.3g} C)")
    if code is None:
        code = int(min(15, max(0, round(8 - q0_8 / per_code))))
    fig["trim_code"] = code
    fig["trim_code_exact"] = 8 - q0_8 / per_code
    fig["q_per_ps_fc"] = slope * 1e-12 * 1e15
    fig["q_diff_code8_fc"] = q0_8 * 1e15
    sp = {}
    for tag, vd in (("lock", vd_lock), ("012", 0.12), ("066", 0.66)):
        d = r.run(f"bal_{tag}", vcm0 + vd / 2, vcm0 - vd / 2, [-OFFS] * 3 + [OFFS] * 2, [code] * 5)
        qm, qp = diff_charge(d, [1, 2]), diff_charge(d, [3, 4])
        s = (qp - qm) / (2 * OFFS)
        if s >= 0:
            raise BenchError(f"vd {vd}: net charge does not fall as the reference leads")
        sp[tag] = -((qm + qp) / 2) / s
        fig[f"static_phase_{tag}_ps"] = sp[tag] * 1e12
        if tag == "lock":
            q_cm_quiet = float(np.mean([sum(cycle_charge(d, k)) / 2 for k in (1, 2, 3, 4)]))
    fig["static_phase_ps"] = max(abs(v) for v in sp.values()) * 1e12
    return code, sp, q_cm_quiet


def window_only(header, netlist, work, vdd):
    """The short form (--window): the window's pull at vd 0.40 V, for the planted fault."""
    r = Runner(header, netlist, work, vdd)
    vd = 0.40
    vcm = VCM * vdd / 1.2
    d = r.run("win_quiet", vcm + vd / 2, vcm - vd / 2, [0.0] * 3, [8] * 3)
    q_quiet = float(np.mean([sum(cycle_charge(d, k)) / 2 for k in (1, 2)]))
    vcm = WINDOW_HI * vdd / 1.2 + 0.03
    d = r.run("win_high", vcm + vd / 2, vcm - vd / 2, [0.0] * 4, [8] * 4)
    q_win = float(np.mean([sum(cycle_charge(d, k)) / 2 for k in (2, 3)]))
    return {"window_pull_fc": (q_quiet - q_win) * 1e15}


def main():
    if "--window" in sys.argv[1:]:
        try:
            fig = window_only(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), pathlib.Path(env("SIGNOFF_DIR")),
                              float(env("SIGNOFF_VDD")))
        except (BenchError, m.MeasureError) as e:
            print(f"note: pump bench failed: {e}", file=sys.stderr)
            return 1
        for k, v in fig.items():
            print(f"{k} = {v:.6g}")
        tias.cpu.report()
        return 0
    try:
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        work = pathlib.Path(env("SIGNOFF_DIR"))
        vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
        fig = {}
        wall = time.time()
        # ---- 0. the drawn loads on each side's inner nodes, when the pump is an extraction
        loads = pump_loads(pathlib.Path(netlist).read_text(errors="replace"))
        if loads is None:
            print("note: the pump is its schematic: no extracted loads to print")
        else:
            for node, c in loads.items():
                fig[f"load_{node}_ff"] = c * 1e15
        # ---- 1. oscillator gain at the lock point
        vd_lock, kvco, band = oscillator_gain(header, netlist, work, int(round(temp)))
        PUMP_CODE["code"] = band
        if os.environ.get("TIAS_PUMP_CODE"):
            PUMP_CODE["code"] = int(os.environ["TIAS_PUMP_CODE"])
            if not 0 <= PUMP_CODE["code"] <= 7:
                raise BenchError(f"TIAS_PUMP_CODE {PUMP_CODE['code']}: not a band code 0..7")
            print(f"note: the pump's reference at band code {PUMP_CODE['code']} (TIAS_PUMP_CODE), the lock point's "
                  f"oscillator gain from band {band}")
        fig["pump_code"] = PUMP_CODE["code"]
        r = Runner(header, netlist, work, vdd)
        log, _ = ngspice(work, "dummies", dummy_deck(header, netlist, VCM * vdd / 1.2))
        err_diff, err_fb = dummy_errors(log)
        fig["dummy_err_diff_mv"] = err_diff
        fig["dummy_err_fb_mv"] = max(abs(v) for vp, v in err_fb.items() if vp <= 0.61 + 1e-9)
        fig["dummy_err_fb_070_mv"] = err_fb[0.70]
        fig["dummy_err_max_mv"] = max(fig["dummy_err_diff_mv"], fig["dummy_err_fb_mv"])
        fig["kvco_mhz_per_v"] = kvco / 1e6
        fig["vd_lock_v"] = vd_lock
        fig["band_lock"] = band

        # ---- 2. balance and trim at the lock point; then the span's ends
        vcm0 = VCM * vdd / 1.2
        code, sp, q_cm_quiet = trim_and_balance(r, vcm0, vd_lock, fig)

        # ---- 3. spur in lock with window events
        vcm_start = WINDOW_HI * vdd / 1.2 + 0.03
        fig["vcm_start_v"] = vcm_start
        d = r.run("spur", vcm_start + vd_lock / 2, vcm_start - vd_lock / 2, [sp["lock"]] * SPUR_CYCLES, [code] * SPUR_CYCLES)
        t = d["time"]
        t0 = T0 + SPUR_SKIP * T_REF - 1e-9
        t1 = T0 + SPUR_CYCLES * T_REF - 1e-9
        if t[-1] < t1 - 1e-12:
            raise BenchError("the spur run ended early")
        spurs, amps = spur_components(t, d["vpp"] - d["vnn"], t0, t1, kvco, T_REF, HARMONICS)
        for k, (sdb, amp) in enumerate(zip(spurs, amps), 1):
            fig[f"spur_k{k}_dbc"] = sdb
            fig[f"vd_k{k}_uv"] = amp * 1e6
        fig["spur_dbc"] = max(spurs)
        events = 0
        for k in range(SPUR_SKIP, SPUR_CYCLES):
            sel = (t >= T0 + k * T_REF - 1e-9) & (t < T0 + (k + 1) * T_REF - 1e-9)
            if np.max(d["cmd"][sel]) > vdd / 2 or np.max(d["cmu"][sel]) > vdd / 2:
                events += 1
        fig["window_events"] = events
        # the window's pull: common-mode charge a cycle into each node, quiet (centred, balance run)
        # less with the window injecting (vcm above the window); positive pulls vcm back down
        q_cm_win = float(np.mean([sum(cycle_charge(d, k)) / 2 for k in range(SPUR_SKIP, SPUR_CYCLES)]))
        fig["window_pull_fc"] = (q_cm_quiet - q_cm_win) * 1e15
        if events == 0:
            raise BenchError(f"the spur run had no window event (offset {sp['lock'] * 1e12:.1f} ps, code {code}, "
                             f"largest cm_dn {np.max(d['cmd']):.3f} V, vcm from {vcm_start:.4f} V)")
        fig["vcm_end_v"] = float(np.mean((d["vpp"] + d["vnn"])[t >= t1 - T_REF]) / 2)

        # ---- 4. fallback: vn at vss, vp over its span
        ph = []
        slope_fb = None
        for vp in [0.45] + [v for v in FALLBACK_VP if v != 0.45]:
            if slope_fb is None:
                d = r.run("fb_045", vp, 0.0, [0.0] * 3 + [OFFS] * 2, [8] * 5, fallback=True)
                q0 = float(np.mean([cycle_charge(d, k)[0] for k in (1, 2)]))
                q1 = float(np.mean([cycle_charge(d, k)[0] for k in (3, 4)]))
                slope_fb = (q1 - q0) / OFFS
                if slope_fb >= 0:
                    raise BenchError("fallback: charge into vp does not fall as the reference leads")
                fig["q_fb_per_ps_fc"] = slope_fb * 1e-12 * 1e15
            else:
                d = r.run(f"fb_{int(round(vp * 100)):03d}", vp, 0.0, [0.0] * 3, [8] * 3, fallback=True)
                q0 = float(np.mean([cycle_charge(d, k)[0] for k in (1, 2)]))
            fig[f"q_fb_{int(round(vp * 100)):03d}_fc"] = q0 * 1e15
            ph.append(-q0 / slope_fb)
            fig[f"fb_phase_{int(round(vp * 100)):03d}_ps"] = -q0 / slope_fb * 1e12
        fig["fallback_phase_ps"] = max(abs(p) for p in ph) * 1e12

        # ---- 5b. spur in fallback: vp at the lock point's vd (vn at vss), the offset of zero charge
        # there (the four points' static phases, interpolated), window off; vd = vp - vn as in 3.
        order = sorted(zip([0.45] + [v for v in FALLBACK_VP if v != 0.45], ph))
        off_fb = float(np.interp(vd_lock, [v for v, _ in order], [p for _, p in order]))
        fig["fb_offset_lock_ps"] = off_fb * 1e12
        d = r.run("spur_fb", vd_lock, 0.0, [off_fb] * SPUR_CYCLES, [8] * SPUR_CYCLES, fallback=True)
        t = d["time"]
        if t[-1] < t1 - 1e-12:
            raise BenchError("the fallback spur run ended early")
        spurs, amps = spur_components(t, d["vpp"] - d["vnn"], t0, t1, kvco, T_REF, HARMONICS)
        for k, (sdb, amp) in enumerate(zip(spurs, amps), 1):
            fig[f"spur_fb_k{k}_dbc"] = sdb
        fig["spur_fallback_dbc"] = max(spurs)
        sel = t >= t0
        fig["vp_fb_drift_mv"] = float(d["vpp"][sel][-1] - d["vpp"][sel][0]) * 1e3

        # ---- 6. ceiling on vn, up held high
        for tag, tc in (("", temp), ("_cold", -40.0)):
            held, peak = ceiling(work, header, netlist, vdd, tc)
            fig[f"vn_ceil{tag}_v"] = held
            fig[f"vn_ceil{tag}_peak_v"] = peak
        fig["vn_ceil_ratio"] = max(fig["vn_ceil_v"], fig["vn_ceil_cold_v"]) / vdd
        fig["wall_s"] = time.time() - wall
    except (BenchError, osc.BenchError, m.MeasureError) as e:
        print(f"note: pump bench failed: {e}", file=sys.stderr)
        return 1
    print(f"note: lock point band {band}, vd {vd_lock:.4f} V; trim code {code}; cells as the netlist gives them (schematic or extracted)")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    tias.cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
