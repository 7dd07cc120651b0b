#!/usr/bin/env python3
"""Where the loop bench's settling rule would end a run's phase.csv under other check spacings."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from tias import measure as m  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("phase_csv", nargs="+")
    ap.add_argument("--first", type=int, nargs="+", default=[20, 25, 30])
    ap.add_argument("--every", type=int, nargs="+", default=[1, 2, 5])
    ap.add_argument("--settle-ps", type=float, default=5.0)
    a = ap.parse_args()
    for path in a.phase_csv:
        offsets = np.loadtxt(path, delimiter=",")[:, 1]
        print(f"{path}: {len(offsets)} cycles")
        for first in a.first:
            for every in a.every:
                n = first
                while n <= len(offsets):
                    drift = m.settle_drift(offsets[:n])
                    if abs(drift) * 1e12 <= a.settle_ps:
                        break
                    n += every
                if n > len(offsets):
                    print(f"  first {first:2d} every {every}: not settled within the run")
                    continue
                last = offsets[n - 10:n]
                print(f"  first {first:2d} every {every}: ends at {n:3d}, mean {np.mean(last) * 1e12:8.3f} ps, "
                      f"pp {np.ptp(last) * 1e12:6.3f} ps, drift {drift * 1e12:6.3f} ps")


if __name__ == "__main__":
    main()
