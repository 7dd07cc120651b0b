"""The closed loop without cocotb: the RTL verilated into a shared library, stepped through ctypes.

build() verilates rtl/ (top tias_logic) with benches/logic/lean.cpp into DIR/libtias_lean.so,
from the sources each time. Loop keeps benches.logic.closed.Loop's interface (its methods are
coroutines that never wait, so the same case code runs under both; drive() runs one here) and
its timing: each cycle the outputs read at the last edge drive one Plant.step; ref rises; the
plant's feedback edges, rounded to 1 ps against the reference edge, rise after it (an edge that
rounds onto the next reference edge is carried into the next cycle, as closed.Loop does); ref
falls with the flags and the register port set; the outputs are read before the next edge.
Only the order of edges reaches the RTL (no clock but ref and fb, no delays), so times inside
a period are not simulated.
"""

import ctypes
import pathlib
import subprocess

import numpy as np

from benches.logic.closed import FIELDS, LogicError, plant_cycle
from model.params import pump_at
from model.plant import Flags, Plant

ROOT = pathlib.Path(__file__).resolve().parents[2]
HARNESS = [ROOT / "benches/logic/lean.cpp", ROOT / "benches/logic/lean_plant.cpp"]
TOP = "tias_logic"


class BuildError(RuntimeError):
    pass


