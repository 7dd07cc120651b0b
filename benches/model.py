#!/usr/bin/env python3
"""Model bench (sign-off bench `model`): the Tias loop model at one corner.

Measures its own inputs at the corner from the transistor cells through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (model.characterise.measure: every band's tuning at -40, 27, 125 C, the
pump's currents, the PFD's overlap and window, the comparators' trip points, the control
network's .ac response), writes them to $SIGNOFF_DIR/model_params.json, and runs the model.

First tunelim's and cmwin's trip points and the ladder's taps at -40, 27 and 125 C at the
corner's supply (printed as notes, and vd_lo_*_v, vd_hi_*_v). The tuning is the corner's one
oscillator sweep (benches/osc.py's sweep_all, the control pair through the filter cell:
every band at -40, 27, 125 C, vd 0.12 to 0.66 V on each temperature's grid, which holds the
trip points measured there, at vcm the centre of cmwin's trip points at the corner's
temperature, and the 60 ns settling check). From it the bench prints benches/osc.py's
figures, between the thresholds measured at each temperature, with that file's definitions
(f_low_ghz, f_high_ghz, overlap_min, dfdvd_sign, dfdvd_sign_full, gain_min_ratio,
kvco_spread, span_steps_min and its per-temperature forms, kvco_*, step_*, swing_min_*,
settle_err_mhz, osc_power_mw, ...), and writes its table to $SIGNOFF_DIR/osc_table.csv
(benches/osc.py --table draws it).
The model's figures:

  bw_mhz, pm_deg      differential mode (binding): the linearised loop (model.linear) at the
                      lock points of 196, 200 and 204 MHz at the corner's temperature and over
                      the whole span between the thresholds measured at each temperature, every
                      band, at -40, 27 and 125 C; pm_deg the least margin, bw_mhz the bandwidth
                      nearest its limits (the least of bw_min/2.5 and 6/bw_max), bw_min_mhz,
                      bw_max_mhz
  loop_gain_spread    largest over least loop gain Icp x |K| over every band at -40, 27 and
                      125 C, vd between the thresholds measured at each temperature, one Icp
                      (model.loop_gain, the computation of tools/loop_gain.py)
  bw_fallback_mhz, pm_fallback_deg, bw_fallback_min_mhz, bw_fallback_max_mhz
                      the same in fallback mode (printed, not binding)
  fallback_locked     1 when the plant (model.plant) in fallback mode locks at 196, 200 and
                      204 MHz: from the fallback preset, closed at the worst phase (half a
                      period), the phase error inside the lock window for the last 64 of
                      FALLBACK_CYCLES cycles; diff_locked the same in differential mode
  jitter_fs           at tt, when model.noise is there: its estimate, 10 kHz to 100 MHz,
                      shaped by the loop at the 200 MHz lock point (an estimate)
  jitter_fallback_fs  at tt, the same sources in fallback mode less ctlbuf's (off in
                      fallback), shaped by the fallback loop at its 200 MHz lock point with
                      the fallback tuning's gain (an estimate; no run of its own)
  ramp_steps_min, ramp_searches, ramp_relock_us
                      the logic's closed-loop ramp runner (benches/logic/run.py --case ramp:
                      the verilated RTL around the plant) with this corner's parameter set:
                      the least drift steps over the ramp starts, the searches over all of
                      them, the worst relock over every step (not printed when no ramp
                      stepped)
  cpu_*_s             CPU seconds of each part (ngspice children and this process);
                      cpu_s the whole bench's (tias.cpu)

With --lock (bench `model_lock`, the short bench that the circuit fault aims at) only the
lock points' linear loop: pm_deg, bw_mhz, bw_min_mhz, bw_max_mhz (see main_lock).

Every figure is from the model, fed by schematic simulations of this corner. Exits non-zero
when a simulation fails or a figure can't be measured.
"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, linear, loop_gain, params as mparams  # noqa: E402
from model.plant import Plant  # noqa: E402
from tias import cpu as tias_cpu  # noqa: E402

osc = characterise.osc                # benches/osc.py: the oscillator sweep's figures

JOBS = int(os.environ.get("TIAS_MODEL_JOBS", "1"))
FALLBACK_CYCLES = 8000            # 40 us at 200 MHz
BW_MIN, BW_MAX = 2.5e6, 6.0e6     # the loop_bandwidth row's limits, to pick the nearest
FALLBACK_ABSENT = ("ctlbuf",)     # noise sources of blocks that fallback turns off


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (or tools/devsim --prepare)")
    return value


cpu_now = tias_cpu.seconds


def nearest_limit(bw_min, bw_max):
    """The bandwidth of least margin against 2.5 to 6 MHz (ratio to its limit)."""
    return bw_min if bw_min / BW_MIN <= BW_MAX / bw_max else bw_max


def lock_run(p, f_ref, mode, temp, cycles=FALLBACK_CYCLES, hold=64):
    """Close the plant at the lock point of f_ref; (locked, cycles to lock, last phase error)."""
    lv = p["levels"]
    pl = Plant(p, f_ref_hz=f_ref, temp_c=temp)
    band, vd = mparams.lock_point(pl.tuning, pl.n * f_ref, temp, mode == 1, lv["vd_lo_v"], lv["vd_hi_v"])
    if vd is None:
        return 0, None, None, band
    for _ in range(20):
        pl.step(band, mode, True, False, 8)
    pl.cycles_left = pl.n / 2                      # the worst closing phase: half a period
    run_ok, first = 0, None
    flags = []
    for k in range(cycles):
        fl = pl.step(band, mode, False, True, 8)
        ok = fl.ph_ok
        flags.append(ok)
        run_ok = run_ok + 1 if ok else 0
        if run_ok == 32 and first is None:
            first = k - 31
    locked = int(len(flags) >= hold and all(flags[-hold:]))
    return locked, first, pl.phase_err_s, band


RAMP_FIGURES = ("ramp_steps_min", "ramp_searches", "ramp_relock_us")


def ramp(params_path, work):
    """The logic's runner; ({figure: value}, None) or (None, a reason it was not run).
    Its note lines are printed here. ramp_relock_us is absent when no ramp made a drift step
    (the row then has no figure); a runner failure or a line not understood is a BenchError."""
    runner = ROOT / "benches" / "logic" / "run.py"
    if not runner.is_file():
        return None, "the logic's closed-loop runner benches/logic/run.py is not there"
    cmd = [sys.executable, "-m", "benches.logic.run", "--case", "ramp", "--params", str(params_path),
           "--build", str(pathlib.Path(work) / "logic_ramp")]
    with open(pathlib.Path(work) / "ramp.log", "w") as log:
        done = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
    (pathlib.Path(work) / "ramp.out").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"the ramp runner failed (exit {done.returncode}); see {work}/ramp.log")
    return parse_ramp(done.stdout), None


def parse_ramp(text):
    """The ramp runner's figures from its output; its note lines printed. BenchError on a line
    that is neither a comment, a note nor one of its figures, on a figure twice or not a
    number, and when ramp_steps_min or ramp_searches is missing or a step has no relock."""
    figs = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("# "):
            continue
        if line.startswith("note:"):
            print(line)
            continue
        mt = re.fullmatch(r"(\w+) = (\S+)\s*", line)
        if not mt or mt[1] not in RAMP_FIGURES or mt[1] in figs:
            raise BenchError(f"the ramp runner printed a line not understood: {line!r}")
        try:
            figs[mt[1]] = float(mt[2])
        except ValueError:
            raise BenchError(f"the ramp runner printed {mt[1]} = {mt[2]!r}, not a number") from None
    for name in ("ramp_steps_min", "ramp_searches"):
        if name not in figs:
            raise BenchError(f"the ramp runner printed no {name}")
    if figs["ramp_steps_min"] > 0 and "ramp_relock_us" not in figs:
        raise BenchError("the ramp runner counted drift steps but printed no ramp_relock_us")
    return figs


def jitter(header, netlist, work, p, loop):
    try:
        from model import noise
    except ImportError as e:
        return None, f"model.noise is not importable ({e})"
    if not (hasattr(noise, "measure") and hasattr(noise, "jitter_fs")):
        return None, "model.noise has no measure() and jitter_fs() yet"
    temp = float(p["temp_c"])
    pt = loop.lock_points(temp, 0, refs=(200e6,))[0]
    if pt["vd"] is None:
        raise BenchError("no 200 MHz lock point for the jitter estimate")
    g = linear.open_loop(p, pt["band"], pt["vd"], 200e6, temp, 0)
    sources = noise.measure(header, netlist, work, p, JOBS)
    total, by = noise.jitter_fs(sources, g, 1e4, 1e8)
    if hasattr(noise, "plot"):
        noise.plot(sources, g, str(pathlib.Path(work) / "phase_noise.png"))
    return (total, by, fallback_jitter(p, loop, sources, noise)), None


def fallback_sources(sources, kvco_hz_per_v, absent=FALLBACK_ABSENT):
    """The noise sources in fallback mode: the differential mode's, less those of the blocks
    that fallback turns off (ctlbuf), with the fallback tuning's gain at its lock point."""
    missing = [k for k in absent if k not in sources.get("items", {})]
    if missing:
        raise BenchError(f"the noise sources have no {missing}: the fallback estimate would keep them")
    out = dict(sources)
    out["items"] = {k: v for k, v in sources["items"].items() if k not in absent}
    out["kvco_hz_per_v"] = abs(float(kvco_hz_per_v))
    return out


