#!/usr/bin/env python3
"""Divider bench (sign-off bench `div`): div2 then div15 divide by 30 from 5.5 to 7.3 GHz,
driven at 0.7 of the smallest tank swing that the oscillator makes at the corner.

Models, .temp and the corner's .params come from $SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST. Two ngspice runs:

1. The outbuf bench's run (benches/outbuf.py): the oscillator group with its real loads (vco,
   coil, varactor, bank, ctlbuf, bias, div2 + div15, outbuf on its own supply source +
   adcload; the deck of the cmrr bench) at vcm = 0.50 V, in bands SWING_BANDS at the ends of
   the usable span, vd = 0.12 and 0.66 V: each point a transient from its own operating
   point; the swing is the peak of tank_p - tank_n over the last 2 ns of it. The smallest is
   the corner's smallest tank swing. The same run gives the outbuf bench's figures, printed
   here too, so that one bench can hold both blocks' rows with one oscillator run a corner.
2. div2 + div15 alone, driven like the tank: a sine pair of 0.7 of that swing (differential
   peak) around 0.35 V, through 100 ohm a side; fb loaded like the PFD's input (12 fF). For
   each input frequency a transient from the operating point: 15 ns of start-up (any state
   of the counters, and the dividers' delay settling from the operating point) and the first
   fb edge after it, then five fb periods; every one must be 30 input periods within 0.1 %.
   Each at 50 steps an input cycle, ending a quarter of an fb period after the latest time the
   last of those edges can come (seven periods after the start-up).

Prints (name = number):
  tank_swing_min_mv  smallest differential peak of the tank (run 1)
  swing_mv, tank_swing_mv, rise_ps, tail_vds_mv, outbuf_power_mw   the outbuf bench's figures,
                     from run 1 (benches/outbuf.py)
  div_drive_mv       differential peak that drives div2 (0.7 of it)
  fb_ratio_5p5 .. fb_ratio_7p3   input frequency over fb frequency (0 when fb has too few edges)
  div_ok             1 when every period at every frequency, 7.3 GHz included, is 30 within 0.1 %
  div2_power_mw, div15_power_mw  at 6.0 GHz, over the seven fb periods after the start-up;  div_cin_ff  div2's input capacitance a side at 6 GHz
  cpu_s              CPU seconds of the bench and its ngspice runs (tias.cpu), printed on a failure too
Exits non-zero when a simulation fails or a figure can't be measured.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from tias import cpu  # noqa: E402
from tias import measure as m  # noqa: E402
import cmrr  # noqa: E402  (the oscillator group's deck)
import outbuf  # noqa: E402  (its run at the smallest-swing points)

SWING_BANDS = [int(b) for b in os.environ.get("TIAS_DIV_BANDS", "0 7").split()]
FREQS = [("5p5", 5.5e9), ("6p0", 6.0e9), ("6p5", 6.5e9), ("6p9", 6.9e9), ("7p3", 7.3e9)]
STEPS_A_CYCLE = 50          # of the input, the project's count for a frequency (2.74 ps at 7.3 GHz)
WARMUP = 15e-9
PERIODS = 5
# the first fb edge after the start-up comes within one period, the last one read six periods
# later: seven periods and a quarter hold them
RUN_PERIODS = PERIODS + 2.25


def fb_periods(t, fb, f, vdd):
    """(ratio, good) of one divider run: fb's periods in input periods, from the second rising edge
    after the start-up (the first still ends a start-up count), PERIODS of them; ratio is their
    mean (0 when fb has too few edges), good when every one is 30 within 0.1 %."""
    sel = t >= WARMUP
    edges = m.crossings(t[sel], fb[sel], vdd / 2)
    if len(edges) < PERIODS + 2:
        return 0.0, False
    per = np.diff(edges[1:PERIODS + 2]) * f
    return float(np.mean(per)), bool(np.all(np.abs(per - 30) <= 0.03))


def run_power_mw(t, current, f, vdd):
    """Mean power of a supply current over the PERIODS + 2 whole fb periods after the start-up, mW."""
    whole = (t >= WARMUP) & (t <= WARMUP + (PERIODS + 2) * 30 / f)
    return float(np.mean(current[whole])) * vdd * 1e3


def divider(header, netlist, work, amp_side, vdd):
    lines = ["* div bench: div2 + div15 from a tank-like source", f'.include "{header}"', f'.include "{netlist}"',
             ".param fin=6.0g",
             "vdd2 vdd2 0 dc {vdd}", "vdd15 vdd15 0 dc {vdd}",
             "xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd2 0 bias",
             f"vsp sp 0 dc 0.35 ac 1 sin(0.35 {amp_side:.5f} {{fin}} 0 0 0)",
             f"vsn sn 0 dc 0.35 sin(0.35 {amp_side:.5f} {{fin}} 0 0 180)",
             "rsp sp tp 100", "rsn sn tn 100",
             "xd tp tn op on ib_div2 vdd2 0 div2", "xe op on fb fbs vdd15 0 div15",
             "* fb load: the PFD's flip-flop clock pin and the lock sampler",
             "cl fb 0 12f",
             # rshunt: 10 Gohm from each node, as in the oscillator decks: the bias's operating
             # point at the slow-cold crossing did not converge without it
             ".options method=trap rshunt=1e10", ".control", "set wr_singlescale", "set wr_vecnames",
             "ac lin 1 6e9 6e9",
             "let cin = imag(-i(vsp)/v(tp))/(2*pi*6e9)*1e15",
             'echo "div_cin_ff = $&cin"', "destroy all"]
    for tag, f in FREQS:
        tstop = WARMUP + RUN_PERIODS * 30 / f
        step = 1 / (STEPS_A_CYCLE * f)
        lines += [f"alterparam fin = {f:.6g}", "reset",
                  f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
                  "let i2 = -i(vdd2)", "let i15 = -i(vdd15)",
                  f"wrdata dv_{tag}.txt v(fb) i2 i15", "destroy all"]
    lines += [".endc", ".end", ""]
    log = cmrr.run(work, "div", "\n".join(lines))
    cin = re.search(r"^div_cin_ff = (\S+)", log, re.M)
    if not cin:
        raise cmrr.BenchError("div_cin_ff was not printed")
    figs = {"div_cin_ff": float(cin.group(1))}
    ok = 1
    for tag, f in FREQS:
        data = m.read_wrdata(work / f"dv_{tag}.txt", ["v(fb)", "i2", "i15"])
        t = data["time"]
        ratio, good = fb_periods(t, data["v(fb)"], f, vdd)
        ok = ok if good else 0
        figs[f"fb_ratio_{tag}"] = ratio
        if tag == "6p0":
            figs["div2_power_mw"] = run_power_mw(t, data["i2"], f, vdd)
            figs["div15_power_mw"] = run_power_mw(t, data["i15"], f, vdd)
    figs["div_ok"] = ok
    return figs


def main():
    header, netlist = cmrr.env("SIGNOFF_HEADER"), cmrr.env("SIGNOFF_NETLIST")
    work = pathlib.Path(cmrr.env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(cmrr.env("SIGNOFF_VDD"))
    if os.environ.get("TIAS_DIV_DRIVE_MV"):          # design runs only: a given drive, no oscillator run
        swing = float(os.environ["TIAS_DIV_DRIVE_MV"]) / 0.7e3
        print("note: drive given by TIAS_DIV_DRIVE_MV (design run, not a sign-off figure)")
    else:
        rows = outbuf.point_rows(work, outbuf.swing_run(header, netlist, work, vdd, SWING_BANDS), vdd)
        swing = min(r["tank"] for r in rows)
        print(f"tank_swing_min_mv = {swing * 1e3:.2f}")
        outbuf.print_figures(rows)
    drive = 0.7 * swing
    print(f"div_drive_mv = {drive * 1e3:.2f}")
    for name, value in divider(header, netlist, work, drive / 2, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (cmrr.BenchError, m.MeasureError, OSError, ValueError) as err:
        print(f"div bench: {err}", file=sys.stderr)
        code = 1
    cpu.report()
    sys.exit(code)
