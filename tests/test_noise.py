"""Tests of model/noise.py (the jitter estimate) on cases with known answers."""

import math
import pathlib
import shutil

import numpy as np
import pytest

from model import noise as nz

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0 = 6.0e9
W0 = 2 * math.pi * F0


def src(kind, f, s, **extra):
    return {"f0_hz": F0, "kvco_hz_per_v": 600e6, **extra,
            "items": {"x": {"kind": kind, "f": list(map(float, f)), "s": list(map(float, s))}}}


def G_open(f):                      # no loop: 1/(1+G) = 1, G/(1+G) = 0
    return np.zeros_like(np.asarray(f, float), dtype=complex)


def G_first_order(fc):
    return lambda f: fc / (1j * np.asarray(f, float))


def G_type2_nominal():
    """A type-2 loop from the cells' nominal values (Tias architecture, section 6): Icp 80 uA,
    per node R 6.8 kohm, C1 36 pF, C2 2.4 pF, Kvco 450 MHz/V, N 30."""
    icp, r, c1, c2, kv, n = 80e-6, 6.8e3, 36e-12, 2.4e-12, 450e6, 30

    def g(f):
        s = 2j * math.pi * np.asarray(f, float)
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return icp * z * 2 * math.pi * kv / (s * n)
    return g


def test_flat_source_integrates_to_closed_form():
    f_lo, f_hi, s = 1e4, 1e8, 1e-14
    total, by = nz.jitter_fs(src("vco", [1e3, 1e9], [s, s]), G_open, f_lo, f_hi)
    expect = math.sqrt(s * (f_hi - f_lo)) / W0 * 1e15
    assert total == pytest.approx(expect, rel=1e-6)
    assert by["x"] == pytest.approx(expect, rel=1e-6)
    # twice the band: sqrt(2) more; a factor of 2 in the PSD: sqrt(2) more
    t2, _ = nz.jitter_fs(src("vco", [1e3, 1e9], [2 * s, 2 * s]), G_open, f_lo, f_hi)
    assert t2 == pytest.approx(expect * math.sqrt(2), rel=1e-6)


def test_one_over_f2_source_integrates_to_closed_form():
    a, f_lo, f_hi = 1e-2, 1e4, 1e8            # S_phi = a / f^2
    f = np.logspace(3, 9, 13)
    total, _ = nz.jitter_fs(src("vco", f, a / f ** 2), G_open, f_lo, f_hi)
    expect = math.sqrt(a * (1 / f_lo - 1 / f_hi)) / W0 * 1e15
    assert total == pytest.approx(expect, rel=1e-6)


def test_control_voltage_source_goes_through_kvco_over_f():
    sv, kv = 1e-16, 600e6                     # S_phi = kv^2 sv / f^2
    total, _ = nz.jitter_fs(src("ctrl", [1e3, 1e9], [sv, sv]), G_open)
    expect = math.sqrt(kv ** 2 * sv * (1 / 1e4 - 1 / 1e8)) / W0 * 1e15
    assert total == pytest.approx(expect, rel=1e-6)


def test_first_order_loop_shapes_each_side_in_closed_form():
    fc, f_lo, f_hi = 2e6, 1e4, 1e8
    at = math.atan(f_hi / fc) - math.atan(f_lo / fc)
    # oscillator side: a / f^2 through |1/(1+G)|^2 = f^2 / (f^2 + fc^2) -> a / (f^2 + fc^2)
    a = 1e-2
    f = np.logspace(3, 9, 61)
    tv, _ = nz.jitter_fs(src("vco", f, a / f ** 2), G_first_order(fc), f_lo, f_hi, points=4000)
    assert tv == pytest.approx(math.sqrt(a / fc * at) / W0 * 1e15, rel=2e-3)
    # reference side: flat timing PSD through |G/(1+G)|^2 = fc^2 / (f^2 + fc^2)
    st = 1e-32
    tr, _ = nz.jitter_fs(src("ref", [1e3, 1e9], [st, st]), G_first_order(fc), f_lo, f_hi, points=4000)
    assert tr == pytest.approx(math.sqrt(st * fc * at) * 1e15, rel=2e-3)
    # swapping the sides would change both by far more than a factor of 2
    assert tr < 0.5 * math.sqrt(st * (f_hi - f_lo)) * 1e15