def fallback_jitter(p, loop, sources, noise):
    """(jitter_fs, by source, lock point) in fallback at the 200 MHz lock point (an estimate)."""
    temp = float(p["temp_c"])
    pt = loop.lock_points(temp, 1, refs=(200e6,))[0]
    if pt["vd"] is None:
        raise BenchError("no 200 MHz fallback lock point for the fallback jitter estimate")
    g = linear.open_loop(p, pt["band"], pt["vd"], 200e6, temp, 1)
    total, by = noise.jitter_fs(fallback_sources(sources, pt["kvco_hz_per_v"]), g, 1e4, 1e8)
    return total, by, pt


def print_levels(p):
    """Notes of the thresholds, window and ladder measured at each temperature; returns
    {temp: (vd_lo, vd_hi)} for the oscillator figures. A set without them is a BenchError."""
    by = p["levels"].get("by_temp")
    if not by:
        raise BenchError("the parameter set has no thresholds measured at each temperature (levels.by_temp)")
    thr = {}
    for key, lv in sorted(by.items(), key=lambda kv: float(kv[0])):
        t = int(round(float(key)))
        thr[t] = mparams.span_at(p["levels"], t)
        lad = lv["ladder"]
        print(f"note: {t} C: tunelim trips at vd {lv['vd_lo_v']:.4f} (falling) and {lv['vd_hi_v']:.4f} V (rising), "
              f"hysteresis {lv['hyst_v'] * 1e3:.1f} mV; cmwin at vcm {lv['vcm_lo_v']:.4f} / {lv['vcm_hi_v']:.4f} V; "
              f"ladder: thresholds {lad['thl_p'] - lad['thl_n']:.4f} / {lad['thh_p'] - lad['thh_n']:.4f} V, "
              f"window {lad['vwl']:.4f} / {lad['vwh']:.4f} V, presets vps {lad['vps']:.4f} vns {lad['vns']:.4f} V")
        print(f"vd_lo_{'m40' if t < 0 else t}_v = {lv['vd_lo_v']:.6g}")
        print(f"vd_hi_{'m40' if t < 0 else t}_v = {lv['vd_hi_v']:.6g}")
    tu = p["tuning"]
    print(f"note: sweep at vcm {tu['vcm_v']:.4f} V (cmwin's centre at the corner's temperature); grids: "
          + "; ".join(f"{t:g} C {mparams.vd_grid(tu, t)}" for t in tu["temps_c"]))
    return thr


