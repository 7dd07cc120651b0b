"""Tias noise: the phase-noise sources of the loop and their integrated jitter (an ESTIMATE).

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate built from simulated sensitivities and small-signal device
noise (schematic, ngspice .noise and transient), never a noise transient.

measure(header, netlist, workdir, params, jobs=1) -> sources
  Runs, through $SIGNOFF_HEADER / $SIGNOFF_NETLIST, the instances read from the Tias level
  (levels/tias_analog.spice) at the time of the run:
  1. isf: the oscillator group with the tank's real loads (vco, coil, varactors, bank,
     ctlbuf, filter, div2, outbuf + adcload) and, as in the tuning sweep (benches/osc.py),
     the bias cell's outputs and ladder taps as DC sources of its own values at the
     temperature (an operating point of the group with the cell) and div15 as its input
     capacitance (ISF_STANDINS; False puts the cell and div15 with the PFD's fb input back),
     the control pair from bench sources through 100 kohm into the filter, at the lock point
     of N f_ref from the parameters' tuning (or the centre of tuning, band BAND, vd 0.40 V),
     vcm 0.50 V. Two transients (trap, 200 steps a cycle): a reference run and a run with
     N_KICKS differential charge kicks of Q_KICK at quasi-uniformly spread phases, one every
     KICK_CYCLES + 0.618 cycles after T_SETTLE. Each kick's
     phase step is the change, over the kick, of the difference of zero-crossing times
     between the two runs; h(phi) = dphi/dq (rad/C), fitted by a Fourier series of
     order ISF_ORDER; Gamma(phi) = h(phi) q_max with q_max = C_diff V_diff,peak.
     Kvco: the parameters' tuning slope at the lock point (the gain model.linear uses), or,
     when they hold no tuning, two short runs at vd -/+ 40 mV.
  2. tank: .noise of the same group with tank_p, tank_n and ct held by sources at the
     cycle's voltages at N_BIAS phases (from the reference run; the second half cycle's
     points mirror the first's, tank_p and tank_n swapped, and reuse them); the differential noise
     current into the tank, (i_p - i_n)/2, at f0 (white, cyclostationary weight h(phi)^2)
     and at offsets (transistor flicker leaves only, weighted by h's DC term):
        S_phi(f) = [ mean_k h_k^2 S_w,k  +  h_dc^2 mean_k S_fl,k(f) ] / (2 pi f)^2
     (Hajimiri-Lee, L(f) = S_phi(f) / 2).
  3. control: .noise of the control pair with its loads as the level wires them (filter,
     pump with up/dn low, window, limits, varactors, ctlbuf and the oscillator group at
     its operating point); the pair's DC set by bench sources through noiseless 10 Mohm.
     Output: the varactors' control voltage, mean of their well nodes less the centre tap,
     split by instance: filter resistors (xflt), varactor series resistors (xvar*),
     ctlbuf (xctl) and the core's tail and bias reaching the centre tap (xvco, xbias).
  4. pump: .noise with up and dn high (the in-lock overlap) and vp/vn held at the lock
     point: the noise current (i_vp - i_vn) into the filter, times the overlap's duty
     d = T_ON / T_ref, referred to the PFD input through the pump's gain 2 Icp (measured
     by an .op with up alone high).
  5. edges: one kit inv_1 with a fan-out of three as the unit gate of the reference buffer,
     the PFD and the dividers: the switching device's noise current S_i (output held at
     vdd/2, .noise), its current I there (.op) and the full edge time t_tr (transient):
     sigma_t^2 = (S_i / 2)(t_tr / 2) / I^2, the noise charge until the output crosses its
     mid level over the current; GATES[block] such gates in each block's edge path; each
     edge sampled once a reference cycle gives a white timing PSD 2 n sigma_t^2 / f_ref at
     the PFD input.

sources = {"f0_hz", "kvco_hz_per_v", "n", "f_ref_hz", "isf": {...}, "notes": [...],
           "items": {name: {"kind": "vco"|"ctrl"|"ref", "f": [...], "s": [...], "about"}}}
  kind vco:  open-loop output phase PSD S_phi (rad^2/Hz, one-sided), shaped by 1/(1+G);
  kind ctrl: control-voltage PSD at the varactor (V^2/Hz), through Kvco/(j f) and 1/(1+G);
  kind ref:  timing PSD at the PFD input (s^2/Hz), through (2 pi f0)^2 |G/(1+G)|^2
             (the same as N H on the reference phase).

jitter_fs(sources, G, f_lo=1e4, f_hi=1e8) -> (total_fs, by_source): rms jitter
  sqrt(integral S_phi df) / (2 pi f0) = sqrt(2 integral L df) / (2 pi f0), each source
  shaped by the loop G(f) (model.linear.open_loop), integrated exactly over piecewise
  power laws on a log grid.
plot(sources, G, path): L(f) by source, PNG, titled as an estimate.

Run by hand: python3 -m model.noise --work DIR [--plot PNG] [--json OUT] (needs the
SIGNOFF_* environment of tools/devsim --prepare).
"""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVEL = ROOT / "levels" / "tias_analog.spice"

BAND = 3                    # the band at the centre of tuning at tt (vd 0.40 V near 6.0 GHz)
VCM, VD = 0.50, 0.40        # centre of tuning (Tias architecture, section 4)
F_GUESS = 6.0e9             # only for the kick schedule and the step; f0 is measured
STEPS = 200                 # trap steps a cycle (jitter runs)
T_SETTLE = 6e-9             # before the first kick
N_KICKS = 20
KICK_CYCLES = 5             # cycles between kicks; the rest of the settling is extrapolated
Q_KICK = 5e-15              # charge a kick (about 1 % of q_max)
KICK_W = 1.5e-12            # kick flat top; 0.5 ps edges
ISF_ORDER = 4
N_BIAS = 8                  # bias points through the cycle for the tank's .noise (4 run, 4 mirrored)
R_SRC = "100k"              # control pair bench sources' resistance (transients)
ISF_STANDINS = True         # the ISF runs with the tuning sweep's stand-ins for the bias cell and div15
ISF_STANDIN = ("xbias", "xd15", "cwfb")
ISF_BIAS_OUT = ("ib_vco", "ib_ctl", "ib_div2", "ib_out")
ISF_LADDER = ("vps", "vns", "thl_n")
R_HOLD = "10meg"            # control pair DC hold for .noise (noiseless)
T_ON = 0.5e-9               # in-lock up/dn overlap (PFD bench, Tias architecture section 6)
F_REF = 200e6
N_DIV = 30
# unit gates in each edge path to the PFD's inputs (a count of stage equivalents, an estimate):
# refbuf its four inverters; pfd the kit flip-flop (clock buffers, latch, output: 4) and the
# output driver on each of the ref and fb sides; div15 the CML-to-CMOS stage and its three
# inverters, the /3 flop, the /5 clock buffers, the /5 flop and the output inverter; div2 the
# CML latch (a stage at ten times a gate's current counts as about two)
GATES = {"refbuf": 4, "pfd": 10, "div15": 13, "div2": 2}
NOISE_SWEEP = "dec 5 1e3 1e9"
OPTRAN_SHORT = "optran 1 1 1 1n 1n 0"  # ngspice's transient op cut to 1 ns: a missed DC op fails the run


