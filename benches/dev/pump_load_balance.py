#!/usr/bin/env python3
"""Development run: the pump bench's trim and static phase (its step 2) with the drawn pump's side-to-side
load difference taken out, to see what that difference costs in static phase.

Usage (on a `signoff sim ... pump` run's files, the pump extracted):
  python3 benches/dev/pump_load_balance.py --header H --netlist N --dir D --vdd 1.2 --vd-lock 0.428 \
      [--balance dmn:dmp,ydn:ydp,yup:yun] [--add dmn=50f] [--code 10]
--balance adds to the lighter node of each pair the difference of the pair's extracted loads (as
pump.pump_loads reads them); --add puts a capacitor on a named pump node. Both go inside the pump
subcircuit as capacitors to vss. Prints the loads, the trim code and the static phases.
"""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402
import tias.cpu  # noqa: E402


def with_caps(text, caps):
    """The netlist text with capacitors to vss on the pump subcircuit's nodes (name -> farads)."""
    start = re.search(r"(?im)^\s*\.subckt\s+pump\s", text)
    if not start:
        raise SystemExit("no pump subcircuit")
    end = re.compile(r"(?im)^\s*\.ends\b").search(text, start.end())
    lines = [f"cbal_{n} {n} vss {c:.6g}" for n, c in caps.items() if c > 0]
    return text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--header", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--vd-lock", type=float, required=True)
    ap.add_argument("--balance", default="")
    ap.add_argument("--add", default="")
    ap.add_argument("--code", type=int, default=None, help="trim code to use (default: the bench's choice)")
    a = ap.parse_args()
    work = pathlib.Path(a.dir)
    work.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(a.netlist).read_text(errors="replace")
    loads = pump.pump_loads(text, tuple(pump.LOAD_NODES) + ("vp", "vn"))
    if loads is None:
        raise SystemExit("the pump is its schematic")
    caps = {}
    for pair in filter(None, a.balance.split(",")):
        x, y = pair.split(":")
        lo, hi = sorted((x, y), key=lambda n: loads[n])
        caps[lo] = caps.get(lo, 0.0) + loads[hi] - loads[lo]
    for item in filter(None, a.add.split(",")):
        n, v = item.split("=")
        caps[n] = caps.get(n, 0.0) + pump.spice_number(v)
    net = work / "cells_balanced.spice"
    net.write_text(with_caps(text, caps))
    after = pump.pump_loads(net.read_text(), tuple(pump.LOAD_NODES) + ("vp", "vn"))
    print("added: " + (", ".join(f"{n} {c * 1e15:.1f} fF" for n, c in caps.items()) or "nothing"))
    print("loads (fF): " + ", ".join(f"{n} {c * 1e15:.1f}" for n, c in after.items()))
    os.environ.setdefault("SPICE_USERINIT_DIR", str(work))
    fig = {}
    r = pump.Runner(a.header, str(net), work, a.vdd)
    pump.trim_and_balance(r, pump.VCM * a.vdd / 1.2, a.vd_lock, fig, a.code)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    tias.cpu.report()


if __name__ == "__main__":
    main()