def main_lock():
    """--lock (bench `model_lock`): the linear loop at the lock points only, from the short
    characterisation (model.characterise.measure_lock_inputs): pm_deg, bw_mhz (nearest its
    limits), bw_min_mhz, bw_max_mhz at 196, 200 and 204 MHz, the corner's temperature."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = pathlib.Path(env("SIGNOFF_DIR"))
    temp = float(env("SIGNOFF_TEMP"))
    work.mkdir(parents=True, exist_ok=True)
    c0 = cpu_now()
    p = characterise.measure_lock_inputs(header, netlist, work, JOBS)
    (work / "model_lock_params.json").write_text(json.dumps(p, indent=1) + "\n")
    rows = linear.Loop(p).lock_points(temp, 0)
    for r in rows:
        if r["vd"] is None or r["bw_hz"] is None or r["pm_deg"] is None:
            raise BenchError(f"no lock point or no figure for {r['f_ref_hz'] / 1e6:.0f} MHz in band {r['band']}")
        print(f"note: lock {r['f_ref_hz'] / 1e6:.0f} MHz band {r['band']} vd {r['vd']:.3f} V "
              f"Kvco {r['kvco_hz_per_v'] / 1e6:.0f} MHz/V bw {r['bw_hz'] / 1e6:.3f} MHz pm {r['pm_deg']:.2f} deg")
    bw_min, bw_max, pm_min = linear.worst(rows)
    print(f"pm_deg = {pm_min:.6g}")
    print(f"bw_mhz = {nearest_limit(bw_min, bw_max) / 1e6:.6g}")
    print(f"bw_min_mhz = {bw_min / 1e6:.6g}")
    print(f"bw_max_mhz = {bw_max / 1e6:.6g}")
    print(f"cpu_total_s = {cpu_now() - c0:.1f}")
    tias_cpu.report()
    return 0


def main():
    if "--lock" in sys.argv[1:]:
        return main_lock()
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = pathlib.Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    temp = float(env("SIGNOFF_TEMP"))
    work.mkdir(parents=True, exist_ok=True)
    cpu = {}
    c0 = cpu_now()
    p = characterise.measure(header, netlist, work, corner, JOBS)
    path = work / "model_params.json"
    mparams.save(p, path)
    cpu["characterise"] = cpu_now() - c0
    for key, seconds in p["runs"]["cpu_s"].items():
        print(f"cpu_{key}_s = {seconds:.1f}")
    c_osc = cpu_now()
    thr = print_levels(p)
    table = characterise.osc_table(p["tuning"])
    osc.write_table(table, work / "osc_table.csv")
    osc.print_figures(osc.bench_figures(table, int(round(temp)), p["tuning"]["settle_check"]["f_hz"], float(p["vdd"]), thr))
    cpu["osc_figures"] = cpu_now() - c_osc
    net = p["network"]
    print(f"note: network fit R {net['r_p']:.0f}/{net['r_n']:.0f} ohm, C1 {net['c1_p'] * 1e12:.2f}/{net['c1_n'] * 1e12:.2f} pF, "
          f"C2 {net['c2_p'] * 1e12:.2f}/{net['c2_n'] * 1e12:.2f} pF, R_ct {net['r_ct']:.0f} ohm, C_f {net['c_f'] * 1e12:.2f} pF, "
          f"ctlbuf {net['f_ctl_hz'] / 1e6:.1f} MHz; fit within {net['fit_err_db']:.2f} dB, {net['fit_err_deg']:.1f} deg (0.1-30 MHz)")

    c1 = cpu_now()
    loop = linear.Loop(p)
    figs = {}
    for mode, tag in ((0, ""), (1, "_fallback")):
        lock = loop.lock_points(temp, mode)
        for r in lock:
            if r["vd"] is None:
                raise BenchError(f"mode {mode}: no lock point for {r['f_ref_hz'] / 1e6:.0f} MHz in band {r['band']}")
            print(f"note: mode {mode} lock {r['f_ref_hz'] / 1e6:.0f} MHz band {r['band']} vd {r['vd']:.3f} V "
                  f"Kvco {r['kvco_hz_per_v'] / 1e6:.0f} MHz/V bw {r['bw_hz'] / 1e6:.3f} MHz pm {r['pm_deg']:.2f} deg")
        span = loop.span(mode)
        rows = lock + span
        bw_min, bw_max, pm_min = linear.worst(rows)
        if bw_min is None:
            bad = [r for r in rows if r["bw_hz"] is None or r["pm_deg"] is None][:3]
            raise BenchError(f"mode {mode}: bandwidth or margin not found at {bad}")
        lo = min(rows, key=lambda r: r["bw_hz"])
        hi = max(rows, key=lambda r: r["bw_hz"])
        pm = min(rows, key=lambda r: r["pm_deg"])
        for what, r in (("bw_min", lo), ("bw_max", hi), ("pm_min", pm)):
            print(f"note: mode {mode} {what} at band {r['band']} vd {r['vd']:.3f} V {r['temp_c']:g} C "
                  f"Kvco {r['kvco_hz_per_v'] / 1e6:.0f} MHz/V: bw {r['bw_hz'] / 1e6:.3f} MHz pm {r['pm_deg']:.2f} deg")
        figs[f"bw{tag}_mhz"] = nearest_limit(bw_min, bw_max) / 1e6
        figs[f"bw{tag}_min_mhz"] = bw_min / 1e6
        figs[f"bw{tag}_max_mhz"] = bw_max / 1e6
        figs[f"pm{tag}_deg"] = pm_min
        figs[f"bw{tag}_lock_min_mhz"] = min(r["bw_hz"] for r in lock) / 1e6
        figs[f"bw{tag}_lock_max_mhz"] = max(r["bw_hz"] for r in lock) / 1e6
        figs[f"pm{tag}_lock_deg"] = min(r["pm_deg"] for r in lock)
    gain = loop_gain.spread(p, loop.tuning)
    figs["loop_gain_spread"] = gain["spread"]
    for what in ("min", "max"):
        b, vd, t = gain[f"at_{what}"]
        print(f"note: loop gain {what} at band {b} vd {vd:.3f} V {t:g} C: Icp x |K| / 80 uA "
              f"{gain[f'g_{what}_mhz_per_v']:.0f} MHz/V")
    cpu["linear"] = cpu_now() - c1

    c2 = cpu_now()
    for mode, name in ((1, "fallback_locked"), (0, "diff_locked")):
        all_ok = 1
        for f_ref in (196e6, 200e6, 204e6):
            ok, first, err, band = lock_run(p, f_ref, mode, temp)
            all_ok &= ok
            when = f"{first / f_ref * 1e6:.2f} us" if first is not None else "never"
            print(f"note: mode {mode} closed at {f_ref / 1e6:.0f} MHz band {band}: locked {ok}, "
                  f"32 ph_ok from {when}, last phase error {0 if err is None else err * 1e12:.2f} ps")
        figs[name] = all_ok
    cpu["plant"] = cpu_now() - c2

    if corner == "tt" and os.environ.get("TIAS_MODEL_NOISE", "1") != "0":
        c3 = cpu_now()
        res, why = jitter(header, netlist, work, p, loop)
        if res is None:
            print(f"note: jitter not estimated: {why}")
        else:
            total, by, (total_fb, by_fb, pt_fb) = res
            figs["jitter_fs"] = total
            figs["jitter_fallback_fs"] = total_fb
            for k, v in by.items():
                print(f"note: jitter estimate from {k}: {v:.1f} fs")
            print(f"note: fallback jitter estimate at band {pt_fb['band']} vd {pt_fb['vd']:.3f} V, Kvco "
                  f"{pt_fb['kvco_hz_per_v'] / 1e6:.0f} MHz/V: " + ", ".join(f"{k} {v:.1f} fs" for k, v in by_fb.items()))
        cpu["noise"] = cpu_now() - c3

    if os.environ.get("TIAS_MODEL_RAMP", "1") != "0":
        c4 = cpu_now()
        res, why = ramp(path, work)
        if res is None:
            print(f"note: ramp not run: {why}")
        else:
            figs.update(res)
        cpu["ramp"] = cpu_now() - c4

    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for k, v in cpu.items():
        print(f"cpu_{k}_s = {v:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    tias_cpu.report()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.BenchError, mparams.ParamError, characterise.m.MeasureError,
            characterise.osc.BenchError, loop_gain.GainError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
