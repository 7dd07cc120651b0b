"""Temperature ramps, closed loop: the logic's RTL around model.plant.Plant, from starts where
drift steps must come.

Each start: reset at one end of the range (-40 or 125 C), band search and lock at its
reference, for a threshold start a write of the band register and lock again, then the
temperature moved every reference cycle in a straight line to the other end and back in
2 ms. Lock-point starts: 196, 200 and 204 MHz from each end. Threshold starts: one whose
band puts vd near the upper threshold and one near the lower (threshold_start: from the
parameter set's tuning tables, a band, end and reference that put the lock vd just inside
the threshold that the ramp's drift then carries it across). Counted in each ramp: the searches
started, the drift steps, and for each step the time until the phase error stays inside the
lock sampler's window for HOLD cycles; a step that does not relock by the ramp's end counts
the time to the end.
"""

from collections import namedtuple

from benches.logic.closed import LogicError
from model.params import Tuning, vd_for

T_LO, T_HI = -40.0, 125.0
RAMP_S = 2e-3                  # there and back, each start
SEARCH_LIMIT = 40000
LOCK_LIMIT = 10000
HOLD = 32                      # cycles inside the window that count as relocked
BAND = 1                       # the band register (rtl/tias_regs.sv)
REFS = (196e6, 200e6, 204e6)
GUARD_V = 0.04                 # a threshold start's lock vd this far inside its threshold

Start = namedtuple("Start", "name f_ref_hz t0 band")


def lock_starts():
    return [Start(f"lock{f / 1e6:g}_from{t:g}C", f, t, None) for f in REFS for t in (T_LO, T_HI)]


def vd_path(tuning, band, f_target, t0, points=34):
    """The band's lock vd from t0 to the other end of the range (None where it has none)."""
    t1 = T_HI if t0 == T_LO else T_LO
    return [vd_for(tuning, tuning.row(band, t0 + (t1 - t0) * k / points), f_target)
            for k in range(points + 1)]


def threshold_start(params, side):
    """The start near one threshold ('hi' or 'lo'): the band, end of the range and reference
    (196 to 204 MHz, nearest 200) that put the lock vd GUARD_V inside that threshold, of those
    whose lock vd the ramp's first leg carries across it (the tuning tables' drift).
    (Start, vd at the start, deepest vd past the threshold). LogicError when none does."""
    tuning = Tuning(params)
    lv = params["levels"]
    lo, hi = float(lv["vd_lo_v"]), float(lv["vd_hi_v"])
    n = int(params["n_div"])
    aim = hi - GUARD_V if side == "hi" else lo + GUARD_V
    best = None
    for t0 in (T_LO, T_HI):
        for band in range(8):
            if not tuning.has(band):
                continue
            f = tuning.f_and_slope(tuning.row(band, t0), aim)[0] / n
            if not REFS[0] <= f <= REFS[-1]:
                continue
            f = round(f / 1e3) * 1e3                 # a reference to 1 kHz
            ok = [v for v in vd_path(tuning, band, n * f, t0) if v is not None]
            past = (max(ok) - hi) if side == "hi" else (lo - min(ok))
            if past <= 0:
                continue
            key = abs(f - 200e6)
            if best is None or key < best[0]:
                best = (key, Start(f"near_{side}_from{t0:g}C", f, t0, band), ok[0], past)
    if best is None:
        raise LogicError(f"no band, end and reference of 196 to 204 MHz puts the lock vd {GUARD_V * 1e3:.0f} mV "
                         f"inside the {side} threshold with the ramp carrying it across")
    return best[1], best[2], best[3]


class Relock:
    """Drift steps and their relock times, fed one cycle at a time."""

    def __init__(self, hold=HOLD):
        self.hold = hold
        self.steps = []           # dicts: cycle, frm, to, relock (cycles), relocked
        self._open = []           # [step, consecutive cycles inside]

    def cycle(self, cycle, new_steps, inside):
        """new_steps: (cycle, from, to) of the steps seen this cycle; inside: the phase error
        inside the window this cycle. A step's relock time ends at the cycle that completes
        HOLD cycles inside."""
        for c, frm, to in new_steps:
            s = {"cycle": c, "frm": frm, "to": to, "relock": None, "relocked": False}
            self.steps.append(s)
            self._open.append([s, 0])
        for p in self._open:
            p[1] = p[1] + 1 if inside else 0
        for p in [p for p in self._open if p[1] >= self.hold]:
            p[0]["relock"] = cycle - p[0]["cycle"]
            p[0]["relocked"] = True
            self._open.remove(p)

    def finish(self, cycle):
        """At the ramp's end: a step not yet relocked counts the time to the end."""
        for s, _ in self._open:
            s["relock"] = cycle - s["cycle"]
        self._open = []

    def worst(self):
        """The longest relock in cycles, None when there was no step."""
        return max((s["relock"] for s in self.steps), default=None)


