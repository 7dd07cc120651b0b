"""Tests of the Tias loop model (model/) on cases with known answers."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, linear, params as mparams  # noqa: E402
from model.plant import Plant  # noqa: E402

N = 30


def synthetic(k=-550e6, icp=80e-6, r=4500.0, c1=40e-12, c2=2.4e-12, r_ct=450.0, c_f=1e-12, f_ctl=60e6, q_ctl=0.6,
              overlap=200e-12, window=300e-12, step=110e6):
    """A parameter set with straight tuning lines (slope k), equal currents and a given network."""
    vd = [0.12, 0.19, 0.30, 0.45, 0.61, 0.66]
    f = {f"{float(t):g}": [[6.0e9 + step * (3.5 - b) + k * (v - 0.40) for v in vd] for b in range(8)]
         for t in (-40, 27, 125)}
    pv = [-0.1, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    same = [icp] * len(pv)
    return {"corner": "test", "vdd": 1.2, "temp_c": 27.0, "n_div": N,
            "tuning": {"temps_c": [-40.0, 27.0, 125.0], "vd_v": vd, "vcm_v": 0.5, "f_hz": f},
            "cm_gain_hz_per_v": 0.0,
            "pump": {"vd_v": pv, "i_up_vn_a": same, "i_up_vp_a": same, "i_dn_vp_a": same, "i_dn_vn_a": same,
                     "i_off_a": 16e-6, "trim_step": 0.01,
                     "fallback": {"vp_v": [0.0, 1.0], "i_up_vp_a": [icp, icp], "i_dn_vp_a": [icp, icp],
                                  "i_up_vn_a": [icp, icp], "i_dn_vn_a": [0.0, 0.0]}},
            "pfd": {"t_overlap_s": overlap, "window_s": window},
            "network": {"r_p": r, "c1_p": c1, "c2_p": c2, "r_ct": r_ct, "c_f": c_f, "r_n": r, "c1_n": c1,
                        "c2_n": c2, "f_ctl_hz": f_ctl, "q_ctl": q_ctl, "g_fallback": 0.01},
            "levels": {"vd_hi_v": 0.61, "vd_lo_v": 0.19, "hyst_v": 0.01, "vcm_hi_v": 0.52, "vcm_lo_v": 0.48,
                       "vps_v": 0.70, "vns_v": 0.30}}


# ---------------------------------------------------------------- linear loop: type 2, closed form

def ideal_type2(k, icp, r, c):
    """Closed form of G = (2|K| I/N)(1 + sRC)/(s^2 C): crossover, margin and -3 dB bandwidth."""
    a = 2 * abs(k) * icp / N            # G = a (1 + s R C) / (s^2 C)
    # |G| = 1: w^4 C^2 = a^2 (1 + w^2 R^2 C^2)
    b = a * a * r * r * c * c
    w2 = (b + math.sqrt(b * b + 4 * c * c * a * a)) / (2 * c * c)
    wc = math.sqrt(w2)
    pm = math.degrees(math.atan(wc * r * c))
    wn = math.sqrt(a / c)
    zeta = a * r / (2 * wn)
    x = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(x + math.sqrt(x * x + 1))
    return wc / (2 * math.pi), pm, w3 / (2 * math.pi)


@pytest.mark.parametrize("k,r", [(-550e6, 4500.0), (-300e6, 6800.0), (-900e6, 3000.0)])
def test_linear_type2_closed_form(k, r):
    c = 40e-12
    # lags pushed out of the way: tiny C2, R_ct and C_f, a fast buffer, a fast reference
    p = synthetic(k=k, r=r, c1=c, c2=1e-18, r_ct=1e-3, c_f=1e-18, f_ctl=1e14)
    fc, pm0, bw0 = ideal_type2(k, 80e-6, r, c)
    loop = linear.Loop(p)
    pt = loop.point(3, 0.40, 27.0, 0, f_ref_hz=1e15)
    assert pt["pm_deg"] == pytest.approx(pm0, rel=0.02)
    assert pt["bw_hz"] == pytest.approx(bw0, rel=0.02)
    g = linear.open_loop(p, 3, 0.40, 1e15, 27.0, 0)
    assert abs(g(fc)) == pytest.approx(1.0, rel=0.02)


def test_linear_lags_cost_margin_and_sampling():
    """Both control paths' lags and the sampling lag each take margin (S2); none adds it."""
    base = linear.Loop(synthetic(c2=1e-18, r_ct=1e-3, c_f=1e-18, f_ctl=1e14)).point(3, 0.4, 27.0, 0, 1e15)
    ctl = linear.Loop(synthetic(c2=1e-18, r_ct=1e-3, c_f=1e-18, f_ctl=40e6)).point(3, 0.4, 27.0, 0, 1e15)
    rct = linear.Loop(synthetic(c2=1e-18, r_ct=450.0, c_f=3e-12, f_ctl=1e14)).point(3, 0.4, 27.0, 0, 1e15)
    smp = linear.Loop(synthetic(c2=1e-18, r_ct=1e-3, c_f=1e-18, f_ctl=1e14)).point(3, 0.4, 27.0, 0, 200e6)
    for other in (ctl, rct, smp):
        assert other["pm_deg"] < base["pm_deg"] - 0.3
    # the sampling lag at 3.5 MHz crossover and 200 MHz: about 180 * fc / f_ref = 3 deg
    assert base["pm_deg"] - smp["pm_deg"] == pytest.approx(3.0, abs=1.5)


