"""The logic bench's cases: cocotb tests, each self-checking, each starting from a reset.

The RTL runs in Icarus closed around model.plant.Plant with the parameter set named by
$TIAS_LOGIC_PARAMS (default tests/cases/model_params_tt.json). A case fails by raising.
Figures that a case measures are logged as `figure: name = value`.
"""

import os
import pathlib

import cocotb

from benches.logic.closed import Loop, LogicError, expected_bands, preset_band_freqs, value
from model.params import load

ROOT = pathlib.Path(__file__).resolve().parents[2]
PARAMS = load(os.environ.get("TIAS_LOGIC_PARAMS", ROOT / "tests/cases/model_params_tt.json"))
N = int(PARAMS["n_div"])
WINDOW_S = float(PARAMS["pfd"]["window_s"])
FB_HIGH_FRAC = PARAMS["pfd"].get("fb_high_frac")
FBS_HIGH_FRAC = PARAMS["pfd"].get("fbs_high_frac")

# register map (rtl/tias_regs.sv)
CTRL, BAND, TRIM, STATUS, COUNT, COUNT_HI, COUNT_LO, FLAGS = range(8)
ST_LOCK, ST_LOL, ST_FAIL, ST_SEARCHING, ST_CLOSED, ST_ARMED = (1 << k for k in range(6))

SETTLE_S = 2e-6           # bias settle before the preset
SEARCH_CYCLES = 512 + 4 * (128 + 8192)
LOCK_LIMIT = 6000         # cycles from the loop's closing to lock
AUTO = 10000              # live-unlocked cycles before an automatic search
LOSS_LIMIT = 24           # fb stopped to lock low: 16 cycles with no fb/8 edge, its two flops
                          # and edge detector, 4 misses
RESET_OUT = {"b": 4, "mode": 0, "preset": 0, "pump_en": 0, "pfd_en": 0, "trim": 8, "lock": 0, "lol": 0}


def check(cond, what):
    if not cond:
        raise LogicError(what)


def figure(dut, name, val):
    dut._log.info(f"figure: {name} = {val}")


def no_pump_while_preset(loop):
    o = loop.out
    if o["preset"] and (o["pump_en"] or o["pfd_en"]):
        raise LogicError(f"cycle {loop.cycle}: pump or PFD on while the filter is preset")


async def search_done(loop):
    """Run until the search in progress (or starting) ends; the cycles it took."""
    k = await loop.run_until(lambda l: l.now()["preset"], 3000)
    check(k is not None, "no search started")
    k2 = await loop.run_until(lambda l: not l.now()["preset"], SEARCH_CYCLES + 200)
    check(k2 is not None, f"the search did not end within {SEARCH_CYCLES + 200} cycles")
    return k, k2


async def wait_lock(loop, limit=LOCK_LIMIT):
    k = await loop.run_until(lambda l: l.now()["lock"], limit)
    check(k is not None, f"no lock within {limit} cycles (band {loop.now()['b']}, "
                         f"vd {loop.plant.vd:.3f} V, phase {loop.plant.phase_err_s * 1e12:.0f} ps)")
    return k


