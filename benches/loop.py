#!/usr/bin/env python3
"""Loop bench: Tias's whole loop on transistors at one corner (sign-off bench `loop`).

Every analog block is a transistor subcircuit (levels/tias_analog.spice over the
cells in $SIGNOFF_NETLIST, models and corner from $SIGNOFF_HEADER). The logic's
outputs are preset codes through kit buffers; the reference is a 200 MHz pulse
with real edges from a 50 ohm source; the output drives the ADC's clock input
(adcload). No ideal source, switch, delay or amplifier stands in or between the
analog blocks: sources appear only as the supply, the reference generator and the
logic's register levels ahead of the kit buffers.

Runs:
1. band: the oscillator group alone, with its real loads and the control pair fed
   through the filter's 6.8 kohm, at vd = 0.40 V (the search preset) in every band
   (8 ns each): the band nearest N x f_ref at mid-tuning, and its gain df/dvd.
2. settle: the same group in that band for 100 ns at the vd that the gain predicts;
   its frequency over the last 30 ns (after the control pair and tail settle from the
   tank's start) corrects vd to the lock point.
3. closed: the whole loop from that vd (filter preset by .ic), the PFD held in reset
   by its enable. At T_OPEN the run stops; the deck measures where the feedback and
   reference edges fall, moves the reference source's delay so that its edge at the
   PFD leads a feedback edge by 100 ps, sets the PFD's enable 1 ns before that edge,
   and resumes for CYCLES reference cycles. The feedback edges before T_OPEN also
   give the open-loop frequency error, printed as open_ferr_mhz.

Prints phase_err_ps (magnitude of the mean ref-to-fb edge offset over the last ten
reference cycles), phase_pp_ps, count_err (output cycles over those ten cycles less
10 N), correction_ok (1 when vd's change over the first enabled cycle reduces the
initial phase error), power_mw (mean supply power over the last ten cycles), and
notes: the band, vd at lock, the CPU seconds of each run. Exits non-zero when a
simulation fails or a figure can't be measured.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import measure as m  # noqa: E402

N = 30
F_REF = 200e6
T_REF = 1 / F_REF
PHASE0 = 100e-12        # initial phase error: the reference leads the feedback by 100 ps
VCM = 0.50              # control common mode (Tias architecture, section 4)
VD_PRESET = 0.40        # search preset
CYCLES = int(os.environ.get("TIAS_LOOP_CYCLES", "80"))   # design runs by hand may set fewer
T_OPEN = 70e-9          # open-loop time before the loop closes: the tank and control pair settle
STEP = 1 / (N * F_REF) / 40          # 40 time steps a 6 GHz cycle: every run of this bench uses the same


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff, or set it as sign-off does")
    return value


HEADER = NETLIST = WORK = VDD = FILTER_NODES = None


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
    bad = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def includes():
    return f'.include "{HEADER}"\n.include "{NETLIST}"\n'


# ---------------------------------------------------------------- 1. band choice

def osc_deck(band, vd, tstop, out):
    """The oscillator group with its real loads, control pair from the filter's impedance."""
    bits = [(band >> k) & 1 for k in range(3)]
    return f"""* loop bench: oscillator group, band {band}, vd {vd}
{includes()}
vdd vdd 0 dc {{vdd}}
xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias
vpsrc vps_s 0 dc {VCM + vd / 2}
vnsrc vns_s 0 dc {VCM - vd / 2}
rps vps_s vp 6.8k
rns vns_s vn 6.8k
{''.join(f'vb{k} bl{k} 0 dc {bit * VDD}{chr(10)}xbb{k} b{k} bl{k} vdd 0 sg13g2_buf_1{chr(10)}' for k, bit in enumerate(bits))}
ven enl 0 dc {VDD}
xben en enl vdd 0 sg13g2_buf_1
xctl vn ct en ib_ctl vdd 0 ctlbuf
xvco tank_p tank_n ct ib_vco vdd 0 vco
xcoil tank_p tank_n ct 0 coil
xvarp tank_p vp 0 varactor
xvarn tank_n vp 0 varactor
xbank tank_p tank_n b0 b1 b2 0 bank
xd2 tank_p tank_n d2p d2n ib_div2 vdd 0 div2
xd15 d2p d2n fb vdd 0 div15
xob tank_p tank_n out_p out_n ib_out vdd 0 outbuf
xld out_p out_n 0 adcload
.ic v(tank_p)={VCM - vd / 2 + 0.1} v(tank_n)={VCM - vd / 2 - 0.1}
.options method=trap
.tran {STEP:.4g} {tstop:.4g} 0 {STEP:.4g}
.control
save v(tank_p) v(tank_n)
run
set wr_singlescale
set wr_vecnames
wrdata {out} v(tank_p)-v(tank_n)
.endc
.end
"""