def test_type2_nominal_loop_passes_reference_and_suppresses_oscillator_in_band():
    g = G_type2_nominal()
    f = np.array([1e4, 1e8])
    gv = g(f)
    assert abs(gv[0] / (1 + gv[0])) == pytest.approx(1.0, abs=0.01)
    assert abs(1 / (1 + gv[0])) < 1e-3
    assert abs(1 / (1 + gv[1])) == pytest.approx(1.0, abs=0.01)
    # an oscillator-side 1/f^2 source loses its in-band part: below the open-loop figure
    a = 1e-2
    fg = np.logspace(3, 9, 61)
    closed, _ = nz.jitter_fs(src("vco", fg, a / fg ** 2), g)
    open_, _ = nz.jitter_fs(src("vco", fg, a / fg ** 2), G_open)
    assert closed < 0.2 * open_


def test_sources_add_in_power():
    s = {"f0_hz": F0, "items": {"a": {"kind": "vco", "f": [1e3, 1e9], "s": [1e-14, 1e-14]},
                                "b": {"kind": "vco", "f": [1e3, 1e9], "s": [3e-14, 3e-14]}}}
    total, by = nz.jitter_fs(s, G_open)
    assert total == pytest.approx(math.hypot(by["a"], by["b"]), rel=1e-9)
    assert by["b"] == pytest.approx(by["a"] * math.sqrt(3), rel=1e-9)


def test_sine_isf_gives_known_gamma_rms():
    amp, dc = 0.8, 0.1
    phi = 2 * math.pi * ((np.arange(24) * 0.618) % 1.0)
    coef, fun = nz.fourier_fit(phi, amp * np.sin(phi + 0.3) + dc)
    rms, d = nz.isf_rms_dc(coef)
    assert rms == pytest.approx(math.sqrt(dc ** 2 + amp ** 2 / 2), rel=1e-9)
    assert d == pytest.approx(dc, abs=1e-12)
    assert fun(np.array([1.0]))[0] == pytest.approx(amp * math.sin(1.3) + dc, rel=1e-9)