async def start_and_lock(dut, f_ref_hz=200e6, mode=0, temp_c=27.0, name="start"):
    """Reset, bias settle, search, close, lock: every step of the sequence checked."""
    loop = Loop(dut, PARAMS, f_ref_hz=f_ref_hz, temp_c=temp_c)
    loop.watchers.append(no_pump_while_preset)
    await loop.start()
    o = loop.now()
    check(o == RESET_OUT, f"outputs after reset {o}, not {RESET_OUT}")
    c0 = loop.cycle
    if mode:
        await loop.run(4)                    # the reset's synchroniser releases
        await loop.write(CTRL, 0x01)
        check(loop.now()["mode"] == 1, "CTRL write during the bias settle did not set mode")
    k_settle = await loop.run_until(lambda l: l.now()["preset"], 3000)
    check(k_settle is not None, "the preset never came")
    settle_s = (loop.cycle - c0) / f_ref_hz
    check(settle_s >= SETTLE_S, f"preset after {settle_s * 1e6:.2f} us, before the 2 us bias settle")
    if mode:
        # the preset in fallback: vp at the vd = 0.40 V level, vn at vss (review V4)
        await loop.run(600)
        vd, vcm = loop.plant.vd, loop.plant.vcm
        figure(dut, f"{name}_preset_vd_v", round(vd, 4))
        check(abs(vd - 0.40) < 0.01, f"fallback preset vd {vd:.3f} V, not 0.40")
        vn = vcm - vd / 2
        check(abs(vn) < 0.01, f"fallback preset vn {vn:.3f} V, not vss")
    k_search = await loop.run_until(lambda l: not l.now()["preset"], SEARCH_CYCLES + 200)
    check(k_search is not None, "the search did not end")
    o = loop.now()
    check(o["pump_en"] == 1 and o["pfd_en"] == 0, f"after the search: pump_en {o['pump_en']}, "
                                                   f"pfd_en {o['pfd_en']} (want 1, 0)")
    good, freqs = expected_bands(PARAMS, f_ref_hz, temp_c, mode)
    figure(dut, f"{name}_band", o["b"])
    check(o["b"] in good, f"search at {f_ref_hz / 1e6:.1f} MHz landed on band {o['b']}, "
                          f"not {good} (preset frequencies {[round(f / 1e6) for f in freqs]} MHz)")
    st = await loop.read(STATUS)
    check(not st & ST_FAIL, f"STATUS {st:#04x}: search_fail after a search that lands")
    k_pfd = await loop.run_until(lambda l: l.now()["pfd_en"], 40)
    check(k_pfd is not None and k_pfd >= 10, f"PFD enabled {k_pfd} cycles after the pump")
    k_lock = await wait_lock(loop)
    figure(dut, f"{name}_lock_cycles", k_lock)
    check(abs(loop.plant.phase_err_s) < WINDOW_S, "lock declared outside the lock window")
    st = await loop.read(STATUS)
    check(st == ST_LOCK | ST_CLOSED | ST_ARMED, f"STATUS {st:#04x} in lock, want 0x31")
    check(loop.searches == 1, f"{loop.searches} searches, want 1")
    check(loop.now()["lol"] == 0, "lol set during acquisition")
    return loop


async def phase_step(loop, step_s=2e-9):
    """One reference period longer by step_s: a phase step of the reference."""
    f = loop.plant.f_ref_hz
    loop.plant.f_ref_hz = 1 / (1 / f + step_s)
    await loop.run(1)
    loop.plant.f_ref_hz = f


async def unlock_and_relock(loop):
    """A reference phase step: live unlock, sticky lol, then lock again."""
    await phase_step(loop)
    k = await loop.run_until(lambda l: l.now()["lol"], 200)
    check(k is not None, "a 2 ns phase step did not set lol")
    check(loop.now()["lock"] == 0, "lock still high with lol just set")
    await wait_lock(loop)


async def relock_cycles(loop, limit):
    """Cycles until |phase error| stays inside the lock window for 32 cycles."""
    run = 0
    for k in range(limit):
        await loop.run(1)
        one = len(loop.flags.fb_edges) == 1          # the plant measures the phase from a single edge
        run = run + 1 if one and abs(loop.plant.phase_err_s) < WINDOW_S else 0
        if run >= 32:
            return k + 1
    return None


# ---------------------------------------------------------------- cases

@cocotb.test()
async def startup_200(dut):
    """Start-up to lock at 200 MHz."""
    await start_and_lock(dut, 200e6, name="startup_200")


@cocotb.test()
async def search_196(dut):
    """A search landing at 196 MHz, then lock."""
    await start_and_lock(dut, 196e6, name="search_196")


@cocotb.test()
async def search_204(dut):
    """A search landing at 204 MHz, then lock."""
    await start_and_lock(dut, 204e6, name="search_204")


@cocotb.test()
async def search_cannot_land(dut):
    """References above and below the bands: search_fail, the end code kept, no retry
    (more than 10,000 unlocked cycles), a register command searches again."""
    freqs = preset_band_freqs(PARAMS, 200e6, 27.0, 0)
    for side, f_ref, want_b in (("high", max(freqs) * 1.04 / N, 0), ("low", min(freqs) * 0.96 / N, 7)):
        loop = Loop(dut, PARAMS, f_ref_hz=f_ref)
        loop.watchers.append(no_pump_while_preset)
        await loop.start()
        await search_done(loop)
        o = loop.now()
        st = await loop.read(STATUS)
        figure(dut, f"fail_{side}_band", o["b"])
        check(st & ST_FAIL, f"{side}: STATUS {st:#04x} without search_fail")
        check(o["b"] == want_b, f"{side}: end code {o['b']}, want {want_b} kept")
        check(not st & ST_LOL and o["lol"] == 0, f"{side}: search_fail set lol")
        if side == "high":
            await loop.run(AUTO + 1500)
            check(loop.searches == 1, f"{side}: {loop.searches - 1} automatic searches after a failed one")
            st = await loop.read(STATUS)
            check(st & ST_FAIL, f"{side}: STATUS {st:#04x} after the wait: search_fail cleared")
            check(loop.now()["b"] == want_b, f"{side}: band moved to {loop.now()['b']}")
            await loop.write(CTRL, 0x02)
            await search_done(loop)
            check(loop.searches == 2, "CTRL start did not search")
            st = await loop.read(STATUS)
            check(st & ST_FAIL, f"{side}: the commanded search did not fail again ({st:#04x})")


