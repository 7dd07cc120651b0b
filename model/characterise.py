"""Measure a Tias model parameter set from block simulations at one corner.

    measure(header, netlist, workdir, corner_name, jobs=1) -> dict
    measure_loop_inputs(header, netlist, workdir, band) -> dict   (what the agreement needs)
    python3 -m model.characterise --corner tt --out FILE          (prepares its own header
                                                                   and netlist from cells/)

Every run is ngspice on the transistor cells through the header and netlist that sign-off
gives (or tools/devsim's, for the command line). The blocks are wired by the level's own
lines (levels/tias_analog.spice, inlined at the top of each deck, so its internal nodes can
be driven and probed); no value of a circuit is typed here. Runs:

  tuning      benches/osc.py's sweep_all(): each band's f(vd) at -40, 27, 125 C (the
              oscillator group with its real loads, the control pair through the filter cell),
              each temperature on its own grid around tunelim's trip points measured there
              (sweep_plan), at vcm the centre of cmwin's trip points at the corner's
              temperature, and the settling check (a 60 ns run of the whole group, band 3,
              vd 0.40 V): the model bench's one oscillator sweep a corner, from which it also
              prints the osc figures
  fallback    the same deck with ctlbuf off and the filter's fallback switch on (vn at vss):
              f against vp in the lock bands at the corner's temperature (the fallback tuning;
              benches/osc.py's run_ends: each stepped point read after the aid and its window)
  cm          the same deck at that vcm -/+ CM_STEP in the 6 GHz band: the common-mode gain
  dc          bias, icpsel and pump (its en, trim and fallback pins, the band code driven), vp
              and vn held by sources: each side's up and dn current over vd (vcm 0.50), in
              fallback (vn at vss) over vp, the window's I_off, at band codes 0, 3 and 7, and
              the reference vicp at every code; the trim step at code 3; the filter's fallback switch
              (its conductance); the ladder's thresholds, window levels and presets
  comp        tunelim and cmwin with vd and vcm ramped up and down, at -40, 27 and 125 C
              (the corner's supply): trip points, hysteresis, and the ladder's taps (.op)
  pfd         the level's refbuf, PFD and div15 with their loads (the real pump on the PFD's
              outputs), the phase swept over the whole reference period (zero, 50 ps a cycle
              over 0.10 to 0.55 ns of error either side, 500 ps outside +-0.6 ns): the reset
              overlap (t_overlap), the lock sampler's ph_ok
              and okf at each error, fb's and fbs's high time (their levels when the oscillator
              stops)
  network     .ac of the control network (every block on vp and vn as the level wires it:
              pump, filter, varactors, ctlbuf with the oscillator core, cmwin, tunelim):
              1 A into vp, then into vn; v(vp), v(w) (the varactors' node), v(vn), v(ct).
              Fitted (5 kHz to 50 MHz, log magnitude and phase) by the circuit the plant
              uses: per node R + C1, C2 (measured loads in it), R_ct and C_f to w, ctlbuf's
              second-order response (f_ctl, Q_ctl).

Keys of the parameter set:
  corner, vdd, temp_c, n_div, about, runs (what made each key, and CPU seconds)
  tuning: temps_c, vd_v (a list, or {temp: list} where each temperature has its grid), vcm_v,
          f_hz{temp: [8 bands][points]} (a band not measured: null);
          from measure() also amp_diff_v, ct_v, i_osc_a (same shape: each point's swing,
          centre tap, group current) and settle_check{band, vd_v, temp_c, f_hz, run}
  tuning_fallback: temp_c, vp_v, f_hz{band: [points]}
  cm_gain_hz_per_v
  pump: vd_v, i_up_vn_a, i_up_vp_a, i_dn_vp_a, i_dn_vn_a (magnitudes, A), i_off_a,
        trim_step (fraction of the up current a trim code), fallback{vp_v, i_up_vp_a, i_dn_vp_a,
        i_up_vn_a, i_dn_vn_a}; where the level takes the pump's reference from icpsel (by band
        code): the top level at base_code (3), and by_band{"0".."7": the same four currents,
        i_off_a and fallback, vicp_v (the reference measured at that code) and from: codes 0, 3
        and 7 measured whole, the others interpolated in their measured vicp between them}
  pfd: t_overlap_s, window_s, window_lo_s, window_hi_s, sampler{off_s, ph_ok, okf} (over the
       period), fb_high_frac, fbs_high_frac (of the period, from fb's rising edge)
  network: r_p, c1_p, c2_p, r_ct, c_f, r_n, c1_n, c2_n (ohm, F), f_ctl_hz, q_ctl, g_fallback (S),
           fit_err_db, fit_err_deg, ac{f_hz, zpp, hwp, znn, hcn: [re, im] lists}
  levels: vd_hi_v, vd_lo_v, hyst_v, vcm_hi_v, vcm_lo_v, vps_v, vns_v, vpf_v (the fallback
          preset's level, where the filter has that port), ladder (the taps at DC), at the
          corner's temperature; by_temp{temp: vd_hi_v, vd_lo_v, hyst_v, vcm_hi_v, vcm_lo_v,
          ladder} at -40, 27 and 125 C
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import osc  # noqa: E402  (benches/osc.py: the oscillator bench's sweep)
from tias import measure as m  # noqa: E402
from model.params import N_DIV, ParamError, save, vd_grid, _tkey  # noqa: E402

VD_GRID = list(osc.VDS)                             # the oscillator sweep's grid (benches/osc.py)
VD_GRID_SHORT = [0.12, 0.19, 0.30, 0.45, 0.61, 0.66]    # the short benches': thresholds and the span's ends
TEMPS = [-40, 27, 125]
VP_FALLBACK = [0.15, 0.25, 0.40, 0.55, 0.70]        # vp in fallback (vd = vp)
CM_STEP = 0.02
PUMP_VD = [-0.1, 0.0, 0.12, 0.19, 0.30, 0.40, 0.50, 0.61, 0.66, 0.80, 1.0]
PUMP_VP_FALLBACK = [0.0, 0.10, 0.19, 0.30, 0.45, 0.61, 0.70, 0.85]
PUMP_BASE_CODE = 3                                  # the band code of the pump's top-level tables (6.0 GHz's band)
PUMP_CODES = (3, 0, 7)                              # codes whose pump tables are measured whole (the ends, the base)
LEVEL = ROOT / "levels" / "tias_analog.spice"
_VCM_LOCK = threading.Lock()


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist reading

def _logical_lines(text):
    out = []
    for raw in text.split("\n"):
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(netlist, cell):
    for line in _logical_lines(pathlib.Path(netlist).read_text(errors="replace")):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p.lower() for p in w[2:] if "=" not in p]
    raise BenchError(f"the netlist has no subcircuit {cell}")


def subckt_body(netlist, cell):
    lines, inside = [], False
    for line in _logical_lines(pathlib.Path(netlist).read_text(errors="replace")):
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower():
            inside = True
            continue
        if inside and w and w[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise BenchError(f"the netlist has no subcircuit {cell}")


def instance(netlist, name, cell, nodes):
    """An instance line with nodes given by port name; every port must be named."""
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise BenchError(f"{cell}: no node given for port(s) {missing}")
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}"


def level_lines(netlist, keep=None, drop=(), rebuild=None):
    """The level's instance lines (tias_analog), to sit at a deck's top: its internal nodes
    become the deck's. keep: instance names to keep (None = all); rebuild: {instance:
    {port: node}} rebuilds those instances by port name against the cell's current ports
    (nodes of ports not named keep the level's node of that port name)."""
    body = subckt_body(LEVEL, "tias_analog")
    out = []
    for line in body:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        name = w[0].lower()
        if keep is not None and name not in keep:
            continue
        if name in drop:
            continue
        if rebuild and name in rebuild:
            cell = [x for x in w[1:] if "=" not in x][-1]
            ports = subckt_ports(netlist, cell)
            given = [x for x in w[1:] if "=" not in x][:-1]
            # the level's own node for each port where the counts agree, else the port's name
            nodes = dict(zip(ports, given)) if len(given) == len(ports) else {p: p for p in ports}
            nodes.update(rebuild[name])
            out.append(instance(netlist, w[0], cell, nodes))
            continue
        if name.startswith("x"):
            cell = [x for x in w[1:] if "=" not in x and x != "$"][-1]
            try:
                ports = subckt_ports(netlist, cell)
            except BenchError:
                ports = None                        # a kit standard cell
            n_nodes = len([x for x in w[1:] if "=" not in x]) - 1
            if ports is not None and n_nodes != len(ports):
                raise BenchError(f"the level's {w[0]} has {n_nodes} nodes, cell {cell} {len(ports)} ports")
        out.append(line.split("$")[0].rstrip())
    return out


def filter_port_node(netlist, port):
    """The level's node on the filter's port `port` (None if the filter has no such port)."""
    ports = subckt_ports(netlist, "filter")
    if port not in ports:
        return None
    for line in subckt_body(LEVEL, "tias_analog"):
        w = line.split()
        if w and w[0].lower() == "xflt":
            given = [x for x in w[1:] if "=" not in x][:-1]
            if len(given) == len(ports):
                return given[ports.index(port)].lower()
    return None


def varactor_node(netlist):
    """The varactors' common node inside the varactor cell (the PMOS devices' drain)."""
    for line in subckt_body(netlist, "varactor"):
        w = line.split()
        if w and w[0].lower().startswith("x") and any("pmos" in x.lower() for x in w):
            return w[1].lower()
    raise BenchError("the varactor cell has no PMOS device")


def varactor_instances():
    return [line.split()[0].lower() for line in subckt_body(LEVEL, "tias_analog")
            if line.split() and line.split()[-1].lower() == "varactor"]


# ---------------------------------------------------------------- running ngspice

def run(workdir, name, text):
    """Run one deck in workdir; return (its standard output, CPU seconds). BenchError on any
    failure. Standard error goes to a file of its own (NAME.err), so ngspice's notes never
    split an echoed value."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(text)
    log, err = workdir / f"{name}.log", workdir / f"{name}.err"
    before = os.times()
    with open(log, "w") as out, open(err, "w") as errs:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=errs,
                              env=os.environ | {"SPICE_USERINIT_DIR": os.environ.get("SPICE_USERINIT_DIR", str(workdir))})
    after = os.times()
    text = log.read_text(errors="replace")
    both = text + "\n" + err.read_text(errors="replace")
    bad = [ln for ln in both.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*no such vector", ln)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log} and {err}")
    return text, (after.children_user - before.children_user) + (after.children_system - before.children_system)


def tagged(text, tag):
    """Values echoed as 'TAG key = number' lines."""
    out = {}
    for mt in re.finditer(rf"(?m)^{tag} (\S+) = (\S+)\s*$", text):
        try:
            out[mt[1]] = float(mt[2])
        except ValueError:
            raise BenchError(f"{tag} {mt[1]}: not a number: {mt[2]!r}") from None
    return out


def head(header, netlist, title):
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n"


def _vdd():
    return float(os.environ.get("SIGNOFF_VDD", "nan"))


# ---------------------------------------------------------------- tuning

def _osc_run(header, netlist, workdir, band, vds, temp, tag, vcm, fallback=False):
    """Frequencies from benches/osc.py's deck (its stepped run) at vcm; with fallback the
    control buffer is off and the filter's fallback switch holds vn at vss, vp = vd."""
    bias = osc.bias_currents(header, netlist, workdir, temp) if "bias" in osc._subckts(netlist) else None
    text, _ = osc.deck(header, netlist, band, list(vds), temp, tag, bias=bias, vcm=vcm, fallback=fallback)
    workdir = pathlib.Path(workdir)
    (workdir / f"{tag}_all.txt").unlink(missing_ok=True)
    osc._run(workdir, tag, text)
    data = m.read_wrdata(workdir / f"{tag}_all.txt", ["dif", "vct", "iosc"])
    return [float(osc._window(data, t_end)[0]) for t_end in osc.run_ends(vds, fallback)]


def measure_fallback_tuning(header, netlist, workdir, band, temp):
    """f against vp in fallback (ctlbuf off, vn at vss), one stepped run."""
    tag = f"mfb_b{band}_t{int(round(temp))}".replace("-", "m")
    return _osc_run(header, netlist, workdir, band, VP_FALLBACK, temp, tag, 0.0, fallback=True)


def measure_cm_gain(header, netlist, workdir, band, temp, vd=0.40, vcm=0.50):
    """df/dvcm at vd: two runs at vcm -/+ CM_STEP."""
    f = []
    for k, v in enumerate((vcm - CM_STEP, vcm + CM_STEP)):
        tag = f"mcm_b{band}_{k}_t{int(round(temp))}".replace("-", "m")
        f += _osc_run(header, netlist, workdir, band, [vd], temp, tag, v)
    return (f[1] - f[0]) / (2 * CM_STEP)


def measure_tuning(header, netlist, workdir, jobs, temps=TEMPS, bands=range(8), vds=None):
    """f(vd) of the bands at temps on vds (default VD_GRID_SHORT): the short benches' table."""
    vds = list(VD_GRID_SHORT if vds is None else vds)
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        fut = {pool.submit(osc.sweep, header, netlist, workdir, b, vds, t): (t, b) for t in temps for b in bands}
        for f in concurrent.futures.as_completed(fut):
            table[fut[f]] = [row[1] for row in f.result()]
    f_hz = {_tkey(t): [table[(t, b)] if (t, b) in table else None for b in range(8)] for t in temps}
    return {"temps_c": [float(t) for t in temps], "vd_v": vds, "vcm_v": osc.VCM, "f_hz": f_hz}


def measure_tuning_full(header, netlist, workdir, temp_corner, jobs, grids=None, vcm=None):
    """The oscillator sweep of the model bench: benches/osc.py's sweep_all, every band at
    -40, 27, 125 C (and the corner's temperature) on grids[temp] (default VD_GRID), at common
    mode vcm, and its settling check at the corner's temperature. The table keeps each point's
    swing, centre tap and supply current beside f, so that the osc figures come from it
    (osc_table). vd_v: one list, or {temp: list} where the grids differ."""
    temps = osc.sweep_temps(temp_corner)
    grids = {t: list((grids or {}).get(t, VD_GRID)) for t in temps}
    vcm = osc.VCM if vcm is None else vcm
    table, f_ref = osc.sweep_all(header, netlist, workdir, temps, int(round(temp_corner)), jobs, grids, vcm)
    same = all(g == grids[temps[0]] for g in grids.values())
    out = {"temps_c": [float(t) for t in temps],
           "vd_v": grids[temps[0]] if same else {_tkey(t): grids[t] for t in temps}, "vcm_v": vcm}
    for key, col in (("f_hz", 1), ("amp_diff_v", 2), ("ct_v", 3), ("i_osc_a", 4)):
        out[key] = {_tkey(t): [[float(r[col]) for r in table[(t, b)]] for b in range(8)] for t in temps}
    band, vd = osc.CHECK
    out["settle_check"] = {"band": band, "vd_v": vd, "temp_c": float(int(round(temp_corner))), "f_hz": float(f_ref),
                           "run": f"{osc.T_REF * 1e9:.0f} ns of the whole group (div15 and the bias cell in it)"}
    return out
def osc_table(tuning):
    """table[(temp, band)] = [(vd, f_hz, amp_diff_v, ct_v, i_osc_a)] from a full tuning set
    (measure_tuning_full), the form benches/osc.py's figures read. BenchError when a column
    is missing or its lengths disagree."""
    need = ("f_hz", "amp_diff_v", "ct_v", "i_osc_a")
    if not tuning.get("vd_v") or any(k not in tuning for k in need):
        raise BenchError(f"the tuning set lacks {[k for k in need if k not in tuning] or 'vd_v'}: not a full sweep")
    table = {}
    for temp in tuning["temps_c"]:
        try:
            vd = vd_grid(tuning, temp)
        except ParamError as e:
            raise BenchError(str(e)) from None
        cols = [tuning[k].get(_tkey(temp)) for k in need]
        if any(c is None or len(c) != 8 for c in cols):
            raise BenchError(f"the tuning set has no 8 bands at {temp} C")
        for band in range(8):
            rows = [c[band] for c in cols]
            if any(r is None or len(r) != len(vd) for r in rows):
                raise BenchError(f"the tuning set's band {band} at {temp} C has not {len(vd)} points")
            table[(int(round(temp)), band)] = [(float(v),) + tuple(float(r[k]) for r in rows) for k, v in enumerate(vd)]
    return table


def lock_bands(tuning, temp, lo, hi):
    """Bands a search lands in for 196, 200, 204 MHz at temp (the nearest centre between the
    thresholds lo and hi, points of the grid at temp)."""
    rows = tuning["f_hz"][f"{float(temp):g}"]
    vd = vd_grid(tuning, temp)
    i_lo = min(range(len(vd)), key=lambda k: abs(vd[k] - lo))
    i_hi = min(range(len(vd)), key=lambda k: abs(vd[k] - hi))
    out = set()
    for f_ref in (196e6, 200e6, 204e6):
        target = N_DIV * f_ref
        best = min((b for b in range(8) if rows[b]), key=lambda b: abs((rows[b][i_lo] + rows[b][i_hi]) / 2 - target))
        out.add(best)
    return sorted(out)


# ---------------------------------------------------------------- dc: pump, levels, fallback switch

def _levels_src(name, node, level):
    return f"v{name} {node} 0 dc {level}"


def dc_deck(header, netlist, vdd):
    pump_nodes = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vp": "vpp", "vn": "vnp",
                  "trim0": "t0", "trim1": "t1", "trim2": "t2", "trim3": "t3", "en": "pen",
                  "fallback": "fbm", "mode": "fbm", "cm_up": "cmu", "cm_dn": "cmd", "ibias": "ib_pump",
                  "vicp": "vicp", "vdd": "vdd", "vss": "0"}
    ports = subckt_ports(netlist, "pump")
    lines = [head(header, netlist, "model characterisation: pump currents and ladder levels at DC"),
             "vdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]
    icp = icpsel_in_level()
    lines += level_lines(netlist, keep={"xbias"} | icp)
    lines += [f"vb{k} b{k} 0 dc 0" for k in range(3)] if icp else []
    lines.append(instance(netlist, "xpump", "pump", {p: pump_nodes.get(p, "__missing__") for p in ports}))
    # the filter's fallback switch: the level's filter, its pair on nodes of its own, fallback
    # high, preset low, only vn driven
    lines += level_lines(netlist, keep={"xflt"}, rebuild={"xflt": {"vp": "fsp", "vn": "fsn", "preset": "0",
                                                                      "fallback": "vdd", "vss": "0"}})
    lines += ["ifs 0 fsn dc 100u", "rfsp fsp 0 1g"]
    for n in ("up", "upb", "dn", "dnb", "t0", "t1", "t2", "t3", "pen", "fbm", "cmu", "cmd"):
        lines.append(f"v{n} {n} 0 dc 0")
    lines += ["vap vpp vp dc 0", "van vnp vn dc 0", "vvp vp 0 dc 0.7", "vvn vn 0 dc 0.3",
              # each op in gmin stepping costs more; source stepping finds the same points
              ".options rshunt=1e10 gminsteps=0", ".control", "set noaskquit"]
    hi = f"{vdd:.4f}"

    def state(up, dn, cmu=0, cmd=0, trim=8, fb=0):
        s = [f"alter vup dc = {hi if up else 0}", f"alter vupb dc = {0 if up else hi}",
             f"alter vdn dc = {hi if dn else 0}", f"alter vdnb dc = {0 if dn else hi}",
             f"alter vcmu dc = {hi if cmu else 0}", f"alter vcmd dc = {hi if cmd else 0}",
             f"alter vfbm dc = {hi if fb else 0}", f"alter vpen dc = {hi}"]
        s += [f"alter vt{k} dc = {hi if (trim >> k) & 1 else 0}" for k in range(4)]
        return s

    def meas(tag):
        return ["op", "let ipp = i(vap)", "let inn = i(van)",
                f"echo \"DC {tag}_p = $&ipp\"", f"echo \"DC {tag}_n = $&inn\""]

    ctl = []
    # the pump's tables at each band's code (the reference icpsel gives it), the base tables
    # (and the trim step) at PUMP_BASE_CODE; one code, untagged, where the level has no icpsel
    for code in PUMP_CODES if icp else (None,):
        pre = "" if code in (None, PUMP_BASE_CODE) else f"c{code}"
        if code is not None:
            ctl += [f"alter vb{k} dc = {hi if (code >> k) & 1 else 0}" for k in range(3)]
        for k, vd in enumerate(PUMP_VD):
            ctl += [f"alter vvp dc = {0.5 + vd / 2:.4f}", f"alter vvn dc = {0.5 - vd / 2:.4f}"]
            for name, st in (("off", state(0, 0)), ("up", state(1, 0)), ("dn", state(0, 1))):
                ctl += st + meas(f"{pre}d{k}_{name}")
        ctl += ["alter vvp dc = 0.7", "alter vvn dc = 0.3"]
        extra = (("cmu", state(1, 0, cmu=1)), ("cmd", state(1, 0, cmd=1)), ("t15", state(1, 0, trim=15)),
                 ("t0", state(1, 0, trim=0)), ("t8", state(1, 0, trim=8)))
        for name, st in (extra if not pre else extra[:2] + extra[4:]):
            ctl += st + meas(f"{pre}x_{name}")
        for k, vp in enumerate(PUMP_VP_FALLBACK):
            ctl += [f"alter vvp dc = {vp:.4f}", "alter vvn dc = 0"]
            for name, st in (("off", state(0, 0, fb=1)), ("up", state(1, 0, fb=1)), ("dn", state(0, 1, fb=1))):
                ctl += st + meas(f"{pre}f{k}_{name}")
    if icp:
        # the reference at every code (one op each): the tables of the codes between are interpolated on it
        ctl += state(0, 0)
        for code in range(8):
            ctl += [f"alter vb{k} dc = {hi if (code >> k) & 1 else 0}" for k in range(3)]
            ctl += ["op", "let q = v(vicp)", f"echo \"DC vicp_c{code} = $&q\""]
    ctl += ["let vl = v(fsn)", "echo \"DC vfs = $&vl\""]
    for n in ("thh_p", "thh_n", "thl_p", "thl_n", "vwl", "vwh", "vps", "vns"):
        ctl += [f"let q = v({n})", f"echo \"DC lv_{n} = $&q\""]
    vpf = filter_port_node(netlist, "vpf")
    if vpf:
        ctl += [f"let q = v({vpf})", "echo \"DC lv_vpf = $&q\""]
    lines += ctl + [".endc", ".end", ""]
    return "\n".join(lines)


def icpsel_in_level():
    """{"xicp"} when the level gives the pump its reference from icpsel (by band code), else set()."""
    names = {ln.split()[0].lower() for ln in subckt_body(LEVEL, "tias_analog") if ln.split()}
    return {"xicp"} & names


def pump_tables(get, pre=""):
    """One code's pump tables from the dc run's values (tag prefix pre): the four currents over
    PUMP_VD, the window's I_off, and the fallback tables."""
    pump = {"i_up_vn_a": [], "i_up_vp_a": [], "i_dn_vp_a": [], "i_dn_vn_a": []}
    for k in range(len(PUMP_VD)):
        off_p, off_n = get(f"{pre}d{k}_off_p"), get(f"{pre}d{k}_off_n")
        pump["i_up_vn_a"].append(get(f"{pre}d{k}_up_n") - off_n)          # up sources into vn
        pump["i_up_vp_a"].append(-(get(f"{pre}d{k}_up_p") - off_p))       # and sinks from vp
        pump["i_dn_vp_a"].append(get(f"{pre}d{k}_dn_p") - off_p)          # dn sources into vp
        pump["i_dn_vn_a"].append(-(get(f"{pre}d{k}_dn_n") - off_n))       # and sinks from vn
    # the window: cm_up adds I_off into both nodes, cm_dn takes it out of both
    i_off_up = ((get(f"{pre}x_cmu_p") - get(f"{pre}x_t8_p")) + (get(f"{pre}x_cmu_n") - get(f"{pre}x_t8_n"))) / 2
    i_off_dn = -((get(f"{pre}x_cmd_p") - get(f"{pre}x_t8_p")) + (get(f"{pre}x_cmd_n") - get(f"{pre}x_t8_n"))) / 2
    pump["i_off_a"] = (i_off_up + i_off_dn) / 2
    fb = {"vp_v": PUMP_VP_FALLBACK, "i_up_vp_a": [], "i_dn_vp_a": [], "i_up_vn_a": [], "i_dn_vn_a": []}
    for k in range(len(PUMP_VP_FALLBACK)):
        off_p, off_n = get(f"{pre}f{k}_off_p"), get(f"{pre}f{k}_off_n")
        fb["i_up_vp_a"].append(-(get(f"{pre}f{k}_up_p") - off_p))
        fb["i_dn_vp_a"].append(get(f"{pre}f{k}_dn_p") - off_p)
        fb["i_up_vn_a"].append(get(f"{pre}f{k}_up_n") - off_n)
        fb["i_dn_vn_a"].append(-(get(f"{pre}f{k}_dn_n") - off_n))
    pump["fallback"] = fb
    return pump


def _lerp_tables(a, b, w):
    """Tables a + w (b - a), key by key (lists element by element)."""
    out = {}
    for k, va in a.items():
        if isinstance(va, dict):
            out[k] = _lerp_tables(va, b[k], w)
        elif isinstance(va, list):
            out[k] = [x + w * (y - x) for x, y in zip(va, b[k])] if k != "vp_v" else list(va)
        else:
            out[k] = va + w * (b[k] - va)
    return out


def band_tables(get):
    """{"0".."7": pump tables} from the dc run: the codes of PUMP_CODES measured whole, each code
    between them interpolated linearly in its own measured reference vicp between its two
    measured neighbours ("from" says which)."""
    vicp = [get(f"vicp_c{c}") for c in range(8)]
    meas = {c: pump_tables(get, "" if c == PUMP_BASE_CODE else f"c{c}") for c in PUMP_CODES}
    out = {}
    for c in range(8):
        if c in meas:
            out[str(c)] = dict(meas[c], vicp_v=vicp[c], **{"from": "measured"})
            continue
        lo = max(k for k in meas if k < c)
        hi = min(k for k in meas if k > c)
        w = (vicp[c] - vicp[lo]) / (vicp[hi] - vicp[lo])
        out[str(c)] = dict(_lerp_tables(meas[lo], meas[hi], w), vicp_v=vicp[c],
                           **{"from": f"interpolated in vicp between codes {lo} and {hi}"})
    return out


def measure_dc(header, netlist, workdir, vdd):
    text, cpu = run(workdir, "m_dc", dc_deck(header, netlist, vdd))
    v = tagged(text, "DC")

    def get(key):
        if key not in v:
            raise BenchError(f"dc run: no value {key}")
        return v[key]

    pump = {"vd_v": PUMP_VD}
    pump.update(pump_tables(get))
    t8 = get("x_t8_n") - get("x_t8_p")
    pump["trim_step"] = ((get("x_t15_n") - get("x_t15_p")) - (get("x_t0_n") - get("x_t0_p"))) / 15 / t8
    if icpsel_in_level():
        pump["base_code"] = PUMP_BASE_CODE
        pump["by_band"] = band_tables(get)
    vfs = get("vfs")
    if vfs <= 0:
        raise BenchError(f"the filter's fallback switch reads {vfs} V at 100 uA")
    g_fb = 100e-6 / vfs
    lv = {k[3:]: get(k) for k in v if k.startswith("lv_")}
    levels = {"vd_hi_v": lv["thh_p"] - lv["thh_n"], "vd_lo_v": lv["thl_p"] - lv["thl_n"],
              "vcm_hi_v": lv["vwh"], "vcm_lo_v": lv["vwl"], "vps_v": lv["vps"], "vns_v": lv["vns"]}
    if "vpf" in lv:
        levels["vpf_v"] = lv["vpf"]                 # the fallback preset's level for vp
    for tb in [pump] + list(pump.get("by_band", {}).values()):
        for key in ("i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a"):
            if min(tb[key][2:9]) <= 0:
                raise BenchError(f"pump {key} is not positive over the usable span: {tb[key]}")
    return pump, g_fb, levels, cpu


# ---------------------------------------------------------------- comparators: trips and hysteresis

LADDER_TAPS = ("thh_p", "thh_n", "thl_p", "thl_n", "vwl", "vwh", "vps", "vns")
COMP_STEP = 5e-9        # the ramps' largest step: 0.7 mV of vd (the trips within 0.5 mV of 2 ns steps)
COMP_MOVE = 1e-6        # from the vd ramps to the vcm ramps
COMP_RAMP = 3e-6        # the first pass's ramps: 0.23 mV/ns; the comparators' delay puts its trips up to
                        # 8 mV past the static ones (4.9 mV at 0.14 mV/ns), inside COMP_NEAR
COMP_NEAR = 15e-3       # the second pass ramps slowly over +-15 mV about each first-pass trip
COMP_SLOW = 3e-6        # over 3 us (0.01 mV/ns: a 30 ns delay moves a trip by 0.3 mV)
COMP_HOP = 0.3e-6       # between the second pass's slow ramps
COMP_VD_CM = 0.40       # vd for the window's ramps


def comp_first_pass():
    """(knots, reads) of the first pass: vd 0.05 -> 0.75 -> 0.05 V at vcm 0.50, to vd 0.40 with
    vcm 0.40 in COMP_MOVE, then vcm 0.40 -> 0.60 -> 0.40. knots: (t, vd, vcm); reads: (trip,
    signal, t0, t1, rising output)."""
    r, mv = COMP_RAMP, COMP_MOVE
    knots = [(0, 0.05, 0.50), (r, 0.75, 0.50), (2 * r, 0.05, 0.50), (2 * r + mv, COMP_VD_CM, 0.40),
             (3 * r + mv, COMP_VD_CM, 0.60), (4 * r + mv, COMP_VD_CM, 0.40)]
    reads = [("hi_up", "v(lim_hi)", 0, r, True), ("lo_up", "v(lim_lo)", 0, r, False),
             ("hi_dn", "v(lim_hi)", r, 2 * r, False), ("lo_dn", "v(lim_lo)", r, 2 * r, True),
             ("cmh", "v(cm_hi)", 2 * r + mv, 3 * r + mv, True), ("cml", "v(cm_lo)", 3 * r + mv, 4 * r + mv, True)]
    return knots, reads


def comp_second_pass(first):
    """(knots, reads) of the second pass: from vd 0.05 V a slow ramp over +-COMP_NEAR about each
    first-pass trip, in an order that leaves each comparator in the state its trip starts from
    (lim_lo's release, lim_hi's rise, lim_hi's release, lim_lo's rise), then the window's."""
    w = COMP_NEAR
    plan = [("lo_up", "v(lim_lo)", False, +1), ("hi_up", "v(lim_hi)", True, +1),
            ("hi_dn", "v(lim_hi)", False, -1), ("lo_dn", "v(lim_lo)", True, -1)]
    knots, reads, t = [(0, 0.05, 0.50)], [], 0.0
    for name, sig, rising, way in plan:
        a, b = first[name] - way * w, first[name] + way * w
        t += COMP_HOP
        knots.append((t, a, 0.50))
        reads.append((name, sig, t, t + COMP_SLOW, rising))
        t += COMP_SLOW
        knots.append((t, b, 0.50))
    for name, sig, way in (("cmh", "v(cm_hi)", +1), ("cml", "v(cm_lo)", -1)):
        a, b = first[name] - way * w, first[name] + way * w
        t += COMP_HOP
        knots.append((t, COMP_VD_CM, a))
        reads.append((name, sig, t, t + COMP_SLOW, True))
        t += COMP_SLOW
        knots.append((t, COMP_VD_CM, b))
    return knots, reads


BIAS_UNLOADED_COMP = ("ib_vco", "ib_ctl", "ib_pump", "ib_div2", "ib_out")


def comp_deck(header, netlist, vdd, temp=None, out="m_comp.txt", knots=None):
    """tunelim and cmwin as the level wires them, vp and vn driven along knots (t, vd, vcm; the
    first pass's by default); at temp (default: the header's). The operating point first echoes
    the ladder's taps."""
    knots = knots or comp_first_pass()[0]
    lines = [head(header, netlist, "model characterisation: tunelim and cmwin trip points")]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["vdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]
    lines += level_lines(netlist, keep={"xbias", "xlim", "xcmw", "xmode"})
    # the bias cell's current outputs that no kept block loads, held at vdd/2 as their blocks'
    # inputs would hold them: ib_out's V/R mirror left open stalled the run (time step too small
    # at tt with the ib_out change; doc/failures/model-comp-open-bias.md)
    lines += [f"vt_{n} {n} 0 dc {{vdd/2}}" for n in BIAS_UNLOADED_COMP]
    pw_p = " ".join(f"{a:.6g} {c + d / 2:.5f}" for a, d, c in knots)
    pw_n = " ".join(f"{a:.6g} {c - d / 2:.5f}" for a, d, c in knots)
    lines += [f"vvp vp 0 pwl({pw_p})", f"vvn vn 0 pwl({pw_n})", "vfbk fallback 0 dc 0",
              "vup up 0 dc 0", "vdn dn 0 dc 0"]
    for n in ("lim_hi", "lim_lo", "cm_hi", "cm_lo", "cm_up", "cm_dn"):
        lines.append(f"c_{n} {n} 0 2f")
    lines += [".options method=trap rshunt=1e10", ".control", "set noaskquit", "op"]
    for n in LADDER_TAPS:
        lines += [f"let q = v({n})", f"echo \"LAD {n} = $&q\""]
    lines += [f"tran {COMP_STEP:.3g} {knots[-1][0]:.6g} 0 {COMP_STEP:.3g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {out} v(vp)-v(vn) (v(vp)+v(vn))/2 v(lim_hi) v(lim_lo) v(cm_hi) v(cm_lo)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_comp(header, netlist, workdir, vdd, temp=None):
    """Trip points of tunelim (vd_hi_v rising, vd_lo_v falling, hyst_v) and cmwin (vcm_hi_v,
    vcm_lo_v), and the ladder's taps at DC (ladder: {tap: V}), at temp (default: the
    header's); (dict, CPU s). Two runs: fast ramps find each trip, slow ramps about it read
    it without the comparators' delay (the static trips, as a temperature drift meets them)."""
    tag = "m_comp" if temp is None else f"m_comp_t{temp:g}".replace("-", "m")
    names = ["v(vp)-v(vn)", "(v(vp)+v(vn))/2", "v(lim_hi)", "v(lim_lo)", "v(cm_hi)", "v(cm_lo)"]
    cpu, taps = 0.0, None

    def trips(name, knots, reads):
        nonlocal cpu, taps
        log, c = run(workdir, name, comp_deck(header, netlist, vdd, temp, f"{name}.txt", knots))
        cpu += c
        taps = tagged(log, "LAD")
        if sorted(taps) != sorted(LADDER_TAPS):
            raise BenchError(f"{name}: the ladder's taps {sorted(taps)}, not {sorted(LADDER_TAPS)}")
        d = m.read_wrdata(pathlib.Path(workdir) / f"{name}.txt", names)
        t = d["time"]
        got = {}
        for trip, sig, t0, t1, rising in reads:
            sel = (t >= t0) & (t <= t1)
            e = m.crossings(t[sel], d[sig][sel], vdd / 2, rising=rising)
            if len(e) != 1:
                raise BenchError(f"{name}: comparator {sig}: {len(e)} trips between {t0:.4g} and {t1:.4g} s")
            got[trip] = float(np.interp(e[0], t, d[names[1] if sig.startswith("v(cm") else names[0]]))
        return got

    first = trips(f"{tag}_fast", *comp_first_pass())
    g = trips(tag, *comp_second_pass(first))
    if not g["lo_dn"] < g["hi_up"] or not g["cml"] < g["cmh"]:
        raise BenchError(f"{tag}: thresholds {g['lo_dn']:.4f} / {g['hi_up']:.4f} V, window "
                         f"{g['cml']:.4f} / {g['cmh']:.4f} V out of order")
    return {"vd_hi_v": g["hi_up"], "vd_lo_v": g["lo_dn"],
            "hyst_v": ((g["hi_up"] - g["hi_dn"]) + (g["lo_up"] - g["lo_dn"])) / 2,
            "vcm_hi_v": g["cmh"], "vcm_lo_v": g["cml"], "ladder": taps}, cpu


def measure_thresholds(header, netlist, workdir, vdd, temps=TEMPS, jobs=1):
    """measure_comp at each of temps (the corner's supply): ({temp: levels}, CPU s)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        fut = {t: pool.submit(measure_comp, header, netlist, workdir, vdd, float(t)) for t in temps}
        got = {t: f.result() for t, f in fut.items()}
    return {t: g[0] for t, g in got.items()}, sum(g[1] for g in got.values())


def sweep_plan(by_temp, temp_corner):
    """The sweep's grid at each temperature (benches/osc.py's grid around tunelim's trip points
    there) and its common mode (the centre of cmwin's trip points at the corner's temperature)."""
    grids = {int(round(t)): osc.grid(lv["vd_lo_v"], lv["vd_hi_v"]) for t, lv in by_temp.items()}
    lv = by_temp[min(by_temp, key=lambda t: abs(t - temp_corner))]
    if abs(min(by_temp, key=lambda t: abs(t - temp_corner)) - temp_corner) > 0.5:
        raise BenchError(f"no comparator run at the corner's temperature {temp_corner} C")
    return grids, round(0.5 * (lv["vcm_hi_v"] + lv["vcm_lo_v"]), 4)


# ---------------------------------------------------------------- pfd: overlap and lock sampler

F_FIT_MAX = 5e7                     # the network fit: up to ten times the loop's crossover
PFD_TPER = 5e-9
PFD_FINE = 50e-12                   # phase step where the window's edges lie
PFD_FINE_FROM, PFD_FINE_TO = 0.1e-9, 0.55e-9    # the fine step's span of |error| (and zero error)
PFD_FINE_SPAN = 0.6e-9              # the overlap's cycles lie within it, the coarse step outside
PFD_COARSE = 500e-12                # phase step over the rest of the period
PFD_SHORT = 150e-12                 # the short form's phase step (overlap only)
PFD_SHORT_SPAN = 0.6e-9
PFD_LEAD = 2                        # reference cycles before the sweep (refbuf settles)
PFD_STEP = 20e-12                   # the transient's largest step
PFD_PROBE_STOP = 13e-9              # the probe run's length
# the level's lines that this run takes: refbuf, the PFD, div15, the bias for the pump, and the
# loads on ref, fb and fbs (routes and the logic's pins)
PFD_LEVEL = {"xbias", "xref", "xpfd", "xd15", "cwref", "cwfb", "cwfbs", "xlgr", "clgr", "xlgf", "clgf"}
PFD_SIGNALS = ["v(ref)", "v(fb)", "v(fbs)", "v(up)", "v(dn)", "v(ph_ok)", "v(xpfd.okf)"]


def pfd_errors(whole=True):
    """The phase errors (t_fb - t_ref) of the sweep, in order: the whole period, coarse outside
    +-PFD_FINE_SPAN; inside it zero and the fine step over PFD_FINE_FROM to PFD_FINE_TO of
    |error|, where the window's edges lie (ph_ok holds nearer zero; pfd_table fails an edge
    between points further apart); with whole=False only +-PFD_SHORT_SPAN at PFD_SHORT."""
    if not whole:
        return [float(x) for x in np.arange(-PFD_SHORT_SPAN, PFD_SHORT_SPAN + 1e-15, PFD_SHORT)]
    coarse = np.arange(PFD_FINE_SPAN + PFD_COARSE / 2 + 1e-15, PFD_TPER / 2 - 0.1e-9, PFD_COARSE)
    fine = np.arange(PFD_FINE_FROM, PFD_FINE_TO + 1e-15, PFD_FINE)
    return [float(x) for x in np.concatenate([-coarse[::-1], -fine[::-1], [0.0], fine, coarse])]


def pfd_deck(header, netlist, vdd, ref_edges=None, t_stop=None):
    """The level's refbuf, PFD and div15 with their loads, the real pump on the PFD's outputs.
    ref: a 50 ohm square source into refbuf, rising at ref_edges (None: every PFD_TPER from 1 ns);
    div15 from a 3 GHz pair with div2's load resistance, so fb has a period of exactly PFD_TPER."""
    pump_nodes = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vp": "vp", "vn": "vn",
                  "trim0": "0", "trim1": "0", "trim2": "0", "trim3": "vdd", "en": "vdd", "fallback": "0",
                  "mode": "0", "cm_up": "0", "cm_dn": "0", "ibias": "ib_pump", "vicp": "vicp", "vdd": "vdd", "vss": "0"}
    ports = subckt_ports(netlist, "pump")
    lines = [head(header, netlist, "model characterisation: PFD overlap and lock sampler"),
             "vdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]
    lv = level_lines(netlist, keep=PFD_LEVEL)
    missing = PFD_LEVEL - {ln.split()[0].lower() for ln in lv if ln.split()}
    if missing:
        raise BenchError(f"pfd run: the level has no {sorted(missing)}")
    lines += lv
    lines.append(instance(netlist, "xpump", "pump", {p: pump_nodes.get(p, "__missing__") for p in ports}))
    edge = 60e-12
    if ref_edges is None:
        src = f"vrs rs 0 pulse(0 {{vdd}} 1n {edge:.3g} {edge:.3g} {PFD_TPER / 2 - edge:.6g} {PFD_TPER:.6g})"
    else:
        pts = ["0 0"]
        for k, r in enumerate(ref_edges):
            nxt = ref_edges[k + 1] if k + 1 < len(ref_edges) else r + PFD_TPER
            fall = r + (nxt - r) / 2
            pts += [f"{r:.6g} 0", f"{r + edge:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + edge:.6g} 0"]
        src = "vrs rs 0 pwl(" + " ".join(pts) + ")"
    fin = 15 / PFD_TPER
    lines += [src, "rrs rs ref_in 50",
              f"vdp dp 0 sin({{vdd-0.25}} 0.25 {fin:.6g} 0 0 0)", f"vdn dm 0 sin({{vdd-0.25}} 0.25 {fin:.6g} 0 0 180)",
              "rdp dp d2p 660", "rdn dm d2n 660",
              "ven ens 0 pwl(0 0 3n 0 3.05n {vdd})", "xben pfd_en ens vdd 0 sg13g2_buf_1",
              *(["xicp vicp b0 b1 b2 vdd 0 icpsel", *(f"vb{k} b{k} 0 dc {vdd if (PUMP_BASE_CODE >> k) & 1 else 0:.4f}"
                                                        for k in range(3))]
                if icpsel_in_level() else ["vicps vicp 0 dc {0.2*vdd}"]),
              "vvp vp 0 dc 0.7", "vvn vn 0 dc 0.3", "cup up 0 4f", "cdn dn 0 4f", "cok ph_ok 0 2f",
              # gmin stepping is slow here (at tt it fails); source stepping finds the same operating point;
              # klu: the same readings as the sparse solver for about a tenth less CPU
              ".options method=trap gminsteps=0 klu", ".control", "set noaskquit",
              f"tran {PFD_STEP / 2:.3g} {t_stop or 25e-9:.6g} 0 {PFD_STEP:.3g}", "set wr_singlescale", "set wr_vecnames",
              "wrdata m_pfd.txt " + " ".join(PFD_SIGNALS), ".endc", ".end", ""]
    return "\n".join(lines)


def pfd_table(t, sig, vdd, step=None):
    """The PFD's figures from a sweep's waveforms (sig: PFD_SIGNALS by name): for each reference
    edge the nearest feedback edge (error off = t_fb - t_ref within half a period), ph_ok and the
    sampler's okf just before the next reference edge; the in-lock overlap from the fine part;
    fb's and fbs's high time over the period, from fb's rising edge. step: the sweep's step
    where the window's edges must lie (BenchError when an edge's two errors lie further apart)."""
    half = vdd / 2
    ref = m.crossings(t, sig["v(ref)"], half)
    fb = m.crossings(t, sig["v(fb)"], half)
    if len(ref) < 4 or len(fb) < 4:
        raise BenchError(f"pfd run: {len(ref)} reference and {len(fb)} feedback edges")
    up_r, up_f = m.crossings(t, sig["v(up)"], half), m.crossings(t, sig["v(up)"], half, rising=False)
    dn_r, dn_f = m.crossings(t, sig["v(dn)"], half), m.crossings(t, sig["v(dn)"], half, rising=False)
    tper = float(np.median(np.diff(fb)))
    rows, widths = [], []
    for r, r_next in zip(ref[1:-1], ref[2:]):
        f = fb[np.argmin(np.abs(fb - r))]
        off = f - r
        if abs(off) > tper / 2:
            continue
        sample = r_next - 0.1e-9
        ok = float(np.interp(sample, t, sig["v(ph_ok)"])) > half
        okf = float(np.interp(sample, t, sig["v(xpfd.okf)"])) > half
        rows.append((off, ok, okf))
        if abs(off) > PFD_FINE_SPAN + 1e-12:
            continue
        first = min(r, f)
        ur = up_r[(up_r >= first - 0.2e-9) & (up_r < first + 1.5e-9)]
        dr = dn_r[(dn_r >= first - 0.2e-9) & (dn_r < first + 1.5e-9)]
        if len(ur) and len(dr):
            uf, df = up_f[up_f > ur[0]], dn_f[dn_f > dr[0]]
            if len(uf) and len(df):
                widths.append((off, uf[0] - ur[0], df[0] - dr[0]))
    if len(rows) < 8 or len(widths) < 6:
        raise BenchError(f"pfd run: only {len(rows)} cycles ({len(widths)} with both pulses) could be read")
    off, w_up, w_dn = np.array(widths).T
    lead, lag = off > 60e-12, off < -60e-12
    if lead.sum() < 3 or lag.sum() < 3:
        raise BenchError("pfd run: too few cycles either side of zero phase error")
    t_ov = 0.5 * (np.mean(w_up[lead] - off[lead]) + np.mean(w_dn[lag] + off[lag]))
    rows.sort()
    off_s = np.array([r[0] for r in rows])
    ok_s = np.array([r[1] for r in rows])
    okf_s = np.array([r[2] for r in rows])
    # the window: the run of ph_ok around zero error; its edges halfway to the first cycle without
    i = int(np.argmin(np.abs(off_s)))
    if not ok_s[i]:
        raise BenchError(f"pfd run: no ph_ok at the error nearest zero ({off_s[i] * 1e12:.0f} ps)")
    i0, i1 = i, i
    while i0 > 0 and ok_s[i0 - 1]:
        i0 -= 1
    while i1 < len(ok_s) - 1 and ok_s[i1 + 1]:
        i1 += 1
    if i0 == 0 or i1 == len(ok_s) - 1:
        raise BenchError("pfd run: the ph_ok window around zero reaches the sweep's end")
    w_lo = 0.5 * (off_s[i0] + off_s[i0 - 1])
    w_hi = 0.5 * (off_s[i1] + off_s[i1 + 1])
    if step is not None:
        for a, b in ((off_s[i0 - 1], off_s[i0]), (off_s[i1], off_s[i1 + 1])):
            if b - a > 1.5 * step:
                raise BenchError(f"pfd run: a window edge lies between errors {a * 1e12:.0f} and {b * 1e12:.0f} ps, "
                                 f"not the sweep's {step * 1e12:.0f} ps step")

    def high_frac(name):
        rise = m.crossings(t, sig[name], half)
        fall = m.crossings(t, sig[name], half, rising=False)
        spans = [fall[fall > r][0] - r for r in rise[1:] if np.any(fall > r) and fall[fall > r][0] < r + tper]
        if len(spans) < 3:
            raise BenchError(f"pfd run: {name} has too few whole pulses")
        return float(np.mean(spans) / tper)

    return {"t_overlap_s": float(t_ov), "window_lo_s": float(w_lo), "window_hi_s": float(w_hi),
            "window_s": float(min(-w_lo, w_hi)),
            "sampler": {"off_s": off_s.tolist(), "ph_ok": [int(x) for x in ok_s], "okf": [int(x) for x in okf_s]},
            "fb_high_frac": high_frac("v(fb)"), "fbs_high_frac": high_frac("v(fbs)")}


def measure_pfd(header, netlist, workdir, vdd, whole=True):
    """A short probe run gives the feedback's edges and refbuf's delay; the sweep then places each
    reference edge so that the PFD's pins see the errors of pfd_errors(whole), over the whole
    period. whole=False: only the overlap's errors near zero; the result then has no sampler
    table and its window comes from that coarser grid (marked by its "form")."""
    wd = pathlib.Path(workdir)
    _, cpu = run(wd, "m_pfd_probe", pfd_deck(header, netlist, vdd, t_stop=PFD_PROBE_STOP).replace("m_pfd.txt", "m_pfd_probe.txt"))
    d = m.read_wrdata(wd / "m_pfd_probe.txt", PFD_SIGNALS)
    t = d["time"]
    late = PFD_PROBE_STOP - PFD_TPER
    ref = m.crossings(t, d["v(ref)"], vdd / 2)
    fb = m.crossings(t, d["v(fb)"], vdd / 2)
    ref, fb = ref[ref > late], fb[fb > late]
    if len(ref) < 1 or len(fb) < 1:
        raise BenchError(f"pfd probe: no reference or feedback edge after {late * 1e9:.0f} ns")
    k = round((ref[0] - 1e-9) / PFD_TPER)
    d_ref = ref[0] - (1e-9 + k * PFD_TPER)             # source edge to the PFD's pin
    f0 = fb[0]
    while f0 - (PFD_LEAD - 1) * PFD_TPER - PFD_TPER / 2 - d_ref < 2e-9:
        f0 += PFD_TPER
    errs = pfd_errors(whole)
    # lead cycles, the sweep, and a closing edge that ends the last cycle read
    seq = [errs[0]] * PFD_LEAD + errs + [errs[-1]]
    edges = [f0 + (j - PFD_LEAD + 1) * PFD_TPER - e - d_ref for j, e in enumerate(seq)]
    t_stop = edges[-1] + d_ref + 0.5e-9
    _, cpu2 = run(wd, "m_pfd", pfd_deck(header, netlist, vdd, ref_edges=edges, t_stop=t_stop))
    d = m.read_wrdata(wd / "m_pfd.txt", PFD_SIGNALS)
    table = pfd_table(d["time"], d, vdd, PFD_FINE if whole else PFD_SHORT)
    if not whole:
        del table["sampler"]
        table["form"] = (f"short: errors +-{PFD_SHORT_SPAN * 1e12:.0f} ps at {PFD_SHORT * 1e12:.0f} ps, "
                         "no sampler table, window edges to half that step")
    return table, cpu + cpu2


# ---------------------------------------------------------------- control network .ac

def ac_deck(header, netlist, vdd, band=3, vd=0.40, vcm=0.50):
    bits = [(band >> k) & 1 for k in range(3)]
    keep = {"xbias", "xpump", "xcmw", "xlim", "xflt", "xmode", "xctl", "xvco", "xcoil", "xbank"} | set(varactor_instances())
    keep |= icpsel_in_level()
    keep |= {ln.split()[0].lower() for ln in subckt_body(LEVEL, "tias_analog") if ln.split() and ln.split()[0].lower().startswith("cw")}
    rebuild = {"xpump": {"en": "pump_en", "ibias": "ib_pump", "fallback": "fallback", "mode": "fallback"}}
    lines = [head(header, netlist, "model characterisation: control network .ac"),
             "vdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]
    lines += level_lines(netlist, keep=keep, rebuild=rebuild)
    for k, bit in enumerate(bits):
        lines.append(f"vb{k} b{k} 0 dc {bit * vdd:.4f}")
    lines += ["vfallback fallback 0 dc 0", "vpreset preset 0 dc 0", f"vpump_en pump_en 0 dc {vdd:.4f}",
              "vt0 trim0 0 dc 0", "vt1 trim1 0 dc 0", "vt2 trim2 0 dc 0", f"vt3 trim3 0 dc {vdd:.4f}",
              "vup up 0 dc 0", f"vupb upb 0 dc {vdd:.4f}", "vdn dn 0 dc 0", f"vdnb dnb 0 dc {vdd:.4f}",
              # the pair's DC level (no effect above 1 kHz: 10 Mohm against the filter's 40 pF)
              f"vsp sp 0 dc {vcm + vd / 2:.4f}", f"vsn sn 0 dc {vcm - vd / 2:.4f}",
              "rsp sp vp 10meg", "rsn sn vn 10meg",
              "iacp 0 vp dc 0 ac 1", "iacn 0 vn dc 0 ac 0"]
    for n in ("lim_hi", "lim_lo", "cm_hi", "cm_lo"):
        lines.append(f"c_{n} {n} 0 2f")
    w = f"{varactor_instances()[0]}.{varactor_node(netlist)}"
    lines += [".options rshunt=1e10", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "ac dec 10 1k 2g",
              f"wrdata m_ac_p.txt real(v(vp)) imag(v(vp)) real(v({w})) imag(v({w})) real(v(vn)) imag(v(vn)) real(v(ct)) imag(v(ct))",
              "alter iacp ac = 0", "alter iacn ac = 1", "ac dec 10 1k 2g",
              f"wrdata m_ac_n.txt real(v(vp)) imag(v(vp)) real(v({w})) imag(v({w})) real(v(vn)) imag(v(vn)) real(v(ct)) imag(v(ct))",
              ".endc", ".end", ""]
    return "\n".join(lines), w


def _read_ac(path, w):
    names = [f"{p}(v({n}))" for n in ("vp", w, "vn", "ct") for p in ("real", "imag")]
    d = m.read_wrdata(path, names)
    f = d["time"]
    z = {n: d[f"real(v({n}))"] + 1j * d[f"imag(v({n}))"] for n in ("vp", w, "vn", "ct")}
    return f, z


def network_model(theta, s):
    """Responses of the plant's control network: Zpp = vp/i_p, Hwp = w/i_p, Znn = vn/i_n,
    Hcn = ct/vn (second order); theta = (Rp, C1p, C2p, Rct, Cf, Rn, C1n, C2n, f_ctl, Q)."""
    rp, c1p, c2p, rct, cf, rn, c1n, c2n, fctl, q = theta
    y_cf = 1 / (rct + 1 / (s * cf))
    ypp = s * c2p + 1 / (rp + 1 / (s * c1p)) + y_cf
    zpp = 1 / ypp
    hwp = zpp * (1 / (s * cf)) / (rct + 1 / (s * cf))
    znn = 1 / (s * c2n + 1 / (rn + 1 / (s * c1n)))
    w0 = 2 * math.pi * fctl
    hcn = 1 / (1 + s / (w0 * q) + (s / w0) ** 2)
    return zpp, hwp, znn, hcn


def fit_network(f, zpp, hwp, znn, hcn):
    """Least-squares fit (log magnitude and phase) of the plant's network to the .ac data."""
    from scipy.optimize import least_squares
    s = 2j * math.pi * f
    sel = (f >= 5e3) & (f <= F_FIT_MAX)
    lo = np.argmin(np.abs(f - 1e4))
    c_tot_p = float(1 / np.abs(2 * math.pi * f[lo] * zpp[lo]))
    c_tot_n = float(1 / np.abs(2 * math.pi * f[lo] * znn[lo]))
    mid = (f > 2e5) & (f < 3e7)
    r_p0 = float(np.min(np.abs(zpp[mid]))) if mid.any() else 5e3
    r_n0 = float(np.min(np.abs(znn[mid]))) if mid.any() else 5e3
    x0 = np.log([r_p0, 0.9 * c_tot_p, 0.06 * c_tot_p, 500.0, 0.04 * c_tot_p,
                 r_n0, 0.9 * c_tot_n, 0.06 * c_tot_n, 60e6, 0.7])
    meas = [zpp[sel], hwp[sel], znn[sel], hcn[sel]]

    def resid(x):
        mod = network_model(np.exp(x), s[sel])
        out = []
        for a, b in zip(mod, meas):
            r = np.log(a / b)
            out += [r.real, r.imag]
        return np.concatenate(out)

    sol = least_squares(resid, x0, method="lm", max_nfev=4000)
    theta = np.exp(sol.x)
    r = resid(sol.x)
    n = int(sel.sum())
    mags = np.concatenate([r[0:n], r[2 * n:3 * n], r[4 * n:5 * n], r[6 * n:7 * n]])
    phs = np.concatenate([r[n:2 * n], r[3 * n:4 * n], r[5 * n:6 * n], r[7 * n:8 * n]])
    # the error that matters to the loop: 100 kHz to 30 MHz
    band = (f[sel] >= 1e5) & (f[sel] <= 3e7)
    bb = np.tile(band, 4)
    return theta, float(np.max(np.abs(mags[bb])) * 20 / math.log(10)), float(np.degrees(np.max(np.abs(phs[bb]))))


def measure_network(header, netlist, workdir, vdd, band, vd=0.40):
    text, w = ac_deck(header, netlist, vdd, band, vd)
    _, cpu = run(workdir, "m_ac", text)
    f, zp = _read_ac(pathlib.Path(workdir) / "m_ac_p.txt", w)
    _, zn = _read_ac(pathlib.Path(workdir) / "m_ac_n.txt", w)
    zpp, hwp = zp["vp"], zp[w]
    znn, hcn = zn["vn"], zn["ct"] / zn["vn"]
    theta, err_db, err_deg = fit_network(f, zpp, hwp, znn, hcn)
    keys = ["r_p", "c1_p", "c2_p", "r_ct", "c_f", "r_n", "c1_n", "c2_n", "f_ctl_hz", "q_ctl"]
    net = {k: float(v) for k, v in zip(keys, theta)}
    net["fit_err_db"] = err_db
    net["fit_err_deg"] = err_deg
    sel = (f >= 1e4) & (f <= 1e9)
    net["ac"] = {"f_hz": f[sel].tolist(),
                 "zpp": [[float(z.real), float(z.imag)] for z in zpp[sel]],
                 "hwp": [[float(z.real), float(z.imag)] for z in hwp[sel]],
                 "znn": [[float(z.real), float(z.imag)] for z in znn[sel]],
                 "hcn": [[float(z.real), float(z.imag)] for z in hcn[sel]]}
    return net, cpu


# ---------------------------------------------------------------- the whole set

def measure(header, netlist, workdir, corner_name, jobs=1):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = _vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set (sign-off sets them; tools/devsim --prepare prints them)")
    cpu = {}
    # the short runs first, so that a failure shows before the long sweep
    # (the comparators at each temperature before the sweep: its grid and common mode come from them)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        f_dc = pool.submit(measure_dc, header, netlist, workdir, vdd)
        f_comp = {t: pool.submit(measure_comp, header, netlist, workdir, vdd, float(t)) for t in osc.sweep_temps(temp)}
        f_pfd = pool.submit(measure_pfd, header, netlist, workdir, vdd)
        pump, g_fb, ladder, cpu["dc"] = f_dc.result()
        by_temp = {t: f.result()[0] for t, f in f_comp.items()}
        cpu["comp"] = sum(f.result()[1] for f in f_comp.values())
        pfd, cpu["pfd"] = f_pfd.result()
    grids, vcm = sweep_plan(by_temp, temp)
    comp = by_temp[int(round(temp))]
    t0 = os.times()
    tuning = measure_tuning_full(header, netlist, workdir, temp, jobs, grids, vcm)
    t1 = os.times()
    cpu["tuning"] = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    bands = lock_bands(tuning, temp, comp["vd_lo_v"], comp["vd_hi_v"])
    mid = bands[len(bands) // 2]
    p = {"about": f"Tias model parameters at corner {corner_name}, measured by model.characterise.measure "
                  "from transistor block simulations (schematic)",
         "corner": corner_name, "vdd": vdd, "temp_c": temp, "n_div": N_DIV, "tuning": tuning}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        f_ac = pool.submit(measure_network, header, netlist, workdir, vdd, mid)
        t2 = os.times()
        # fallback runs higher in frequency at a given vd: its lock bands reach one code higher
        fb_bands = sorted(set(bands) | {min(7, max(bands) + 1)})
        fb_fut = {b: pool.submit(measure_fallback_tuning, header, netlist, workdir, b, temp) for b in fb_bands}
        cm_fut = pool.submit(measure_cm_gain, header, netlist, workdir, mid, temp, 0.40, vcm)
        net, cpu["network"] = f_ac.result()
        fb_rows = {str(b): fu.result() for b, fu in fb_fut.items()}
        cm_gain = cm_fut.result()
        t3 = os.times()
    cpu["fallback_and_cm"] = max(0.0, (t3.children_user - t2.children_user) + (t3.children_system - t2.children_system)
                                 - cpu["network"])
    net["g_fallback"] = g_fb
    p["tuning_fallback"] = {"temp_c": temp, "vp_v": VP_FALLBACK, "f_hz": fb_rows}
    p["cm_gain_hz_per_v"] = cm_gain
    p["pump"] = pump
    p["pfd"] = pfd
    p["network"] = net
    levels = {k: v for k, v in comp.items() if k != "ladder"}
    levels["vps_v"], levels["vns_v"] = ladder["vps_v"], ladder["vns_v"]
    if "vpf_v" in ladder:
        levels["vpf_v"] = ladder["vpf_v"]
    levels["ladder"] = ladder
    levels["by_temp"] = {_tkey(t): lv for t, lv in sorted(by_temp.items())}
    p["levels"] = levels
    p["runs"] = {"tuning": "benches/osc.py sweep_all(): every band at -40, 27, 125 C, each temperature's grid "
                           "around tunelim's trip points there (m_comp_t*), vcm the centre of cmwin's trip points "
                           f"at the corner's temperature ({vcm:.4f} V), and the settling check (band 3, vd 0.40 V, "
                           "corner temperature)",
                 "tuning_fallback": "osc deck, ctlbuf off, the filter's fallback switch on, lock bands, corner temperature",
                 "cm_gain_hz_per_v": f"osc deck, band {mid}, vd 0.40 V, vcm {vcm - CM_STEP:.3f} and {vcm + CM_STEP:.3f} V",
                 "pump": "m_dc: bias + pump, .op with vp, vn held", "pfd": "m_pfd_probe, m_pfd: refbuf, PFD, div15 + pump, phase swept over the period",
                 "network": "m_ac: the level's control network, .ac, fitted",
                 "levels": "m_comp_t*: tunelim and cmwin, vd and vcm ramped (trip points), the ladder's taps "
                           "(.op), at -40, 27, 125 C (by_temp; the corner's temperature's at the top); m_dc: ladder",
                 "cpu_s": cpu}
    return p


def measure_loop_inputs(header, netlist, workdir, band, jobs=1):
    """What the agreement needs: the lock band's tuning at the corner's temperature, the
    pump's currents, the PFD's overlap and window (its short form: no sampler table), the
    control network; the other bands
    are null and the common-mode gain and fallback tables are left out (zero CM gain)."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = _vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    cpu = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        f_t = pool.submit(measure_tuning, header, netlist, workdir, 1, [temp], [band])
        f_dc = pool.submit(measure_dc, header, netlist, workdir, vdd)
        f_pfd = pool.submit(measure_pfd, header, netlist, workdir, vdd, False)
        f_ac = pool.submit(measure_network, header, netlist, workdir, vdd, band)
        tuning = f_t.result()
        pump, g_fb, ladder, cpu["dc"] = f_dc.result()
        pfd, cpu["pfd"] = f_pfd.result()
        net, cpu["network"] = f_ac.result()
    net["g_fallback"] = g_fb
    levels = {"vd_hi_v": ladder["vd_hi_v"], "vd_lo_v": ladder["vd_lo_v"], "hyst_v": 0.0,
              "vcm_hi_v": ladder["vcm_hi_v"], "vcm_lo_v": ladder["vcm_lo_v"],
              "vps_v": ladder["vps_v"], "vns_v": ladder["vns_v"]}
    return {"about": "Tias model loop inputs (lock band only), measured by model.characterise.measure_loop_inputs",
            "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp_c": temp, "n_div": N_DIV,
            "tuning": tuning, "cm_gain_hz_per_v": 0.0, "pump": pump, "pfd": pfd, "network": net,
            "levels": levels, "runs": {"cpu_s": cpu}}


PICK_VD = 0.40                      # the lock band pick's point
PICK_BANDS = (2, 4)                 # its first two runs; the other bands' frequencies lie on their line
PICK_GUARD = 20e6                   # a target nearer than this to the midpoint of its two nearest
                                    # guesses is decided on runs of both bands


def pick_lock_bands(f_at, refs=(196e6, 200e6, 204e6)):
    """The bands that N f_ref lands in at vd PICK_VD (the band whose frequency there is nearest,
    as a run of every band would find), from runs of fewer bands: f_at(bands) -> {band: Hz} runs
    them. PICK_BANDS first; every other band's frequency is guessed on the line through them
    (one band code a step); a target within PICK_GUARD of the midpoint of its two nearest bands'
    frequencies (guessed or run) has both run and is decided on the runs. Returns (sorted bands,
    {band: Hz} of the bands run)."""
    got = dict(f_at(list(PICK_BANDS)))
    lo, hi = PICK_BANDS
    step = (got[lo] - got[hi]) / (hi - lo)
    if step <= 0:
        raise BenchError(f"band {hi} is not below band {lo} at vd {PICK_VD} V: {got}")
    bands = []
    for f_ref in refs:
        target = N_DIV * f_ref
        while True:
            f = {b: got.get(b, got[lo] - (b - lo) * step) for b in range(8)}
            near = sorted(range(8), key=lambda b: abs(f[b] - target))[:2]
            if abs(target - (f[near[0]] + f[near[1]]) / 2) >= PICK_GUARD or all(b in got for b in near):
                break
            got.update(f_at([b for b in near if b not in got]))
        bands.append(near[0])
    return sorted(set(bands)), got


def measure_lock_inputs(header, netlist, workdir, jobs=1):
    """The lock points' loop at the corner's temperature, for the short bench: the bands that
    196, 200 and 204 MHz land in (pick_lock_bands: bands 2 and 4 at vd 0.40 V, more only near a
    band's edge), swept over VD_GRID_SHORT, the pump's
    currents and the ladder (m_dc), the control network (m_ac). No PFD, comparator,
    fallback or common-mode run: the linear loop needs none of them."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = _vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    cpu = {}

    def at_40(bands):
        runs = {b: pool.submit(osc.sweep, header, netlist, workdir / "coarse", b, [PICK_VD], temp) for b in bands}
        return {b: fu.result()[0][1] for b, fu in runs.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        f_dc = pool.submit(measure_dc, header, netlist, workdir, vdd)
        bands, f40 = pick_lock_bands(at_40)
        f_ac = pool.submit(measure_network, header, netlist, workdir, vdd, bands[len(bands) // 2])
        sweeps = {b: pool.submit(osc.sweep, header, netlist, workdir, b, VD_GRID_SHORT, temp) for b in bands}
        rows = {b: [r[1] for r in fu.result()] for b, fu in sweeps.items()}
        pump, g_fb, ladder, cpu["dc"] = f_dc.result()
        net, cpu["network"] = f_ac.result()
    net["g_fallback"] = g_fb
    tuning = {"temps_c": [temp], "vd_v": VD_GRID_SHORT, "vcm_v": osc.VCM,
              "f_hz": {f"{temp:g}": [rows.get(b) for b in range(8)]}}
    levels = {"vd_hi_v": ladder["vd_hi_v"], "vd_lo_v": ladder["vd_lo_v"], "hyst_v": 0.0,
              "vcm_hi_v": ladder["vcm_hi_v"], "vcm_lo_v": ladder["vcm_lo_v"],
              "vps_v": ladder["vps_v"], "vns_v": ladder["vns_v"]}
    return {"about": "Tias lock-point loop inputs, measured by model.characterise.measure_lock_inputs",
            "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp_c": temp, "n_div": N_DIV,
            "tuning": tuning, "cm_gain_hz_per_v": 0.0, "pump": pump, "network": net, "levels": levels,
            "runs": {"cpu_s": cpu, "bands": bands, "f_pick_hz": {str(b): f for b, f in sorted(f40.items())}}}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--dir", help="work folder (default /tmp/tias-model-CORNER)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    work = pathlib.Path(a.dir or f"/tmp/tias-model-{a.corner}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = subprocess.run([str(ROOT / "tools/devsim"), "--prepare", str(work), "--corner", a.corner],
                         capture_output=True, text=True, check=True).stdout
    for k, v in re.findall(r"export (\w+)=([^;]*);", env):
        os.environ[k] = v
    p = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], work, a.corner, a.jobs)
    p["about"] += (f"; generated by `python3 -m model.characterise --corner {a.corner} --out {a.out}` "
                   "(do not edit by hand)")
    save(p, a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, m.MeasureError, osc.BenchError) as e:
        print(f"characterise failed: {e}", file=sys.stderr)
        sys.exit(1)