def test_isf_extraction_from_two_runs():
    """Synthetic reference and kicked waveforms: each kick moves the phase by h(phi) q, part of
    it at once and the rest settling geometrically, as the amplitude's return does."""
    f0, q, r = 6.0e9, 5e-15, 0.6
    T = 1 / f0
    kicks = nz.kick_schedule(f0, 20, q)
    h = lambda p: 2e12 * np.sin(p) + 3e11 * np.cos(2 * p) + 1e11     # rad/C
    t = np.arange(0, kicks[-1][0] + (nz.KICK_CYCLES + 1) * T, T / 200)
    theta = np.zeros_like(t)
    for tk, _ in kicks:
        tc = tk + 0.5e-12 + nz.KICK_W / 2
        step = h(2 * math.pi * ((tc / T) % 1.0)) * q
        n = (t - tc) / T
        after = n > 0
        theta[after] += step * (1 - 1.5 * r ** n[after])              # overshoot, then settles
    ref = np.column_stack([t, 0.3 * np.sin(2 * math.pi * f0 * t), -0.3 * np.sin(2 * math.pi * f0 * t), 0 * t])
    kick = np.column_stack([t, 0.3 * np.sin(2 * math.pi * f0 * t + theta), -0.3 * np.sin(2 * math.pi * f0 * t + theta),
                            0 * t])
    got = nz.isf_from_runs(ref, kick, kicks)
    assert got["f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert got["settle_ratio"] == pytest.approx(r, abs=0.02)
    want = h(got["phi"])
    assert np.max(np.abs(got["h"] - want)) < 0.03 * 2e12
    # a reversed sign would fail
    assert np.corrcoef(got["h"], want)[0, 1] > 0.99


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(nz.NoiseError):
        nz.read_noise(tmp_path / "absent.raw")
    with pytest.raises(nz.NoiseError):
        nz.read_table(tmp_path / "absent.txt", 3)


def test_garbled_ngspice_output_fails(tmp_path):
    good = (CASES / "noise_spectrum_small.txt").read_text()
    names, arr = nz.read_noise(CASES / "noise_spectrum_small.txt")
    f, by, tot, fl = nz.noise_by_group(names, arr, {"filter": ["xflt"], "ctlbuf": ["xctl"]})
    assert by["filter"] == pytest.approx([9e-18, 9e-18])
    assert by["ctlbuf"] == pytest.approx([1.6e-17, 1.6e-17])
    assert fl == pytest.approx([1.6e-17, 0.0])
    cut = tmp_path / "cut.raw"
    cut.write_text(good[: good.index("\t5.0e-09\n 1")])          # truncated in the middle
    with pytest.raises(nz.NoiseError):
        nz.read_noise(cut)
    bad = tmp_path / "bad.raw"
    bad.write_text(good.replace("4.0e-09\n\t0.0e+00", "4.0e-09\n\tnan"))
    with pytest.raises(nz.NoiseError):
        nz.read_noise(bad)
    other = tmp_path / "other.raw"
    other.write_text(good.replace("Noise Spectral Density Curves", "Integrated Noise"))
    with pytest.raises(nz.NoiseError):
        nz.read_noise(other)
    wrong = tmp_path / "wrong.raw"                                  # parts that miss the total
    wrong.write_text(good.replace("\t5.0e-09\n 1", "\t9.0e-09\n 1"))
    names, arr = nz.read_noise(wrong)
    with pytest.raises(nz.NoiseError):
        nz.noise_by_group(names, arr, {})
    table = tmp_path / "t.txt"
    table.write_text(" 0 1 2\n 1e-12 1 2\n 2e-12 x 3\n")
    with pytest.raises(nz.NoiseError):
        nz.read_table(table, 3)


def test_failed_ngspice_run_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    with pytest.raises(nz.NoiseError):
        nz._run(tmp_path, "broken_noise", "broken\nr1 a 0 1k\nx1 a b nosuchcell\n.end\n")


def test_log_failures():
    ok = "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n"
    assert nz.log_failures(ok) == []
    missed = ok + "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert nz.log_failures(missed) == ["Note: Transient op started"]
    assert nz.log_failures("Warning: singular matrix:  check node b1#branch\n")
    assert nz.log_failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_bad_sources_fail():
    with pytest.raises(nz.NoiseError):
        nz.jitter_fs(src("vco", [1e3, 1e9], [1e-14, -1e-14]), G_open)
    with pytest.raises(nz.NoiseError):
        nz.jitter_fs(src("thermal", [1e3, 1e9], [1e-14, 1e-14]), G_open)
    with pytest.raises(nz.NoiseError):
        nz.jitter_fs(src("vco", [1e9, 1e3], [1e-14, 1e-14]), G_open)
    with pytest.raises(nz.NoiseError):
        nz.jitter_fs({"f0_hz": F0, "items": {}}, G_open)


def test_level_instances_and_varactor_well():
    inst = nz.level_instances(CASES / "noise_level_small.spice")
    assert "+" not in inst and inst["xbank"].split()[-2] == "vss"
    assert nz._pick(inst, ["xvar*"]) == ["xvar tank_p tank_n vp vss varactor"]
    assert nz.varactor_well_nodes(CASES / "noise_varactor_small.spice", inst) == ["xvar.w"]
    with pytest.raises(nz.NoiseError):
        nz._pick(inst, ["xd2", "xpump"], need=("xpump",))
    with pytest.raises(nz.NoiseError):
        nz.level_instances(CASES / "absent_level.spice")


def test_coil_inductance_read_from_the_netlist(tmp_path):
    assert nz.coil_inductance(CASES / "noise_coil_small.spice", 1.03) == pytest.approx(1.03e-9, rel=1e-12)
    bad = tmp_path / "coil.spice"
    bad.write_text((CASES / "noise_coil_small.spice").read_text().replace("{0.5n*coil_l}", "{__import__('os')}"))
    assert nz.coil_inductance(bad, 1.0) is None
    assert nz.coil_inductance(CASES / "noise_varactor_small.spice", 1.0) is None