async def drift(dut, direction):
    loop = await start_and_lock(dut, 200e6, name=f"drift_{direction}")
    b0 = loop.now()["b"]
    lim = "lim_lo" if direction == "up" else "lim_hi"     # f_ref up: vd falls to lim_lo
    rate = 1000.0 if direction == "up" else -1000.0        # Hz a cycle
    k_lim = None
    for k in range(20000):
        if k_lim is None:
            loop.plant.f_ref_hz += rate
        await loop.run(1)
        if k_lim is None and getattr(loop.flags, lim):
            k_lim = loop.cycle
        if loop.bank_steps:
            break
    check(k_lim is not None, f"{lim} never came with the reference ramped to "
                             f"{loop.plant.f_ref_hz / 1e6:.2f} MHz")
    check(loop.bank_steps, f"{lim} held but no bank step")
    c_step, old, new = loop.bank_steps[0]
    want = b0 - 1 if direction == "up" else b0 + 1
    figure(dut, f"drift_{direction}_persist_cycles", c_step - k_lim)
    check(new == want and old == b0, f"bank step {old} -> {new}, want {b0} -> {want}")
    check(c_step - k_lim >= 256, f"bank step {c_step - k_lim} cycles after {lim}, under 256")
    k_rel = await relock_cycles(loop, 10000)
    check(k_rel is not None, "no relock within 10,000 cycles of the drift step")
    figure(dut, f"drift_{direction}_relock_us", round(k_rel / loop.plant.f_ref_hz * 1e6, 3))
    await loop.run(4200)
    check(len(loop.bank_steps) == 1, f"steps {loop.bank_steps}: more than one")
    check(loop.now()["lock"] == 1, "not locked after the drift step")
    await loop.run(AUTO - 4000)
    check(loop.searches == 1, "a search followed the drift step")


@cocotb.test()
async def drift_up(dut):
    """Reference ramped up: vd falls to lim_lo, b steps down by one after 256 cycles; relock, no search."""
    await drift(dut, "up")


@cocotb.test()
async def drift_down(dut):
    """Reference ramped down: vd rises to lim_hi, b steps up by one; relock, no search."""
    await drift(dut, "down")


@cocotb.test()
async def lol_sticky_no_search(dut):
    """Review R3: a transient unlock sets the sticky lol; the loop relocks and no search
    follows in more than 10,000 cycles; lol clears only by writing 1."""
    loop = await start_and_lock(dut, 200e6, name="lol_sticky")
    await unlock_and_relock(loop)
    await loop.run(AUTO + 2000)
    check(loop.searches == 1, "a search followed a transient unlock (sticky lol in the trigger)")
    o = loop.now()
    check(o["lol"] == 1 and o["lock"] == 1, f"lol {o['lol']}, lock {o['lock']}: want 1, 1")
    await loop.write(STATUS, 0x00)
    check(loop.now()["lol"] == 1, "writing 0 cleared lol")
    await loop.write(STATUS, ST_LOL)
    st = await loop.read(STATUS)
    check(not st & ST_LOL and loop.now()["lol"] == 0, f"STATUS {st:#04x} after writing 1 to lol")


@cocotb.test()
async def mode_change(dut):
    """Differential -> fallback -> differential: each change clears lol and starts no search;
    the loop locks again in each mode."""
    loop = await start_and_lock(dut, 200e6, name="mode")
    for mode in (1, 0):
        await unlock_and_relock(loop)
        check(loop.now()["lol"] == 1, "lol not set before the mode change")
        await loop.write(CTRL, mode)
        o = loop.now()
        check(o["mode"] == mode, f"mode output {o['mode']}, want {mode}")
        check(o["lol"] == 0, f"mode change to {mode} left lol set")
        k = await wait_lock(loop, AUTO - 1000)
        figure(dut, f"mode_{mode}_relock_cycles", k)
        await loop.run(AUTO - k + 500)
        check(loop.searches == 1, f"a search followed the change to mode {mode}")
        check(loop.now()["lock"] == 1, f"unlocked in mode {mode}")


