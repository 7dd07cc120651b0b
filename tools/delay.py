#!/usr/bin/env python3
"""Propagation delays of IHP SG13G2 standard cells, from ngspice transients.

Usage (from the repository root): python3 tools/delay.py [--dir RUNDIR]

Writes tools/tables/delay_cells.csv with the columns
  cell, arc, corner, rise_ps, fall_ps, rise_slew_ps, fall_slew_ps
rise_ps / fall_ps: 50 % input to 50 % output delay for the output rising / falling;
rise_slew_ps / fall_slew_ps: the output's 20-80 % transition time.
Each cell drives 20 fF; its input is a linear 0-to-vdd ramp of 50 ps from an ideal source;
side inputs sit at their non-controlling level. Corners are those of the project's limits
file: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C), fast (ff, 1.26 V, -40 C).
sg13g2_dfrbp_1: arc CLK->Q, D set up 1 ns ahead, RESET_B high after a reset at the start.
"""
import argparse, importlib.machinery, importlib.util, os, pathlib, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]
LOAD = "20f"
EDGE = 50e-12

# (cell, arc, instance pins in subcircuit order with IN/OUT/VDD/0 placeholders, inverting)
COMB = [
    ("sg13g2_inv_1", "A->Y", "OUT IN VDD 0", True),
    ("sg13g2_buf_1", "A->X", "OUT IN VDD 0", False),
    ("sg13g2_and2_1", "A->X", "OUT IN VDD VDD 0", False),
    ("sg13g2_and2_1", "B->X", "OUT VDD IN VDD 0", False),
    ("sg13g2_nand2_1", "A->Y", "OUT IN VDD VDD 0", True),
    ("sg13g2_nand2_1", "B->Y", "OUT VDD IN VDD 0", True),
    ("sg13g2_dlygate4sd1_1", "A->X", "OUT IN VDD 0", False),
    ("sg13g2_dlygate4sd2_1", "A->X", "OUT IN VDD 0", False),
    ("sg13g2_dlygate4sd3_1", "A->X", "OUT IN VDD 0", False),
]


# the kit header as tools/devsim builds it, loaded once in tools/gmid.py
from gmid import devsim  # noqa: E402


def pwl(v, edges):
    """edges: list of (time, level 0/1); linear ramps of EDGE centred on each time."""
    pts = ["0 0"]
    lvl = 0
    for t, new in edges:
        pts.append(f"{t - EDGE / 2:.4g} {lvl * v:g}")
        pts.append(f"{t + EDGE / 2:.4g} {new * v:g}")
        lvl = new
    return "pwl(" + " ".join(pts) + ")"