def test_linear_reversed_gain_has_no_margin():
    pt = linear.Loop(synthetic(k=+550e6)).point(3, 0.4, 27.0, 0)
    assert pt["pm_deg"] < 0


def test_worst_both_orders():
    a = {"bw_hz": 2.0e6, "pm_deg": 60.0}
    b = {"bw_hz": 7.0e6, "pm_deg": 50.0}
    assert linear.worst([a, b]) == (2.0e6, 7.0e6, 50.0)
    assert linear.worst([b, a]) == (2.0e6, 7.0e6, 50.0)
    assert linear.worst([a, {"bw_hz": None, "pm_deg": 50.0}]) == (None, None, None)
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # nearest its limit: 2.6 of 2.5 is closer than 5.0 of 6, 5.9 of 6 closer than 3.0 of 2.5
    assert bench.nearest_limit(2.6e6, 5.0e6) == 2.6e6
    assert bench.nearest_limit(3.0e6, 5.9e6) == 5.9e6


# ---------------------------------------------------------------- plant: first-order loop step

def test_plant_first_order_step():
    """C1 huge and C2 tiny: vd moves only while a pulse flows, by -2 I R, so each cycle the
    error shrinks by (1 - wc T), wc = 2 |K| I R / N: the sampled first-order loop."""
    k, icp, r = -500e6, 80e-6, 2000.0
    p = synthetic(k=k, icp=icp, r=r, c1=1e-6, c2=1e-16, r_ct=1e-3, c_f=1e-16, f_ctl=1e13, overlap=100e-12)
    f_ref = 200e6
    pl = Plant(p, f_ref_hz=f_ref)
    band, vd = 3, 0.40 + (N * f_ref - 6.055e9) / k          # the lock point of band 3
    pl.set_lock_state(band, vd)
    assert pl.f_vco_hz == pytest.approx(N * f_ref, abs=1.0)
    # the PFD released at a reference edge; the first feedback edge 200 ps before the next one
    pl.cycles_left = N * (1 - 200e-12 * f_ref)
    errs = []
    for _ in range(8):
        pl.step(band, 0, False, True, 8)
        errs.append(pl.phase_err_s)
    wct = 2 * abs(k) * icp * r / N / f_ref
    ratios = [errs[i + 1] / errs[i] for i in range(0, 6)]
    assert errs[0] == pytest.approx(-200e-12, rel=1e-3)
    for q in ratios:
        assert q == pytest.approx(1 - wct, rel=0.02)
    # and from the other side: a late edge (ref leads) decays the same way, with the other sign
    pl2 = Plant(p, f_ref_hz=f_ref)
    pl2.set_lock_state(band, vd)
    pl2.cycles_left = N * (1 + 200e-12 * f_ref)            # no edge in the release step; one
    pl2.step(band, 0, False, True, 8)                      # 200 ps after the next ref edge
    e2 = []
    for _ in range(4):
        pl2.step(band, 0, False, True, 8)
        e2.append(pl2.phase_err_s)
    # up runs from the reference edge, so the oscillator is already faster by 2 |K| I R when
    # the edge comes: it comes at 200 ps / (1 + 2 |K| I R / f_vco)
    assert e2[0] == pytest.approx(200e-12 / (1 + wct), rel=1e-3)
    for i in range(3):
        assert e2[i + 1] / e2[i] == pytest.approx(1 - wct, rel=0.02)


