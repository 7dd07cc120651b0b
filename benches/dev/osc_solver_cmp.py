#!/usr/bin/env python3
"""Side-by-side table of benches/dev/osc_solver.py's JSON lines: each variant against base."""
import json
import pathlib
import sys

rows = [json.loads(p.read_text()) for p in sorted(pathlib.Path(sys.argv[1]).glob("*.json")) if p.stat().st_size]
base = {(r["corner"], r["band"], r["temp"]): r for r in rows if r["variant"] == "base"}
print("| corner | band | temp | variant | CPU-s base -> variant | iterations | time points | largest |df| (MHz) | op largest |dv| (V) |")
print("|---|---|---|---|---|---|---|---|---|")
for r in rows:
    b = base.get((r["corner"], r["band"], r["temp"]))
    if r["variant"] == "base" or b is None:
        continue
    tb, tv = [x for x in b["runs"].values() if "iters" in x][0], [x for x in r["runs"].values() if "iters" in x][0]
    df = max(abs(x[1] - y[1]) for x, y in zip(b["rows"], r["rows"])) / 1e6
    dop = max(abs(float(x) - float(y)) for x, y in zip(b["op"][1:3], r["op"][1:3]))
    print(f"| {r['corner']} | {r['band']} | {r['temp']:g} | {r['variant']} | {tb['cpu_s']} -> {tv['cpu_s']} | "
          f"{tb['iters']} -> {tv['iters']} | {tb['points']} -> {tv['points']} | {df:.4f} | {dop:.2g} |")