def tank_frequency(path, start):
    data = m.read_wrdata(path, ["v(tank_p)-v(tank_n)"])
    t, v = data["time"], data["v(tank_p)-v(tank_n)"]
    edges = m.crossings(t, v, 0.0)
    edges = edges[edges > start]
    if len(edges) < 10:
        raise BenchError(f"{path.name}: the tank did not oscillate ({len(edges)} cycles after {start * 1e9:.1f} ns)")
    return m.frequency(edges)


def choose_band():
    target, found, cpu = N * F_REF, {}, 0.0
    # TIAS_LOOP_BAND=b (design runs by hand only) measures just that band
    bands = [int(os.environ["TIAS_LOOP_BAND"])] if os.environ.get("TIAS_LOOP_BAND") else range(8)
    for band in bands:
        out = WORK / f"band{band}.txt"
        cpu += ngspice(f"band{band}", osc_deck(band, VD_PRESET, 8e-9, out.name))
        found[band] = tank_frequency(out, 4e-9)
    band = min(found, key=lambda b: abs(found[b] - target))
    # gain near the preset, from a second point in that band
    out = WORK / "band_slope.txt"
    cpu += ngspice("band_slope", osc_deck(band, VD_PRESET + 0.05, 8e-9, out.name))
    slope = (tank_frequency(out, 4e-9) - found[band]) / 0.05
    return band, found, slope, cpu


def settle(band, vd, slope):
    """vd at which the settled oscillator group runs at N x f_ref.

    80 ns runs (the tail and control pair settle in about 50 ns), frequency over the
    last 25 ns; the first correction uses the band's gain near the preset, the second
    the secant through the two runs, since the gain changes along the band. Bounded
    by count: at most two runs.
    """
    target, cpu, points = N * F_REF, 0.0, []
    for index in range(2):
        out = WORK / f"settle{index}.txt"
        cpu += ngspice(f"settle{index}", osc_deck(band, vd, 80e-9, out.name))
        f = tank_frequency(out, 55e-9)
        points.append((vd, f))
        if abs(f - target) < 0.3e6:
            break
        if index == 1 and points[1][0] != points[0][0]:
            slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        vd = vd + (target - f) / slope
    return vd, f, cpu


# ---------------------------------------------------------------- 3. the whole loop

