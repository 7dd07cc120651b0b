"""The lock sampler's characterisation (model.characterise.pfd_table) and its use in the plant
(ph_ok over the whole period, okf kept, fb's and fbs's levels when the oscillator stops)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise  # noqa: E402
from model.plant import Plant  # noqa: E402
from tests.test_model import synthetic  # noqa: E402

T = 5e-9
VDD = 1.2


def waveforms(errs, overlap=180e-12, win=(-260e-12, 240e-12), fb_frac=0.8, fbs_frac=0.4, false_win=None):
    """Known-answer waveforms of a sweep: ref every T, fb at ref + e; up from ref, dn from fb, both
    reset overlap after the later; ph_ok (and okf) high before the next ref edge when e lies in win
    (or in false_win)."""
    dt = 5e-12
    n = len(errs) + 2
    t = np.arange(0, (n + 1) * T, dt)
    sig = {k: np.zeros_like(t) for k in characterise.PFD_SIGNALS}

    def high(name, a, b):
        sig[name][(t >= a) & (t < b)] = VDD

    for k in range(n):
        r = 1e-9 + k * T
        high("v(ref)", r, r + T / 2)
        e = errs[min(max(k - 1, 0), len(errs) - 1)]
        f = r + e
        high("v(fb)", f, f + fb_frac * T)
        high("v(fbs)", f, f + fbs_frac * T)
        if abs(e) < 1.5e-9:
            end = max(r, f) + overlap
            high("v(up)", r, end)
            high("v(dn)", f, end)
        inside = win[0] < e < win[1] or (false_win is not None and false_win[0] < e < false_win[1])
        if inside:
            high("v(ph_ok)", r + T - 0.5e-9, r + T)
            high("v(xpfd.okf)", r + T - 0.5e-9, r + T)
    for name in sig:          # finite edges for the crossings
        sig[name] = np.convolve(sig[name], np.ones(4) / 4, mode="same")
    return t, sig


def test_pfd_table_known_answer():
    errs = characterise.pfd_errors()
    t, sig = waveforms(errs)
    p = characterise.pfd_table(t, sig, VDD)
    assert p["t_overlap_s"] == pytest.approx(180e-12, abs=8e-12)
    assert p["window_lo_s"] == pytest.approx(-275e-12, abs=6e-12)
    assert p["window_hi_s"] == pytest.approx(225e-12, abs=6e-12)
    assert p["window_s"] == pytest.approx(225e-12, abs=6e-12)
    assert p["fb_high_frac"] == pytest.approx(0.8, abs=0.01)
    assert p["fbs_high_frac"] == pytest.approx(0.4, abs=0.01)
    off = np.array(p["sampler"]["off_s"])
    assert off.min() < -2e-9 and off.max() > 2e-9          # the whole period
    ok = np.array(p["sampler"]["ph_ok"], bool)
    assert not ok[np.argmin(np.abs(off - 1.475e-9))]


def test_pfd_table_sweep_order_and_second_window():
    """A sweep run the other way gives the same window; a second window is kept in the table."""
    errs = characterise.pfd_errors()[::-1]
    t, sig = waveforms(errs, false_win=(1.3e-9, 2.0e-9))
    p = characterise.pfd_table(t, sig, VDD)
    assert p["window_lo_s"] == pytest.approx(-275e-12, abs=6e-12)
    assert p["window_hi_s"] == pytest.approx(225e-12, abs=6e-12)
    off = np.array(p["sampler"]["off_s"])
    ok = np.array(p["sampler"]["ph_ok"], bool)
    assert ok[np.argmin(np.abs(off - 1.475e-9))]


def test_pfd_table_garbled_fails():
    errs = characterise.pfd_errors()
    t, sig = waveforms(errs, win=(0.5e-9, 0.6e-9))            # no ph_ok at zero error
    with pytest.raises(characterise.BenchError):
        characterise.pfd_table(t, sig, VDD)
    t, sig = waveforms(errs)
    sig["v(fb)"][:] = 0.0                                     # no feedback
    with pytest.raises(characterise.BenchError):
        characterise.pfd_table(t, sig, VDD)
    t, sig = waveforms(errs, win=(-3e-9, 3e-9))               # window reaches the sweep's ends
    with pytest.raises(characterise.BenchError):
        characterise.pfd_table(t, sig, VDD)


def sampled_params():
    p = synthetic()
    off = [-2.0e-9, -0.3e-9, -0.1e-9, 0.0, 0.1e-9, 0.3e-9, 1.5e-9, 2.0e-9]
    p["pfd"].update({"sampler": {"off_s": off, "ph_ok": [0, 0, 1, 1, 1, 0, 0, 0], "okf": [0, 0, 1, 1, 1, 1, 1, 1]},
                     "fb_high_frac": 0.8, "fbs_high_frac": 0.4})
    return p


def test_plant_sampler_table_and_held_okf():
    pl = Plant(sampled_params())
    assert pl._sampler(0.05e-9) == (True, True)
    assert pl._sampler(1.4e-9) == (False, True)
    assert pl._sampler(-1.9e-9) == (False, False)
    assert Plant(synthetic())._sampler(0.2e-9) == (True, True)     # no table: the window


@pytest.mark.parametrize("frac,fb,fbs", [(0.2, True, True), (0.6, True, False), (0.9, False, False)])
def test_plant_stop_levels(frac, fb, fbs):
    """The oscillator stops where the divider has run frac of its period: fb and fbs hold their
    levels; with no feedback edge ph_ok is the kept okf and fbs's level."""
    pl = Plant(sampled_params())
    pl.set_lock_state(3, 0.40)
    for _ in range(3):
        pl.step(3, 0, False, True, 8)
    pl.okf = True
    pl.stop_at(frac)
    for _ in range(3):
        flags = pl.step(3, 0, False, True, 8)
    assert pl.stopped
    assert pl._elapsed() == pytest.approx(frac, abs=1e-6)
    assert pl.fb_level() is fb and pl.fbs_level() is fbs
    flags = pl.step(3, 0, False, True, 8)
    assert flags.fb_edges == [] and flags.ph_ok is (fbs and pl.okf)


