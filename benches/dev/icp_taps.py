#!/usr/bin/env python3
"""Linear-loop figures over the span for other icpsel taps, on a model parameter set (design aid).

Each band's pump tables (pump.by_band, or the one Icp of a set without them) are scaled by
new_tap / old_tap (old: the set's own measured vicp over vdd at each code, or 0.2 for one Icp); then
model.linear.Loop.span as the model bench runs it (22 points a band between the thresholds at
-40, 27, 125 C): least / largest bw, least pm, and model.loop_gain's spread.

  python3 benches/dev/icp_taps.py --params P.json --taps LO,HI [--taps LO,HI ...]
"""
import argparse, copy, pathlib, sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import linear, loop_gain  # noqa: E402
from model.params import load, pump_at  # noqa: E402

KEYS = ("i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a", "i_off_a")


def scaled(params, taps):
    p = copy.deepcopy(params)
    pu = p["pump"]
    by0 = pu.get("by_band")
    old = [by0[str(b)]["vicp_v"] / p["vdd"] for b in range(8)] if by0 else [0.2] * 8
    by = {}
    for b in range(8):
        tb = copy.deepcopy(pump_at(pu, b))
        k = taps[b] / old[b]
        for key in KEYS:
            tb[key] = [x * k for x in tb[key]] if isinstance(tb[key], list) else tb[key] * k
        for key in ("i_up_vp_a", "i_dn_vp_a", "i_up_vn_a", "i_dn_vn_a"):
            if tb.get("fallback") and key in tb["fallback"]:
                tb["fallback"][key] = [x * k for x in tb["fallback"][key]]
        by[str(b)] = {key: tb[key] for key in KEYS} | {"fallback": tb.get("fallback")}
    pu["by_band"] = by
    return p


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", required=True)
    ap.add_argument("--taps", action="append", default=[], help="LO,HI: taps LO + b (HI - LO)/7 of vdd")
    a = ap.parse_args()
    params = load(a.params)
    print(f"# {a.params}: corner {params['corner']}")
    for text in a.taps or ["0.29,0.33"]:
        lo, hi = (float(x) for x in text.split(","))
        taps = [lo + b * (hi - lo) / 7 for b in range(8)]
        p = scaled(params, taps)
        rows = linear.Loop(p).span(0)
        bmin = min(rows, key=lambda r: r["bw_hz"])
        bmax = max(rows, key=lambda r: r["bw_hz"])
        pmin = min(rows, key=lambda r: r["pm_deg"])
        sp = loop_gain.spread(p)
        print(f"taps {lo:.3f}..{hi:.3f}: bw {bmin['bw_hz'] / 1e6:.2f} (band {bmin['band']}, {bmin['vd']:.3f} V, "
              f"{bmin['temp_c']:g} C) .. {bmax['bw_hz'] / 1e6:.2f} MHz (band {bmax['band']}, {bmax['vd']:.3f} V, "
              f"{bmax['temp_c']:g} C); pm {pmin['pm_deg']:.1f} deg (band {pmin['band']}); spread {sp['spread']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
