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

from benches.logic.closed import FIELDS, LogicError
from model.plant import Plant

ROOT = pathlib.Path(__file__).resolve().parents[2]
HARNESS = ROOT / "benches/logic/lean.cpp"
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
           "-Wno-fatal", "-CFLAGS", "-fPIC -O2", "-LDFLAGS", "-shared",
           "--Mdir", str(build_dir / "obj"), "-o", str(lib)]
    cmd += [str(s) for s in sources] + [str(HARNESS)]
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

    def __init__(self, rtl, params, f_ref_hz=200e6, temp_c=27.0):
        self.rtl = rtl
        self.plant = Plant(params, f_ref_hz=f_ref_hz, temp_c=temp_c)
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
        prev = self.out
        if prev:
            if o["preset"] and not prev["preset"]:
                self.searches += 1
            if o["b"] != prev["b"] and o["pfd_en"]:
                self.bank_steps.append((self.cycle, prev["b"], o["b"]))
            if o["lock"] and not prev["lock"]:
                self.lock_rises.append(self.cycle)
            if not o["lock"] and prev["lock"]:
                self.lock_falls.append(self.cycle)
        self.out = o
        pl = self.plant
        t_ref_ps = 1e12 / pl.f_ref_hz
        flags = pl.step(o["b"], o["mode"], bool(o["preset"]), bool(o["pump_en"] and o["pfd_en"]), o["trim"])
        self.flags = flags
        edge = int(round(self.t_edge))
        self.t_edge += t_ref_ps
        nxt = int(round(self.t_edge))
        half = edge + int(round(t_ref_ps / 2))
        rises = self.carry + sorted(edge + int(round(t * 1e12)) for t in flags.fb_edges)
        self.carry = []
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
