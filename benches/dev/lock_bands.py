#!/usr/bin/env python3
"""Every band at vd 0.40 V at the corner's temperature, as the lock bench's old coarse sweep ran
them, and the bands that pick_lock_bands takes from them (design runs, not a bench).

Usage (the environment from `tools/devsim --prepare DIR --corner C`):
  benches/dev/lock_bands.py OUTDIR [JOBS]
Prints one JSON line: {band: Hz}, the bands nearest 30 x 196, 200, 204 MHz over all eight, and
pick_lock_bands's bands and the runs it asked for on the same frequencies.
"""
import concurrent.futures
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import characterise as ch  # noqa: E402


def main():
    out = pathlib.Path(sys.argv[1])
    jobs = int(sys.argv[2]) if len(sys.argv) > 2 else 1
    header, netlist, temp = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {b: pool.submit(ch.osc.sweep, header, netlist, out / "coarse", b, [ch.PICK_VD], temp) for b in range(8)}
        f40 = {b: fu.result()[0][1] for b, fu in runs.items()}
    nearest = sorted({min(f40, key=lambda b: abs(f40[b] - ch.N_DIV * r)) for r in (196e6, 200e6, 204e6)})
    asked = []

    def f_at(bands):
        asked.append(sorted(bands))
        return {b: f40[b] for b in bands}
    picked, _ = ch.pick_lock_bands(f_at)
    print(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER"), "temp": temp, "f40_hz": f40,
                      "nearest_of_eight": nearest, "picked": picked, "asked": asked}))


if __name__ == "__main__":
    main()