@cocotb.test()
async def fallback_search(dut):
    """Review V4: a search in fallback, its preset at the vd = 0.40 V level with vn at vss;
    it lands on the fallback tables' nearest band and locks."""
    await start_and_lock(dut, 200e6, mode=1, name="fallback")


@cocotb.test()
async def registers(dut):
    """Every register read and written; COUNT's saturation both ways (review R8)."""
    loop = await start_and_lock(dut, 200e6, name="regs")
    b0 = loop.now()["b"]
    r = [await loop.read(a) for a in range(8)]
    check(r[CTRL] == 0x00, f"CTRL {r[CTRL]:#04x}")
    check(r[BAND] == b0, f"BAND {r[BAND]}, b {b0}")
    check(r[TRIM] == 8, f"TRIM {r[TRIM]}")
    check(r[STATUS] == 0x31, f"STATUS {r[STATUS]:#04x}")
    count = (r[COUNT_HI] << 8) | r[COUNT_LO]
    check(r[COUNT_HI] < 8, f"COUNT_HI {r[COUNT_HI]:#04x} beyond 11 bits")
    rel = max(-128, min(127, count - 1024))
    check(r[COUNT] == rel & 0xFF, f"COUNT {r[COUNT]:#04x} with count {count}")
    f_b = preset_band_freqs(PARAMS, 200e6, 27.0, 0)[b0]
    want = 1024 * f_b / (N * 200e6)
    figure(dut, "regs_count", count)
    check(abs(count - want) <= 2, f"count {count} at band {b0}, want {want:.1f} +- 2")
    check(r[FLAGS] & 0x01, f"FLAGS {r[FLAGS]:#04x}: no ph_ok in lock")
    # read-only registers keep their value when written
    for a in (COUNT, COUNT_HI, COUNT_LO):
        await loop.write(a, r[a] ^ 0xFF)
        check(await loop.read(a) == r[a], f"register {a} changed by a write")
    # TRIM: every code written, read and on the pins
    for code in list(range(16)) + [0xF8]:
        await loop.write(TRIM, code)
        got = await loop.read(TRIM)
        check(got == code & 0x0F and loop.now()["trim"] == code & 0x0F, f"TRIM {code:#04x} read {got:#04x}")
    await loop.write(TRIM, 8)
    # CTRL: manual band, start reads 0; BAND written in manual mode
    await loop.write(CTRL, 0x04)
    check(await loop.read(CTRL) == 0x04, "CTRL manual bit")
    nb = (b0 + 1) % 8
    await loop.write(BAND, 0xF8 | nb)
    check(await loop.read(BAND) == nb and loop.now()["b"] == nb, f"BAND write {nb}")
    check(loop.searches == 1, "a BAND write started a search")
    await loop.write(BAND, b0)
    await loop.write(CTRL, 0x00)
    check(await loop.read(CTRL) == 0x00, "CTRL back to 0")
    await wait_lock(loop)
    # STATUS: read-only bits ignore writes; writing 1 to lol clears it
    await loop.write(STATUS, 0xF9)
    check(await loop.read(STATUS) == 0x31, "STATUS's read-only bits moved by a write")
    # COUNT saturates low: the oscillator stopped, a commanded search counts nothing
    loop.plant.stopped = True
    await loop.write(CTRL, 0x02)
    check(await loop.read(CTRL) == 0x00, "CTRL start reads back")
    await search_done(loop)
    r = [await loop.read(a) for a in range(8)]
    figure(dut, "regs_count_stopped", (r[COUNT_HI] << 8) | r[COUNT_LO])
    check(r[COUNT] == 0x80 and r[COUNT_HI] == 0 and r[COUNT_LO] == 0,
          f"stopped: COUNT {r[COUNT]:#04x}, COUNT_HI {r[COUNT_HI]}, COUNT_LO {r[COUNT_LO]}")
    check(r[STATUS] & ST_FAIL, "stopped: search_fail not set")
    await loop.write(STATUS, ST_FAIL)
    check(not await loop.read(STATUS) & ST_FAIL, "search_fail not cleared by writing 1")
    # COUNT saturates high: a slow reference, every band fast
    loop.plant.stopped = False
    freqs = preset_band_freqs(PARAMS, 200e6, 27.0, 0)
    loop.plant.f_ref_hz = min(freqs) / N / 1.2
    await loop.write(CTRL, 0x02)
    await search_done(loop)
    r = [await loop.read(a) for a in range(8)]
    count = (r[COUNT_HI] << 8) | r[COUNT_LO]
    figure(dut, "regs_count_fast", count)
    check(r[COUNT] == 0x7F and count > 1151, f"fast: COUNT {r[COUNT]:#04x}, count {count}")


