#!/usr/bin/env python3
"""Design runs of the oscillator group with the candidate staggered varactor, whose cell has a
supply port (`xvar tank_p tank_n vp vdd 0 varactor`).

Run it in a copy of the project whose cells/varactor.spice and cells/bank.spice are a candidate
(benches/dev/varactor_staggered.spice or benches/dev/varactor_floating.spice) and
benches/dev/bank_staggered.spice. Since the eighth attempt the cells/ varactor has the supply port
and every deck places it so; the instance rewrite below then changes nothing.

Usage:
  python3 benches/dev/varactor_sweep.py --corner C --runs "b:T b:T ..." [--dir DIR] [--jobs 2]
      the osc bench's deck and grid for chosen bands and temperatures: f(vd), local gains,
      spread and least-gain ratio over the runs
  python3 benches/dev/varactor_sweep.py --corner C --bench osc|vco|cmrr [--plot FILE] [--dir DIR]
      a whole bench script, run as sign-off runs it (environment from tools/devsim --prepare)
Every deck text goes through tias.spice.run, where the varactor's instance line is rewritten.
For design only: the sign-off figures come from `signoff sim`.
"""
import argparse, concurrent.futures, importlib, os, pathlib, re, subprocess, sys
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
OLD = re.compile(r"^(xvar\s+tank_p\s+tank_n\s+vp)\s+(0|vss)\s+varactor\s*$", re.M)


def patch():
    from tias import spice
    base = spice.run

    def run(workdir, name, text, error=RuntimeError):
        return base(workdir, name, OLD.sub(r"\1 vdd \2 varactor", text), error)
    spice.run = run


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--runs", help='"band:temp band:temp ..."')
    ap.add_argument("--bench", help="osc, vco or cmrr: the whole bench script")
    ap.add_argument("--plot")
    ap.add_argument("--dir")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    work = pathlib.Path(a.dir or ROOT / "build/dev" / f"sweep_{a.corner}").resolve()
    out = subprocess.run([sys.executable, str(ROOT / "tools/devsim"), "--prepare", str(work), "--corner", a.corner],
                         capture_output=True, text=True, check=True).stdout
    for part in out.split(";"):
        part = part.strip()
        if part.startswith("export "):
            k, v = part[7:].split("=", 1)
            os.environ[k] = v
    patch()
    if a.bench:
        mod = importlib.import_module(a.bench)
        sys.argv = [sys.argv[0]] + (["--plot", a.plot] if a.plot else [])
        return mod.main()
    import osc
    runs = [(int(r.split(":")[0]), int(r.split(":")[1])) for r in a.runs.split()]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    res = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        fut = {pool.submit(osc.sweep_full, header, netlist, work, b, osc.VDS, t): (b, t) for b, t in runs}
        for f in concurrent.futures.as_completed(fut):
            res[fut[f]] = f.result()
    inner_all, ratios = [], []
    for (b, t) in runs:
        rows = res[(b, t)]
        f = np.array([r[1] for r in rows])
        g = -np.diff(f) / np.diff(osc.VDS) / 1e6
        inner = [g[k] for k in range(len(g)) if osc.VDS[k] >= osc.THR_LO - 1e-9 and osc.VDS[k + 1] <= osc.THR_HI + 1e-9]
        kv = (f[osc.VDS.index(osc.THR_LO)] - f[osc.VDS.index(osc.THR_HI)]) / (osc.THR_HI - osc.THR_LO) / 1e6
        inner_all += inner
        ratios.append(min(g) / kv)
        print(f"{a.corner} band {b} {t:4d} C: f " + " ".join(f"{x / 1e9:.4f}" for x in f))
        print(f"   gains MHz/V " + " ".join(f"{x:.0f}" for x in g) + f"  mean {kv:.0f}  ratio {min(g) / kv:.3f}"
              f"  swing {min(r[2] for r in rows):.3f}")
    print(f"{a.corner}: spread {max(inner_all) / min(inner_all):.3f} ({min(inner_all):.0f}..{max(inner_all):.0f}), "
          f"least ratio {min(ratios):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
