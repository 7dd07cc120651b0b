#!/usr/bin/env python3
"""Tuning sweep's transient with other solver options, side by side (design runs, not a bench).

Usage (the environment from `tools/devsim --prepare DIR --corner C`):
  benches/dev/osc_solver.py BAND TEMP VARIANT OUTDIR
VARIANT: base (the deck as benches/osc.py writes it), klu (KLU as the linear solver),
rel2, rel5 (reltol 2e-3, 5e-3 in place of ngspice's default 1e-3; no deck of the model sets
reltol or chgtol).
Prints one JSON line: CPU of the ngspice run (user + sys of the child), ngspice's transient
time points and iterations, and (vd, f_hz, amp_v, ct_v, i_a) at every grid point (osc.VDS).
"""
import json
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import os  # noqa: E402
import osc  # noqa: E402

BASE = ".options method=trap rshunt=1e10"
VARIANTS = {"base": BASE, "klu": BASE + " klu", "rel2": BASE + " reltol=2e-3", "rel5": BASE + " reltol=5e-3"}


def main():
    band, temp, variant, out = int(sys.argv[1]), float(sys.argv[2]), sys.argv[3], pathlib.Path(sys.argv[4])
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    runs = {}
    real = osc._run

    def run(workdir, name, text):
        if BASE not in text:
            raise SystemExit(f"{name}: no options line")
        if "\ntran " in text:
            text = text.replace(BASE, VARIANTS[variant]).replace("\n.endc", "\nrusage traniter tranpoints\n.endc", 1)
        t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = real(workdir, name, text)
        t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        runs[name] = {"cpu_s": round(t1.ru_utime + t1.ru_stime - t0.ru_utime - t0.ru_stime, 2)}
        for key, pat in (("iters", r"Transient iterations\s*=\s*(\d+)"), ("points", r"Transient timepoints\s*=\s*(\d+)")):
            mt = re.search(pat, log)
            if mt:
                runs[name][key] = int(mt[1])
        return log
    osc._run = run
    rows = osc.sweep_full(header, netlist, out, band, osc.VDS, temp)
    tag = f"osc_b{band}_t{int(round(temp))}".replace("-", "m")
    first = (out / f"{tag}_all.txt").read_text().split("\n")[1].split()   # t = 0: the transient's operating point
    print(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER"), "band": band, "temp": temp, "variant": variant,
                      "runs": runs, "op": first, "rows": rows}))


if __name__ == "__main__":
    main()