class NoiseError(RuntimeError):
    """A noise run failed or its output could not be read: no figure."""


# ---------------------------------------------------------------- netlist plumbing
def level_instances(path=LEVEL):
    """{instance name: its line (continuations joined)} of the tias_analog level."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"no level file {path}")
    out, body, cur = {}, False, None
    for raw in path.read_text().split("\n"):
        line = raw.split("$")[0].rstrip()
        low = line.strip().lower()
        if low.startswith(".subckt tias_analog"):
            body = True
            continue
        if not body:
            continue
        if low.startswith(".ends"):
            break
        if low.startswith("+"):
            if cur:             # a continuation of an instance (not of the .subckt line)
                out[cur] += " " + line.strip()[1:].strip()
            continue
        if not low or low.startswith("*"):
            continue
        cur = low.split()[0]
        out[cur] = line.strip()
    if not out:
        raise NoiseError(f"no instance of tias_analog in {path}")
    return out


def _pick(inst, names, need=()):
    lines = []
    for n in names:
        if n.endswith("*"):
            got = [k for k in sorted(inst) if k.startswith(n[:-1]) and inst[k].split()[-1].lower() == "varactor"]
        else:
            got = [n] if n in inst else []
        if not got and n.rstrip("*") in need:
            raise NoiseError(f"the level has no instance {n}")
        lines += [inst[k] for k in got]
    return lines


def _cell_of(line):
    return line.split()[-1].lower()


def varactor_well_nodes(netlist, inst):
    """Flattened names of the varactors' well nodes (the node that vp reaches through R_ct)."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    m = re.search(r"^\s*\.subckt\s+varactor\s+([^\n]*)\n(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not m:
        raise NoiseError("no varactor subcircuit in the netlist")
    ports = m.group(1).lower().split()
    if "vp" not in ports:
        raise NoiseError(f"varactor ports {ports} have no vp")
    well = None
    for ln in m.group(2).split("\n"):
        tok = ln.split("$")[0].lower().split()
        if tok and tok[0].startswith("x") and tok[-1].split("=")[0] in ("rppd", "rhigh", "rsil") or \
                (tok and tok[0].startswith("x") and any(t in ("rppd", "rhigh", "rsil") for t in tok)):
            nodes = tok[1:3]
            if "vp" in nodes:
                well = [n for n in nodes if n != "vp"][0]
                break
    if well is None:
        raise NoiseError("the varactor has no resistor from vp to its well node")
    names = [k for k in inst if _cell_of(inst[k]) == "varactor"]
    if not names:
        raise NoiseError("the level has no varactor instance")
    return [f"{k}.{well}" for k in names]


def log_failures(text):
    """The lines of an ngspice log that fail a noise run: errors, a time step too small, a singular
    matrix, and a DC op reached only by ngspice's transient op (not a DC point)."""
    return [ln for ln in text.split("\n")
            if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted"
                        r"|.*[Uu]nable to find definition|.*singular matrix|.*Transient op started", ln)]