def test_plant_sign_chain_and_flags():
    p = synthetic()
    pl = Plant(p)
    pl.set_lock_state(3, 0.40)
    x0 = pl.vd
    pl.cycles_left = N * 1.2                         # no edge in the release step, then
    pl.step(3, 0, False, True, 8)                    # one 1 ns after the next ref edge:
    assert pl.vd == pytest.approx(x0, abs=1e-12)     # ref leads -> up -> vd falls
    pl.step(3, 0, False, True, 8)
    assert pl.vd < x0 - 1e-3
    # preset: vd at vps - vns
    pl.step(3, 0, True, False, 8)
    assert pl.vd == pytest.approx(0.40, abs=1e-9)
    # limits with hysteresis: above 0.61 sets lim_hi, it holds until below 0.60
    for vd, hi in ((0.605, False), (0.615, True), (0.605, True), (0.595, False)):
        pl.set_lock_state(3, vd)
        fl = pl.step(3, 0, False, False, 8)
        assert fl.lim_hi is hi, vd
    for vd, lo in ((0.195, False), (0.185, True), (0.195, True), (0.205, False)):
        pl.set_lock_state(3, vd)
        fl = pl.step(3, 0, False, False, 8)
        assert fl.lim_lo is lo, vd
    # fallback: vn held at vss, the window off
    pl.set_lock_state(3, 0.40, vcm=0.40)
    fl = pl.step(3, 0, False, False, 8)
    assert fl.cm_lo and not fl.cm_hi
    fl = pl.step(3, 1, False, False, 8)
    assert not fl.cm_lo and not fl.cm_hi
    for _ in range(400):                             # C1 empties through R and the switch
        pl.step(3, 1, False, False, 8)
    assert pl.x()[3] == pytest.approx(0.0, abs=1e-4)
    # stopped: no feedback edges
    pl.stopped = True
    assert pl.step(3, 0, False, True, 8).fb_edges == []


@pytest.mark.parametrize("mode", [0, 1])
def test_plant_locks(mode):
    p = synthetic()
    pl = Plant(p)
    band = 3
    for _ in range(5):
        pl.step(band, mode, True, False, 8)
    oks = [pl.step(band, mode, False, True, 8).ph_ok for _ in range(3000)]
    assert all(oks[-100:])
    assert abs(pl.phase_err_s) < 1e-12
    assert pl.f_vco_hz == pytest.approx(6.0e9, abs=1e5)     # the in-cycle ripple at the period's end


def test_plant_mismatch_gives_static_offset():
    """dn 10 % weaker than up: in lock the up pulse must be shorter, so fb leads (negative
    error) by about overlap x 10 %."""
    p = synthetic(overlap=300e-12)
    p["pump"]["i_dn_vp_a"] = [72e-6] * 7
    p["pump"]["i_dn_vn_a"] = [72e-6] * 7
    pl = Plant(p)
    for _ in range(5):
        pl.step(3, 0, True, False, 8)
    for _ in range(4000):
        pl.step(3, 0, False, True, 8)
    # fb leads by e: dn is high e + t_ov, up t_ov; I_up t_ov = I_dn (e + t_ov): e = -33.3 ps
    assert pl.phase_err_s == pytest.approx(-300e-12 * (80 / 72 - 1), rel=0.02)


# ---------------------------------------------------------------- parameter files

def test_params_file_round_trip(tmp_path):
    p = synthetic()
    path = tmp_path / "p.json"
    mparams.save(p, path)
    assert mparams.load(path)["network"]["r_p"] == 4500.0


def test_params_missing_or_garbled(tmp_path):
    with pytest.raises(mparams.ParamError):
        mparams.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(mparams.ParamError):
        mparams.load(bad)
    p = synthetic()
    del p["network"]["c_f"]
    bad.write_text(json.dumps(p))
    with pytest.raises(mparams.ParamError):
        mparams.load(bad)
    p = synthetic()
    p["pump"]["i_up_vn_a"][2] = float("nan")
    with pytest.raises(mparams.ParamError):
        mparams.check(p)
    p = synthetic()
    p["tuning"]["f_hz"]["27"][3] = [1.0, 2.0]
    with pytest.raises(mparams.ParamError):
        mparams.check(p)


