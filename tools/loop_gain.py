#!/usr/bin/env python3
"""Loop gain Icp x |K| wherever the loop can sit, by hand (the computation is model.loop_gain's).

Every band, at -40, 27 and 125 C (the tables' temperatures), vd on a 2 mV grid between the
thresholds that hold at that temperature. The gain is the pump's mean current at vd (the
parameter set's pump tables, both sides) times |df/dvd| (model.params.Tuning: monotone cubic
through the measured points), times the band's pump scale where the measure scales Icp. The
spread is the largest over the least. Bandwidth and phase margin at the least and the largest
gain come from model/linear.py's Loop with the parameter set's pump currents scaled by the
band's factor. span_steps: each band's span between the thresholds over the mean step to its
neighbours' centres, least over bands and temperatures (the plan asks at least 1.6).

  python3 tools/loop_gain.py --params P.json [--osc-table osc_table.csv] [--label NAME]
         [--search] [--bw] [--custom LO,HI,SLOPE,E[,FACTOR]] [--scaled E,FACTOR]

--scaled E,FACTOR: the circuit's thresholds (tunelim's trip points at each temperature) with Icp x
FACTOR x (f0/fb)^E over the set's pump current at each band (each code's own tables where the set
holds them).

--osc-table replaces the set's tuning tables by an osc bench table (benches/osc.py's
osc_table.csv: temp_c, band, vd_v, f_ghz, ...), for a candidate's design runs; the pump,
network and levels stay the set's. --search adds the best thresholds (lo, hi at 27 C, a slope
in mV/K) and Icp exponent on a grid, under span_steps >= 1.6. Exits non-zero on a garbled or
missing input, or when a gain is zero or reversed inside a span.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.loop_gain import (GainError, evaluate, search, thresholds, with_osc_table,  # noqa: E402,F401
                             band_scales, SPAN_MIN)
from model.params import ParamError, Tuning, load  # noqa: E402


MEASURES = {
    "today": {"lo": None, "hi": None, "about": "the circuit's thresholds, one Icp"},
    "recentred": {"lo": 0.28, "hi": 0.58, "about": "thresholds re-centred 0.28 / 0.58 V, one Icp"},
    "follow": {"lo": 0.28, "hi": 0.58, "slope_mv_per_k": -0.6,
               "about": "thresholds 0.28 / 0.58 V at 27 C moving -0.6 mV/K (following the varactor), one Icp"},
    "scaled": {"lo": None, "hi": None, "e": 1.5, "about": "the circuit's thresholds, Icp x (f0/fb)^1.5"},
    "together": {"lo": 0.28, "hi": 0.58, "slope_mv_per_k": -0.6, "e": 1.5,
                 "about": "0.28 / 0.58 V moving -0.6 mV/K, Icp x (f0/fb)^1.5"},
}


SEARCHES = {"one Icp, fixed thresholds": ((0.0,), (0.0,)),
            "one Icp, moving thresholds": ((0.0, -0.3, -0.6, -0.8), (0.0,)),
            "scaled Icp, fixed thresholds": ((0.0,), (0.0, 1.0, 1.5, 2.0)),
            "both": ((0.0, -0.3, -0.6, -0.8), (0.0, 1.0, 1.5, 2.0))}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", required=True)
    ap.add_argument("--osc-table")
    ap.add_argument("--label", default="")
    ap.add_argument("--measures", default=",".join(MEASURES))
    ap.add_argument("--search", action="store_true")
    ap.add_argument("--bw", action="store_true", help="bandwidth and margin at the least and largest gain")
    ap.add_argument("--custom", action="append", default=[],
                    help="LO,HI,SLOPE_MV_PER_K,E[,FACTOR]: a further measure (thresholds at 27 C, their slope, Icp "
                         "exponent, a uniform Icp factor); LO or HI 'none' is not taken: use --scaled")
    ap.add_argument("--scaled", action="append", default=[],
                    help="E,FACTOR: the circuit's thresholds at each temperature, Icp x FACTOR x (f0/fb)^E")
    a = ap.parse_args()
    for text in a.custom:
        try:
            vals = [float(x) for x in text.split(",")]
            if len(vals) not in (4, 5):
                raise ValueError
        except ValueError:
            print(f"loop_gain: --custom {text!r}: need LO,HI,SLOPE,E[,FACTOR]", file=sys.stderr)
            return 1
        lo, hi, slope, e = vals[:4]
        factor = vals[4] if len(vals) == 5 else 1.0
        name = f"c{lo:g}/{hi:g}/{slope:g}/{e:g}" + (f"/x{factor:g}" if len(vals) == 5 else "")
        MEASURES[name] = {"lo": lo, "hi": hi, "slope_mv_per_k": slope, "e": e, "factor": factor,
                          "about": f"thresholds {lo:g} / {hi:g} V at 27 C, {slope:g} mV/K, "
                                   f"Icp x {factor:g} x (f0/fb)^{e:g}"}
        a.measures += "," + name
    for text in a.scaled:
        try:
            e, factor = (float(x) for x in text.split(","))
        except ValueError:
            print(f"loop_gain: --scaled {text!r}: need E,FACTOR", file=sys.stderr)
            return 1
        name = f"s{e:g}/x{factor:g}"
        MEASURES[name] = {"lo": None, "hi": None, "e": e, "factor": factor,
                          "about": f"the circuit's thresholds, Icp x {factor:g} x (f0/fb)^{e:g}"}
        a.measures += "," + name
    try:
        params = load(a.params)
        if a.osc_table:
            params = with_osc_table(params, a.osc_table)
        tuning = Tuning(params)
        print(f"# {a.label or a.params}: corner {params['corner']}, tuning grid {params['tuning']['vd_v']}")
        for name in a.measures.split(","):
            m = MEASURES[name]
            r = evaluate(params, m, tuning, a.bw)
            line = (f"{name:10s} spread {r['spread']:.2f}  |K| at 80 uA {r['g_min_mhz_per_v']:.0f} .. "
                    f"{r['g_max_mhz_per_v']:.0f} MHz/V  (least: band {r['at_min'][0]}, vd {r['at_min'][1]:.3f}, "
                    f"{r['at_min'][2]:g} C; largest: band {r['at_max'][0]}, vd {r['at_max'][1]:.3f}, "
                    f"{r['at_max'][2]:g} C)  span_steps {r['span_steps_min']:.2f}")
            if a.bw:
                fmt = lambda x, f: "none" if x is None else f.format(x)
                line += (f"  bw {fmt(r['bw_min_mhz'], '{:.2f}')} / {fmt(r['bw_max_mhz'], '{:.2f}')} MHz, "
                         f"pm {fmt(r['pm_min_deg'], '{:.1f}')} / {fmt(r['pm_max_deg'], '{:.1f}')} deg")
            print(line + f"   [{m['about']}]")
        for name, (slopes, exps) in (SEARCHES.items() if a.search else ()):
            best = search(params, tuning, slopes, exps)
            if best is None:
                print(f"search ({name}): no grid point keeps span_steps >= 1.6")
            else:
                r, m = best
                print(f"search ({name}): spread {r['spread']:.2f} at lo {m['lo']:.2f} hi {m['hi']:.2f} V (27 C), "
                      f"{m['slope_mv_per_k']} mV/K, e {m['e']}; span_steps {r['span_steps_min']:.2f}")
    except (ParamError, GainError, KeyError) as e:
        print(f"loop_gain: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
