#!/usr/bin/env python3
"""Design runs on one sample of a `signoff sim ... cmrr` run folder, by hand (not sign-off).

  cmrr_sample.py bench SAMPLE OUT [OPTIONS [SCRIPT]]
                                              benches/cmrr.py (or SCRIPT, another form of it) on
                                              SAMPLE's header and cells in OUT
                                              (TIAS_CMRR_OPTIONS=OPTIONS, e.g. klu); prints the
                                              bench's figures and the logs' rusage lines
  cmrr_sample.py op SAMPLE RUN_A RUN_B        the operating point of each deck (dm.sp, cmrr.sp)
                                              of two such runs, every node, and their largest
                                              difference
  cmrr_sample.py whole SAMPLE OUT             the common-mode deck (cmrr.sp) of SAMPLE again in
                                              OUT with each transient written from t = 0, for
                                              benches/dev/cmrr_fit.py --table (the differential
                                              points' files are linked from SAMPLE)
  cmrr_sample.py figures RUN [RUN_B]          each sample's figures (command.log) and its ngspice
                                              runs' time points and Newton iterations (the logs'
                                              rusage lines, summed over the runs); with RUN_B,
                                              B less A for each figure, sample by sample
SAMPLE is a folder like build/signoff/cm-after-tt/spec/cmrr/tt_sample_1; ngspice reads the
run's .spiceinit (its spice/ folder: num_threads=1)."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent


def spiceinit(sample):
    return str(sample.resolve().parent.parent.parent / "spice")


def ngspice(work, deck, init):
    with open(work / (pathlib.Path(deck).stem + ".log"), "w") as out:
        subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=subprocess.STDOUT, check=True,
                       env=os.environ | {"SPICE_USERINIT_DIR": init})


def bench(sample, out, options="", script="benches/cmrr.py"):
    sample, out = pathlib.Path(sample), pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    env = os.environ | {"SIGNOFF_HEADER": str(sample.resolve() / "header.spice"),
                        "SIGNOFF_NETLIST": str(sample.resolve() / "cells.spice"), "SIGNOFF_DIR": str(out),
                        "SPICE_USERINIT_DIR": spiceinit(sample), "TIAS_CMRR_OPTIONS": options,
                        "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (out / "command.log").write_text(done.stdout + done.stderr)
    print(done.stdout + done.stderr, end="")
    for log in sorted(out.glob("*.log")):
        if log.name != "command.log":
            lines = [ln for ln in log.read_text(errors="replace").split("\n") if "Transient" in ln]
            print(f"{log.name}: " + "; ".join(lines[-2:]))


def op(sample, run_a, run_b):
    worst_all = 0.0
    for deck in ("dm", "cmrr"):
        vals = {}
        for run in (run_a, run_b):
            run = pathlib.Path(run)
            text = (run / f"{deck}.sp").read_text()
            body = text[:text.index(".control")]
            work = run / f"op_{deck}"
            work.mkdir(exist_ok=True)
            (work / "op.sp").write_text(body + ".control\nop\nprint all > op_all.txt\n"
                                        "rusage equations originalnz fillinnz\n.endc\n.end\n")
            ngspice(work, "op.sp", spiceinit(pathlib.Path(sample)))
            size = re.findall(r"^(Circuit [\w -]+?) = (\d+)", (work / "op.log").read_text(errors="replace"), re.M)
            print(f"{run.name} {deck}: " + ", ".join(f"{k} {v}" for k, v in size))
            vals[run] = dict(re.findall(r"^(\S+)\s*=\s*(\S+)", (work / "op_all.txt").read_text(), re.M))
        a, b = (vals[pathlib.Path(r)] for r in (run_a, run_b))
        common = sorted(set(a) & set(b))
        diffs = sorted(((abs(float(a[n]) - float(b[n])), n) for n in common), reverse=True)
        worst_all = max(worst_all, diffs[0][0])
        print(f"{deck}: {len(common)} nodes (only in one: {len(set(a) ^ set(b))}); largest differences: "
              + ", ".join(f"{n} {d * 1e6:.3f} uV" for d, n in diffs[:3]))
    print(f"largest op difference: {worst_all * 1e6:.3f} uV")


def whole(sample, out):
    sample, out = pathlib.Path(sample), pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = (sample / "cmrr.sp").read_text()
    text, n = re.subn(r"^tran (\S+) (\S+) \S+ (\S+)$", r"tran \1 \2 0 \3", text, flags=re.M)
    if n != 2:
        raise SystemExit(f"{sample}/cmrr.sp: {n} transients, not 2")
    (out / "cmrr.sp").write_text(text)
    ngspice(out, "cmrr.sp", spiceinit(sample))
    for k in (0, 1):
        shutil.copy(sample / f"pt{k}_0.txt", out / f"pt{k}_0.txt")


def sample_figures(sample):
    figs = dict(re.findall(r"^(\w+) = (\S+)$", (sample / "command.log").read_text(), re.M))
    figs = {k: float(v) for k, v in figs.items()}
    iters = points = 0
    for log in sample.glob("*.log"):
        text = log.read_text(errors="replace")
        it = re.findall(r"Transient iterations = (\d+)", text)
        tp = re.findall(r"Transient timepoints = (\d+)", text)
        iters += int(it[-1]) if it else 0      # the counts add up over a deck's analyses
        points += int(tp[-1]) if tp else 0
    figs["iterations"], figs["timepoints"] = iters, points
    return figs


def figures(run, run_b=None):
    def samples(r):
        folder = next(pathlib.Path(r).glob("spec/cmrr"))
        return {int(p.name.rsplit("_", 1)[1]): p for p in folder.iterdir() if p.is_dir()}
    a = samples(run)
    b = samples(run_b) if run_b else {}
    names = ["band", "cmrr_db", "cmrr_1mhz_db", "kdm_mhz_per_v", "kcm_mhz_per_v", "f_centre_ghz",
             "vp_ripple_mv", "vn_ripple_mv", "cpu_s", "timepoints", "iterations"]
    print("sample " + " ".join(names))
    for k in sorted(a):
        fa = sample_figures(a[k])
        row = [fa.get(n, float("nan")) for n in names]
        if k in b:
            fb = sample_figures(b[k])
            row = [f"{x:g}->{fb.get(n, float('nan')):g}" for n, x in zip(names, row)]
        print(k, " ".join(str(x) if isinstance(x, str) else f"{x:g}" for x in row))


if __name__ == "__main__":
    what, args = sys.argv[1], sys.argv[2:]
    {"bench": bench, "op": op, "whole": whole, "figures": figures}[what](*args)
