#!/usr/bin/env python3
"""Loop bench: Tias's whole loop on transistors at one corner (sign-off bench `loop`).

Every analog block is a transistor subcircuit (levels/tias_analog.spice over the
cells in $SIGNOFF_NETLIST, models and corner from $SIGNOFF_HEADER). The logic's
outputs are preset codes through kit buffers; the reference is a 200 MHz pulse
with real edges from a 50 ohm source; the output drives the ADC's clock input
(adcload). No ideal source, switch, delay or amplifier stands in or between the
analog blocks of the closed loop: sources appear only as the supply, the reference
generator and the logic's register levels ahead of the kit buffers.

Runs:
1. band: the open loop (below) at vd = 0.40 V, the search preset, 8 ns a band,
   from band 4 towards N x f_ref until the frequency crosses it: the nearest band,
   and its gain df/dvd from a second point 50 mV higher.
2. predict: the open loop for T_OPEN from the same preset state as the closed run,
   its frequency over the last OPEN_WINDOW; secant steps of vd until it is within
   0.3 MHz of N x f_ref (at most PREDICT_RUNS runs). The open loop is the level
   itself, with the PFD's instance replaced by what it drives while its enable is
   low (up and dn low, upb and dnb high, through kit buffers): the real filter,
   pump, window, limits, buffer and wires on the control pair (design review L1).
3. closed: the whole loop from that vd (filter preset by .ic; the first guess of its
   operating point from the oscillator group's and the front's: start_state()), the PFD held in
   reset by its enable, in one ngspice driven through its pipe. At T_OPEN the run
   stops; the bench reads where the feedback and reference edges fall, moves the
   reference source's delay so that its edge at the PFD leads a feedback edge by
   100 ps, sets the PFD's enable 1 ns before that edge, and resumes. From
   CYCLES_MIN reference cycles after the enable it stops every CHECK_EVERY cycles
   and ends when settled: the mean phase error of the last ten cycles within
   SETTLE_PS of the ten before (design review L2), or at CYCLES_MAX cycles.

Prints the locked figures phase_err_ps (magnitude of the mean ref-to-fb edge offset
over the last ten reference cycles), phase_pp_ps, count_err (whole output periods
between the output edges nearest the ends of those ten cycles, less 10 N),
correction_ok (1 when C1's change over the first enabled cycle, net of its drift
over the cycles before, has the sign that reduces the initial error) and power_mw;
the project's own figures open_ferr_mhz (the whole deck's frequency error in its
open phase, from its own feedback edges), settle_drift_ps and vp_2f_mv (the tank's
2f on vp in lock, peak amplitude); and notes: the band, vd, cycles_run, the CPU
seconds of each run, power_fallback_mw (power_mw plus what fallback adds at the whole deck's
operating point: fallback_power()) and cpu_s. Exits non-zero when a simulation fails or a
figure can't be measured.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import cpu as cpu_time  # noqa: E402
from tias import measure as m  # noqa: E402

N = 30
F_REF = 200e6
T_REF = 1 / F_REF
PHASE0 = 100e-12        # initial phase error: the reference leads the feedback by 100 ps
VCM = 0.50              # control common mode (Tias architecture, section 4)
VD_PRESET = 0.36        # search preset: the centre of the span between the thresholds (vps - vns)
T_OPEN = 60e-9          # open-loop time before the loop closes: the tank and control pair settle
OPEN_WINDOW = 25e-9     # the open phase's frequency is read over its last 25 ns
STARTS = 3              # at most this many starts of the whole loop to meet OPEN_TOL at closing
OPEN_TOL = 0.5e6        # the whole loop's open-phase frequency error accepted at closing
CYCLES_MIN = 30         # reference cycles after the enable before the first settling check
CHECK_EVERY = 5         # cycles between settling checks (every cycle: 3 cycles sooner, no CPU saving shown)
CYCLES_MAX = 100        # cap: the run ends here, settled or not
SETTLE_PS = 5.0         # settled: mean of the last ten cycles within 5 ps of the ten before
# design runs by hand only: TIAS_LOOP_CYCLES=n runs exactly n cycles; TIAS_LOOP_STEPS sets the
# time steps a 6 GHz cycle (32, the bench's, agrees with 50 within 1 ps and 25 does not: doc/loop.md)
CYCLES_FIXED = int(os.environ.get("TIAS_LOOP_CYCLES", "0"))
# design runs by hand only: TIAS_LOOP_PHASE0_CYCLES=x places the reference x of a reference cycle
# ahead of the feedback at closing instead of 100 ps (review S1: 0.9), TIAS_LOOP_CYCLES_MAX a cap
if os.environ.get("TIAS_LOOP_PHASE0_CYCLES"):
    PHASE0 = float(os.environ["TIAS_LOOP_PHASE0_CYCLES"]) * T_REF
    if not 0 < PHASE0 < T_REF:
        raise SystemExit("TIAS_LOOP_PHASE0_CYCLES must lie between 0 and 1")
CYCLES_MAX = int(os.environ.get("TIAS_LOOP_CYCLES_MAX", str(CYCLES_MAX)))
STEPS = int(os.environ.get("TIAS_LOOP_STEPS", "32"))
STEP = 1 / (N * F_REF) / STEPS


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff, or set it as sign-off does")
    return value


HEADER = NETLIST = WORK = VDD = None


def setup():
    global HEADER, NETLIST, WORK, VDD
    HEADER = pathlib.Path(env("SIGNOFF_HEADER"))
    NETLIST = pathlib.Path(env("SIGNOFF_NETLIST"))
    WORK = pathlib.Path(env("SIGNOFF_DIR"))
    VDD = float(env("SIGNOFF_VDD"))


def ngspice(name, text):
    """Run one deck in WORK; return its CPU seconds. A failed run raises BenchError."""
    deck = WORK / f"{name}.sp"
    deck.write_text(text)
    log = WORK / f"{name}.log"
    before = os.times()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, stdout=out, stderr=subprocess.STDOUT)
    after = os.times()
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if BAD.match(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def includes():
    return f'.include "{HEADER}"\n.include "{NETLIST}"\n'


class Pipe:
    """One ngspice driven through its pipe (ngspice -p): commands in, its output to a log.

    Each batch of commands ends with an echoed marker, so the bench reads exactly
    that batch's output; an error line, a crash or an early end raises BenchError.
    """
    MARK = "@@loop-bench-batch-done"

    def __init__(self, name, text):
        deck = WORK / f"{name}.sp"
        deck.write_text(text)
        self.name = name
        self.log = open(WORK / f"{name}.log", "w")
        self.before = os.times()
        self.proc = subprocess.Popen(["ngspice", "-p", deck.name], cwd=WORK, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def do(self, *commands):
        self.proc.stdin.write("".join(f"{c}\n" for c in commands) + f"echo {self.MARK}\n")
        self.proc.stdin.flush()
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.proc.wait()
                raise BenchError(f"ngspice ended during {commands} in {self.name} (exit {self.proc.returncode}); "
                                 f"see {self.log.name}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        bad = [line.strip() for line in lines if BAD.match(line)]
        if bad:
            raise BenchError(f"ngspice failed in {self.name}: {bad[:2]}; see {self.log.name}")
        return "".join(lines)

    def close(self):
        """Quit; return the CPU seconds of the run."""
        out, _ = self.proc.communicate("quit\n")
        self.log.write(out)
        self.log.close()
        if self.proc.returncode != 0:
            raise BenchError(f"ngspice exited {self.proc.returncode} in {self.name}; see {self.log.name}")
        after = os.times()
        return (after.children_user - self.before.children_user) + (after.children_system - self.before.children_system)

    def kill(self):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()


BAD = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted")


# ---------------------------------------------------------------- the decks

def statements(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.split("\n"):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


GROUP_DROPS = {"pfd", "pump", "cmwin", "tunelim", "refbuf"}
FLAGS = ("ph_ok", "lim_hi", "lim_lo", "cm_hi", "cm_lo")      # the left-out blocks' outputs to the logic
FRONT_NETS = set()          # the whole loop's nets on the blocks that the group leaves out (group_level)


def level_without(drops):
    """levels/tias_analog.spice's lines without its instances of the cells in drops, and those
    instances (their nets, their cell); the .ends line is left for close_level()."""
    lines, dropped = [], []
    for line in statements((ROOT / "levels/tias_analog.spice").read_text()):
        words = [w for w in line.split() if "=" not in w]
        if words and words[0].lower().startswith("x") and words[-1].lower() in drops:
            dropped.append(([w.lower() for w in words[1:-1]], words[-1].lower()))
            continue
        if words and re.match(r"(?i)\.ends", words[0]):
            continue
        lines.append(line)
    missing = drops - {cell for _, cell in dropped}
    if missing:
        raise BenchError(f"levels/tias_analog.spice lacks {sorted(missing)}")
    return lines, dropped


def close_level(lines, name, vd, sources="", kept=()):
    """The part of the level as subcircuit name: wire estimates left on nets that no block reaches
    any more (but the control pair and the nets in kept) go, then sources, then the pump's DC
    output as a source on each control node through 6.8 kohm."""
    used = {w.lower() for line in lines if line[:1].lower() == "x" for w in line.split()[1:-1] if "=" not in w}
    used |= {"vp", "vn"} | set(kept)
    lines = [line for line in lines if not (line[:1].lower() == "c" and line.split()[1].lower() not in used)]
    lines = [re.sub(r"(?i)^(\.subckt\s+)tias_analog\b", rf"\g<1>{name}", line) for line in lines]
    return ("\n".join(lines) + "\n" + sources
            + "* the pump's DC output: a source on each control node through 6.8 kohm\n"
            f"vgrp_p grp_p vss dc {VCM + vd / 2:.5f}\nrgrp_p grp_p vp 6.8k\n"
            f"vgrp_n grp_n vss dc {VCM - vd / 2:.5f}\nrgrp_n grp_n vn 6.8k\n.ends {name}\n")


def group_level(vd):
    """The oscillator group for the first guesses: the level without the blocks ahead of the filter.

    Read from levels/tias_analog.spice at each run, so it follows whatever the cells
    and the level are: the PFD, pump, window, limits and reference buffer are left
    out, and the pump's DC output is a source on each control node through 6.8 kohm;
    the filter cell, the control buffer, varactors, bank, dividers, output buffer,
    bias and wires stay (wire estimates on the nets that no block reaches, the PFD's
    outputs, go too).
    """
    lines, dropped = level_without(GROUP_DROPS)
    FRONT_NETS.clear()
    FRONT_NETS.update(f"xip.{net}" for nets, _ in dropped for net in nets)
    return close_level(lines, "tias_group", vd)


FRONT_DROPS = {"vco", "coil", "varactor", "bank", "ctlbuf", "div2", "outbuf"}     # the oscillator group's own


def front_level(vd, held):
    """The blocks ahead of the oscillator group, for the whole loop's first guess on their nets.

    The level without the oscillator's own blocks (core, coil, varactors, bank, control buffer,
    div2, output buffer): each net on one of their output pins (a cell port named out...: div2's
    outputs into div15, the output buffer's into the ADC's load) is a source at its value in the
    group's operating point (held: {node: volts}), and the control pair is held as in
    group_level(). The reference path, PFD, pump, window, limits, filter, div15, bias and the
    logic's pin loads stay.
    """
    ports = {}
    for line in statements(NETLIST.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    lines, dropped = level_without(FRONT_DROPS)
    ties = set()
    for nets, cell in dropped:
        if cell not in ports:
            raise BenchError(f"$SIGNOFF_NETLIST holds no {cell} subcircuit")
        ties.update(net for net, port in zip(nets, ports[cell]) if port.startswith("out"))
    # an inner net is xip.NET in the operating point, a port of the level the deck's net
    level = {n: held.get(f"xip.{n}", held.get(n)) for n in sorted(ties)}
    missing = [n for n, v in level.items() if v is None]
    if missing:
        raise BenchError(f"the group's operating point lacks {missing}")
    sources = ("* the oscillator group's outputs at the group's operating point\n"
               + "".join(f"vfr_{n} {n} vss dc {v:.6g}\n" for n, v in level.items()))
    return close_level(lines, "tias_front", vd, sources, ties)


def deck(level, band, vd, title, start=None, shunt=False, preset=0, klu=True, held=None):
    """The whole loop (level tias_analog) or the oscillator group (tias_group) from the lock point's preset.

    start: node voltages (start_state(): the group's and the front's operating points), the whole
    loop's first guess of its operating point (.nodeset); the preset's .ic holds the filter. shunt adds 1 Tohm
    from every node to ground (1 pA at 1 V against the pump's 65 to 80 uA) for the operating
    point, with gmin stepping alone (no source stepping: with the shunt it stalled at tt). preset:
    the logic's preset level (1: the filter's preset switches hold the control pair). klu: KLU as
    the linear solver (False: ngspice's own sparse solver, the last way to an operating point).
    Level tias_front (front_level(), held: the group's operating point) is for an op alone: no
    first guess and no .ic."""
    bits = [(band >> k) & 1 for k in range(3)]
    levels = {"b0": bits[0], "b1": bits[1], "b2": bits[2], "preset": preset,
              "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1,          # trim code 8: nominal
              "pump_en": 1}        # the sequence powers the pump before it closes the loop
    logic = "".join(f"vl_{name} l_{name} 0 dc {level * VDD}\nxlb_{name} {name} l_{name} vdd 0 sg13g2_buf_1\n"
                    for name, level in levels.items())
    # the PFD's enable closes the loop; its time is set at T_OPEN (alter in closed()); the mode
    # level low (differential) but in fallback_power()'s second operating point
    logic += "vl_pfd_en l_pfd_en 0 pwl(0 0 1 0)\nxlb_pfd_en pfd_en l_pfd_en vdd 0 sg13g2_buf_1\n"
    logic += "vl_fallback l_fallback 0 pwl(0 0 1 0)\nxlb_fallback fallback l_fallback vdd 0 sg13g2_buf_1\n"
    vp, vn = VCM + vd / 2, VCM - vd / 2
    if level == "tias_group":
        inner, flags, solver = group_level(vd), "", "method=trap"
    elif level == "tias_front":
        inner, solver = front_level(vd, held), "method=trap klu"
        flags = "* the logic's input pins on the flags: a kit flip-flop input each\n" + "".join(
            f"c{k} {k} 0 2f\n" for k in FLAGS)
    else:
        inner = f'.include "{ROOT / "levels/tias_analog.spice"}"\n'
        flags = "* the logic's input pins on the flags: a kit flip-flop input each\n" + "".join(
            f"c{k} {k} 0 2f\n" for k in FLAGS)
        solver = "method=trap" + (" klu" if klu else "") + (" rshunt=1e12 srcsteps=0" if shunt else "")
    preset = {"xip.vp", "xip.vn", "xip.xflt.c1p", "xip.xflt.c1n", "xip.tank_p", "xip.tank_n"}
    state = "".join(f".nodeset v({name})={value:.6g}\n" for name, value in (start or {}).items() if name not in preset)
    load = "xld out_p out_n 0 adcload"
    if level == "tias_front":           # an op alone: no tank to kick, the control pair held by sources
        state = presets = ""
    else:
        presets = (("* first guess of the operating point: the group's and the front's\n" + state if state else "")
                   + "* preset voltages: the filter at the lock point; a kick starts the tank\n"
                   + f".ic v(xip.vp)={vp:.5f} v(xip.vn)={vn:.5f} v(xip.xflt.c1p)={vp:.5f} v(xip.xflt.c1n)={vn:.5f}\n"
                   + f".ic v(xip.tank_p)={vn + 0.1:.4f} v(xip.tank_n)={vn - 0.1:.4f}\n")
    return f"""* loop bench: {title}, band {band}, vd {vd:.4f}
{includes()}
{inner}
vdd vdd 0 dc {{vdd}}
* the logic's register outputs through kit buffers
{logic}
* reference: 200 MHz, 60 ps edges, 50 ohm source; its delay is moved at T_OPEN
vrs rs 0 pulse(0 {{vdd}} 1n 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g})
rrs rs ref_in 50
xip ref_in out_p out_n b0 b1 b2 fallback preset pump_en pfd_en trim0 trim1 trim2 trim3
+ ph_ok lim_hi lim_lo cm_hi cm_lo fb vdd 0 {level}
{load}
{flags}
{presets}.options {solver}
.end
"""


def vectors(names):
    """The node voltages and currents that expressions such as v(a)-v(b) read, for `save`."""
    return " ".join(dict.fromkeys(re.findall(r"[vi]\([^)]*\)", " ".join(names))))


# the whole loop's ways to an operating point, in order: (shunt, KLU, the run's name tag)
OP_TRIES = ((False, True, ""), (True, True, "s"), (False, False, "n"))
OPTRAN_SHORT = "optran 1 1 1 1n 1n 0"      # ngspice's transient op cut to 1 ns: it ends at once, unsettled


# the oscillator group's ways to its operating point, in order: (the run's name tag, shunt, .nodeset
# from a first guess: an earlier group run's operating point where there is one, else the deck's
# transient's first point, initial_point())
GROUP_OP_WAYS = (("", False, False), ("s", True, False), ("i", False, True), ("j", True, True))
TRANSIENT_OP = "Transient op started"       # ngspice's note: Newton, gmin and source stepping missed the op
OPTRAN_HELD = "optran 1 1 1 10n 1u 0"       # ngspice's transient op cut to 1 us, a tenth of its default


def initial_point(name, text, vd):
    """The node voltages of the group deck's transient's first point ({node: volts}): its operating
    point with the preset's .ic held, the filter at the lock point and the tank's both sides at vn
    (not kicked), which ngspice finds where the op alone is missed; the tank held, its transient op
    (cut to 1 us) cannot oscillate. A run of two time steps; nodes inside devices, branch currents
    and the tank's are left out."""
    vn = VCM - vd / 2
    text, n = re.subn(r"(?m)^\.ic v\(xip\.tank_p\)=\S+ v\(xip\.tank_n\)=\S+$",
                      f".ic v(xip.tank_p)={vn:.5f} v(xip.tank_n)={vn:.5f}", text)
    if n != 1:
        raise BenchError(f"{name}: no .ic line of the tank to set")
    cpu = ngspice(name, text.replace("\n.end\n", f"\n.control\n{OPTRAN_HELD}\nsave all\n"
                                     f"tran {STEP:.4g} {2 * STEP:.4g} 0 {STEP:.4g}\n"
                                     f"set wr_vecnames\nwrdata {name}.txt all\n.endc\n.end\n"))
    rows = (WORK / f"{name}.txt").read_text().split("\n")
    names, first = rows[0].split(), rows[1].split()
    if len(names) != len(first):
        raise BenchError(f"{name}.txt: {len(names)} names against {len(first)} values")
    point = {}
    for node, value in zip(names, first):
        node = node.lower()
        node = node[2:-1] if node.startswith("v(") else node
        if node == "time" or "#" in node or node.startswith(("xip.tank_", "xip.xcoil.")):
            continue
        point[node] = float(value)
    return point, cpu


def group_op_deck(text, shunt, guess):
    """The group's deck for one of GROUP_OP_WAYS: shunt adds 1 Tohm from every node to ground (1 pA
    at 1 V); guess ({node: volts}) a .nodeset of each node."""
    if shunt:
        if ".options method=trap\n" not in text:
            raise BenchError("no '.options method=trap' line to add the shunt to")
        text = text.replace(".options method=trap\n", ".options method=trap rshunt=1e12\n")
    if guess:
        text = text.replace("\n.options ", "\n* first guess of the operating point\n" + "".join(
            f".nodeset v({node})={value:.6g}\n" for node, value in guess.items()) + ".options ", 1)
    return text


def batch(name, text, tstop, saves, out, op=None, vd=None, start=None):
    """Run a deck in batch: tran to tstop, write the vectors saves; return CPU seconds. With op (the
    oscillator group's runs, at vd), the operating point's node voltages are printed to that file
    first, and the deck is taken in the first of GROUP_OP_WAYS whose op alone, ngspice's transient op
    cut to 1 ns, Newton, gmin or source stepping finds: as it is; with 1 Tohm from every node to
    ground; then each again from a first guess (start: an earlier group run's node voltages, else
    initial_point()'s). ngspice's own transient op on the op alone, the tank free to oscillate, ran
    over 25 CPU-minutes at fast without the shunt and 47 with it (doc/failures/loop-group-op-fast.md,
    loop-group-shunt-hang.md): where every way misses, the bench fails."""
    cpu = 0.0
    if op:
        guess = start
        for k, (tag, shunt, guessed) in enumerate(GROUP_OP_WAYS):
            if guessed and guess is None:
                guess, seconds = initial_point(f"{name}_first", text, vd)
                cpu += seconds
            deck = group_op_deck(text, shunt, guess if guessed else None)
            probe = f"{name}_op{tag}"
            cpu += ngspice(probe, deck.replace("\n.end\n", f"\n.control\n{OPTRAN_SHORT}\nop\n.endc\n.end\n"))
            if TRANSIENT_OP not in (WORK / f"{probe}.log").read_text(errors="replace"):
                break
            if k == len(GROUP_OP_WAYS) - 1:
                raise BenchError(f"{name}: no operating point: Newton, gmin and source stepping missed it as the "
                                 f"deck is, with the shunt, and from a first guess with and without it; see {probe}.log")
            nxt = GROUP_OP_WAYS[k + 1]
            print(f"note: {name}: the operating point needs " + " and ".join(
                ["the shunt"] * nxt[1] + ["a first guess"] * nxt[2]) + " (gmin and source stepping missed it)")
        text = deck
    first = f"op\nprint all > {op}\n" if op else ""
    seconds = ngspice(name, text.replace("\n.end\n", f"""
.control
{first}save {vectors(saves)}
tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g}
set wr_singlescale
set wr_vecnames
wrdata {out} {' '.join(saves)}
.endc
.end
"""))
    return cpu + seconds


# ---------------------------------------------------------------- 1. band, 2. first guess of the lock point

TANK = "v(xip.tank_p)-v(xip.tank_n)"


def group_run(name, band, vd, tstop, start, op=None, guess=None):
    """The oscillator group's tank frequency after start (and its operating point printed to op;
    guess: an earlier run's node voltages, a first guess where the op needs one: batch())."""
    out = WORK / f"{name}.txt"
    cpu = batch(name, deck("tias_group", band, vd, "oscillator group"), tstop, [TANK], out.name, op, vd, guess)
    data = m.read_wrdata(out, [TANK])
    edges = m.crossings(data["time"], data[TANK], 0.0)
    edges = edges[edges > start]
    if len(edges) < 10:
        raise BenchError(f"{name}: the tank did not oscillate ({len(edges)} cycles after {start * 1e9:.1f} ns)")
    return m.frequency(edges), cpu


def choose_band():
    """From band 4, step towards N x f_ref (frequency falls as the code rises) until it is crossed.

    8 ns a band at vd = 0.40 V (the frequency after 4 ns, unsettled: a choice of band
    only), and df/dvd from a second point 50 mV higher in the chosen band.
    """
    target, found, cpu = N * F_REF, {}, 0.0
    band = int(os.environ.get("TIAS_LOOP_BAND", "4"))          # design runs may start elsewhere
    fixed = os.environ.get("TIAS_LOOP_LOCK_BAND")             # design runs by hand: this band, no search
    for _ in range(0 if fixed else 8):                         # bounded by the eight bands
        found[band], seconds = group_run(f"band{band}", band, VD_PRESET, 8e-9, 4e-9)
        cpu += seconds
        step = 1 if found[band] > target else -1
        if band + step not in range(8) or band + step in found:
            break
        band += step
    if fixed:
        band = int(fixed)
        found[band], seconds = group_run(f"band{band}", band, VD_PRESET, 8e-9, 4e-9)
        cpu += seconds
    band = min(found, key=lambda b: abs(found[b] - target))
    high, seconds = group_run("band_slope", band, VD_PRESET + 0.05, 8e-9, 4e-9)
    slope = (high - found[band]) / 0.05
    return band, found, slope, cpu + seconds


def first_guess(band, vd, slope):
    """vd at which the settled oscillator group runs at N x f_ref: runs of T_OPEN, frequency over
    the last OPEN_WINDOW, one secant step (at most two runs)."""
    target, cpu, points = N * F_REF, 0.0, []
    for index in range(2):
        guess = read_op(WORK / "group_op.txt") if index else None
        f, seconds = group_run(f"group{index}", band, vd, T_OPEN, T_OPEN - OPEN_WINDOW, "group_op.txt", guess)
        cpu += seconds
        points.append((vd, f))
        if abs(f - target) < 0.3e6:
            break
        if index == 1 and points[1][0] != points[0][0]:
            slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        vd = vd + (target - f) / slope
    if slope >= 0:
        raise BenchError(f"df/dvd is {slope / 1e6:.0f} MHz/V in band {band}: the sign chain needs it negative")
    return vd, slope, cpu


RESISTORS = {"rppd", "rsil", "rhigh"}      # the kit's resistors (subcircuits of one OSDI device)


def resistor_nodes():
    """The whole loop's nets that only the kit's resistors touch (a ladder's inner taps): KLU
    holds no diagonal entry for them, so they take no .ic."""
    cells = {}
    for text in (NETLIST.read_text(), (ROOT / "levels/tias_analog.spice").read_text()):
        name = None
        for line in statements(text):
            words = [w for w in line.split() if "=" not in w]
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                cells[name] = ([w.lower() for w in words[2:]], [])
            elif head.startswith(".ends"):
                name = None
            elif name and head[0] in "xcrlmdvie":
                nodes = [w.lower() for w in (words[1:-1] if head[0] == "x" else words[1:3])]
                kind = words[-1].lower() if head[0] == "x" else head[0]
                cells[name][1].append((head, nodes, kind))
    found = set()

    def walk(cell, prefix):
        ports, elements = cells[cell]
        touched = {}
        for _, nodes, kind in elements:
            for node in nodes:
                touched.setdefault(node, set()).add(kind in RESISTORS)
        found.update(prefix + n for n, kinds in touched.items() if kinds == {True} and n not in ports and n != "0")
        for inst, _, kind in elements:
            if inst[0] == "x" and kind in cells:
                walk(kind, f"{prefix}{inst}.")

    walk("tias_analog", "xip.")
    if "adcload" in cells:
        walk("adcload", "xld.")
    return found


def read_op(path):
    """Node voltages printed by `print all` after an operating point: {node: volts}, the nodes
    inside devices (names with '#') and branch currents left out."""
    if not path.is_file():
        raise BenchError(f"no operating point in {path}")
    out = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        try:
            out[words[0].lower()] = float(words[2])
        except ValueError:
            raise BenchError(f"{path}: not a number in {line!r}") from None
    if not {"xip.vp", "xip.vn"} <= set(out):
        raise BenchError(f"{path} lacks the control pair: not an operating point of the level")
    return out


def start_state(group, front=None):
    """The whole loop's first guess of its operating point: the group's (group_op.txt), every node
    it shares with the whole loop less the nets of the blocks it leaves out (it leaves their bias
    lines and pins unloaded or open), nets held by sources, and those that only kit resistors
    touch (KLU holds no diagonal entry for them); with front (front_op.txt: front_op()), the
    blocks ahead of the group on the nets that the group's leaves out, the same kinds left out."""
    skip = resistor_nodes()

    def kept(n):
        return not (n in skip or n in ("vdd", "rs", "ref_in") or n.startswith(("l_", "xip.grp_", "xip.vfr_")))

    state = {n: v for n, v in read_op(group).items() if kept(n) and not (n in FRONT_NETS or n in FLAGS)}
    if front is not None:
        state |= {n: v for n, v in read_op(front).items() if kept(n) and n not in state}
    return state


def front_op(band, vd, group):
    """The operating point of the blocks ahead of the oscillator group (front_level(): the group's
    outputs held at the group's operating point), printed to front_op.txt for start_state(); returns
    (its path, CPU seconds), or (None, CPU seconds) where ngspice finds none: the whole loop then
    starts from the group's alone."""
    text = deck("tias_front", band, vd, "the blocks ahead of the oscillator group", held=read_op(group))
    out = WORK / "front_op.txt"
    out.unlink(missing_ok=True)
    before = os.times()
    try:
        ngspice("front_op", text.replace("\n.end\n", f"\n.control\nop\nprint all > {out.name}\n.endc\n.end\n"))
    except BenchError as error:
        print(f"front_op: no operating point ({error}); the whole loop starts from the group's alone",
              file=sys.stderr, flush=True)
        out = None
    after = os.times()
    return out, (after.children_user - before.children_user) + (after.children_system - before.children_system)


# ---------------------------------------------------------------- 3. the whole loop

NAMES = ["v(xip.ref)", "v(fb)", "v(out_p)-v(out_n)", "v(xip.vp)-v(xip.vn)", "v(xip.vp)", "v(xip.vn)",
         "i(vdd)", "v(xip.xflt.c1p)-v(xip.xflt.c1n)"]


def edges_so_far(pipe, file="edges.txt"):
    pipe.do(f"wrdata {file} v(xip.ref) v(fb)")
    data = m.read_wrdata(WORK / file, ["v(xip.ref)", "v(fb)"])
    half = VDD / 2
    return m.crossings(data["time"], data["v(xip.ref)"], half), m.crossings(data["time"], data["v(fb)"], half), data["time"][-1]


def open_frequency(fb, t_end):
    """N times the feedback's frequency over the open phase's last OPEN_WINDOW."""
    edges = fb[(fb > t_end - OPEN_WINDOW) & (fb <= t_end)]
    if len(edges) < 3:
        raise BenchError(f"only {len(edges)} feedback edges in the open phase's last {OPEN_WINDOW * 1e9:.0f} ns")
    return N * m.frequency(edges)


def start_whole(name, band, vd, tstop, state):
    """The whole loop started from its operating point and run to T_OPEN.

    The operating point is sought from the group's and the front's node voltages (state:
    start_state()) by Newton, gmin and source stepping; where that fails (an ngspice error before
    the first time step: the slow corner at -40 C from the group's alone), once more with the
    shunt and gmin stepping alone; where that fails too, once more without the shunt on ngspice's
    own sparse solver in place of KLU (whose transient operating point may miss the .ic values:
    the fast corner from the group's alone, doc/failures/loop-op-fast-klu.md). A start away from
    the preset is an error, never a retry."""
    for k, (shunt, klu, tag) in enumerate(OP_TRIES):
        pipe = Pipe(name + tag, deck("tias_analog", band, vd, "whole loop on transistors", state, shunt, klu=klu))
        try:
            pipe.do("set wr_singlescale", "set wr_vecnames", f"save {vectors(NAMES)}",
                    f"stop when time > {T_OPEN:.6g}", f"tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g}")
        except BenchError as error:
            pipe.kill()
            last = k == len(OP_TRIES) - 1
            if last or "operating point could not be simulated" not in str(error) and "op failed" not in str(error):
                raise
            nxt = "with the shunt" if OP_TRIES[k + 1][0] else "on the sparse solver"
            print(f"{name}{tag}: no operating point ({error}); {nxt}", file=sys.stderr, flush=True)
            continue
        except BaseException:
            pipe.kill()
            raise
        break
    try:
        pipe.do("wrdata start.txt v(xip.vp)-v(xip.vn)")
        data = m.read_wrdata(WORK / "start.txt", ["v(xip.vp)-v(xip.vn)"])
        preset_taken(data["time"], data["v(xip.vp)-v(xip.vn)"], vd)
    except BaseException:
        pipe.kill()
        raise
    return pipe


def open_phase(band, vd, slope, state):
    """Start the whole loop and run its open phase until it runs within OPEN_TOL of N x f_ref at T_OPEN.

    Each start is the whole deck with the PFD held in reset; when its frequency over the
    last OPEN_WINDOW misses, the start ends and the next one takes vd by a secant step
    (design review L1), at most STARTS starts. Returns the running pipe of the last.
    """
    target, points, cpu = N * F_REF, [], 0.0
    tstop = T_OPEN + (CYCLES_MAX + 4) * T_REF
    for index in range(STARTS):
        pipe = start_whole(f"closed{index}", band, vd, tstop, state)
        try:
            ref, fb, now = edges_so_far(pipe)
            f = open_frequency(fb, now)
        except BaseException:
            pipe.kill()
            raise
        points.append((vd, f))
        early = open_frequency(fb, now - OPEN_WINDOW)
        print(f"start {index}: vd {vd:.4f} V, open-phase error {(f - target) / 1e6:.3f} MHz "
              f"({(early - target) / 1e6:.3f} MHz in the window before)", file=sys.stderr, flush=True)
        if abs(f - target) <= OPEN_TOL or index == STARTS - 1:
            return pipe, (ref, fb, now), f, vd, len(points), cpu
        cpu += pipe.close()
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        if slope >= 0:
            raise BenchError(f"df/dvd is {slope / 1e6:.0f} MHz/V near vd {vd:.3f}: the sign chain needs it negative")
        vd = vd + (target - f) / slope
    raise BenchError("no start")      # not reached: the last start returns


def closed(band, vd, slope, state):
    """The whole loop from the first guess state: open phase, closing at T_OPEN, then until settled
    or the cap."""
    pipe, (ref, fb, now), open_f, vd, starts, cpu = open_phase(band, vd, slope, state)
    try:
        # aim: the feedback edge two periods after the last one, less the initial phase error
        period = np.mean(np.diff(fb[-4:]))
        aim = fb[-1] + 2 * period - PHASE0
        shift = aim - ref[-1]
        delay = 1e-9 + shift - T_REF * np.floor(shift / T_REF)
        # the enable 1 ns ahead of that reference edge. For a closing from more than half a cycle
        # the feedback edge before it is near: the enable then comes a tenth of that gap after the
        # reference edge at the pins, so that the PFD's reset is released after the earlier
        # feedback edge has passed its input stages and before the reference edge has (at slow,
        # -40 C, an enable 0.25 ns after that feedback edge let the PFD take it first:
        # doc/failures/loop-s1-enable.md)
        t_en = aim - 1e-9 if PHASE0 < T_REF / 2 else aim + (T_REF - PHASE0) / 10
        pipe.do(f"alter @vrs[pulse] = [ 0 {VDD} {delay:.6e} 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g} ]",
                f"alter @vl_pfd_en[pwl] = [ 0 0 {t_en:.6e} 0 {t_en + 50e-12:.6e} {VDD} ]")
        # settling checks: stop just after the n-th reference edge's feedback edge
        n = CYCLES_FIXED or CYCLES_MIN
        while True:
            pipe.do("delete all", f"stop when time > {aim + (n - 0.25) * T_REF:.6e}", "resume")
            ref, fb, now = edges_so_far(pipe)
            ref = ref[(ref > aim - T_REF / 4) & (ref < now - T_REF / 2)]
            ref_t, offsets = m.pair_offsets(ref, fb, T_REF)
            offsets = unwrap(offsets)
            if len(offsets) != n:
                raise BenchError(f"{len(offsets)} reference cycles after the enable at the check after {n}")
            drift = m.settle_drift(offsets)
            print(f"check: {n} cycles, mean of the last ten {np.mean(offsets[-10:]) * 1e12:.2f} ps, "
                  f"drift {drift * 1e12:.2f} ps", file=sys.stderr, flush=True)
            if CYCLES_FIXED or abs(drift) <= SETTLE_PS * 1e-12 or n >= CYCLES_MAX:
                break
            n += CHECK_EVERY
        pipe.do("delete all", f"wrdata closed.txt {' '.join(NAMES)}", "rusage time totiter accept rejected")
        cpu += pipe.close()
    finally:
        pipe.kill()
    return open_f, vd, starts, t_en, ref_t, offsets, drift, cpu


def preset_state(band, vd, mode, level, fallback):
    """The whole loop's first guess for fallback_power()'s operating point in one mode: the
    oscillator group's and then the front's operating points at the preset high in that mode
    (level: the mode pin's level), as start_state() takes them ({node: volts}), with the CPU
    seconds. start_state()'s group and front ops are at the preset low: the preset's logic, the
    filter's switches and their drivers sit there at the other rail, and at fast from that guess
    Newton, gmin and source stepping all missed the whole deck's op with the preset high
    (doc/failures/loop-fallback-op-fast.md). The group's op is tried once more from the group's op
    at the preset low (group_op.txt); where either op here is missed (ngspice's transient op, cut
    to 1 ns), the guess is fallback (start_state()'s) and the note says so."""
    before = os.times()
    alter = f"alter @vl_fallback[pwl] = [ 0 {level} 1 {level} ]\n" if level else ""
    found = None
    group, front = WORK / f"group_op_preset_{mode}.txt", WORK / f"front_op_preset_{mode}.txt"
    runs = ((f"group_op_preset_{mode}", group, lambda: deck("tias_group", band, vd, f"oscillator group at the preset, {mode} mode", preset=1)),
            (f"front_op_preset_{mode}", front, lambda: deck("tias_front", band, vd, f"the blocks ahead of the oscillator group at the preset, {mode} mode",
                                                             held=read_op(group), preset=1)))
    for name, out, text in runs:
        out.unlink(missing_ok=True)
        control = f"\n.control\n{OPTRAN_SHORT}\n{alter}op\nprint all > {out.name}\n.endc\n.end\n"
        ngspice(name, text().replace("\n.end\n", control))
        if name.startswith("group") and TRANSIENT_OP in (WORK / f"{name}.log").read_text(errors="replace"):
            # once more from the group's op at the preset low (at fast, vd 0.37502 V, missed without)
            name += "i"
            ngspice(name, group_op_deck(text(), False, read_op(WORK / "group_op.txt")).replace("\n.end\n", control))
        if TRANSIENT_OP in (WORK / f"{name}.log").read_text(errors="replace"):
            print(f"{name}: no operating point (Newton, gmin and source stepping missed it); the whole loop's "
                  f"{mode} op starts from the group's and the front's at the preset low", file=sys.stderr, flush=True)
            break
    else:
        found = start_state(group, front)
    after = os.times()
    return (found if found is not None else fallback), (after.children_user - before.children_user) + (after.children_system - before.children_system)


def fallback_power(band, vd, state):
    """The supply power that fallback adds to differential mode: the whole deck's operating point
    with the preset high in differential mode (the filter's switches hold vp and vn at the
    ladder's vps and vns) and again with the mode level high (the control buffer and window off,
    vn held at vss by the filter's fallback switch, vp at the fallback preset level); the PFD in
    reset, the pump enabled. Returns (fallback less differential in W, CPU seconds). Each mode's
    operating point is a run of its own: where one fails, once more with the shunt and then on the
    sparse solver (start_whole()); a third failure is the bench's. A try whose op only ngspice's
    transient op finds (cut to 1 ns, so it ends at once) has failed: at fast that transient op,
    the tank free to oscillate, ran over 9 CPU-minutes without ending. The first guess of each
    mode's op is the group's and the front's at the preset high in that mode (preset_state());
    state (start_state()'s, the preset low) where those are missed."""
    logs, before = "", os.times()
    for mode, level in (("differential", 0), ("fallback", VDD)):
        guess, _ = preset_state(band, vd, mode, level, state)     # its CPU is in this call's
        control = (f"\n.control\n{OPTRAN_SHORT}\nset numdgt=8\n" + (f"alter @vl_fallback[pwl] = [ 0 {level} 1 {level} ]\n" if level else "")
                   + f"op\necho @fallback-op {mode}\nprint i(vdd)\n.endc\n.end\n")
        for k, (shunt, klu, tag) in enumerate(OP_TRIES):
            text = deck("tias_analog", band, vd, f"whole loop at its preset, {mode} mode", guess, shunt, preset=1, klu=klu)
            name = f"fallback_{mode}{tag}"
            try:
                ngspice(name, text.replace("\n.end\n", control))
                if "Transient op started" in (WORK / f"{name}.log").read_text(errors="replace"):
                    raise BenchError("Newton, gmin and source stepping missed it (ngspice's transient op, cut short)")
            except BenchError as error:
                if k == len(OP_TRIES) - 1:
                    raise
                print(f"{name}: no operating point ({error}); once more", file=sys.stderr, flush=True)
                continue
            logs += (WORK / f"{name}.log").read_text(errors="replace")
            break
    after = os.times()
    return fallback_delta(logs), (after.children_user - before.children_user) + (after.children_system - before.children_system)


def fallback_delta(log):
    """Fallback's supply power less differential mode's, from fallback_power()'s echoed supply
    currents (ngspice's i(vdd): negative when the deck draws current)."""
    found = dict(re.findall(r"(?m)^@fallback-op (differential|fallback)\s*\n\s*i\(vdd\) = (\S+)\s*$", log))
    try:
        diff, fall = float(found["differential"]), float(found["fallback"])
    except (KeyError, ValueError):
        raise BenchError(f"fallback operating points: supply currents not read ({found})") from None
    if not (diff < 0 and fall < 0):
        raise BenchError(f"fallback operating points: the deck draws no current ({diff}, {fall} A)")
    return (diff - fall) * VDD


def unwrap(offsets):
    """The phase errors as the PFD sees them: each reference edge's nearest feedback edge, less a
    whole reference period wherever the error passes half a period, counted from the last
    (settled) cycle back. A closing from less than half a period reads as paired."""
    return np.unwrap(np.asarray(offsets, float)[::-1], period=T_REF)[::-1]


def preset_taken(t, vd_wave, vd):
    """The run must start from the preset: vd over 1 to 3 ns within 20 mV of the set vd.

    When gmin and source stepping fail, ngspice's last way to an operating point (the
    transient op) can settle without the .ic values (doc/failures/loop-op-preset.md).
    """
    start = float(np.mean(np.interp(np.linspace(1e-9, 3e-9, 501), t, vd_wave)))
    if abs(start - vd) > 0.02:
        raise BenchError(f"the whole loop started at vd {start:.4f} V, not the preset {vd:.4f} V: "
                         "its operating point did not take the .ic values")
    return start


def filter_nodes():
    """C1's nodes, read from the filter subcircuit: the bench presets and reads c1p and c1n."""
    text = NETLIST.read_text()
    body = re.search(r"(?ims)^\.subckt\s+filter\b(.*?)^\.ends", text)
    if not body:
        raise BenchError("$SIGNOFF_NETLIST holds no filter subcircuit")
    names = {n.lower() for n in re.findall(r"\b(c1[pn]\w*)\b", body[1], re.I)}
    if names != {"c1p", "c1n"}:
        raise BenchError(f"the filter's C1 nodes are {sorted(names)}; the bench presets and reads c1p and c1n")


def pfd_inputs():
    """The PFD's first-stage outputs on its ref and fb inputs, as whole-loop vectors: the devices
    whose gate is the port that the level wires to ref (fb), their drains, read from the level and
    the pfd subcircuit."""
    inst = ports = None
    for line in statements((ROOT / "levels/tias_analog.spice").read_text()):
        words = [w for w in line.split() if "=" not in w]
        if words and words[0].lower().startswith("x") and words[-1].lower() == "pfd":
            inst, ports = words[0].lower(), [w.lower() for w in words[1:-1]]
    body = re.search(r"(?ims)^\.subckt\s+pfd\b(.*?)^\.ends", NETLIST.read_text())
    if inst is None or not body:
        raise BenchError("no pfd instance in the level or no pfd subcircuit in $SIGNOFF_NETLIST")
    lines = statements(body[1])
    cell_ports = [w.lower() for w in lines[0].split() if "=" not in w]
    out = []
    for net in ("ref", "fb"):
        port = cell_ports[ports.index(net)]
        drains = {ln.split()[1].lower() for ln in lines[1:]
                  if len(ln.split()) > 5 and ln.split()[2].lower() == port and "nmos" in ln.lower()}
        if len(drains) != 1:
            raise BenchError(f"the pfd's {port} input drives {sorted(drains)}: one first stage expected")
        out.append(f"v(xip.{inst}.{drains.pop()})")
    return out


def pfd_skew(t, data, probes, t_end):
    """How much later the PFD's first stage answers fb's rising edge than ref's, over the open
    phase's last OPEN_WINDOW (the loop open: the same edges, no pulses): the PFD's own view of
    the phase error less the one at its pins (model.agreement, pfd.skew_s)."""
    half = VDD / 2
    delays = []
    for pin, stage in zip(("v(xip.ref)", "v(fb)"), probes):
        rise = m.crossings(t, data[pin], half)
        fall = m.crossings(t, data[stage], half, rising=False)
        rise = rise[(rise > t_end - OPEN_WINDOW) & (rise < t_end - 1e-9)]
        d = [fall[fall > r][0] - r for r in rise if np.any(fall > r)]
        if len(d) < 3 or max(d) > T_REF / 4:
            raise BenchError(f"the PFD's first stage on {pin} does not answer its edges in the open phase")
        delays.append(float(np.mean(d)))
    return delays[1] - delays[0]


def model_agreement(band, vd, ferr0, offsets, skew=0.0):
    """The model (model/) from the same state at closing, against the measured phase errors.

    Returns (step_err_pct, the model's offsets, CPU seconds of its block runs, the figure without
    the PFD's input skew), or None
    when the project has no model package yet (the row then has no figure and stays
    pending). Any other failure is the bench's: it raises.
    """
    try:
        from model import agreement, characterise
    except ImportError as error:
        print(f"note: no model to compare with ({error})", file=sys.stderr)
        return None
    before = os.times()
    params = characterise.measure_loop_inputs(HEADER, NETLIST, WORK / "model", band)
    params["pfd"]["skew_s"] = skew
    # the model's Plant() starts in band 3 before set_lock_state() moves it to the lock band,
    # and the loop inputs hold the lock band alone: band 3's empty slot takes the lock band's
    # row for that start only (the comparison runs in the lock band)
    for rows in params["tuning"]["f_hz"].values():
        if rows[3] is None:
            rows[3] = rows[band]
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    pct, model_offsets = agreement.step_error_pct(params, band, vd, F_REF, float(offsets[0]), ferr0,
                                                  [float(x) for x in offsets])
    params["pfd"]["skew_s"] = 0.0
    pct0, _ = agreement.step_error_pct(params, band, vd, F_REF, float(offsets[0]), ferr0, [float(x) for x in offsets])
    return pct, model_offsets, seconds, pct0


def plot(measured, modelled, pct, corner):
    """doc/plots/lock_transient_<corner>.png: the transistor loop's phase error and the model's (by hand)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=90)
    ax.plot(np.arange(len(measured)), np.asarray(measured) * 1e12, "o-", ms=3, label="transistors (loop bench)")
    ax.plot(np.arange(len(modelled)), np.asarray(modelled, float) * 1e12, "s--", ms=3, label="model, same start")
    ax.set_xlabel("reference cycle after the enable")
    ax.set_ylabel("t_fb - t_ref (ps)")
    ax.set_title(f"Phase step at {corner}, schematic: largest difference {pct:.1f} % of the largest error", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc" / "plots" / f"lock_transient_{corner}.png"
    fig.savefig(out)
    print(f"note: drew {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", action="store_true", help="draw doc/plots/lock_transient_<corner>.png (by hand)")
    args = parser.parse_args()
    setup()
    filter_nodes()
    probes = pfd_inputs()
    NAMES.extend(probes)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "loop_figures.txt").unlink(missing_ok=True)
    cpu = {}
    band, table, slope, cpu["band"] = choose_band()
    if slope >= 0:
        raise BenchError(f"df/dvd is {slope / 1e6:.0f} MHz/V in band {band}: the sign chain needs it negative")
    target = N * F_REF
    vd0 = VD_PRESET + (target - table[band]) / slope
    vd, slope, cpu["guess"] = first_guess(band, vd0, slope)
    front, cpu["front"] = front_op(band, vd, WORK / "group_op.txt")
    state = start_state(WORK / "group_op.txt", front)
    open_f, vd, starts, t_en, ref_t, offsets, drift, cpu["loop"] = closed(band, vd, slope, state)
    data = m.read_wrdata(WORK / "closed.txt", NAMES)
    t = data["time"]
    preset_taken(t, data["v(xip.vp)-v(xip.vn)"], vd)
    offset0 = offsets[0]
    mean, pp = m.last_cycles(ref_t, offsets, 10)
    start, stop = ref_t[-11], ref_t[-1]
    out_edges = m.crossings(t, data["v(out_p)-v(out_n)"], 0.0)
    count = m.count_periods(out_edges, start, stop)
    f_out = count / (out_edges[m.nearest_edge(out_edges, stop)] - out_edges[m.nearest_edge(out_edges, start)])
    ripple = m.tone_amplitude(t, data["v(xip.vp)"], 2 * f_out, start, stop)
    # the first correction: change of C1's differential voltage (it integrates the pump's
    # net charge) over the first enabled cycle, net of its drift over the four cycles before
    ok, change = m.correction_sign_ok(t, data["v(xip.xflt.c1p)-v(xip.xflt.c1n)"], ref_t[0], T_REF, offset0,
                                      np.sign(slope), before=4)
    skew = pfd_skew(t, data, probes, t_en)
    power = m.mean_power(t, -data["i(vdd)"], VDD, start, stop)
    closing = t >= t_en
    vn_peak = float(np.max(data["v(xip.vn)"][closing]))
    vd_end = float(np.mean(np.interp(np.linspace(start, stop, 2000), t, data["v(xip.vp)-v(xip.vn)"])))
    delta, cpu["fallback"] = fallback_power(band, vd, state)
    cpu["total"] = sum(cpu.values())
    figures = {"phase_err_ps": f"{abs(mean) * 1e12:.3f}", "phase_err_signed_ps": f"{mean * 1e12:.3f}",
               "phase_pp_ps": f"{pp * 1e12:.3f}", "count_err": f"{count - 10 * N}", "correction_ok": f"{ok}",
               "power_mw": f"{power * 1e3:.3f}", "open_ferr_mhz": f"{(open_f - target) / 1e6:.3f}",
               "settle_drift_ps": f"{abs(drift) * 1e12:.3f}", "cycles_run": f"{len(ref_t)}",
               "vp_2f_mv": f"{ripple * 1e3:.3f}", "initial_phase_ps": f"{offset0 * 1e12:.2f}",
               "first_dc1_uv": f"{change * 1e6:.3f}", "starts": f"{starts}", "lock_band": f"{band}",
               "vd_preset_v": f"{vd:.4f}", "vd_lock_v": f"{vd_end:.4f}", "kvco_mhz_per_v": f"{slope / 1e6:.1f}",
               "vn_peak_v": f"{vn_peak:.4f}", "pfd_skew_ps": f"{skew * 1e12:.2f}",
               "power_fallback_mw": f"{(power + delta) * 1e3:.3f}", "fallback_delta_mw": f"{delta * 1e3:.3f}",
               "steps_per_cycle": f"{STEPS}"}
    figures |= {f"cpu_{name}_s": f"{seconds:.1f}" for name, seconds in cpu.items()}
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    print(text, end="", flush=True)
    np.savetxt(WORK / "phase.csv", np.column_stack([ref_t, offsets]), delimiter=",", header="t_ref_s,offset_s")
    agreement = model_agreement(band, vd, open_f - target, offsets, skew)
    if agreement:
        pct, model_offsets, seconds, pct0 = agreement
        more = f"step_err_pct = {pct:.2f}\nstep_err_noskew_pct = {pct0:.2f}\ncpu_model_s = {seconds:.1f}\n"
        print(more, end="")
        text += more
        if args.plot:
            plot(offsets, model_offsets, pct, WORK.name if os.environ.get("SIGNOFF_CORNER") is None
                 else os.environ["SIGNOFF_CORNER"])
    # written last, only when every figure is measured: `make loop` reads it as the bench's own success
    (WORK / "loop_figures.txt").write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, m.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        cpu_time.report()
        sys.exit(1)
    cpu_time.report()