def build(build_dir, sources):
    """Verilate and compile; the shared library's path. BuildError on any failure."""
    build_dir = pathlib.Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    lib = build_dir / "libtias_lean.so"
    if lib.exists():
        lib.unlink()
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-O3", "--top-module", TOP,
           "-Wno-fatal", "-CFLAGS", "-fPIC -O2 -ffp-contract=off", "-LDFLAGS", "-shared",
           "--Mdir", str(build_dir / "obj"), "-o", str(lib)]
    cmd += [str(s) for s in sources] + [str(h) for h in HARNESS]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise BuildError("verilator is not installed") from None
    (build_dir / "build.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode or not lib.is_file():
        raise BuildError(f"verilator failed (exit {r.returncode}); see {build_dir / 'build.log'}")
    return lib


class Rtl:
    """One instance of the verilated logic."""

    def __init__(self, lib):
        self.dll = ctypes.CDLL(str(lib))
        self.dll.tl_new.restype = ctypes.c_void_p
        self.dll.tl_free.argtypes = [ctypes.c_void_p]
        self.dll.tl_cycle.restype = ctypes.c_uint32
        self.dll.tl_cycle.argtypes = [ctypes.c_void_p] + [ctypes.c_int] * 6
        self.dll.tl_outputs.restype = ctypes.c_uint32
        self.dll.tl_outputs.argtypes = [ctypes.c_void_p]
        self.h = self.dll.tl_new()
        if not self.h:
            raise BuildError("the verilated logic could not be made")

    def outputs(self):
        return self.dll.tl_outputs(self.h)

    def cycle(self, rst_n, n_fb, flags, addr, wdata, we):
        return self.dll.tl_cycle(self.h, rst_n, n_fb, flags, addr, wdata, we)

    def close(self):
        if self.h:
            self.dll.tl_free(self.h)
            self.h = None


def drive(coro):
    """Run a coroutine that never waits on anything (this module's Loop) to its end."""
    try:
        coro.send(None)
    except StopIteration as e:
        return e.value
    coro.close()
    raise LogicError("a coroutine waited on something that only a simulator provides")


def decode(word):
    return {k: (word >> sh) & m for k, (sh, m) in FIELDS.items()}


class Loop:
    """benches.logic.closed.Loop's counters, history and methods, around the verilated logic."""

    def __init__(self, rtl, params, f_ref_hz=200e6, temp_c=27.0, plant=None):
        self.rtl = rtl
        self.plant = plant if plant is not None else Plant(params, f_ref_hz=f_ref_hz, temp_c=temp_c)
        self.cycle = 0
        self.t_edge = None
        self.bus = None
        self.out = {}
        self.cur = None
        self.rdata = 0
        self.searches = 0
        self.bank_steps = []
        self.lock_rises = []
        self.lock_falls = []
        self.watchers = []
        self.flags = None
        self.fb_high = False
        self.carry = []
        self.bus_w = (0, 0, 0)
        self.rst_n = 0

    async def start(self, reset_cycles=8):
        self.rst_n = 0
        self.bus_w = (0, 0, 0)
        self.t_edge = 1000.0                 # the first reference edge at 1 ns
        self.cur = None
        await self.run(reset_cycles)
        self.rst_n = 1                       # applied with the next reference edge

    async def reset(self, cycles=4):
        self.rst_n = 0
        await self.run(cycles)
        self.rst_n = 1

    def now(self):
        if self.cur is None:
            self.cur = decode(self.rtl.outputs())
        return self.cur

    async def run(self, n):
        for _ in range(int(n)):
            self._cycle()

    async def run_until(self, pred, limit):
        for k in range(int(limit)):
            self._cycle()
            if pred(self):
                return k + 1
        return None

    def _cycle(self):
        o = self.cur if self.cur is not None else decode(self.rtl.outputs())
        flags, edge, nxt, half, rises = plant_cycle(self, o)
        earliest = edge + 1 if self.fb_high else edge
        n_fb = 0
        high = False
        for i, r in enumerate(rises):
            r = max(r, earliest)
            if r >= nxt:
                self.carry.append(r)
                continue
            n_fb += 1
            nxt_rise = rises[i + 1] if i + 1 < len(rises) else None
            natural_fall = half if half > r else nxt
            if nxt_rise is not None and nxt_rise <= natural_fall:
                earliest = max(r + 1, (r + nxt_rise) // 2) + 1
                high = False
            else:
                earliest = r + 1
                high = r >= half                  # a pulse that rises after mid-period ends at the next edge
        self.fb_high = high
        fw = (int(bool(flags.ph_ok)) | int(bool(flags.lim_hi)) << 1 | int(bool(flags.lim_lo)) << 2
              | int(bool(flags.cm_hi)) << 3 | int(bool(flags.cm_lo)) << 4)
        bus = self.bus if self.bus is not None else (self.bus_w[0], self.bus_w[1], 0)
        self.bus_w = bus
        word = self.rtl.cycle(self.rst_n, n_fb, fw, bus[0], bus[1], bus[2])
        self.cur = decode(word)
        self.rdata = word >> 16
        self.cycle += 1
        for w in self.watchers:
            w(self)

    async def write(self, addr, data):
        self.bus = (addr, data, 1)
        await self.run(1)
        self.bus = None
        await self.run(1)

    async def read(self, addr):
        self.bus = (addr, 0, 0)
        await self.run(1)
        self.bus = None
        return self.rdata


class FastPlant:
    """model.plant.Plant's step in differential mode, compiled (benches/logic/lean_plant.cpp),
    on the data of a Plant made from the same parameters: its network's modal form, tuning
    tables (and their temperature weights, taken from its Tuning each step), pump tables and
    levels. check_against() steps both side by side."""

    MAX_EDGES = 8

    def __init__(self, lib, params, f_ref_hz=200e6, temp_c=27.0):
        ref = Plant(params, f_ref_hz=f_ref_hz, temp_c=temp_c)
        if ref.stopped or ref.f_trim_hz:
            raise LogicError("the compiled plant starts from a running oscillator without offset")
        d = self.dll = _plant_dll(lib)
        self.h = d.pl_new()
        self.tuning = ref.tuning
        self.f_ref_hz, self.temp_c, self.n = f_ref_hz, temp_c, ref.n
        self.window_lo, self.window_hi = ref.window_lo, ref.window_hi
        self.vd_lo, self.vd_hi = ref.vd_lo, ref.vd_hi
        m = ref.modal[0]
        d.pl_set_modal(self.h, _cx(m.lam_safe), _re(m.nz), _cx(m.v), _cx(m.vinv), _cx(m.bm), _cx(m.out))
        tu = ref.tuning
        grid = tu.grid
        table, has = [], []
        for band in range(8):
            has.append(int(tu.has(band)))
        for t in tu.temps:
            for band in range(8):
                row = tu.table[t][band]
                table.extend([0.0] * len(grid) if row is None else [float(x) for x in row])
        d.pl_set_tuning(self.h, len(tu.temps), len(grid), float(grid[0]), float(tu.STEP), _re(table),
                        (ctypes.c_uint8 * 8)(*has))
        self.pump = ref.pump
        self._pump_band = None
        self._set_pump(ref.band)
        d.pl_set_scalars(self.h, _re([ref.n, 1.0 / f_ref_hz, ref.t_overlap, ref.window_lo, ref.window_hi,
                                      ref.vdd, ref.vd_hi, ref.vd_lo, ref.hyst, ref.vcm_hi, ref.vcm_lo,
                                      ref.vps, ref.vns, ref.k_cm, ref.vcm_ref, ref.f_trim_hz, ref.cycles_left]))
        d.pl_set_z(self.h, _cx(ref.z))
        self._edges = (ctypes.c_double * self.MAX_EDGES)()
        self._n = ctypes.c_int()
        self._read = (ctypes.c_double * 4)()
        self._w_temp = None
        self._w = None

    def _set_pump(self, band):
        """The pump's tables at the band's code (model.params.pump_at, as Plant takes them)."""
        pu = pump_at(self.pump, band)
        self.dll.pl_set_pump(self.h, len(pu["vd_v"]), _re(pu["vd_v"]), _re(pu["i_up_vn_a"]), _re(pu["i_up_vp_a"]),
                             _re(pu["i_dn_vp_a"]), _re(pu["i_dn_vn_a"]), float(pu["i_off_a"]), float(pu["trim_step"]))
        self._pump_band = band

    def step(self, band, mode, preset, pump_en, trim):
        if mode != 0:
            raise LogicError("the compiled plant has no fallback mode")
        if int(band) != self._pump_band and self.pump.get("by_band"):
            self._set_pump(int(band))
        if self.temp_c != self._w_temp:
            self._w = _re(self.tuning._weights(self.temp_c))
            self._w_temp = self.temp_c
        r = self.dll.pl_step(self.h, int(band), int(bool(preset)), int(bool(pump_en)), int(trim), self._w,
                             self._edges, self.MAX_EDGES, ctypes.byref(self._n))
        if r == -1:
            raise LogicError(f"band {band} was not measured")
        if r < 0:
            raise LogicError(f"more than {self.MAX_EDGES} feedback edges in one period")
        edges = self._edges[:self._n.value]
        return Flags(bool(r & 1), bool(r & 2), bool(r & 4), bool(r & 8), bool(r & 16), edges)

    def _values(self):
        self.dll.pl_read(self.h, self._read)
        return self._read

    @property
    def vd(self):
        return self._values()[0]

    @property
    def vcm(self):
        return self._values()[1]

    @property
    def phase_err_s(self):
        return self._values()[2]

    @property
    def f_vco_hz(self):
        return self._values()[3]

    def close(self):
        if self.h:
            self.dll.pl_free(self.h)
            self.h = None


def check_plant(lib, params, f_ref_hz=200e6, cycles=6000, tol_s=1e-15):
    """Step model.plant.Plant and FastPlant side by side: the search preset, the loop closed in
    the 200 MHz lock point's band, then in the next band, the temperature moved from -40 to
    125 C throughout. (largest feedback-edge difference in s, cycles); LogicError when a flag
    or an edge count differs or an edge moves by more than tol_s."""
    from model.params import lock_point
    a = Plant(params, f_ref_hz=f_ref_hz, temp_c=-40.0)
    b = FastPlant(lib, params, f_ref_hz=f_ref_hz, temp_c=-40.0)
    lv = params["levels"]
    band, _ = lock_point(a.tuning, a.n * f_ref_hz, -40.0, False, lv["vd_lo_v"], lv["vd_hi_v"])
    other = band + 1 if band < 7 and a.tuning.has(band + 1) else band - 1
    worst = 0.0
    try:
        for i in range(cycles):
            t = -40.0 + 165.0 * i / cycles
            a.temp_c = b.temp_c = t
            args = (band if i < cycles // 2 else other, 0, i < 100, i >= 100, 8)
            fa, fb = a.step(*args), b.step(*args)
            if tuple(fa[:5]) != tuple(fb[:5]) or len(fa.fb_edges) != len(fb.fb_edges):
                raise LogicError(f"the compiled plant departs from model.plant.Plant at cycle {i}: "
                                 f"flags {tuple(fa[:5])} against {tuple(fb[:5])}, "
                                 f"{len(fa.fb_edges)} against {len(fb.fb_edges)} feedback edges")
            for x, y in zip(fa.fb_edges, fb.fb_edges):
                worst = max(worst, abs(x - y))
            if worst > tol_s:
                raise LogicError(f"the compiled plant departs from model.plant.Plant at cycle {i}: "
                                 f"a feedback edge {worst:.3g} s away")
    finally:
        b.close()
    return worst, cycles


def _re(values):
    values = [float(x) for x in values]
    return (ctypes.c_double * len(values))(*values)


def _cx(arr):
    a = np.asarray(arr, complex).ravel()
    return _re(np.column_stack([a.real, a.imag]).ravel())


_DLLS = {}


def _plant_dll(lib):
    d = _DLLS.get(str(lib))
    if d is None:
        d = ctypes.CDLL(str(lib))
        vp = ctypes.c_void_p
        dp = ctypes.POINTER(ctypes.c_double)
        d.pl_new.restype = vp
        d.pl_free.argtypes = [vp]
        d.pl_set_modal.argtypes = [vp, dp, dp, dp, dp, dp, dp]
        d.pl_set_tuning.argtypes = [vp, ctypes.c_int, ctypes.c_int, ctypes.c_double, ctypes.c_double, dp,
                                    ctypes.POINTER(ctypes.c_uint8)]
        d.pl_set_pump.argtypes = [vp, ctypes.c_int, dp, dp, dp, dp, dp, ctypes.c_double, ctypes.c_double]
        d.pl_set_scalars.argtypes = [vp, dp]
        d.pl_set_z.argtypes = [vp, dp]
        d.pl_read.argtypes = [vp, dp]
        d.pl_step.restype = ctypes.c_int
        d.pl_step.argtypes = [vp, ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_int, dp, dp, ctypes.c_int,
                              ctypes.POINTER(ctypes.c_int)]
        _DLLS[str(lib)] = d
    return d