def test_committed_tt_set_loads():
    path = ROOT / "tests/cases/model_params_tt.json"
    p = mparams.load(path)
    assert "generated" in p["about"]
    assert p["corner"] == "tt"


# ---------------------------------------------------------------- bench outputs: missing or garbled

def test_tagged_values_garbled():
    assert characterise.tagged("DC a = 1.5\nDC b = -2e-6\n", "DC") == {"a": 1.5, "b": -2e-6}
    with pytest.raises(characterise.BenchError):
        characterise.tagged("DC a = nan-ish\n", "DC")


def test_ac_output_missing_or_garbled(tmp_path):
    with pytest.raises(characterise.m.MeasureError):
        characterise._read_ac(tmp_path / "none.txt", "xvarp.w")
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency real(v(vp))\n1 2\n")
    with pytest.raises(characterise.m.MeasureError):
        characterise._read_ac(bad, "xvarp.w")


def test_network_fit_recovers_values():
    """The fit returns the circuit that made the responses (within 1 %)."""
    theta = [4500.0, 40e-12, 2.6e-12, 450.0, 1.2e-12, 4400.0, 41e-12, 2.9e-12, 55e6, 0.8]
    f = np.logspace(3, 9, 61)
    zpp, hwp, znn, hcn = characterise.network_model(theta, 2j * math.pi * f)
    got, err_db, err_deg = characterise.fit_network(f, zpp, hwp, znn, hcn)
    for a, b in zip(got, theta):
        assert a == pytest.approx(b, rel=0.01)
    assert err_db < 0.01 and err_deg < 0.1


def test_bench_fails_without_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "bw_mhz" not in done.stdout


