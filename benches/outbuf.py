#!/usr/bin/env python3
"""Output buffer bench (sign-off bench `outbuf`): outbuf driven by the real tank, into adcload.

Models, .temp and the corner's .params come from $SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST. The deck is the oscillator group with its real loads (the cmrr bench's:
vco, coil, varactor, bank, ctlbuf, bias, div2 + div15, outbuf + adcload), outbuf on its own
supply source. One ngspice run holds the points where the tank's swing is smallest (bands
SWING_BANDS at the ends of the usable span, vd = 0.12 and 0.66 V, vcm = 0.50 V), each a
transient from its own operating point; figures come from the last 2 ns of each.

Prints (name = number):
  swing_mv          smallest differential peak at adcload (out_p - out_n) over the points
  tank_swing_mv     the tank's differential peak at that point
  rise_ps           20-80 % rise of the differential output there
  tail_vds_mv       lowest drain voltage of either tail over those 2 ns, at every point
  outbuf_power_mw   outbuf's supply power at that point
  cpu_s              CPU seconds of the bench and its ngspice runs (tias.cpu), printed on a failure too
Exits non-zero when a simulation fails or a figure can't be measured.
"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from tias import cpu  # noqa: E402
from tias import measure as m  # noqa: E402
import cmrr  # noqa: E402  (the oscillator group's deck)

VCM = 0.50
SWING_VDS = [0.12, 0.66]
SWING_BANDS = [0, 7]
TSTOP, WINDOW = 14e-9, 2e-9
STEP = 2.5e-12
NAMES = ["dif", "ob", "t1", "t2", "iob"]


def swing_run(header, netlist, work, vdd, bands=SWING_BANDS):
    """One ngspice run of the group, a transient at each point (band, vd); returns the points."""
    lines = cmrr.group(header, netlist, 0, ob_supply="vddob")
    lines += ["vddob vddob 0 dc {vdd}", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xob.t1) v(xob.t2) i(vddob)"]
    pts = []
    for band in bands:
        for vd in SWING_VDS:
            k = len(pts)
            pts.append((band, vd))
            lines += [f"alter vb{j} dc = {((band >> j) & 1) * vdd}" for j in range(3)]
            lines += [f"alter vpsrc dc = {VCM + vd / 2:.4f}", f"alter vnsrc dc = {VCM - vd / 2:.4f}",
                      f"tran {STEP:.4g} {TSTOP:.4g} {TSTOP - WINDOW:.4g} {STEP:.4g}",
                      "let dif = v(tank_p)-v(tank_n)", "let ob = v(out_p)-v(out_n)",
                      "let t1 = v(xob.t1)", "let t2 = v(xob.t2)", "let iob = -i(vddob)",
                      f"wrdata ob_{k}.txt {' '.join(NAMES)}", "destroy all"]
    lines += [".endc", ".end", ""]
    cmrr.run(work, "outbuf", "\n".join(lines))
    return pts


def point_rows(work, pts, vdd):
    """Tank and output swing, rise, tails and outbuf's power at each point, from its last WINDOW."""
    rows = []
    for k, (band, vd) in enumerate(pts):
        d = m.read_wrdata(work / f"ob_{k}.txt", NAMES)
        t = d["time"]
        sel = t >= t[-1] - WINDOW * 0.98
        ts, ob = t[sel], d["ob"][sel]
        if len(m.crossings(ts, d["dif"][sel], 0.0)) < 8 or len(m.crossings(ts, ob, 0.0)) < 8:
            raise cmrr.BenchError(f"band {band}, vd {vd}: the tank or the output did not swing")
        tank = 0.5 * np.ptp(d["dif"][sel])
        hi, lo = np.max(ob), np.min(ob)
        l20, l80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
        r20 = m.crossings(ts, ob, l20)
        r80 = m.crossings(ts, ob, l80)
        first = r20[0]
        later = [x for x in r80 if x > first]
        if not later:
            raise cmrr.BenchError(f"band {band}, vd {vd}: no 80 % crossing after the 20 % one")
        rows.append({"band": band, "vd": vd, "swing": 0.5 * (hi - lo), "tank": tank,
                     "rise": later[0] - first,
                     "tail": min(np.min(d["t1"][sel]), np.min(d["t2"][sel])),
                     "power": float(np.mean(d["iob"][sel])) * vdd})
        print(f"note: band {band}, vd {vd:.2f} V: tank {tank * 1e3:.1f} mV, output {0.5 * (hi - lo) * 1e3:.1f} mV "
              f"(differential peaks), tails at {rows[-1]['tail'] * 1e3:.0f} mV or more")
    return rows


def print_figures(rows):
    low = min(rows, key=lambda r: r["swing"])
    print(f"swing_mv = {low['swing'] * 1e3:.2f}")
    print(f"tank_swing_mv = {low['tank'] * 1e3:.2f}")
    print(f"rise_ps = {low['rise'] * 1e12:.2f}")
    print(f"tail_vds_mv = {min(r['tail'] for r in rows) * 1e3:.1f}")
    print(f"outbuf_power_mw = {low['power'] * 1e3:.3f}")


def main():
    header, netlist = cmrr.env("SIGNOFF_HEADER"), cmrr.env("SIGNOFF_NETLIST")
    work = pathlib.Path(cmrr.env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(cmrr.env("SIGNOFF_VDD"))
    print_figures(point_rows(work, swing_run(header, netlist, work, vdd), vdd))
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (cmrr.BenchError, m.MeasureError, OSError, ValueError) as err:
        print(f"outbuf bench: {err}", file=sys.stderr)
        code = 1
    cpu.report()
    sys.exit(code)
