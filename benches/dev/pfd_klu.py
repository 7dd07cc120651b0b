#!/usr/bin/env python3
"""The model's PFD runs (model.characterise.measure_pfd) with KLU on or off (design runs).

Usage (the environment from `tools/devsim --prepare DIR --corner C`, or a run folder's header):
  benches/dev/pfd_klu.py base|klu OUTDIR [short] measure_pfd (short: whole=False, the loop
                                                bench's form), and its table as JSON
  benches/dev/pfd_klu.py --read FILE            pfd_table of an m_pfd.txt already run
"""
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import characterise as ch  # noqa: E402
from tias import measure as m  # noqa: E402

OPTS = ".options method=trap gminsteps=0"      # the deck's line, less its klu


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if sys.argv[1] == "--read":
        d = m.read_wrdata(sys.argv[2], ch.PFD_SIGNALS)
        print(json.dumps(ch.pfd_table(d["time"], d, vdd, ch.PFD_FINE), default=float))
        return
    variant, out = sys.argv[1], pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    real = ch.run

    def run(workdir, name, text):
        if OPTS not in text:
            raise SystemExit(f"{name}: no options line")
        text = text.replace(OPTS + " klu", OPTS)
        return real(workdir, name, text.replace(OPTS, OPTS + " klu") if variant == "klu" else text)
    ch.run = run
    whole = not (len(sys.argv) > 3 and sys.argv[3] == "short")
    table, cpu = ch.measure_pfd(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], out, vdd, whole)
    print(json.dumps({"variant": variant, "corner": os.environ.get("SIGNOFF_CORNER"), "cpu_s": cpu, "table": table}, default=float))


if __name__ == "__main__":
    main()