@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the middle of a search: reset values at once, then the whole sequence again."""
    loop = Loop(dut, PARAMS, f_ref_hz=200e6)
    loop.watchers.append(no_pump_while_preset)
    await loop.start()
    await loop.run_until(lambda l: l.now()["preset"], 3000)
    await loop.run(15000)
    check(loop.now()["preset"] == 1, "not searching 15,000 cycles into the search")
    dut.rst_n.value = 0
    await loop.run(1)
    o = loop.now()
    check(o == RESET_OUT, f"outputs in reset {o}")
    await loop.run(3)
    dut.rst_n.value = 1
    loop.out = {}
    k = await loop.run_until(lambda l: l.now()["preset"], 3000)
    check(k is not None and k / 200e6 >= SETTLE_S, f"preset {k} cycles after reset: no 2 us settle")
    k2 = await loop.run_until(lambda l: not l.now()["preset"], SEARCH_CYCLES + 200)
    check(k2 is not None and k2 >= SEARCH_CYCLES - 10, f"restarted search took {k2} cycles")
    good, _ = expected_bands(PARAMS, 200e6)
    check(loop.now()["b"] in good, f"band {loop.now()['b']} after the restarted search, want {good}")
    await wait_lock(loop, LOCK_LIMIT + 40)


async def _loss_of_fb(dut, level, name, full):
    """Lock, then the oscillator stops with fb held at level: lock falls (the sampler's ph_ok may
    stay high with fb and fbs held high: the missing fb/8 edges are the misses) and lol is set."""
    check(FB_HIGH_FRAC is not None and FBS_HIGH_FRAC is not None,
          "the parameter set has no pfd.fb_high_frac / fbs_high_frac: fb's stopped level is unknown")
    loop = await start_and_lock(dut, 200e6, name=name)
    # where the divider stops: inside fbs's high time (fb high, the sampler's fb side high too),
    # or inside fb's low time
    frac = FBS_HIGH_FRAC / 2 if level else (FB_HIGH_FRAC + 1) / 2
    loop.plant.stop_at(frac)
    k0 = await loop.run_until(lambda l: l.plant.stopped, 4)
    check(k0 is not None, "the oscillator did not stop")
    check(int(loop.plant.fb_level()) == level and int(dut.fb.value) == level,
          f"fb held at {int(dut.fb.value)}, not {level}")
    c0 = loop.cycle
    k = await loop.run_until(lambda l: not l.now()["lock"], 100)
    check(k is not None and k <= LOSS_LIMIT, f"lock fell {k} cycles after fb stopped {'high' if level else 'low'}")
    figure(dut, f"{name}_lock_fell_cycles", k)
    await loop.run(2)
    check(loop.now()["lol"] == 1, f"lol not set by the loss of fb (held {'high' if level else 'low'})")
    check(int(dut.fb.value) == level, "fb moved while the oscillator was stopped")
    if not full:
        return
    k2 = await loop.run_until(lambda l: l.now()["preset"], AUTO + 200)
    check(k2 is not None, "no automatic search after 10,000 unlocked cycles")
    waited = loop.cycle - c0
    figure(dut, f"{name}_search_after_cycles", waited)
    check(AUTO <= waited <= AUTO + 40, f"automatic search {waited} cycles after the loss")
    k3 = await loop.run_until(lambda l: not l.now()["preset"], SEARCH_CYCLES + 200)
    check(k3 is not None, "the search did not end")
    st = await loop.read(STATUS)
    check(st & ST_FAIL, f"STATUS {st:#04x}: no search_fail with no fb")
    check(await loop.read(COUNT) == 0x80, "COUNT not -128 with no fb")
    await loop.run(AUTO + 500)
    check(loop.searches == 2, f"{loop.searches - 2} retries after the failed search")


@cocotb.test()
async def loss_of_fb_high(dut):
    """The oscillator stops in lock with fb (and the sampler's fbs) held high: live unlock and
    lol, an automatic search after 10,000 unlocked cycles, which fails (count 0, COUNT -128);
    then no retry."""
    await _loss_of_fb(dut, 1, "loss_of_fb_high", full=True)


@cocotb.test()
async def loss_of_fb_low(dut):
    """The oscillator stops in lock with fb held low: live unlock and lol."""
    await _loss_of_fb(dut, 0, "loss_of_fb_low", full=False)
