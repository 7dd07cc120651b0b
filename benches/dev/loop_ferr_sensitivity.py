#!/usr/bin/env python3
"""The model's phase step from a loop bench run's closing state at several open-phase frequency
errors: how much the loop rows' mean of the last ten cycles moves with the error at closing.

Run with the run folder's sign-off environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_TEMP, SPICE_USERINIT_DIR); measures the model's loop inputs once (as the bench does)."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import agreement, characterise  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the loop bench's run folder (loop_figures.txt, phase.csv)")
    ap.add_argument("--ferr-mhz", type=float, nargs="+", required=True)
    ap.add_argument("--work", default="/tmp/loop-ferr-model")
    a = ap.parse_args()
    run = pathlib.Path(a.run)
    fig = dict(line.split(" = ") for line in (run / "loop_figures.txt").read_text().split("\n") if " = " in line)
    band, vd = int(fig["lock_band"]), float(fig["vd_preset_v"])
    offsets = np.loadtxt(run / "phase.csv", delimiter=",")[:, 1]
    params = characterise.measure_loop_inputs(run / "header.spice", run / "cells.spice", pathlib.Path(a.work), band)
    params["pfd"]["skew_s"] = float(fig["pfd_skew_ps"]) * 1e-12
    for rows in params["tuning"]["f_hz"].values():
        if rows[3] is None:
            rows[3] = rows[band]
    n = len(offsets)
    for ferr in a.ferr_mhz:
        mod = np.array(agreement.model_offsets(params, band, vd, 200e6, float(offsets[0]), ferr * 1e6, n))
        ends = {k: np.mean(mod[k - 10:k]) * 1e12 for k in (40, 42, 45, n)}
        print(f"ferr {ferr:+.3f} MHz: mean of the last ten " + ", ".join(f"at {k} {v:.3f} ps" for k, v in ends.items()))


if __name__ == "__main__":
    main()
