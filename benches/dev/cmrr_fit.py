#!/usr/bin/env python3
"""Design run: the cmrr bench's common-mode pair read from its settling tail. Shown on 30 samples
(2026-12-23; CI cost, section "cmrr bench"): no fit window up to 24 ns comes within 0.2 dB of
the bench's 28 ns reading (most give the other sign): the pair's difference does not settle as
one exponential, so the bench keeps its run lengths. It reads a run folder of benches/cmrr.py
with the common-mode points' whole run written (TIAS_CMRR_WINDOW close to TIAS_CMRR_TSTOP, or
benches/dev/cmrr_sample.py whole). The phase difference of the pair, d(t) = phase_3(t) - phase_2(t) in cycles,
is fitted over [t1, t2] by c + a t - b tau exp(-t / tau) (a frequency difference a + b exp(-t / tau));
a is the settled difference. Prints kcm and cmrr_db from the fit for several windows beside the
mean over the last 8 ns of the run. With --table RUN_FOLDER...: for each sample folder, cmrr_db as
the bench reads it (the mean over the last 8 ns of the run) and, for each shorter run length T,
the fit over [T1, T] less that reading, in dB. The points' files are pt_K.txt (the bench before
its two decks) or ptK_0.txt."""
import math, pathlib, sys
import numpy as np
from scipy.optimize import least_squares
ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from tias import measure as m  # noqa: E402

DVD, DVCM = 0.02, 0.03


def point_file(work, k):
    for name in (f"pt{k}_0.txt", f"pt_{k}.txt"):
        if (work / name).is_file():
            return work / name
    raise SystemExit(f"no file of point {k} in {work}")


def bench_kcm(paths, window=8e-9, dv=DVCM):
    """k of a pair as the bench reads it: the mean frequency of each run over its last window."""
    f = []
    for path in paths:
        d = m.read_wrdata(path, ["dif", "vpn", "vnn"])
        sel = d["time"] >= d["time"][-1] - window * 0.98
        f.append(m.frequency(m.crossings(d["time"][sel], d["dif"][sel], 0.0)))
    return (f[1] - f[0]) / (2 * dv)


def table(folders, t1s=(2, 4, 6), t2s=(12, 14, 16, 18, 20, 24)):
    plain = (20, 24)     # runs of T ns read as the bench reads, over their last 8 ns
    print("sample cmrr_db(bench) " + " ".join(f"mean{b - 8}-{b}" for b in plain) + " "
          + " ".join(f"fit{a}-{b}" for b in t2s for a in t1s))
    worst = {}
    for work in folders:
        work = pathlib.Path(work)
        e = [phase(point_file(work, k))[0] for k in range(4)]
        kdm = bench_kcm([point_file(work, 0), point_file(work, 1)], 4e-9, DVD)
        kref = bench_kcm([point_file(work, 2), point_file(work, 3)])
        ref = 20 * math.log10(abs(kdm / kref))
        row = []
        for b in plain:
            km = (mean_f(e[3], (b - 8) * 1e-9, b * 1e-9) - mean_f(e[2], (b - 8) * 1e-9, b * 1e-9)) / (2 * DVCM)
            d = 20 * math.log10(abs(kref / km)) if km * kref > 0 else float("nan")
            row.append(d)
            worst[("mean", b)] = max(worst.get(("mean", b), 0.0), abs(d)) if d == d else float("inf")
        for b in t2s:
            for a in t1s:
                kf = fit_tail(e[2], e[3], a * 1e-9, b * 1e-9)[0] / (2 * DVCM)
                d = 20 * math.log10(abs(kref / kf)) if kf * kref > 0 else float("nan")   # nan: the sign
                row.append(d)
                worst[(a, b)] = max(worst.get((a, b), 0.0), abs(d)) if d == d else float("inf")
        print(f"{work.name} {ref:.3f} " + " ".join(f"{d:+.3f}" for d in row))
    print("worst |reading - bench| dB (nan: the other sign): "
          + " ".join(f"{'mean' if a == 'mean' else 'fit'}{b - 8 if a == 'mean' else a}-{b}:{worst[(a, b)]:.3f}" for a, b in worst))


def phase(path):
    d = m.read_wrdata(path, ["dif", "vpn", "vnn"])
    e = m.crossings(d["time"], d["dif"], 0.0)
    return e, np.arange(len(e), dtype=float)


def mean_f(e, a, b):
    s = e[(e >= a) & (e <= b)]
    return m.frequency(s)


def fit_tail(e2, e3, t1, t2, grid=0.1e-9):
    t = np.arange(t1, t2 + grid / 2, grid)
    d = np.interp(t, e3, np.arange(len(e3))) - np.interp(t, e2, np.arange(len(e2)))
    ts = (t - t1) * 1e9
    def res(p):
        c, a, b, tau = p
        return c + a * ts - b * tau * np.exp(-ts / tau) - d
    a0 = (d[-1] - d[-len(d) // 4]) / (ts[-1] - ts[-len(d) // 4])
    best = None
    for tau0 in (1.0, 2.0, 4.0, 8.0):
        r = least_squares(res, [d[0], a0, 0.0, tau0], bounds=([-np.inf, -np.inf, -np.inf, 0.2], [np.inf, np.inf, np.inf, 30.0]))
        if best is None or r.cost < best.cost:
            best = r
    c, a, b, tau = best.x
    return a * 1e9, b * 1e9, tau, math.sqrt(2 * best.cost / len(d))


if __name__ == "__main__":
    if sys.argv[1] == "--table":
        table(sys.argv[2:])
        sys.exit(0)
    work = pathlib.Path(sys.argv[1])
    e = [phase(point_file(work, k))[0] for k in range(4)]
    end_dm = min(e[0][-1], e[1][-1])
    kdm = (mean_f(e[1], end_dm - 4e-9, end_dm) - mean_f(e[0], end_dm - 4e-9, end_dm)) / (2 * DVD)
    end = min(e[2][-1], e[3][-1])
    print(f"kdm {kdm / 1e6:.3f} MHz/V (last 4 ns of {end_dm * 1e9:.1f})")
    for b in range(12, int(end * 1e9) + 1, 4):
        kcm = (mean_f(e[3], (b - 8) * 1e-9, b * 1e-9) - mean_f(e[2], (b - 8) * 1e-9, b * 1e-9)) / (2 * DVCM)
        kcm4 = (mean_f(e[3], (b - 4) * 1e-9, b * 1e-9) - mean_f(e[2], (b - 4) * 1e-9, b * 1e-9)) / (2 * DVCM)
        print(f"mean over {b - 8:2d}-{b:2d} ns: kcm {kcm / 1e6:7.4f} MHz/V cmrr {20 * math.log10(abs(kdm / kcm)):6.3f} dB"
              f" | {b - 4:2d}-{b:2d}: kcm {kcm4 / 1e6:7.4f} cmrr {20 * math.log10(abs(kdm / kcm4)):6.3f}")
    for t1, t2 in [(a, b) for b in (10, 12, 14, 16, 20, 24, 28) for a in (2, 4, 6, 8) if b - a >= 6 and b <= end * 1e9]:
        a, bb, tau, rms = fit_tail(e[2], e[3], t1 * 1e-9, t2 * 1e-9)
        kcm = a / (2 * DVCM)
        print(f"fit {t1:2d}-{t2:2d} ns: kcm {kcm / 1e6:7.4f} MHz/V cmrr {20 * math.log10(abs(kdm / kcm)):6.3f} dB"
              f"  (tail {bb / 1e3:8.2f} kHz, tau {tau:5.2f} ns, rms {rms * 1e6:.2f} ucycles)")