def loop_deck(band, vd, tstop, out):
    """The whole loop; the .control block places the reference and closes the loop at T_OPEN."""
    bits = [(band >> k) & 1 for k in range(3)]
    levels = {"b0": bits[0], "b1": bits[1], "b2": bits[2], "fallback": 0, "preset": 0,
              "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1,          # trim code 8: nominal
              "pump_en": 1}        # the sequence powers the pump before it closes the loop
    logic = "".join(f"vl_{name} l_{name} 0 dc {level * VDD}\nxlb_{name} {name} l_{name} vdd 0 sg13g2_buf_1\n"
                    for name, level in levels.items())
    # the PFD's enable closes the loop; its time is set at T_OPEN (alter below)
    logic += f"vl_pfd_en l_pfd_en 0 pwl(0 0 {tstop:.6g} 0)\nxlb_pfd_en pfd_en l_pfd_en vdd 0 sg13g2_buf_1\n"
    vp, vn = VCM + vd / 2, VCM - vd / 2
    half, t0, t1 = VDD / 2, T_OPEN - 2 * T_REF, T_OPEN - 2 * T_REF
    return f"""* loop bench: whole loop on transistors, band {band}, vd {vd:.4f}
{includes()}
.include "{ROOT / 'levels/tias_analog.spice'}"
vdd vdd 0 dc {{vdd}}
* the logic's register outputs through kit buffers
{logic}
* reference: 200 MHz, 60 ps edges, 50 ohm source; its delay is moved at T_OPEN
vrs rs 0 pulse(0 {{vdd}} 1n 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g})
rrs rs ref_in 50
xip ref_in out_p out_n b0 b1 b2 fallback preset pump_en pfd_en trim0 trim1 trim2 trim3
+ ph_ok lim_hi lim_lo cm_hi cm_lo fb vdd 0 tias_analog
xld out_p out_n 0 adcload
* the logic's input pins on the flags: a kit flip-flop input each
cph ph_ok 0 2f
chi lim_hi 0 2f
clo lim_lo 0 2f
cch cm_hi 0 2f
ccl cm_lo 0 2f
* preset voltages: the filter at the lock point; a kick starts the tank
.ic v(xip.vp)={vp:.5f} v(xip.vn)={vn:.5f} {filter_ic(vp, vn)}
.ic v(xip.tank_p)={vn + 0.1:.4f} v(xip.tank_n)={vn - 0.1:.4f}
.options method=trap klu
.control
save v(xip.ref) v(fb) v(out_p) v(out_n) v(xip.vp) v(xip.vn) v(xip.tank_p) v(xip.tank_n) i(vdd) {c1_saves()}
stop when time > {T_OPEN:.6g}
tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g}
* two feedback edges and a reference edge (at the PFD) in the last two cycles
meas tran tfa when v(fb)={half} rise=1 from={t0:.6g}
meas tran tfb when v(fb)={half} rise=2 from={t0:.6g}
meas tran tra when v(xip.ref)={half} rise=1 from={t1:.6g}
* aim: the feedback edge two periods after tfb, less the initial phase error
let aim = tfb + 2 * (tfb - tfa) - {PHASE0:.6g}
let shift = aim - tra
let tdn = 1e-9 + shift - {T_REF:.6g} * floor(shift / {T_REF:.6g})
let ten = aim - 1e-9
let ten2 = ten + 50e-12
alter @vrs[pulse] = [ 0 {VDD} $&tdn 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g} ]
alter @vl_pfd_en[pwl] = [ 0 0 $&ten 0 $&ten2 {VDD} ]
echo "aim = $&aim"
echo "t_enable = $&ten"
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata {out} {' '.join(NAMES)}
rusage totiter accept rejected time
.endc
.end
"""


def c1_saves():
    return " ".join(f"v(xip.xflt.{n})" for side in ("vp", "vn") for n in FILTER_NODES[side])


def filter_ic(vp, vn):
    """Initial voltages of the filter's inner nodes (C1 behind R), the same as the node's."""
    nodes = FILTER_NODES
    return " ".join([f"v(xip.xflt.{n})={vp:.5f}" for n in nodes["vp"]] + [f"v(xip.xflt.{n})={vn:.5f}" for n in nodes["vn"]])


def filter_nodes():
    """The filter's inner nodes on each side, read from its subcircuit: nodes named c1p*/c1n* hold C1."""
    text = NETLIST.read_text()
    body = re.search(r"(?ims)^\.subckt\s+filter\b(.*?)^\.ends", text)
    if not body:
        raise BenchError("$SIGNOFF_NETLIST holds no filter subcircuit")
    names = set(re.findall(r"\b(c1p\w*|c1n\w*)\b", body[1], re.I))
    found = {"vp": sorted(n for n in names if n.lower().startswith("c1p")),
             "vn": sorted(n for n in names if n.lower().startswith("c1n"))}
    if not found["vp"] or not found["vn"]:
        raise BenchError("the filter subcircuit names no C1 node c1p*/c1n*, so the preset can't be placed")
    return found