def test_ramp_output_garbled(tmp_path, monkeypatch, capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench2", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    class Done:
        def __init__(self, out, rc=0):
            self.stdout, self.returncode = out, rc

    good = "# a comment\nnote: ramp a: 1 drift steps\nramp_steps_min = 1\nramp_searches = 0\nramp_relock_us = 1.25\n"
    bad = ["ramp_searches = 0\n",                                             # no ramp_steps_min
           "ramp_steps_min = 1\nramp_searches = 0\n",                          # steps without relock
           "ramp_steps_min = 1\nramp_searches = 0\nramp_relock_us = x1.2\n",   # not a number
           good + "Traceback (most recent call last):\n",                     # a line not understood
           good + "ramp_searches = 0\n",                                      # a figure twice
           good.replace("ramp_steps_min", "ramp_step_min")]                   # a name not known
    for out in bad:
        monkeypatch.setattr(bench.subprocess, "run", lambda *a, **k: Done(out))
        with pytest.raises(bench.BenchError):
            bench.ramp(tmp_path / "p.json", tmp_path)
    monkeypatch.setattr(bench.subprocess, "run", lambda *a, **k: Done(good, 1))      # the runner failed
    with pytest.raises(bench.BenchError):
        bench.ramp(tmp_path / "p.json", tmp_path)
    monkeypatch.setattr(bench.subprocess, "run", lambda *a, **k: Done(good))
    figs, why = bench.ramp(tmp_path / "p.json", tmp_path)
    assert figs == {"ramp_steps_min": 1.0, "ramp_searches": 0.0, "ramp_relock_us": 1.25}
    assert "note: ramp a: 1 drift steps" in capsys.readouterr().out
    # no ramp stepped: no relock figure, and no failure (the rows without a figure fail in sign-off)
    monkeypatch.setattr(bench.subprocess, "run",
                        lambda *a, **k: Done("ramp_steps_min = 0\nramp_searches = 0\nnote: no ramp made a drift step\n"))
    figs, why = bench.ramp(tmp_path / "p.json", tmp_path)
    assert figs == {"ramp_steps_min": 0.0, "ramp_searches": 0.0}


# ---------------------------------------------------------------- agreement

def test_agreement_self_and_scaled():
    from model import agreement
    p = synthetic()
    for phase0 in (100e-12, -100e-12):
        mod = agreement.model_offsets(p, 3, 0.5, 200e6, phase0, 0.0, 120)
        assert mod[0] == pytest.approx(phase0, rel=1e-3)
        assert abs(mod[-1]) < abs(phase0) / 10                 # it settles
        pct, _ = agreement.step_error_pct(p, 3, 0.5, 200e6, phase0, 0.0, mod)
        assert pct == pytest.approx(0.0, abs=1e-6)
        # a transistor run 25 % larger everywhere: the difference is 0.25 of 1.25 of the largest
        pct, _ = agreement.step_error_pct(p, 3, 0.5, 200e6, phase0, 0.0, [1.25 * x for x in mod])
        assert pct == pytest.approx(20.0, rel=0.01)


def test_agreement_refuses_garbled():
    from model import agreement
    p = synthetic()
    with pytest.raises(agreement.AgreementError):
        agreement.step_error_pct(p, 3, 0.5, 200e6, 1e-10, 0.0, [1e-10, float("nan"), 0.5e-10])
    with pytest.raises(agreement.AgreementError):
        agreement.step_error_pct(p, 3, 0.5, 200e6, 1e-10, 0.0, [1e-10])


# ---------------------------------------------------------------- noise integration

def test_flat_noise_over_a_known_band():
    """A flat oscillator phase noise S0 open loop (G = 0): jitter = sqrt(S0 (f_hi - f_lo)) / (2 pi f0);
    a 1/f^2 source A/f^2: sqrt(A (1/f_lo - 1/f_hi)) / (2 pi f0)."""
    from model import noise
    f0, s0, a = 6e9, 1e-14, 1e-2
    flat = {"f0_hz": f0, "items": {"flat": {"kind": "vco", "f": [1e3, 1e9], "s": [s0, s0]}}}
    zero = lambda f: np.zeros_like(np.asarray(f, float), dtype=complex)  # noqa: E731
    total, by = noise.jitter_fs(flat, zero, 1e4, 1e8)
    assert total == pytest.approx(math.sqrt(s0 * (1e8 - 1e4)) / (2 * math.pi * f0) * 1e15, rel=1e-3)
    assert by["flat"] == pytest.approx(total, rel=1e-9)
    f = np.logspace(3, 9, 13)
    slope = {"f0_hz": f0, "items": {"wander": {"kind": "vco", "f": list(f), "s": list(a / f ** 2)}}}
    total, _ = noise.jitter_fs(slope, zero, 1e4, 1e8)
    assert total == pytest.approx(math.sqrt(a * (1e-4 - 1e-8)) / (2 * math.pi * f0) * 1e15, rel=1e-3)
    # a loop gain of 1000 everywhere cuts the oscillator's noise by 1001 in amplitude
    big = lambda f: np.full(np.shape(f), 1000.0 + 0j)  # noqa: E731
    shaped, _ = noise.jitter_fs(flat, big, 1e4, 1e8)
    assert shaped == pytest.approx(math.sqrt(s0 * (1e8 - 1e4)) / (2 * math.pi * f0) * 1e15 / 1001, rel=1e-3)


# ---------------------------------------------------------------- the model bench's oscillator sweep

def _full_sweep(monkeypatch, tmp_path, temp_corner=27, grids=None, vcm=None):
    """measure_tuning_full on a stand-in for benches/osc.py's sweep_all: straight lines."""
    osc = characterise.osc

    def fake_sweep_all(header, netlist, workdir, temps, temp_check, jobs, grids, vcm):
        table = {(t, b): [(vd, 6.0e9 + 100e6 * (3.5 - b) - 500e6 * (vd - 0.40) + 1e6 * t, 0.6, 0.3, 3e-3)
                          for vd in grids[t]] for t in temps for b in range(8)}
        return table, 6.0e9 + 50e6 + 1e6 * temp_check + 0.3e6

    monkeypatch.setattr(osc, "sweep_all", fake_sweep_all)
    return characterise.measure_tuning_full("h", "n", tmp_path, temp_corner, 1, grids, vcm)


def test_sweep_grid_a_temperature_from_the_trip_points(monkeypatch, tmp_path):
    """Each temperature's grid holds its own trip points; the figures, the span and the loop
    gain take the thresholds of each temperature."""
    osc = characterise.osc
    assert osc.grid(0.19, 0.61) == osc.VDS == [0.12, 0.15, 0.19, 0.25, 0.32, 0.40, 0.48, 0.55, 0.61, 0.66]
    assert osc.grid(0.27, 0.5712) == [0.12, 0.15, 0.27, 0.32, 0.40, 0.48, 0.5712, 0.66]
    with pytest.raises(osc.BenchError):
        osc.grid(0.61, 0.19)
    by = {-40: {"vd_lo_v": 0.20101234, "vd_hi_v": 0.62798765, "vcm_lo_v": 0.47, "vcm_hi_v": 0.51},
          27: {"vd_lo_v": 0.186, "vd_hi_v": 0.614, "vcm_lo_v": 0.48, "vcm_hi_v": 0.521},
          125: {"vd_lo_v": 0.17, "vd_hi_v": 0.60, "vcm_lo_v": 0.49, "vcm_hi_v": 0.53}}
    grids, vcm = characterise.sweep_plan(by, 27.0)
    assert vcm == pytest.approx(0.5005) and grids[-40][2] == 0.201 and grids[125][-2] == 0.60
    tuning = _full_sweep(monkeypatch, tmp_path, grids=grids, vcm=vcm)
    assert tuning["vd_v"]["125"] == grids[125] and tuning["vcm_v"] == vcm
    thr = {t: (lv["vd_lo_v"], lv["vd_hi_v"]) for t, lv in by.items()}
    fig = osc.bench_figures(characterise.osc_table(tuning), 27, tuning["settle_check"]["f_hz"], 1.2, thr)
    assert fig["kvco_spread"] == pytest.approx(1.0)
    assert fig["f_high_ghz"] == pytest.approx((6.0e9 + 350e6 + 500e6 * (0.40 - 0.186) + 27e6) / 1e9)
    assert fig["span_steps_min_125"] == pytest.approx(500e6 * 0.43 / 100e6)
    assert fig["span_steps_min_m40"] == pytest.approx(500e6 * (0.628 - 0.201) / 100e6)
    with pytest.raises(osc.BenchError):
        osc.bench_figures(characterise.osc_table(tuning), 27, 6.05e9, 1.2, {27: thr[27]})
    p = synthetic()
    p["tuning"] = tuning
    p["levels"]["by_temp"] = {f"{t:g}": lv for t, lv in by.items()}
    mparams.check(p)
    assert characterise.lock_bands(tuning, 27.0, 0.186, 0.614) == [3, 4, 5]
    rows = linear.Loop(p).span(0)
    assert min(r["vd"] for r in rows if r["temp_c"] == 125) == pytest.approx(0.17)
    assert max(r["vd"] for r in rows if r["temp_c"] == -40) == pytest.approx(0.62798765)
    with pytest.raises(mparams.ParamError):
        mparams.span_at(p["levels"], 85.0)


def test_full_sweep_keeps_the_osc_grid_and_table(monkeypatch, tmp_path):
    tuning = _full_sweep(monkeypatch, tmp_path)
    assert tuning["vd_v"] == characterise.osc.VDS and tuning["temps_c"] == [-40.0, 27.0, 125.0]
    assert tuning["vcm_v"] == characterise.osc.VCM
    table = characterise.osc_table(tuning)
    fig = characterise.osc.bench_figures(table, 27, tuning["settle_check"]["f_hz"], 1.2)
    assert fig["settle_err_mhz"] == pytest.approx(0.3)
    assert fig["kvco_spread"] == pytest.approx(1.0) and fig["dfdvd_sign"] == -1
    p = synthetic()
    p["tuning"] = tuning
    mparams.check(p)                                      # the finer grid drives the model
    loop = linear.Loop(p)
    for r in loop.lock_points(27.0, 0):
        assert r["kvco_hz_per_v"] == pytest.approx(-500e6, rel=1e-3)
    assert len(loop.span(0)) == 3 * 8 * 22
    # a corner temperature off the three: its own table, and the figures at it
    tuning = _full_sweep(monkeypatch, tmp_path, temp_corner=85)
    assert tuning["temps_c"] == [-40.0, 27.0, 85.0, 125.0]
    fig = characterise.osc.bench_figures(characterise.osc_table(tuning), 85, tuning["settle_check"]["f_hz"], 1.2)
    assert fig["settle_err_mhz"] == pytest.approx(0.3)


def test_osc_table_refuses_a_short_or_missing_column(monkeypatch, tmp_path):
    tuning = _full_sweep(monkeypatch, tmp_path)
    bad = json.loads(json.dumps(tuning))
    del bad["amp_diff_v"]
    with pytest.raises(characterise.BenchError):
        characterise.osc_table(bad)
    bad = json.loads(json.dumps(tuning))
    bad["ct_v"]["125"][7] = bad["ct_v"]["125"][7][:-1]
    with pytest.raises(characterise.BenchError):
        characterise.osc_table(bad)
    bad = json.loads(json.dumps(tuning))
    bad["f_hz"]["-40"] = bad["f_hz"]["-40"][:7]
    with pytest.raises(characterise.BenchError):
        characterise.osc_table(bad)
    with pytest.raises(characterise.BenchError):
        characterise.osc_table(synthetic()["tuning"])        # a short table has no swing or current


def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench3", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_fallback_noise_leaves_ctlbuf_out():
    from model import noise
    bench = _bench()
    flat = {"kind": "ctrl", "f": [1e3, 1e9], "s": [1e-16, 1e-16]}
    sources = {"f0_hz": 6e9, "kvco_hz_per_v": 700e6,
               "items": {"ctlbuf": dict(flat), "filter_r": dict(flat),
                         "vco": {"kind": "vco", "f": [1e3, 1e9], "s": [1e-14, 1e-14]}}}
    fb = bench.fallback_sources(sources, -350e6)
    assert sorted(fb["items"]) == ["filter_r", "vco"] and fb["kvco_hz_per_v"] == 350e6
    assert sorted(sources["items"]) == ["ctlbuf", "filter_r", "vco"]           # the differential set is kept
    zero = lambda f: np.zeros_like(np.asarray(f, float), dtype=complex)  # noqa: E731
    _, by = noise.jitter_fs(sources, zero)
    _, by_fb = noise.jitter_fs(fb, zero)
    assert by_fb["filter_r"] == pytest.approx(by["filter_r"] / 2, rel=1e-6)   # half the gain
    assert by_fb["vco"] == pytest.approx(by["vco"], rel=1e-9)
    del sources["items"]["ctlbuf"]
    with pytest.raises(bench.BenchError):
        bench.fallback_sources(sources, 350e6)                 # nothing to leave out: a renamed source


def test_fallback_jitter_on_the_synthetic_loop():
    from model import noise
    bench = _bench()
    p = synthetic()
    loop = linear.Loop(p)
    flat = {"kind": "ctrl", "f": [1e3, 1e9], "s": [1e-16, 1e-16]}
    sources = {"f0_hz": 6e9, "kvco_hz_per_v": 550e6, "items": {"ctlbuf": dict(flat), "filter_r": dict(flat)}}
    total, by, pt = bench.fallback_jitter(p, loop, sources, noise)
    assert pt["mode"] == 1 and pt["vd"] is not None and sorted(by) == ["filter_r"]
    assert total == pytest.approx(by["filter_r"]) and total > 0


def _fake_comparators(workdir, delay=30e-9):
    """A stand-in for ngspice on the comparators' deck: vp and vn from its pwl lines, tunelim's
    trips 0.612 / 0.186 V with 10 mV of hysteresis, the window's 0.521 / 0.479 V, each output
    late by delay."""
    log = "".join(f"LAD {n} = {0.1 * k + 0.2:.4f}\n" for k, n in enumerate(characterise.LADDER_TAPS))

    def run(w, name, text):
        def pwl(node):
            xs = [float(x) for x in re.search(rf"^vv{node} v{node} 0 pwl\((.*)\)$", text, re.M)[1].split()]
            return xs[0::2], xs[1::2]
        (tp, vp), (_, vn) = pwl("p"), pwl("n")
        t = np.linspace(0, tp[-1], 200001)
        vd = np.interp(t - delay, tp, np.array(vp) - np.array(vn))
        vc = np.interp(t - delay, tp, (np.array(vp) + np.array(vn)) / 2)
        hi, lo = np.zeros_like(t), np.zeros_like(t)
        s_hi, s_lo = False, True
        for i, x in enumerate(vd):
            s_hi = x > 0.602 if s_hi else x > 0.612
            s_lo = x < 0.196 if s_lo else x < 0.186
            hi[i], lo[i] = s_hi, s_lo
        rows = np.column_stack([t, np.interp(t, tp, np.array(vp) - np.array(vn)),
                                np.interp(t, tp, (np.array(vp) + np.array(vn)) / 2),
                                hi * 1.2, lo * 1.2, (vc > 0.521) * 1.2, (vc < 0.479) * 1.2])
        names = ["v(vp)-v(vn)", "(v(vp)+v(vn))/2", "v(lim_hi)", "v(lim_lo)", "v(cm_hi)", "v(cm_lo)"]
        (pathlib.Path(w) / f"{name}.txt").write_text("time " + " ".join(names) + "\n" + "\n".join(
            " ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
        return log, 1.5
    return run, log


def test_comp_trips_and_ladder_from_the_run(monkeypatch, tmp_path):
    """measure_comp reads the static trip points (known thresholds with hysteresis and a late
    output: the first pass's fast ramps read them a few mV off, the slow second pass within
    0.5 mV), the window and the ladder's taps at DC; a missing tap or a trip out of order fails."""
    net = tmp_path / "cells.spice"
    net.write_text(open(characterise.ROOT / "cells" / "bias.spice").read() + open(characterise.ROOT / "cells" / "tunelim.spice").read()
                   + open(characterise.ROOT / "cells" / "cmwin.spice").read())
    text = characterise.comp_deck("h", net, 1.2, 125.0, "m_comp_t125.txt")
    assert ".temp 125" in text and "echo \"LAD thl_n = $&q\"" in text
    run, log = _fake_comparators(tmp_path)
    monkeypatch.setattr(characterise, "run", run)
    got, cpu = characterise.measure_comp("h", net, tmp_path, 1.2, 125.0)
    assert got["vd_hi_v"] == pytest.approx(0.612, abs=5e-4) and got["vd_lo_v"] == pytest.approx(0.186, abs=5e-4)
    assert got["hyst_v"] == pytest.approx(0.010, abs=1e-3)         # 0.3 mV a trip at 0.01 mV/ns
    assert got["vcm_hi_v"] == pytest.approx(0.521, abs=5e-4) and got["vcm_lo_v"] == pytest.approx(0.479, abs=5e-4)
    assert got["ladder"]["thl_n"] == pytest.approx(0.5) and cpu == 3.0
    first, _ = characterise.comp_first_pass()
    assert (tmp_path / "m_comp_t125_fast.txt").is_file() and len(first) == 6
    monkeypatch.setattr(characterise, "run", lambda w, name, text: (log.replace("LAD vns", "LAD vnx"), 1.5))
    with pytest.raises(characterise.BenchError):
        characterise.measure_comp("h", net, tmp_path, 1.2, 125.0)


def _pick(freqs):
    """pick_lock_bands on known frequencies at vd 0.40 V; (bands, the runs it asked for)."""
    calls = []

    def f_at(bands):
        calls.append(sorted(bands))
        return {b: freqs[b] for b in bands}
    bands, got = characterise.pick_lock_bands(f_at)
    assert got == {b: freqs[b] for b in got}
    return bands, calls


def _nearest(freqs):
    return sorted({min(range(8), key=lambda b: abs(freqs[b] - 30 * r)) for r in (196e6, 200e6, 204e6)})


def test_lock_band_pick_from_two_runs():
    """The model_lock band pick: the bands a run of all eight would pick, from bands 2 and 4
    where every target lies clear of a band's edge (the tt model_lock run of 18:38 UTC)."""
    tt = [6.402632e9, 6.274838e9, 6.148263e9, 6.028778e9, 5.904823e9, 5.790318e9, 5.674452e9, 5.566885e9]
    bands, calls = _pick(tt)
    assert bands == _nearest(tt) == [2, 3, 4]
    assert calls == [[2, 4]]


def test_lock_band_pick_runs_both_bands_near_an_edge():
    """5.88 GHz 18 MHz from the midpoint of bands 3 and 4 (the slow run of 18:45 UTC): band 3
    is run, not guessed. Band 3 54 MHz above its guess, 6.0 GHz 2 MHz from the guessed edge
    between bands 2 and 3: band 3 is run, and the bands are those that runs of all eight pick."""
    slow = [6.368486e9, 6.220941e9, 6.073157e9, 5.934297e9, 5.789406e9, 5.660501e9, 5.533346e9, 5.418970e9]
    bands, calls = _pick(slow)
    assert bands == _nearest(slow) == [2, 3]
    assert calls == [[2, 4], [3]]
    bent = list(slow)
    bent[3] = 5.985e9                  # the line through bands 2 and 4 guesses 5.931 GHz
    bands, calls = _pick(bent)
    assert bands == _nearest(bent) == [2, 3, 4]
    assert calls == [[2, 4], [3]]
    with pytest.raises(characterise.BenchError):
        _pick([6.0e9] * 8)
