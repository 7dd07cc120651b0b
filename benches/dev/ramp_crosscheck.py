"""The lean ramp runner against the cocotb one: the same ramp start on both, cycle by cycle.

    python3 benches/dev/ramp_crosscheck.py [--params FILE] [--start NAME] [--ramp-s S] [--build DIR]

Runs one start of benches/logic/ramp.py (a short ramp unless --ramp-s) three ways: the RTL in
Icarus under cocotb (benches/logic/closed.py) with model.plant.Plant, the verilated RTL
(benches/logic/lean.py) with model.plant.Plant, and the verilated RTL with the compiled plant.
Prints each run's history (searches, bank steps, lock rises and falls, the steps' relock) and
exits non-zero unless all three agree. Under cocotb this file is also the test module.
"""

import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

try:
    import cocotb
except ImportError:
    cocotb = None


def trace(loop):
    """Record every change of the logic's outputs: [cycle, b, mode, preset, pump_en, pfd_en, trim, lock, lol]."""
    changes, last = [], [None]

    def watch(lp):
        o = lp.now()
        row = [o[k] for k in ("b", "mode", "preset", "pump_en", "pfd_en", "trim", "lock", "lol")]
        if row != last[0]:
            changes.append([lp.cycle] + row)
            last[0] = row
    loop.watchers.append(watch)
    return changes


def history(loop, res, changes):
    return {"changes": changes, "searches": loop.searches, "bank_steps": [list(s) for s in loop.bank_steps],
            "lock_rises": loop.lock_rises, "lock_falls": loop.lock_falls, "cycles": loop.cycle,
            "steps": [[s["cycle"], s["frm"], s["to"], s["relock"], s["relocked"]] for s in res["steps"]],
            "ramp_searches": res["searches"]}


def find_start(params, name):
    from benches.logic import run
    for st in run.ramp_starts(params):
        if st.name.startswith(name):
            return st
    raise SystemExit(f"no ramp start {name}")


if cocotb is not None:
    @cocotb.test()
    async def crosscheck(dut):
        from benches.logic import ramp
        from benches.logic.closed import Loop
        from model.params import load
        params = load(os.environ["TIAS_LOGIC_PARAMS"])
        st = find_start(params, os.environ["TIAS_XC_START"])
        loop = Loop(dut, params, f_ref_hz=st.f_ref_hz, temp_c=st.t0)
        changes = trace(loop)
        res = await ramp.run_start(loop, st, float(os.environ["TIAS_XC_RAMP_S"]))
        pathlib.Path(os.environ["TIAS_XC_OUT"]).write_text(json.dumps(history(loop, res, changes)))


def main():
    import argparse
    import time
    from benches.logic import lean, ramp, run
    from model.params import load
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(ROOT / "tests/cases/model_params_tt.json"))
    ap.add_argument("--start", default="near_hi")
    ap.add_argument("--ramp-s", type=float, default=2e-4)
    ap.add_argument("--build", default=str(ROOT / "build/ramp_crosscheck"))
    a = ap.parse_args()
    params = load(a.params)
    st = find_start(params, a.start)
    build = pathlib.Path(a.build).resolve()
    out = {}
    t = time.process_time()
    lib = lean.build(build / "lean", run.sources())
    for kind in ("lean, model.plant.Plant", "lean, compiled plant"):
        t = time.process_time()
        rtl = lean.Rtl(lib)
        plant = lean.FastPlant(lib, params, st.f_ref_hz, st.t0) if "compiled" in kind else None
        loop = lean.Loop(rtl, params, st.f_ref_hz, st.t0, plant=plant)
        changes = trace(loop)
        out[kind] = history(loop, lean.drive(ramp.run_start(loop, st, a.ramp_s)), changes)
        print(f"# {kind}: {time.process_time() - t:.1f} s of CPU")
    xc = build / "cocotb.json"
    if xc.exists():
        xc.unlink()
    t0 = os.times()
    run.cocotb_run("benches.dev.ramp_crosscheck", build / "cocotb", a.params,
                   extra={"TIAS_XC_START": a.start, "TIAS_XC_RAMP_S": str(a.ramp_s), "TIAS_XC_OUT": str(xc)})
    t1 = os.times()
    print(f"# cocotb, model.plant.Plant: {t1.children_user + t1.children_system - t0.children_user - t0.children_system:.1f} s of CPU")
    if not xc.is_file():
        print("the cocotb run wrote no history", file=sys.stderr)
        return 2
    out["cocotb, model.plant.Plant"] = json.loads(xc.read_text())
    for kind, h in out.items():
        print(f"{kind}: {json.dumps(h)}")
    ref = out["cocotb, model.plant.Plant"]
    bad = [k for k, h in out.items() if h != ref]
    print("agree" if not bad else f"differ: {', '.join(bad)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