def _run(workdir, name, text):
    """ngspice -b on one deck; the log's text. NoiseError on any failure, a DC op that gmin and
    source stepping miss among them (OPTRAN_SHORT ends ngspice's transient op at once)."""
    workdir = pathlib.Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    env = os.environ.copy()
    env.setdefault("SPICE_USERINIT_DIR", str(workdir))
    try:
        with open(log, "w") as out:
            done = subprocess.run(["nice", "-n", "5", "ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                  stderr=subprocess.STDOUT, env=env)
    except FileNotFoundError as e:
        raise NoiseError("ngspice is not installed") from e
    text = log.read_text(errors="replace")
    bad = log_failures(text)
    if done.returncode != 0 or bad:
        raise NoiseError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if "noise" in name and "KLU" in text:
        raise NoiseError(f"{name}: ngspice used KLU, which breaks .noise; see {log}")
    return text


def read_raw(path):
    """(names, array[points, vars]) of an ngspice ascii raw file; NoiseError if garbled."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"no ngspice output {path}")
    lines = path.read_text(errors="replace").split("\n")
    nv = npts = None
    names, vals = [], None
    i = 0
    try:
        while i < len(lines):
            ln = lines[i]
            if ln.startswith("No. Variables:"):
                nv = int(ln.split(":")[1])
            elif ln.startswith("No. Points:"):
                npts = int(ln.split(":")[1])
            elif ln.startswith("Variables:"):
                for k in range(nv):
                    names.append(lines[i + 1 + k].split("\t")[2].strip())
                i += nv
            elif ln.startswith("Values:"):
                vals = " ".join(lines[i + 1:]).split()
                break
            i += 1
        if nv is None or npts is None or vals is None or len(names) != nv:
            raise ValueError("header incomplete")
        if len(vals) != npts * (nv + 1):
            raise ValueError(f"{len(vals)} numbers for {npts} points of {nv} variables")
        arr = np.array(vals, dtype=float).reshape(npts, nv + 1)
        if np.any(arr[:, 0] != np.arange(npts)):
            raise ValueError("point index out of order")
        arr = arr[:, 1:]
    except (ValueError, IndexError) as e:
        raise NoiseError(f"garbled ngspice output {path.name}: {e}") from e
    if not np.all(np.isfinite(arr)):
        raise NoiseError(f"ngspice output {path.name} holds a value that is not finite")
    return names, arr


def read_noise(path):
    """read_raw of a noise spectrum (noise1 plot); NoiseError when the file holds another plot."""
    text = pathlib.Path(path).read_text(errors="replace") if pathlib.Path(path).exists() else ""
    if "Plotname: Noise Spectral Density Curves" not in text[:2000]:
        raise NoiseError(f"{pathlib.Path(path).name} is not an ngspice noise spectrum")
    return read_raw(path)


def read_table(path, ncols):
    """wrdata text (numbers, ncols columns, first column rising): array; NoiseError if garbled."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"no ngspice output {path}")
    rows = []
    for ln in path.read_text(errors="replace").split("\n"):
        s = ln.split()
        if not s:
            continue
        try:
            v = [float(x) for x in s]
        except ValueError:
            if rows:
                raise NoiseError(f"garbled line in {path.name}: {ln[:60]!r}")
            continue                # a header line of names
        if len(v) != ncols:
            raise NoiseError(f"{path.name}: {len(v)} columns where {ncols} were expected")
        rows.append(v)
    if len(rows) < 2:
        raise NoiseError(f"{path.name} holds no data")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{path.name} holds a value that is not finite")
    return a


def noise_by_group(names, arr, groups):
    """Per-frequency PSD (V^2/Hz) by instance group from a noise1 raw (densities in V/sqrt(Hz)).

    groups: {label: [instance prefixes]}; device totals only (not their leaves); a device in no
    group goes to 'other'. Returns (f, {label: psd}, total, flicker_total)."""
    if not names or names[0] != "frequency":
        raise NoiseError("noise output has no frequency scale")
    f = arr[:, 0]
    comp = [(k, n[len("onoise_"):]) for k, n in enumerate(names) if n.startswith("onoise_") and n != "onoise_spectrum"]
    if not comp:
        raise NoiseError("noise output has no device contributions")
    devs = {n for _, n in comp}
    out = {g: np.zeros(len(f)) for g in list(groups) + ["other"]}
    flick = np.zeros(len(f))
    total = np.zeros(len(f))
    for k, n in comp:
        parent = None
        for sep in ("_", " "):
            cut = n.rfind(sep)
            while cut > 0:
                if n[:cut] in devs and "." not in n[cut + 1:]:
                    parent = n[:cut]
                    break
                cut = n.rfind(sep, 0, cut)
            if parent:
                break
        dens = arr[:, k] ** 2
        if parent is not None:          # a leaf: only flicker is summed from leaves
            if re.search(r"flicker|1overf|1/f", n[len(parent):]):
                flick += dens
            continue
        total += dens
        inst = n.split(".", 1)[1] if "." in n else n          # strip the device letter prefix
        label = "other"
        for g, prefixes in groups.items():
            if any(inst.startswith(p + ".") or inst == p for p in prefixes):
                label = g
                break
        out[label] += dens
    if "onoise_spectrum" in names:
        ref = arr[:, names.index("onoise_spectrum")] ** 2
        if np.any(np.abs(total - ref) > 0.02 * ref + 1e-40):
            raise NoiseError("device noise contributions do not add up to ngspice's total")
    return f, out, total, flick


# ---------------------------------------------------------------- decks
def _group_lines(inst, netlist):
    have = set(re.findall(r"^\s*\.subckt\s+(\S+)", pathlib.Path(netlist).read_text(errors="replace").lower(), re.M))
    lines = _pick(inst, ["xbias", "xmode", "xflt", "xctl", "xvco", "xcoil", "xvar*", "xbank", "xd2", "xd15", "xob",
                         "cwvp", "cwvn", "cwfb"], need=("xbias", "xctl", "xvco", "xcoil", "xvar", "xbank", "xmode"))
    for ln in lines:
        c = _cell_of(ln)
        if ln.lower().startswith("x") and not c.startswith("sg13g2_") and c not in have:
            raise NoiseError(f"the netlist has no subcircuit {c} (instance {ln.split()[0]})")
    return lines


def _inputs(band, preset=0, fallback=0):
    """The logic's levels into the group through kit buffers (bench sources ahead of them)."""
    lines = []
    bits = {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1, "preset": preset, "fallback": fallback}
    for n, v in bits.items():
        lines += [f"vl_{n} l_{n} 0 dc {{{v}*vdd}}", f"xlb_{n} {n} l_{n} vdd vss sg13g2_buf_1"]
    return lines


def _head(title, header, netlist):
    return [f"* {title} (Tias noise estimate, written by model/noise.py)", f'.include "{header}"',
            f'.include "{netlist}"', "vdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]


def isf_deck(header, netlist, inst, kicks, tstop, vd=VD, band=BAND, prefix="isf", extra_vd=(), bias=None):
    """The oscillator group's transient; kicks: [(t_start, charge)] differential kicks. bias: None,
    the bias cell and div15 as the level has them; or {node: A or V} (benches/osc.py's
    bias_currents), the bias cell's outputs into the group as DC sources of those currents, its
    ladder taps as DC sources, and div15 as its input capacitance, as the tuning sweep has them."""
    group = _group_lines(inst, netlist)
    if bias is None:
        lines = _head("isf transient", header, netlist) + group
        lines += ["xld out_p out_n vss adcload", "* the PFD's fb input: a kit inverter", "xfbl fbl fb vdd vss sg13g2_inv_1"]
    else:
        lines = _head("isf transient", header, netlist) + [ln for ln in group if ln.split()[0].lower() not in ISF_STANDIN]
        lines += ["xld out_p out_n vss adcload"]
        lines += [f"ib_{node} vdd {node} dc {bias[node]:.6e}" for node in ISF_BIAS_OUT]
        lines += [f"vlad_{node} {node} 0 dc {bias[node]:.5f}" for node in ISF_LADDER]
        lines += ["* div15: its input capacitance, 10 fF a side", "cd15p d2p vss 10f", "cd15n d2n vss 10f"]
    lines += _inputs(band)
    lines += [f"vsp vp_s 0 dc {VCM + vd / 2:.4f}", f"rsp vp_s vp {R_SRC}",
              f"vsn vn_s 0 dc {VCM - vd / 2:.4f}", f"rsn vn_s vn {R_SRC}",
              "* start-up: a 5 mA, 60 ps current pulse across the tank",
              "istart tank_n tank_p dc 0 pulse(0 5m 10p 10p 10p 60p 1)"]
    if kicks:
        pts = ["0 0"]
        for t, q in kicks:
            i = q / (KICK_W + 0.5e-12)
            pts += [f"{t:.6e} 0", f"{t + 0.5e-12:.6e} {i:.6e}", f"{t + 0.5e-12 + KICK_W:.6e} {i:.6e}",
                    f"{t + 1e-12 + KICK_W:.6e} 0"]
        lines.append("ikick tank_n tank_p dc 0 pwl(" + " ".join(pts) + ")")
    step = 1 / F_GUESS / STEPS
    lines += [".options method=trap rshunt=1e10", ".control", OPTRAN_SHORT, "set wr_singlescale", "save v(tank_p) v(tank_n) v(ct)",
              f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}", f"wrdata {prefix}.txt v(tank_p) v(tank_n) v(ct)", "destroy all"]
    for k, v in enumerate(extra_vd):
        lines += [f"alter vsp dc = {VCM + v / 2:.4f}", f"alter vsn dc = {VCM - v / 2:.4f}",
                  f"tran {3 * step:.4e} 6e-9 2e-9 {3 * step:.4e}", f"wrdata {prefix}_kv{k}.txt v(tank_p) v(tank_n)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tank_noise_deck(header, netlist, inst, points, f0, vd=VD, band=BAND, prefix="tank"):
    """.noise of the group with tank_p, tank_n, ct held at each bias point: (i_p - i_n)/2."""
    lines = _head("tank noise at the cycle's bias points", header, netlist) + _group_lines(inst, netlist)
    lines += ["xld out_p out_n vss adcload", "xfbl fbl fb vdd vss sg13g2_inv_1"] + _inputs(band)
    lines += [f"vsp vp_s 0 dc {VCM + vd / 2:.4f}", f"rsp vp_s vp {R_SRC} noisy=0",
              f"vsn vn_s 0 dc {VCM - vd / 2:.4f}", f"rsn vn_s vn {R_SRC} noisy=0"]
    vp0, vn0, vc0 = points[0]
    # the sources that hold the tank (and the centre tap, so that the coil's DC current does not load ctlbuf)
    lines += [f"vhp tank_p 0 dc {vp0:.5f}", f"vhn tank_n 0 dc {vn0:.5f}", f"vhc ct 0 dc {vc0:.5f}",
              "hsp sd smid vhp 0.5", "hsn smid 0 vhn -0.5", "rsd sd 0 1g noisy=0",
              "vin din 0 dc 0 ac 1", "rin din 0 1k noisy=0", ".options sparse", ".control", OPTRAN_SHORT, "set filetype=ascii"]
    for k, (vp, vn, vc) in enumerate(points):
        lines += [f"alter vhp dc = {vp:.5f}", f"alter vhn dc = {vn:.5f}", f"alter vhc dc = {vc:.5f}",
                  f"noise v(sd) vin dec 5 1e3 1e9 1", "setplot previous", f"write {prefix}_lf{k}.raw", "destroy all",
                  f"noise v(sd) vin lin 3 {0.98 * f0:.6e} {1.02 * f0:.6e} 1", "setplot previous", f"write {prefix}_f0{k}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _control_pair_lines(header, netlist, inst, vdd, band, pump_on):
    """The control pair with every load the level puts on it; up and dn both high when pump_on."""
    lines = _head("control pair noise", header, netlist) + _group_lines(inst, netlist)
    lines += ["xld out_p out_n vss adcload", "xfbl fbl fb vdd vss sg13g2_inv_1"] + _inputs(band)
    lines += _pick(inst, ["xpump", "xicp", "xcmw", "xlim", "cwup", "cwdn", "cwupb", "cwdnb"], need=("xpump",))
    on = 1 if pump_on else 0
    levels = {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1, "pump_en": 1, "up": on, "dn": on,
              "upb": 1 - on, "dnb": 1 - on}
    for n, v in levels.items():
        lines += [f"vl_{n} l_{n} 0 dc {v * vdd:.4f}", f"xlb_{n} {n} l_{n} vdd vss sg13g2_buf_1"]
    return lines


def control_noise_deck(header, netlist, inst, wells, vdd, vd=VD, band=BAND, prefix="ctrl"):
    """.noise of the idle control pair (up/dn low), vp/vn held through R_HOLD: output
    mean(v(wells)) - v(ct) (V/sqrt(Hz))."""
    lines = _control_pair_lines(header, netlist, inst, vdd, band, pump_on=False)
    vp, vn = VCM + vd / 2, VCM - vd / 2
    wsum = " + ".join(f"v({w})" for w in wells)
    lines += [f"vsp vp_s 0 dc {vp:.4f}", f"rsp vp_s vp {R_HOLD} noisy=0",
              f"vsn vn_s 0 dc {vn:.4f}", f"rsn vn_s vn {R_HOLD} noisy=0",
              "* output: the varactors' control voltage",
              f"bctl cv 0 v = ({wsum})/{len(wells)} - v(ct)", "rcv cv 0 1g noisy=0",
              "vin din 0 dc 0 ac 1", "rin din 0 1k noisy=0", ".options sparse", ".control", OPTRAN_SHORT,
              "set filetype=ascii",
              "op", f"print v(vp) v(vn) v(ct) {' '.join('v(' + w + ')' for w in wells)}",
              f"noise v(cv) vin {NOISE_SWEEP} 1", "setplot previous", f"write {prefix}_idle.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise_deck(header, netlist, inst, vdd, vd=VD, band=BAND, prefix="ctrl"):
    """.noise of the pump with up and dn held high, vp and vn on ideal sources: output
    i(vsp) - i(vsn), the current out of the pair into the sources (A/sqrt(Hz)); then an .op with
    up alone high, for the pump's gain. (Holding the pair through 1 mohm in place of the sources
    missed the op at vd 0.44 V: doc/failures/noise-ctrl-op.md.)"""
    lines = _control_pair_lines(header, netlist, inst, vdd, band, pump_on=True)
    vp, vn = VCM + vd / 2, VCM - vd / 2
    lines += [f"vsp vp 0 dc {vp:.4f}", f"vsn vn 0 dc {vn:.4f}",
              "* output: the current into the pair's sources",
              "hip isd imid vsp 1", "hin imid 0 vsn -1", "risd isd 0 1g noisy=0",
              "vin din 0 dc 0 ac 1", "rin din 0 1k noisy=0", ".options sparse", ".control", OPTRAN_SHORT,
              "set filetype=ascii",
              "op", "print i(vsp) i(vsn)",
              f"noise v(isd) vin {NOISE_SWEEP} 1", "setplot previous", f"write {prefix}_pump.raw", "destroy all",
              "alter vl_dn dc = 0", f"alter vl_dnb dc = {vdd:.4f}", "op",
              "print i(vsp) i(vsn)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def gate_decks(header, netlist, vdd, prefix="gate"):
    """The unit gate of the edge paths: a kit inv_1 with a fan-out of three inv_1. Two decks:

    noise: the output held at vdd/2, the input at vdd (then at 0): the switching device's current
           and its noise current into the output's holding source;
    tran:  a 30 ps edge through one inv_1 into the gate: its output's 20-80 % times."""
    h = vdd / 2
    load = ["xl1 l1 go vdd vss sg13g2_inv_1", "xl2 l2 go vdd vss sg13g2_inv_1", "xl3 l3 go vdd vss sg13g2_inv_1",
            "cwg go vss 2f $ wire estimate"]
    noise = _head("unit gate noise", header, netlist) + ["xg go gi vdd vss sg13g2_inv_1"] + load
    noise += [f"vgi gi 0 dc {h:.4f}", "vho go ho dc 0", f"vhold ho 0 dc {h:.4f}", "hs gs 0 vho 1",
              "rgs gs 0 1g noisy=0", "vin din 0 dc 0 ac 1", "rin din 0 1k noisy=0",
              ".options sparse", ".control", OPTRAN_SHORT, "set filetype=ascii",
              f"alter vgi dc = {vdd:.4f}", "op", "print i(vho)",
              "noise v(gs) vin dec 10 1e8 1e11 1", "setplot previous", f"write {prefix}_noise_n.raw", "destroy all",
              "alter vgi dc = 0", "op", "print i(vho)",
              "noise v(gs) vin dec 10 1e8 1e11 1", "setplot previous", f"write {prefix}_noise_p.raw", "destroy all",
              ".endc", ".end", ""]
    tran = _head("unit gate edges", header, netlist) + ["xdrv gi gin vdd vss sg13g2_inv_1",
                                                      "xg go gi vdd vss sg13g2_inv_1"] + load
    tran += [f"vin gin 0 pulse(0 {vdd:.4f} 100p 30p 30p 470p 1n)", ".options method=trap", ".control", OPTRAN_SHORT,
             "set wr_singlescale", "tran 0.5p 1.2n 0 0.5p", f"wrdata {prefix}_tran.txt v(go)", ".endc", ".end", ""]
    return "\n".join(noise), "\n".join(tran)


# ---------------------------------------------------------------- analysis
def zero_crossings(t, v, rising=True):
    """Times where v crosses 0 (linear interpolation), rising or falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def fourier_fit(phi, y, order=ISF_ORDER):
    """Least-squares Fourier series of order `order`: (coefficients [a0, a1, b1, ...], callable)."""
    phi, y = np.asarray(phi, float), np.asarray(y, float)
    if len(phi) < 2 * order + 3:
        raise NoiseError(f"{len(phi)} ISF points are too few for a fit of order {order}")
    cols = [np.ones_like(phi)]
    for n in range(1, order + 1):
        cols += [np.cos(n * phi), np.sin(n * phi)]
    coef, *_ = np.linalg.lstsq(np.array(cols).T, y, rcond=None)

    def f(x):
        x = np.asarray(x, float)
        out = coef[0] * np.ones_like(x)
        for n in range(1, order + 1):
            out = out + coef[2 * n - 1] * np.cos(n * x) + coef[2 * n] * np.sin(n * x)
        return out
    return coef, f


def isf_rms_dc(coef):
    """(rms, dc) over a cycle of a Fourier series [a0, a1, b1, ...]."""
    a0 = coef[0]
    return math.sqrt(a0 ** 2 + 0.5 * float(np.sum(np.asarray(coef[1:]) ** 2))), a0


def kick_schedule(f_guess=F_GUESS, n=N_KICKS, q=Q_KICK):
    T = 1 / f_guess
    return [(T_SETTLE + k * (KICK_CYCLES + 0.618) * T, q) for k in range(n)]


def isf_from_runs(ref, kick, kicks):
    """ISF from the reference and kicked runs (arrays t, v_p, v_n[, ct]).

    Returns dict: f0_hz, phi (kick phases, rad), h (rad/C), period_s, t_rise (reference run's
    rising crossings of v_p - v_n)."""
    tr, vr = ref[:, 0], ref[:, 1] - ref[:, 2]
    tk, vk = kick[:, 0], kick[:, 1] - kick[:, 2]
    rr, rk = zero_crossings(tr, vr), zero_crossings(tk, vk)
    fr, fk = zero_crossings(tr, vr, False), zero_crossings(tk, vk, False)
    t0 = kicks[0][0]
    sel = rr[(rr > t0 - 3e-9) & (rr < t0)]
    if len(sel) < 6:
        raise NoiseError(f"the oscillator did not run before the first kick ({len(sel)} cycles)")
    T = float(np.mean(np.diff(sel)))

    def paired(a, b):
        a = a[a > t0 - 3e-9]
        b = b[b > t0 - 3e-9]
        m = min(len(a), len(b))
        a, b = a[:m], b[:m]
        if m < 4 or np.any(np.abs(b - a) > T / 4):
            raise NoiseError("the kicked run's crossings do not pair with the reference run's")
        return a, b - a
    ta, da = paired(rr, rk)
    tb, db = paired(fr, fk)
    tt = np.concatenate([ta, tb])
    dd = np.concatenate([da, db])
    o = np.argsort(tt)
    tt, dd = tt[o], dd[o]
    # per kick window: the difference averaged a cycle at a time (a rising and the next falling
    # crossing), from the third cycle after the kick to the next kick
    ends = [k[0] for k in kicks[1:]] + [kicks[-1][0] + KICK_CYCLES * T]
    wins = []
    for (tkk, _), tend in zip(kicks, ends):
        x = dd[(tt > tkk + 2 * T) & (tt < tend)]
        if len(x) < 6:
            raise NoiseError(f"too few crossings after the kick at {tkk:.4g} s")
        x = x[: len(x) // 2 * 2]
        wins.append(0.5 * (x[0::2] + x[1::2]))
    # every transient left decays as r^n (the amplitude's return): r from all windows together,
    # then each window's settled value C_j = y_last + d_last r / (1 - r)
    num = sum(float(np.sum(np.diff(y)[1:] * np.diff(y)[:-1])) for y in wins)
    den = sum(float(np.sum(np.diff(y)[:-1] ** 2)) for y in wins)
    r = num / den if den > 0 else 0.0
    if not 0.0 <= r < 0.9:
        raise NoiseError(f"the phase after a kick does not settle geometrically (ratio {r:.3g} a cycle)")
    settled = [y[-1] + (y[-1] - y[-2]) * r / (1 - r) for y in wins]
    before = dd[(tt > kicks[0][0] - 2 * T) & (tt < kicks[0][0])]
    prev = float(np.mean(before)) if len(before) else 0.0
    phis, hs = [], []
    for (tkk, q), c in zip(kicks, settled):
        dphi = -2 * math.pi * (c - prev) / T
        prev = c
        tc = tkk + 0.5e-12 + KICK_W / 2
        last = rk[rk <= tc]
        if not len(last):
            raise NoiseError("no rising crossing before a kick")
        phis.append(2 * math.pi * ((tc - last[-1]) / T % 1.0))
        hs.append(dphi / q)
    return {"f0_hz": 1 / T, "period_s": T, "phi": np.array(phis), "h": np.array(hs), "t_rise": rr, "settle_ratio": r}


def bias_points(ref, t_rise, period, n=N_BIAS):
    """[(v_p, v_n, v_ct)] at n phases through the last whole cycle of the reference run."""
    t = ref[:, 0]
    start = t_rise[-2] if t_rise[-1] + period > t[-1] else t_rise[-1]
    pts = []
    for k in range(n):
        tk = start + period * k / n
        pts.append(tuple(float(np.interp(tk, t, ref[:, c])) for c in (1, 2, 3)))
    return pts


def _print_values(log, name):
    """Values of `print name` lines ('name = value') in an ngspice log, in order."""
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", re.M)
    return [float(x) for x in pat.findall(log)]


def _header_param(header, name, default=None):
    text = pathlib.Path(header).read_text(errors="replace")
    m = re.search(r"^\s*\.param\s+" + name + r"\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if m:
        return float(m.group(1))
    if default is None:
        raise NoiseError(f"the header sets no {name}")
    return default


def _interp_loglog(f_new, f, s):
    f, s = np.asarray(f, float), np.maximum(np.asarray(s, float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def coil_inductance(netlist, coil_l):
    """The coil's differential inductance: the sum of the inductors of subcircuit coil (its two
    halves in series from a to b), coil_l substituted; None when they can't be read. Only
    q_max (Gamma's scale) uses it, not the jitter."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    m = re.search(r"^\s*\.subckt\s+coil\b[^\n]*\n(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not m:
        return None
    total = 0.0
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    for ln in m.group(1).split("\n"):
        tok = ln.split("$")[0].split()
        if len(tok) < 4 or not tok[0].lower().startswith("l"):
            continue
        expr = tok[3].strip("{}'").lower().replace("coil_l", repr(float(coil_l)))
        expr = re.sub(r"(\d+(?:\.\d*)?)([fpnum])(?![a-z])", lambda mm: f"({mm.group(1)}*{scale[mm.group(2)]})", expr)
        if not re.fullmatch(r"[0-9.e+\-*/() ]+", expr):
            return None
        try:
            total += float(eval(expr, {"__builtins__": {}}, {}))  # digits and operators only
        except (SyntaxError, ZeroDivisionError, TypeError):
            return None
    return total if total > 0 else None


def lock_band_vd(params, f_target):
    """(band, vd) of the lock point from the parameters' tuning tables (model.params), at the
    parameters' temperature; the centre of tuning (BAND, VD) when they hold none."""
    if "noise_band" in params and "noise_vd" in params:
        return int(params["noise_band"]), float(params["noise_vd"])
    try:
        from model.params import Tuning, lock_point
        band, vd = lock_point(Tuning(params), f_target, float(params.get("temp_c", 27.0)))
    except Exception:           # no tuning tables in these parameters (tests, a bare run)
        return BAND, VD
    if vd is None or not 0.12 <= vd <= 0.66:
        return BAND, VD
    return int(band), float(vd)


def isf_bias(header, netlist, workdir, temp):
    """The bias cell's output currents and ladder taps at temp (benches/osc.py's bias_currents:
    an operating point of the oscillator group with the cell), for the ISF runs' stand-ins."""
    from model import characterise as ch          # imported late: it imports benches/osc.py
    try:
        return ch.osc.bias_currents(header, netlist, workdir, temp)
    except ch.osc.BenchError as e:
        raise NoiseError(f"the bias cell's currents for the ISF runs: {e}") from None


def lock_kvco(params, band, vd):
    """|df/dvd| (Hz/V) of the parameters' tuning at (band, vd), the gain model.linear uses; None
    when the parameters hold no tuning."""
    try:
        from model.params import Tuning
        tuning = Tuning(params)
        _, k = tuning.f_and_slope(tuning.row(band, float(params.get("temp_c", 27.0)), False), vd)
    except Exception:           # no tuning tables in these parameters (tests, a bare run)
        return None
    k = abs(float(k))
    return k if 50e6 < k < 5e9 else None


def measure(header, netlist, workdir, params=None, jobs=1):
    """Every noise source of the loop at the header's corner (an estimate: see the module text)."""
    params = params or {}
    work = pathlib.Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = str(pathlib.Path(header).resolve()), str(pathlib.Path(netlist).resolve())
    vdd = _header_param(header, "vdd")
    coil_l = _header_param(header, "coil_l", 1.0)
    inst = level_instances()
    wells = varactor_well_nodes(netlist, inst)
    notes = ["estimate: ngspice devices are silent in transient; sensitivities from transients, "
             "device noise from .noise at operating points (schematic)"]
    f_ref = float(params.get("f_ref_hz", F_REF))
    n_div = int(params.get("n_div", params.get("n", N_DIV)))
    band, vd = lock_band_vd(params, n_div * f_ref)
    if (band, vd) == (BAND, VD):
        notes.append(f"centre of tuning: band {BAND}, vd {VD} V (no lock point from the parameters)")
    else:
        notes.append(f"lock point of {n_div * f_ref / 1e9:.3f} GHz from the parameters' tuning: band {band}, vd {vd:.3f} V")

    # 1. ISF: the reference and kicked transients (in parallel when jobs > 1), then Kvco
    kvco = lock_kvco(params, band, vd)
    kicks = kick_schedule()
    tstop = kicks[-1][0] + (KICK_CYCLES + 1) / F_GUESS
    bias = isf_bias(header, netlist, work, float(params.get("temp_c", 27.0))) if ISF_STANDINS else None
    decks = {"isf_ref": isf_deck(header, netlist, inst, [], tstop, vd=vd, band=band, prefix="isf_ref",
                                 extra_vd=() if kvco else (vd - 0.04, vd + 0.04), bias=bias),
             "isf_kick": isf_deck(header, netlist, inst, kicks, tstop, vd=vd, band=band, prefix="isf_kick", bias=bias)}
    for n in ("isf_ref.txt", "isf_kick.txt", "isf_ref_kv0.txt", "isf_ref_kv1.txt"):
        (work / n).unlink(missing_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(int(jobs), 2))) as pool:
        futs = [pool.submit(_run, work, name, text) for name, text in decks.items()]
        for fu in futs:
            fu.result()
    ref = read_table(work / "isf_ref.txt", 4)
    kick = read_table(work / "isf_kick.txt", 4)
    isf = isf_from_runs(ref, kick, kicks)
    f0, T = isf["f0_hz"], isf["period_s"]
    coef, hfun = fourier_fit(isf["phi"], isf["h"])
    resid = float(np.sqrt(np.mean((hfun(isf["phi"]) - isf["h"]) ** 2)))
    h_rms, h_dc = isf_rms_dc(coef)
    seg = ref[ref[:, 0] > ref[-1, 0] - 4 * T]
    vdiff = seg[:, 1] - seg[:, 2]
    v_amp = 0.5 * (np.max(vdiff) - np.min(vdiff))
    l_diff = coil_inductance(netlist, coil_l)
    if l_diff is None:
        l_diff = 1e-9 * coil_l
        notes.append("q_max with the coil's planned 1.0 nH (its inductors could not be read)")
    c_diff = 1 / ((2 * math.pi * f0) ** 2 * l_diff)
    q_max = c_diff * v_amp
    if kvco:
        notes.append(f"Kvco {kvco / 1e6:.0f} MHz/V from the parameters' tuning at the lock point")
    fk = []
    for k in ((0, 1) if kvco is None else ()):
        a = read_table(work / f"isf_ref_kv{k}.txt", 3)
        e = zero_crossings(a[:, 0], a[:, 1] - a[:, 2])
        e = e[e > a[-1, 0] - 3.5e-9]
        if len(e) < 8:
            raise NoiseError("the oscillator did not run in the Kvco runs")
        fk.append((len(e) - 1) / (e[-1] - e[0]))
    if kvco is None:
        kvco = abs(fk[0] - fk[1]) / 0.08          # runs at vd -+ 40 mV
        notes.append(f"Kvco {kvco / 1e6:.0f} MHz/V from runs at vd -/+ 40 mV")
    if not 50e6 < kvco < 5e9:
        raise NoiseError(f"Kvco {kvco / 1e6:.4g} MHz/V is not plausible: {fk}")

    # 2. tank noise at the cycle's bias points
    # the second half cycle mirrors the first (tank_p and tank_n swapped in a symmetric circuit),
    # so .noise runs at the first half's points and the second half reuses them
    pts = bias_points(ref, isf["t_rise"], T)
    half = len(pts) // 2
    _run(work, "tank_noise", tank_noise_deck(header, netlist, inst, pts[:half], f0, vd=vd, band=band))
    s_w, s_fl, f_lf = [], [], None
    for k in list(range(half)) * 2:
        names, arr = read_noise(work / f"tank_f0{k}.raw")
        _, _, tot, _ = noise_by_group(names, arr, {})
        s_w.append(float(np.mean(tot)))
        names, arr = read_noise(work / f"tank_lf{k}.raw")
        f_lf, _, _, fl = noise_by_group(names, arr, {})
        s_fl.append(fl)
    phi_b = 2 * math.pi * np.arange(len(pts)) / len(pts)
    h_b = hfun(phi_b)
    white = float(np.mean(h_b ** 2 * np.array(s_w)))          # (rad/s)^2/Hz of d phi/dt
    flick = h_dc ** 2 * np.mean(np.array(s_fl), axis=0)
    s_vco = (white + flick) / (2 * math.pi * f_lf) ** 2

    # 3. and 4. control pair: idle noise at the varactor; the pump's current noise in the overlap
    _run(work, "ctrl_noise", control_noise_deck(header, netlist, inst, wells, vdd, vd=vd, band=band))
    log = _run(work, "pump_noise", pump_noise_deck(header, netlist, inst, vdd, vd=vd, band=band))
    varg = sorted({w.split(".")[0] for w in wells})
    groups = {"filter_r": ["xflt"], "varactor_r": varg, "ctlbuf": ["xctl"], "vco_tail_ct": ["xvco", "xbias"],
              "pump_idle": ["xpump", "xcmw", "xlim"]}
    names, arr = read_noise(work / "ctrl_idle.raw")
    f_c, by, tot_c, _ = noise_by_group(names, arr, groups)
    names, arr = read_noise(work / "ctrl_pump.raw")
    f_p, byp, tot_p, _ = noise_by_group(names, arr, {"pump": ["xpump", "xcmw"]})
    ip, inn = _print_values(log, "i(vsp)"), _print_values(log, "i(vsn)")
    if len(ip) < 2 or len(inn) < 2:
        raise NoiseError("the pump's operating points are missing from the control run's log")
    icp2 = abs((inn[-1] - ip[-1]))               # up alone: +Icp into vn, -Icp into vp
    if not 40e-6 < icp2 < 600e-6:
        raise NoiseError(f"the pump's gain 2 Icp = {icp2 * 1e6:.4g} uA is not plausible")
    t_on = params.get("pfd", {}).get("t_overlap_s") if isinstance(params.get("pfd"), dict) else None
    if t_on is None:
        t_on = T_ON
        notes.append(f"pump duty from the architecture's in-lock overlap, {T_ON * 1e9:.2f} ns (no measured pfd.t_overlap_s)")
    else:
        notes.append(f"pump duty from the parameters' measured PFD overlap, {float(t_on) * 1e12:.0f} ps")
    t_on = float(t_on)
    duty = t_on * f_ref
    # the overlap chops the pump's noise: its white part scales with the duty d, its slow (flicker)
    # part with d^2; the white part is the spectrum's floor above 10 MHz
    s_pw = float(np.min(byp["pump"][f_p >= 1e7]))
    s_pump = duty * s_pw + duty ** 2 * np.maximum(byp["pump"] - s_pw, 0.0)
    s_t_pump = s_pump / icp2 ** 2 / f_ref ** 2                  # s^2/Hz at the PFD input

    # 5. edges: the unit gate
    ntext, ttext = gate_decks(header, netlist, vdd)
    glog = _run(work, "gate_noise", ntext)
    _run(work, "gate_tran", ttext)
    s_i = []
    for side in ("n", "p"):
        names, arr = read_noise(work / f"gate_noise_{side}.raw")
        fg, _, totg, _ = noise_by_group(names, arr, {})
        s_i.append(float(np.exp(np.mean(np.log(totg[(fg >= 1e9) & (fg <= 1e10)])))))
    s_i = float(np.mean(s_i))
    isw = [abs(x) for x in _print_values(glog, "i(vho)")]
    if len(isw) < 2 or min(isw) <= 0:
        raise NoiseError("the unit gate's switching currents are missing from its log")
    i_sw = float(np.mean(isw[-2:]))
    g = read_table(work / "gate_tran.txt", 2)
    times = []
    for lo_, hi_, rising in ((0.2, 0.8, True), (0.8, 0.2, False)):
        a = zero_crossings(g[:, 0], g[:, 1] - lo_ * vdd, rising)
        b = zero_crossings(g[:, 0], g[:, 1] - hi_ * vdd, rising)
        if not len(a) or not len(b):
            raise NoiseError("the unit gate did not switch")
        times.append(abs(b[0] - a[0]))
    t_tr = float(np.mean(times)) / 0.6
    # the switching device's noise charge over the time the output takes to reach its mid level
    # (half the full edge), over the switching current: sigma_t^2 = (S_i / 2)(t_tr / 2) / I^2
    sigma_gate = math.sqrt(s_i * t_tr / (4 * i_sw ** 2))
    f_t = np.array(f_lf)

    def flat(v):
        return {"f": f_t.tolist(), "s": (v * np.ones_like(f_t)).tolist()}

    items = {
        "vco": {"kind": "vco", "f": f_lf.tolist(), "s": s_vco.tolist(),
                "about": "oscillator: ISF x device noise at the tank, cyclostationary (Hajimiri-Lee)"},
        "pump": {"kind": "ref", "f": f_p.tolist(), "s": s_t_pump.tolist(),
                 "about": f"pump noise current in the up/dn overlap (duty {duty:.3f}) over its gain 2 Icp"},
    }
    about = {"filter_r": "filter resistors (voltage at the varactor)", "varactor_r": "varactor series resistors R_ct",
             "ctlbuf": "ctlbuf output noise on the centre tap", "vco_tail_ct": "core tail and bias through the centre tap",
             "pump_idle": "pump, window and limits while idle", "other": "other devices on the control pair"}
    for k, v in by.items():
        items[k] = {"kind": "ctrl", "f": f_c.tolist(), "s": v.tolist(), "about": about[k]}
    for blk, n in GATES.items():
        items[blk] = dict(flat(2 * n * sigma_gate ** 2 / f_ref), kind="ref",
                          about=f"{n} unit gates' edge jitter, {sigma_gate * 1e15:.3g} fs each, sampled at f_ref")
    out = {"estimate": True, "f0_hz": f0, "kvco_hz_per_v": kvco, "n": n_div, "f_ref_hz": f_ref,
           "band": band, "vd": vd, "icp2_a": icp2, "duty": duty, "sigma_gate_s": sigma_gate, "t_edge_s": t_tr,
           "isf": {"phi": isf["phi"].tolist(), "h": isf["h"].tolist(), "coef": coef.tolist(), "fit_rms": resid,
                   "h_rms": h_rms, "h_dc": h_dc, "settle_ratio": isf["settle_ratio"], "q_max": q_max, "gamma_rms": h_rms * q_max,
                   "gamma_dc": h_dc * q_max, "v_diff_peak": v_amp, "c_diff": c_diff,
                   "s_white_a2hz": s_w, "bias_points": pts},
           "notes": notes, "items": items}
    return out


# ---------------------------------------------------------------- shaping and integration
KINDS = ("vco", "ctrl", "ref")


def _g_values(G, f):
    f = np.asarray(f, float)
    try:
        g = np.asarray(G(f), dtype=complex)
        if g.shape == f.shape:
            return g
    except (TypeError, ValueError):
        pass
    return np.array([complex(G(float(x))) for x in f])


def _check(sources):
    for k in ("f0_hz", "items"):
        if k not in sources:
            raise NoiseError(f"noise sources have no {k}")
    if not sources["items"]:
        raise NoiseError("noise sources are empty")
    for name, it in sources["items"].items():
        if it.get("kind") not in KINDS:
            raise NoiseError(f"source {name} has kind {it.get('kind')!r}, not one of {KINDS}")
        f, s = np.asarray(it.get("f", []), float), np.asarray(it.get("s", []), float)
        if f.ndim != 1 or f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
            raise NoiseError(f"source {name}: its spectrum is not a rising frequency list with one value each")
        if not np.all(np.isfinite(s)) or np.any(s < 0):
            raise NoiseError(f"source {name}: its spectrum holds a negative or non-finite value")
        if it["kind"] == "ctrl" and "kvco_hz_per_v" not in sources:
            raise NoiseError("a control-voltage source needs kvco_hz_per_v")


def shaped(sources, G, f):
    """{name: closed-loop output phase PSD S_phi(f) (rad^2/Hz, one-sided)} on the grid f."""
    _check(sources)
    f = np.asarray(f, float)
    g = _g_values(G, f)
    if not np.all(np.isfinite(g)):
        raise NoiseError("the loop gain G(f) is not finite on the grid")
    h_ref = np.abs(g / (1 + g)) ** 2
    h_osc = np.abs(1 / (1 + g)) ** 2
    f0 = float(sources["f0_hz"])
    out = {}
    for name, it in sources["items"].items():
        s = _interp_loglog(f, it["f"], it["s"])
        if it["kind"] == "vco":
            out[name] = s * h_osc
        elif it["kind"] == "ctrl":
            out[name] = s * (float(sources["kvco_hz_per_v"]) / f) ** 2 * h_osc
        else:
            out[name] = s * (2 * math.pi * f0) ** 2 * h_ref
    return out


def integrate_powerlaw(f, s):
    """Integral of s over f, exact for a power law between each pair of grid points."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    total = 0.0
    for a, b, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (b - a)
            continue
        k = math.log(sb / sa) / math.log(b / a)
        if abs(k + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return total


def jitter_fs(sources, G, f_lo=1e4, f_hi=1e8, points=400):
    """(total rms jitter in fs, {source: fs}) over f_lo..f_hi: sqrt(integral S_phi df) / (2 pi f0).

    An estimate (see the module text). Sources add in power."""
    if not 0 < f_lo < f_hi:
        raise NoiseError(f"the band {f_lo}..{f_hi} Hz is empty")
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(points))
    w0 = 2 * math.pi * float(sources["f0_hz"])
    sh = shaped(sources, G, f)
    var = {k: integrate_powerlaw(f, v) for k, v in sh.items()}
    by = {k: math.sqrt(v) / w0 * 1e15 for k, v in var.items()}
    return math.sqrt(sum(var.values())) / w0 * 1e15, by


def plot(sources, G, path, title=None, f_lo=1e4, f_hi=1e8):
    """Phase noise L(f) = S_phi / 2 by source and in total, closed loop (an estimate), as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 300)
    sh = shaped(sources, G, f)
    total, by = jitter_fs(sources, G, f_lo, f_hi)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=72)
    order = sorted(sh, key=lambda k: -by[k])
    for i, k in enumerate(order):
        if by[k] < 1e-3 * total:
            continue
        ax.semilogx(f, 10 * np.log10(np.maximum(sh[k] / 2, 1e-30)), lw=1.0, color=f"C{i % 10}",
                    label=f"{k}: {by[k]:.0f} fs")
    ax.semilogx(f, 10 * np.log10(sum(sh.values()) / 2), "k", lw=2, label=f"total: {total:.0f} fs")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz), ESTIMATE")
    ax.set_ylim(max(-180, 10 * np.log10(min(sum(sh.values()) / 2)) - 40), None)
    ax.set_title(title or f"Tias phase noise by source, closed loop, schematic: an ESTIMATE\n"
                          f"{sources['f0_hz'] / 1e9:.3f} GHz; {f_lo / 1e3:.0f} kHz to {f_hi / 1e6:.0f} MHz: "
                          f"{total:.0f} fs rms", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _main():
    import argparse
    ap = argparse.ArgumentParser(description="Tias noise estimate at the corner of $SIGNOFF_HEADER")
    ap.add_argument("--work", required=True)
    ap.add_argument("--params", help="model parameter set (JSON) for model.linear.open_loop")
    ap.add_argument("--sources", help="read the sources from this JSON instead of measuring")
    ap.add_argument("--json", help="write the sources here")
    ap.add_argument("--plot")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    params = json.loads(pathlib.Path(a.params).read_text()) if a.params else {}
    if a.sources:
        src = json.loads(pathlib.Path(a.sources).read_text())
    else:
        src = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], a.work, params, jobs=a.jobs)
    if a.json:
        pathlib.Path(a.json).write_text(json.dumps(src, indent=1))
    from model import linear      # MODEL's loop gain
    G = linear.open_loop(params, src["band"], src["vd"], src["f_ref_hz"], float(params.get("temp_c", 27.0)), 0)
    total, by = jitter_fs(src, G)
    print(f"jitter_fs = {total:.6g}   (estimate)")
    for k, v in sorted(by.items(), key=lambda kv: -kv[1]):
        print(f"  {k:12s} {v:8.2f} fs  {src['items'][k].get('about', '')}")
    if a.plot:
        plot(src, G, a.plot)
    return 0


if __name__ == "__main__":
    raise SystemExit(_main())
