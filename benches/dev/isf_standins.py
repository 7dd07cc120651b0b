#!/usr/bin/env python3
"""The noise estimate's jitter with the ISF runs' stand-ins on or off (design runs, not a bench).

Usage (the environment of a tt run: SIGNOFF_HEADER, SIGNOFF_NETLIST, SPICE_USERINIT_DIR):
  benches/dev/isf_standins.py PARAMS.json WORKDIR 0|1 [KICK_CYCLES]
Runs model.noise.measure with ISF_STANDINS off (0) or on (1), and KICK_CYCLES (default the
module's), on the model bench's parameters,
one ngspice run at a time, and the jitter as benches/model.py computes it (the 200 MHz lock
point's loop, 10 kHz to 100 MHz). Prints one JSON line: jitter_fs, each source's fs, the ISF's
figures and each ngspice run's CPU (user + sys of the child).
"""
import json
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import os  # noqa: E402
from model import linear, noise  # noqa: E402


def main():
    p = json.loads(pathlib.Path(sys.argv[1]).read_text())
    work = pathlib.Path(sys.argv[2])
    noise.ISF_STANDINS = sys.argv[3] == "1"
    if len(sys.argv) > 4:
        noise.KICK_CYCLES = int(sys.argv[4])
    cpu = {}
    real = noise._run

    def run(workdir, name, text):
        t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = real(workdir, name, text)
        t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[name] = round(t1.ru_utime + t1.ru_stime - t0.ru_utime - t0.ru_stime, 2)
        return log
    noise._run = run
    temp = float(p["temp_c"])
    pt = linear.Loop(p).lock_points(temp, 0, refs=(200e6,))[0]
    g = linear.open_loop(p, pt["band"], pt["vd"], 200e6, temp, 0)
    src = noise.measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], work, p, 1)
    total, by = noise.jitter_fs(src, g, 1e4, 1e8)
    (work / "sources.json").write_text(json.dumps(src))
    isf = {k: src["isf"][k] for k in ("h_rms", "h_dc", "q_max", "gamma_rms", "gamma_dc", "v_diff_peak", "fit_rms", "settle_ratio")}
    print(json.dumps({"standins": noise.ISF_STANDINS, "kick_cycles": noise.KICK_CYCLES, "jitter_fs": total, "by_fs": by, "f0_hz": src["f0_hz"],
                      "kvco_hz_per_v": src["kvco_hz_per_v"], "band": src["band"], "vd": src["vd"], "isf": isf, "cpu_s": cpu}))


if __name__ == "__main__":
    main()