def deck(head, vdd):
    h = vdd / 2
    lo, hi = 0.2 * vdd, 0.8 * vdd
    lines = ["standard-cell delays", head.rstrip(), f"vdd VDD 0 {vdd}"]
    # Combinational cells: input rises at 1 ns, falls at 3 ns.
    lines.append(f"vin IN 0 {pwl(vdd, [(1e-9, 1), (3e-9, 0)])}")
    meas = []
    for i, (cell, arc, pins, inv) in enumerate(COMB):
        o = f"o{i}"
        lines.append(f"x{i} {pins.replace('OUT', o)} {cell}")
        lines.append(f"cl{i} {o} 0 {LOAD}")
        # output edge after the input's rise is a fall when inverting
        first, second = ("fall", "rise") if inv else ("rise", "fall")
        meas.append(f".meas tran d{i}_{first} trig v(IN) val={h} rise=1 targ v({o}) val={h} {first}=1")
        meas.append(f".meas tran d{i}_{second} trig v(IN) val={h} fall=1 targ v({o}) val={h} {second}=1")
        meas.append(f".meas tran s{i}_rise trig v({o}) val={lo} rise=1 targ v({o}) val={hi} rise=1")
        meas.append(f".meas tran s{i}_fall trig v({o}) val={hi} fall=1 targ v({o}) val={lo} fall=1")
    # Flip-flop: reset low until 0.3 ns; D high 0..2 ns, low after; CLK rises at 1 ns and 3 ns.
    n = len(COMB)
    lines.append(f"vrst RST 0 pwl(0 0 0.3n 0 {0.3e-9 + EDGE:.4g} {vdd})")
    lines.append(f"vdff D 0 pwl(0 {vdd} 2n {vdd} {2e-9 + EDGE:.4g} 0)")
    lines.append(f"vclk CLK 0 {pwl(vdd, [(1e-9, 1), (2e-9, 0), (3e-9, 1), (4e-9, 0)])}")
    lines.append(f"x{n} o{n} qn{n} CLK D RST VDD 0 sg13g2_dfrbp_1")
    lines.append(f"cl{n} o{n} 0 {LOAD}")
    meas.append(f".meas tran d{n}_rise trig v(CLK) val={h} rise=1 targ v(o{n}) val={h} rise=1")
    meas.append(f".meas tran d{n}_fall trig v(CLK) val={h} rise=2 targ v(o{n}) val={h} fall=1")
    meas.append(f".meas tran s{n}_rise trig v(o{n}) val={lo} rise=1 targ v(o{n}) val={hi} rise=1")
    meas.append(f".meas tran s{n}_fall trig v(o{n}) val={hi} fall=1 targ v(o{n}) val={lo} fall=1")
    lines += [".tran 0.5p 5n", *meas, ".end"]
    return "\n".join(lines) + "\n"


def run(ds, cname, work):
    c = ds.corner(cname)
    wd = work / cname
    wd.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (wd / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
    (wd / "deck.sp").write_text(deck(ds.header(c, cells=[]), c["vdd"]))
    env = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(wd)}
    with open(wd / "run.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=wd, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (wd / "run.log").read_text()
    if r.returncode != 0:
        sys.exit(f"delay: ngspice failed at {cname}, see {wd}/run.log")
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^\s*([ds]\d+_(?:rise|fall))\s*=\s*([-+0-9.eE]+)", text, re.M)}
    need = [f"{k}{i}_{e}" for i in range(len(COMB) + 1) for k in "ds" for e in ("rise", "fall")]
    miss = [k for k in need if k not in vals]
    if miss:
        sys.exit(f"delay: measures failed at {cname}: {' '.join(miss)} (see {wd}/run.log)")
    cells = COMB + [("sg13g2_dfrbp_1", "CLK->Q", "", False)]
    return [(cell, arc, cname, vals[f"d{i}_rise"] * 1e12, vals[f"d{i}_fall"] * 1e12,
             vals[f"s{i}_rise"] * 1e12, vals[f"s{i}_fall"] * 1e12)
            for i, (cell, arc, _, _) in enumerate(cells)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", help="run folder (default: a new one under /tmp)")
    a = ap.parse_args()
    work = pathlib.Path(a.dir or tempfile.mkdtemp(prefix="delay-")).resolve()
    ds = devsim()
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda c: run(ds, c, work), CORNERS))
    rows = [r for rr in res for r in rr]
    rows.sort(key=lambda r: (r[0], r[1], CORNERS.index(r[2])))
    (ROOT / "tools/tables").mkdir(parents=True, exist_ok=True)
    with open(ROOT / "tools/tables/delay_cells.csv", "w") as f:
        f.write("# generated by tools/delay.py (ngspice transients, 20 fF load, 50 ps input ramp); do not edit by hand\n")
        f.write("cell,arc,corner,rise_ps,fall_ps,rise_slew_ps,fall_slew_ps\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]},{r[2]},{r[3]:.1f},{r[4]:.1f},{r[5]:.1f},{r[6]:.1f}\n")
    for r in rows:
        if r[0] in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
            print(f"delay_{r[0][7:]}_{r[2]}_rise_ps = {r[3]:.1f}")
            print(f"delay_{r[0][7:]}_{r[2]}_fall_ps = {r[4]:.1f}")
    print(f"note: table written, runs in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