def test_plant_fb_level_unmeasured_fails():
    pl = Plant(synthetic())
    with pytest.raises(ValueError):
        pl.fb_level()
    with pytest.raises(ValueError):
        pl.stop_at(1.2)


def test_pfd_short_form_errors():
    """The short form (the loop bench's) sweeps only near zero error: the overlap as the whole
    sweep gives it, the window to half the short step."""
    errs = characterise.pfd_errors(whole=False)
    assert min(errs) >= -characterise.PFD_SHORT_SPAN - 1e-15 and max(errs) <= characterise.PFD_SHORT_SPAN + 1e-15
    assert sum(e > 60e-12 for e in errs) >= 3 and sum(e < -60e-12 for e in errs) >= 3
    t, sig = waveforms(errs + [errs[-1]])
    p = characterise.pfd_table(t, sig, VDD)
    assert p["t_overlap_s"] == pytest.approx(180e-12, abs=8e-12)
    assert p["window_lo_s"] == pytest.approx(-260e-12, abs=characterise.PFD_SHORT / 2 + 1e-12)
    assert p["window_hi_s"] == pytest.approx(240e-12, abs=characterise.PFD_SHORT / 2 + 1e-12)
    t, sig = waveforms(errs, win=(-0.8e-9, 0.8e-9))           # window beyond the short sweep
    with pytest.raises(characterise.BenchError):
        characterise.pfd_table(t, sig, VDD)


def test_pfd_errors_fine_where_the_edges_lie():
    """The whole sweep: zero, the fine step over PFD_FINE_FROM to PFD_FINE_TO of |error| on
    both sides, the coarse step outside PFD_FINE_SPAN to half the period."""
    errs = np.array(characterise.pfd_errors())
    assert np.all(np.diff(errs) > 0) and 0.0 in errs
    fine = errs[(np.abs(errs) > 0) & (np.abs(errs) <= characterise.PFD_FINE_SPAN)]
    assert np.allclose(np.diff(fine[fine > 0]), characterise.PFD_FINE)
    assert fine[fine > 0].min() == pytest.approx(characterise.PFD_FINE_FROM)
    assert fine.max() == pytest.approx(characterise.PFD_FINE_TO) and fine.min() == pytest.approx(-characterise.PFD_FINE_TO)
    coarse = errs[np.abs(errs) > characterise.PFD_FINE_SPAN]
    assert np.allclose(np.diff(coarse[coarse > 0]), characterise.PFD_COARSE) and coarse.max() < T / 2


@pytest.mark.parametrize("win", [(-60e-12, 240e-12), (-260e-12, 700e-12), (-700e-12, 240e-12)])
def test_pfd_table_edge_between_wide_points_fails(win):
    """A window edge nearer zero than the fine span (between 0 and 100 ps) or beyond it (between
    550 and 850 ps) is not read to the fine step: with the sweep's step given, it fails; both sides."""
    errs = characterise.pfd_errors()
    t, sig = waveforms(errs, win=win)
    characterise.pfd_table(t, sig, VDD)                       # without the step: read as it lies
    with pytest.raises(characterise.BenchError):
        characterise.pfd_table(t, sig, VDD, characterise.PFD_FINE)
    t, sig = waveforms(errs)
    p = characterise.pfd_table(t, sig, VDD, characterise.PFD_FINE)
    assert p["window_hi_s"] == pytest.approx(225e-12, abs=6e-12)