NAMES = ["v(xip.ref)", "v(fb)", "v(out_p)-v(out_n)", "v(xip.vp)-v(xip.vn)", "v(xip.tank_p)-v(xip.tank_n)",
         "i(vdd)", "v(xip.xflt.c1p)-v(xip.xflt.c1n)"]


def edges_of(data):
    half = VDD / 2
    return m.crossings(data["time"], data["v(xip.ref)"], half), m.crossings(data["time"], data["v(fb)"], half)


def main():
    global FILTER_NODES
    setup()
    FILTER_NODES = filter_nodes()
    if FILTER_NODES != {"vp": ["c1p"], "vn": ["c1n"]}:
        raise BenchError(f"the filter's C1 nodes are {FILTER_NODES}; the bench reads c1p and c1n")
    WORK.mkdir(parents=True, exist_ok=True)
    cpu = {}
    band, table, slope, cpu["band"] = choose_band()
    if slope >= 0:
        raise BenchError(f"df/dvd is {slope / 1e6:.0f} MHz/V in band {band}: the sign chain needs it negative")
    target = N * F_REF
    vd0 = VD_PRESET + (target - table[band]) / slope
    vd, f_settle, cpu["settle"] = settle(band, vd0, slope)
    tstop = T_OPEN + 2 * T_REF + CYCLES * T_REF
    out = WORK / "closed.txt"
    cpu["closed"] = ngspice("closed", loop_deck(band, vd, tstop, out.name))
    log = (WORK / "closed.log").read_text()
    t_en = float(re.search(r"(?m)^t_enable = (\S+)", log)[1])
    data = m.read_wrdata(out, NAMES)
    t = data["time"]
    ref, fb = edges_of(data)
    open_fb = fb[(fb > T_OPEN - 30e-9) & (fb < T_OPEN)]
    open_ferr = N * m.frequency(open_fb) - target
    ref = ref[ref > t_en]
    ref_t, offsets = m.pair_offsets(ref[:-1], fb, T_REF)
    offset0 = offsets[0]
    mean, pp = m.last_cycles(ref_t, offsets, 10)
    start, stop = ref_t[-11], ref_t[-1]
    out_edges = m.crossings(t, data["v(out_p)-v(out_n)"], 0.0)
    count = m.count_edges(out_edges, start, stop)
    # the first correction: change of C1's differential voltage, which integrates the
    # pump's net charge (the control nodes themselves carry the tank's 2f ripple)
    ok, change = m.correction_sign_ok(t, data["v(xip.xflt.c1p)-v(xip.xflt.c1n)"], ref_t[0], T_REF, offset0,
                                      np.sign(slope))
    power = m.mean_power(t, -data["i(vdd)"], VDD, start, stop)
    vd_end = float(np.mean(np.interp(np.linspace(start, stop, 200), t, data["v(xip.vp)-v(xip.vn)"])))
    print(f"phase_err_ps = {abs(mean) * 1e12:.3f}")
    print(f"phase_err_signed_ps = {mean * 1e12:.3f}")
    print(f"phase_pp_ps = {pp * 1e12:.3f}")
    print(f"count_err = {count - 10 * N}")
    print(f"correction_ok = {ok}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"initial_phase_ps = {offset0 * 1e12:.2f}")
    print(f"first_dvc1_uv = {change * 1e6:.3f}")
    print(f"open_ferr_mhz = {open_ferr / 1e6:.3f}")
    print(f"settle_f_ghz = {f_settle / 1e9:.5f}")
    print(f"lock_band = {band}")
    print(f"vd_preset_v = {vd:.4f}")
    print(f"vd_lock_v = {vd_end:.4f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"cycles_run = {len(ref_t)}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    np.savetxt(WORK / "phase.csv", np.column_stack([ref_t, offsets]), delimiter=",", header="t_ref_s,offset_s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, m.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
