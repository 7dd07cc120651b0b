"""The closed loop: the logic's RTL in Icarus, driven by cocotb, around model.plant.Plant.

One Plant.step a reference cycle. At each reference rising edge the logic's outputs (b,
mode, preset, pump_en, pfd_en, trim) are read and the plant advances one period with them
(pump_en to the plant is pump_en AND pfd_en: with the PFD held in reset by pfd_en there is
no charge and no ph_ok, as in the pfd cell). The feedback's rising edges are driven at the
times the plant returns (1 ps resolution), the analog flags at mid-period (the logic
synchronises them), and register accesses on the falling edge. When the plant's oscillator
has stopped, fb is held at the level the divider stopped at (Plant.fb_level). The RTL sits in
benches/logic/tias_tb.sv, a wrapper that packs the flags and the outputs into vectors.
"""

from cocotb.triggers import Timer

from model.plant import Plant

OUTPUTS = ("b", "mode", "preset", "pump_en", "pfd_en", "trim", "lock", "lol")
# bit fields of tias_tb's outs vector: name -> (shift, mask)
FIELDS = {"b": (10, 7), "mode": (9, 1), "preset": (8, 1), "pump_en": (7, 1), "pfd_en": (6, 1),
          "trim": (2, 15), "lock": (1, 1), "lol": (0, 1)}
FLAG_BITS = ("ph_ok", "lim_hi", "lim_lo", "cm_hi", "cm_lo")     # flags[0..4]


class LogicError(AssertionError):
    """A check of the closed loop failed."""


def value(sig, name):
    v = sig.value
    if not v.is_resolvable:
        raise LogicError(f"output {name} is unknown ({v})")
    return int(v.to_unsigned()) if hasattr(v, "to_unsigned") else int(v)


def note_outputs(loop, o):
    """Count, against the last cycle's outputs, a search starting, a bank step while the loop is
    closed, and lock rising or falling; then keep o as the last outputs (closed and lean loops)."""
    prev = loop.out
    if prev:
        if o["preset"] and not prev["preset"]:
            loop.searches += 1
        if o["b"] != prev["b"] and o["pfd_en"]:
            loop.bank_steps.append((loop.cycle, prev["b"], o["b"]))
        if o["lock"] and not prev["lock"]:
            loop.lock_rises.append(loop.cycle)
        if not o["lock"] and prev["lock"]:
            loop.lock_falls.append(loop.cycle)
    loop.out = o


def plant_cycle(loop, o):
    """One reference cycle of the plant under the logic's outputs o: the flags, this edge, the
    next, the half period's time (ps) and the feedback's rising edges due (with last cycle's carry)."""
    note_outputs(loop, o)
    pl = loop.plant
    t_ref_ps = 1e12 / pl.f_ref_hz
    flags = pl.step(o["b"], o["mode"], bool(o["preset"]), bool(o["pump_en"] and o["pfd_en"]), o["trim"])
    loop.flags = flags
    edge = int(round(loop.t_edge))
    loop.t_edge += t_ref_ps
    nxt = int(round(loop.t_edge))
    half = edge + int(round(t_ref_ps / 2))
    rises = loop.carry + sorted(edge + int(round(t * 1e12)) for t in flags.fb_edges)
    loop.carry = []
    return flags, edge, nxt, half, rises