async def settled(loop, limit, blank=512, hold=256):
    """Run until, past the lock detector's blanking after a band change, lock is up and the
    phase error has stayed inside the window for hold cycles; False after limit cycles."""
    pl = loop.plant
    run = 0
    for k in range(int(limit)):
        await loop.run(1)
        inside = len(loop.flags.fb_edges) == 1 and pl.window_lo < pl.phase_err_s < pl.window_hi
        run = run + 1 if inside else 0
        if k >= blank and run >= hold and loop.now()["lock"]:
            return True
    return False


async def run_start(loop, start, ramp_s=RAMP_S):
    """One start on a loop made at start.f_ref_hz and start.t0; its counts and steps."""
    pl = loop.plant
    await loop.start()
    if await loop.run_until(lambda l: l.now()["preset"], 3000) is None:
        raise LogicError(f"{start.name}: no search after reset")
    if await loop.run_until(lambda l: not l.now()["preset"], SEARCH_LIMIT) is None:
        raise LogicError(f"{start.name}: the first search did not end")
    if await loop.run_until(lambda l: l.now()["lock"], LOCK_LIMIT) is None:
        raise LogicError(f"{start.name}: no lock after the search (band {loop.now()['b']})")
    searched = loop.now()["b"]
    if start.band is not None:
        await loop.write(BAND, start.band)
        if loop.now()["b"] != start.band and await loop.run_until(lambda l: l.now()["b"] == start.band, 8) is None:
            raise LogicError(f"{start.name}: the band register write did not take ({loop.now()['b']})")
        if not await settled(loop, LOCK_LIMIT) or loop.now()["b"] != start.band:
            raise LogicError(f"{start.name}: not settled in band {start.band} after the write "
                             f"(band {loop.now()['b']}, vd {pl.vd:.3f} V, lock {loop.now()['lock']})")
    band0, vd0 = loop.now()["b"], pl.vd
    searches0, steps0, c0 = loop.searches, len(loop.bank_steps), loop.cycle
    t1 = T_HI if start.t0 == T_LO else T_LO
    n = int(round(ramp_s * pl.f_ref_hz))
    half = n // 2
    rel = Relock()
    lo_w, hi_w = pl.window_lo, pl.window_hi
    vd_min = vd_max = vd0
    for i in range(n):
        x = i / half if i < half else (n - i) / (n - half)
        pl.temp_c = start.t0 + (t1 - start.t0) * x
        k = len(loop.bank_steps)
        await loop.run(1)
        inside = len(loop.flags.fb_edges) == 1 and lo_w < pl.phase_err_s < hi_w
        rel.cycle(loop.cycle, loop.bank_steps[k:], inside)
        vd = pl.vd
        vd_min, vd_max = min(vd_min, vd), max(vd_max, vd)
    rel.finish(loop.cycle)
    for s in rel.steps:
        s["t_us"] = (s["cycle"] - c0) / pl.f_ref_hz * 1e6
        s["relock_us"] = s["relock"] / pl.f_ref_hz * 1e6
    return {"start": start, "searched": searched, "band0": band0, "vd0": vd0,
            "vd_min": vd_min, "vd_max": vd_max, "vd_lo": pl.vd_lo, "vd_hi": pl.vd_hi,
            "searches": loop.searches - searches0, "steps": rel.steps,
            "pre_steps": steps0, "lol": loop.now()["lol"]}


def summary(results):
    """(note lines, figures) over every start. ramp_relock_us only when some ramp stepped."""
    lines, worst = [], None
    for r in results:
        st = r["start"]
        head = (f"note: ramp {st.name}: {st.f_ref_hz / 1e6:g} MHz, reset at {st.t0:g} C, searched band "
                f"{r['searched']}" + (f", band register {st.band}" if st.band is not None else "")
                + f", ramp from band {r['band0']} at vd {r['vd0']:.3f} V; {len(r['steps'])} drift steps, "
                f"{r['searches']} searches; vd {r['vd_min']:.3f} to {r['vd_max']:.3f} V over the ramp "
                f"(thresholds {r['vd_lo']:.3f} / {r['vd_hi']:.3f} V)")
        lines.append(head)
        for s in r["steps"]:
            tail = (f"relock {s['relock_us']:.3f} us" if s["relocked"]
                    else f"not relocked, {s['relock_us']:.3f} us to the ramp's end counted")
            lines.append(f"note:   step at {s['t_us']:.2f} us: band {s['frm']} to {s['to']}, {tail}")
            worst = s["relock_us"] if worst is None else max(worst, s["relock_us"])
    figs = {"ramp_steps_min": min(len(r["steps"]) for r in results),
            "ramp_searches": sum(r["searches"] for r in results)}
    if worst is not None:
        figs["ramp_relock_us"] = worst
    return lines, figs
