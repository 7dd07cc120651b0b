#!/usr/bin/env python3
"""Development deck: the loop closed around a behavioural oscillator and divider.

Never a sign-off figure. The oscillator group and the dividers are replaced by
benches/dev/behav_oscdiv.spice, fitted at the corner from two runs of the
oscillator group alone (the loop bench's band choice); the reference path, PFD,
pump, window, limits, filter and bias are the transistor cells. This is the deck
on which the loop was first closed, and it checks the loop's dynamics in minutes
rather than the transistor loop's half hour.

Run with the environment that sign-off gives a command (tools/devsim --prepare).
Prints the same figures as the loop bench, from this deck: phase_err_ps,
phase_pp_ps, correction_ok, and the settling trace in $SIGNOFF_DIR/phase.csv.
"""
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))
import loop  # noqa: E402
from tias import measure as m  # noqa: E402

CYCLES = int(os.environ.get("TIAS_LOOP_CYCLES", "200"))


def deck(band, vd, f0, kv, ref_delay, t_en, tstop, out):
    vdd = loop.VDD
    vp, vn = loop.VCM + vd / 2, loop.VCM - vd / 2
    levels = {"fallback": 0, "preset": 0, "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1, "pump_en": 1}
    logic = "".join(f"vl_{k} l_{k} 0 dc {v * vdd}\nxlb_{k} {k} l_{k} vdd 0 sg13g2_buf_1\n" for k, v in levels.items())
    logic += f"vl_pfd_en l_pfd_en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {vdd})\nxlb_pfd_en pfd_en l_pfd_en vdd 0 sg13g2_buf_1\n"
    return f"""* development deck: loop around a behavioural oscillator and divider, band {band}
{loop.includes()}
.include "{HERE / 'behav_oscdiv.spice'}"
vdd vdd 0 dc {{vdd}}
{logic}
vrs rs 0 pulse(0 {{vdd}} {ref_delay:.6g} 60p 60p {loop.T_REF / 2 - 60e-12:.6g} {loop.T_REF:.6g})
rrs rs ref_in 50
xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias
xref ref_in ref vdd 0 refbuf
xpfd ref fb pfd_en up upb dn dnb ph_ok vdd 0 pfd
xpump up upb dn dnb vp vn trim0 trim1 trim2 trim3 pump_en fallback cm_up cm_dn ib_pump vicp vdd 0 pump
xcmw vp vn up dn cm_up cm_dn cm_hi cm_lo diffmode ib_cmw vwl vwh vdd 0 cmwin
xlim vp vn lim_hi lim_lo ib_lim thh_p thh_n thl_p thl_n vdd 0 tunelim
xflt vp vn preset fallback vps vns thl_n vdd 0 filter
xmode diffmode fallback vdd 0 sg13g2_inv_1
xosc vp vn fb vdd 0 behav_oscdiv f0={f0:.6g} kv={kv:.6g} vd0={vd:.5f}
* the other bias outputs into diode loads as their blocks present them
xdv ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u
.ic v(vp)={vp:.5f} v(vn)={vn:.5f} v(xflt.c1p)={vp:.5f} v(xflt.c1n)={vn:.5f} v(xosc.ph)=0
.options method=trap
.tran 10p {tstop:.6g} 0 10p
.control
save v(ref) v(fb) v(vp) v(vn) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata {out} v(ref) v(fb) v(vp)-v(vn)
.endc
.end
"""


def main():
    loop.setup()
    band, table, slope, _ = loop.choose_band()
    target = loop.N * loop.F_REF
    vd = loop.VD_PRESET + (target - table[band]) / slope
    names = ["v(ref)", "v(fb)", "v(vp)-v(vn)"]
    # open loop: where the feedback edges fall, to place the reference 100 ps ahead
    out = loop.WORK / "behav_open.txt"
    loop.ngspice("behav_open", deck(band, vd, target, slope, 1e-9, 1.0, 30e-9, out.name))
    data = m.read_wrdata(out, names)
    ref = m.crossings(data["time"], data["v(ref)"], loop.VDD / 2)
    fb = m.crossings(data["time"], data["v(fb)"], loop.VDD / 2)
    ref, fb = ref[ref > 10e-9], fb[fb > 10e-9]
    d = (ref[0] - 1e-9) % loop.T_REF
    wanted = fb[0] + 2 * loop.T_REF - loop.PHASE0
    ref_delay = (wanted - d) % loop.T_REF
    t_en = wanted - 1e-9
    tstop = wanted + CYCLES * loop.T_REF
    out = loop.WORK / "behav_closed.txt"
    cpu = loop.ngspice("behav_closed", deck(band, vd, target, slope, ref_delay, t_en, tstop, out.name))
    data = m.read_wrdata(out, names)
    t = data["time"]
    ref = m.crossings(t, data["v(ref)"], loop.VDD / 2)
    fb = m.crossings(t, data["v(fb)"], loop.VDD / 2)
    ref = ref[ref > t_en]
    ref_t, offsets = m.pair_offsets(ref[:-1], fb, loop.T_REF)
    mean, pp = m.last_cycles(ref_t, offsets, 10)
    ok, change = m.correction_sign_ok(t, data["v(vp)-v(vn)"], ref_t[0], loop.T_REF, offsets[0], np.sign(slope))
    print(f"phase_err_ps = {abs(mean) * 1e12:.3f}")
    print(f"phase_err_signed_ps = {mean * 1e12:.3f}")
    print(f"phase_pp_ps = {pp * 1e12:.3f}")
    print(f"correction_ok = {ok}")
    print(f"first_dvd_mv = {change * 1e3:.4f}")
    print(f"cpu_behav_closed_s = {cpu:.1f}")
    np.savetxt(loop.WORK / "phase.csv", np.column_stack([ref_t, offsets]), delimiter=",", header="t_ref_s,offset_s")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, m.MeasureError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        sys.exit(1)