class Loop:
    """The logic closed around the plant. Counters and a short history are kept for checks.

    Each cycle: at the reference edge the outputs are those read at the end of the last
    cycle (nothing moves between); the plant steps; ref rises; the feedback's rising edges
    follow at the plant's times, each falling at the next event (mid-period, the next edge,
    or half-way to a second edge); at mid-period ref falls and the flags and the register
    port are written (only when they change); the outputs are read just before the next edge.
    """

    def __init__(self, dut, params, f_ref_hz=200e6, temp_c=27.0):
        self.dut = dut
        self.h_ref, self.h_fb, self.h_flags = dut.ref_clk, dut.fb, dut.flags
        self.h_outs = dut.outs
        self.plant = Plant(params, f_ref_hz=f_ref_hz, temp_c=temp_c)
        self.cycle = 0
        self.t_edge = None          # float ps of the coming reference edge
        self.bus = None             # (addr, wdata, we) for the next edge
        self.out = {}               # outputs at the last edge (the plant's inputs)
        self.cur = None             # outputs now
        self.searches = 0           # rising edges of preset
        self.bank_steps = []        # (cycle, old b, new b) with the loop closed
        self.lock_rises = []
        self.lock_falls = []
        self.watchers = []          # callables (loop) run every cycle
        self.flags = None
        self.fb_high = False
        self.fb_rise_t = 0
        self.carry = []             # feedback edges rounded onto the next reference edge
        self.flags_w = None
        self.bus_w = None

    async def start(self, reset_cycles=8):
        """Inputs quiet, reset held for reset_cycles reference cycles, then released."""
        d = self.dut
        self.h_ref.value = 0
        self.h_fb.value = 0
        self.h_flags.value = 0
        self.flags_w = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.we.value = 0
        self.bus_w = (0, 0, 0)
        d.rst_n.value = 0
        await Timer(1, "ns")
        self.t_edge = float(_now_ps())
        self.cur = None
        await self.run(reset_cycles)
        d.rst_n.value = 1

    async def reset(self, cycles=4):
        """Reset in the middle of a run (the plant goes on)."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    def now(self):
        """The outputs now (read just before the coming edge)."""
        if self.cur is None:
            self.cur = self.read_outputs()
        return self.cur

    def read_outputs(self):
        v = value(self.h_outs, "outs")
        return {k: (v >> sh) & m for k, (sh, m) in FIELDS.items()}

    async def run(self, n):
        for _ in range(int(n)):
            await self._cycle()

    async def run_until(self, pred, limit):
        """Cycles until pred(loop) is true (checked after each cycle), or None after limit."""
        for k in range(int(limit)):
            await self._cycle()
            if pred(self):
                return k + 1
        return None

    async def _cycle(self):
        o = self.cur if self.cur is not None else self.read_outputs()
        flags, edge, nxt, half, rises = plant_cycle(self, o)
        pl = self.plant
        # a stopped oscillator: fb held at the divider's level (a high pulse is not ended)
        held = int(pl.fb_level()) if pl.stopped else None
        if self.fb_high and held != 1:           # a pulse from the last period ends at this edge
            self.h_fb.value = 0
            self.fb_high = False
            earliest = edge + 1
        else:
            earliest = edge
        if held is not None and not rises and held != int(self.fb_high):
            self.h_fb.value = held
            self.fb_high = bool(held)
            self.fb_rise_t = edge
        # events (time, kind): 0 fb falls, 1 fb rises, 2 mid-period
        ev = [(half, 2)]
        for i, r in enumerate(rises):
            r = max(r, earliest)
            if r >= nxt:
                self.carry.append(r)             # falls on the next edge: the next cycle drives it
                continue
            nxt_rise = rises[i + 1] if i + 1 < len(rises) else None
            natural_fall = half if half > r else nxt
            if nxt_rise is not None and nxt_rise <= natural_fall:
                f = max(r + 1, (r + nxt_rise) // 2)
                ev.append((f, 0))
                earliest = f + 1
            else:
                earliest = r + 1
            ev.append((r, 1))
        ev.sort()
        self.h_ref.value = 1
        now = edge
        for t, kind in ev:
            if t > now:
                await Timer(t - now, "ps")
                now = t
            if kind == 1:
                self.h_fb.value = 1
                self.fb_high = True
                self.fb_rise_t = t
            elif kind == 0:
                self.h_fb.value = 0
                self.fb_high = False
            else:
                self.h_ref.value = 0
                if self.fb_high and self.fb_rise_t < now and held != 1:
                    self.h_fb.value = 0
                    self.fb_high = False
                fw = (int(bool(flags.ph_ok)) | int(bool(flags.lim_hi)) << 1 | int(bool(flags.lim_lo)) << 2
                      | int(bool(flags.cm_hi)) << 3 | int(bool(flags.cm_lo)) << 4)
                if fw != self.flags_w:
                    self.h_flags.value = fw
                    self.flags_w = fw
                bus = self.bus if self.bus is not None else (self.bus_w[0], self.bus_w[1], 0)
                if bus != self.bus_w:
                    d = self.dut
                    d.addr.value, d.wdata.value, d.we.value = bus
                    self.bus_w = bus
        if nxt > now:
            await Timer(nxt - now, "ps")
        self.cur = self.read_outputs()
        self.cycle += 1
        for w in self.watchers:
            w(self)

    # ------------------------------------------------------------ register port
    async def write(self, addr, data):
        self.bus = (addr, data, 1)
        await self.run(1)          # applied at this cycle's falling edge
        self.bus = None
        await self.run(1)          # captured at the next rising edge

    async def read(self, addr):
        self.bus = (addr, 0, 0)
        await self.run(1)
        self.bus = None
        return value(self.dut.rdata, "rdata")


def _now_ps():
    from cocotb.utils import get_sim_time
    return get_sim_time("ps")


def preset_band_freqs(params, f_ref_hz, temp_c, mode):
    """Each band's oscillator frequency with the filter at the search preset, from a scratch
    plant (the frequency that the search's count sees)."""
    out = []
    for band in range(8):
        p = Plant(params, f_ref_hz=f_ref_hz, temp_c=temp_c)
        for _ in range(3):
            p.step(band, mode, True, False, 8)
        out.append(p.f_vco_hz)
    return out


def expected_bands(params, f_ref_hz, temp_c=27.0, mode=0, tol=0.002):
    """Bands whose preset frequency lies within tol (relative) of the nearest one to N f_ref."""
    n = int(params["n_div"])
    f = preset_band_freqs(params, f_ref_hz, temp_c, mode)
    err = [abs(x / (n * f_ref_hz) - 1) for x in f]
    best = min(err)
    return [b for b in range(8) if err[b] <= best + tol], f

