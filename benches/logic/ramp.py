"""Temperature ramp, closed loop: the logic's RTL in Icarus around model.plant.Plant.

For each end of the range (-40 C, then 125 C): reset at that temperature, band search and
lock at the reference ($TIAS_RAMP_FREF_HZ, 200 MHz unless set), then the temperature moved
every reference cycle in a straight line to the other end and back, 2 ms in all. Counted:
the searches started during the ramps (ramp_searches), the drift steps, and for each drift
step the time until the phase error stays inside the lock sampler's window for 32 cycles
(ramp_relock_us, the worst). A step that never relocks before the ramp ends counts the time
to the end and is reported. Figures go to the JSON file $TIAS_RAMP_OUT.
"""

import json
import os
import pathlib

import cocotb

from benches.logic.closed import Loop, LogicError
from model.params import load

ROOT = pathlib.Path(__file__).resolve().parents[2]
PARAMS = load(os.environ.get("TIAS_LOGIC_PARAMS", ROOT / "tests/cases/model_params_tt.json"))
WINDOW_S = float(PARAMS["pfd"]["window_s"])
F_REF = float(os.environ.get("TIAS_RAMP_FREF_HZ", "200e6"))
RAMP_S = float(os.environ.get("TIAS_RAMP_S", "2e-3"))       # both ways, per end
ENDS = [float(x) for x in os.environ.get("TIAS_RAMP_ENDS", "-40,125").split(",")]
T_LO, T_HI = -40.0, 125.0
SEARCH_LIMIT = 40000
LOCK_LIMIT = 10000


async def one_end(dut, t_start):
    loop = Loop(dut, PARAMS, f_ref_hz=F_REF, temp_c=t_start)
    await loop.start()
    k = await loop.run_until(lambda l: l.now()["preset"], 3000)
    if k is None:
        raise LogicError("no search after reset")
    k = await loop.run_until(lambda l: not l.now()["preset"], SEARCH_LIMIT)
    if k is None:
        raise LogicError("the first search did not end")
    k = await loop.run_until(lambda l: l.now()["lock"], LOCK_LIMIT)
    if k is None:
        raise LogicError(f"no lock after the search at {t_start} C")
    searches0 = loop.searches
    steps0 = len(loop.bank_steps)
    t_end = T_HI if t_start == T_LO else T_LO
    n = int(round(RAMP_S * F_REF))
    half = n // 2
    pending = []          # [step cycle, consecutive cycles inside the window]
    relock = []
    for i in range(n):
        x = i / half if i < half else (n - i) / (n - half)
        loop.plant.temp_c = t_start + (t_end - t_start) * x
        nsteps = len(loop.bank_steps)
        await loop.run(1)
        for c, _, _ in loop.bank_steps[nsteps:]:
            pending.append([c, 0])
        inside = len(loop.flags.fb_edges) == 1 and abs(loop.plant.phase_err_s) < WINDOW_S
        for p in pending:
            p[1] = p[1] + 1 if inside else 0
        done = [p for p in pending if p[1] >= 32]
        for p in done:
            relock.append((loop.cycle - p[0]) / F_REF)
            pending.remove(p)
    unrelocked = len(pending)
    for p in pending:
        relock.append((loop.cycle - p[0]) / F_REF)
    return {
        "searches": loop.searches - searches0,
        "steps": len(loop.bank_steps) - steps0,
        "relock_s": max(relock) if relock else 0.0,
        "unrelocked": unrelocked,
        "lol": loop.now()["lol"],
        "band0": loop.bank_steps[steps0][1] if len(loop.bank_steps) > steps0 else loop.now()["b"],
        "path": "".join(f"{o}>{n} " for _, o, n in loop.bank_steps[steps0:]).strip(),
    }


@cocotb.test()
async def ramp(dut):
    """Temperature ramp at both ends: searches and relock after each drift step."""
    res = {}
    for t0 in ENDS:
        r = await one_end(dut, t0)
        dut._log.info(f"ramp from {t0} C: {r}")
        res[t0] = r
    out = {
        "ramp_searches": sum(r["searches"] for r in res.values()),
        "ramp_relock_us": max(r["relock_s"] for r in res.values()) * 1e6,
        "ramp_drift_steps": sum(r["steps"] for r in res.values()),
        "ramp_unrelocked_steps": sum(r["unrelocked"] for r in res.values()),
    }
    for t0, r in res.items():
        out[f"ramp_from_{t0:g}C_steps"] = r["steps"]
        out[f"ramp_from_{t0:g}C_relock_us"] = round(r["relock_s"] * 1e6, 4)
        out[f"ramp_from_{t0:g}C_band_steps"] = r["path"] or f"none (band {r['band0']})"
    pathlib.Path(os.environ["TIAS_RAMP_OUT"]).write_text(json.dumps(out, indent=1) + "\n")
