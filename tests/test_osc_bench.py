"""The oscillator sweep (benches/osc.py): step schedule, bias stand-in, bias currents, figures, table."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402


def test_point_ends_by_step_size():
    ends = osc.point_ends([0.48, 0.40, 0.37])
    assert ends[0] == pytest.approx(osc.T_FIRST)
    assert ends[1] - ends[0] == pytest.approx(osc.T_STEP)                  # a step of D_REF
    small = osc.T_STEP + osc.T_LOG * __import__("math").log(0.03 / osc.D_REF)
    assert ends[2] - ends[1] == pytest.approx(small)
    assert ends[2] - ends[1] < ends[1] - ends[0]
    assert osc.point_ends(3) == pytest.approx([osc.T_FIRST + k * osc.T_STEP for k in range(3)])


FILTER = """.subckt filter vp vn preset fallback vps vns vpf vdd vss
xrp vp c1p vss rppd w=2u l=34.57u
xc1p c1p vss cap_cmim w=68.93u l=68.93u
xc2p vp vss cap_cmim w=18.24u l=18.24u
xrn vn c1n vss rppd w=2u l=34.57u
xc1n c1n vss cap_cmim w=68.93u l=68.93u
xswf vp pf vpf vss sg13_lv_nmos w=10u l=0.5u ng=2
cwc1p c1p vss 10f $ wire estimate
.ends filter
"""


def _netlist(tmp_path, filt=FILTER):
    p = tmp_path / "cells.spice"
    p.write_text("".join(f".subckt {c} a b\n.ends {c}\n" for c in
                         ("bias", "vco", "ctlbuf", "coil", "varactor", "bank", "div2", "div15", "outbuf", "adcload"))
                 + filt)
    return p


def test_deck_drives_the_pair_through_the_filter_cell(tmp_path):
    """The filter's devices on the level's nodes, the sources on its C1 nodes, the aid's
    conductance off before each point's reading; a filter the sweep can't read fails."""
    net = _netlist(tmp_path)
    bias = {n: 2e-5 for n in osc.BIAS_OUT} | {"vps": 0.7, "vns": 0.3, "thl_n": 0.405}
    text, _ = osc.deck("h.spice", net, 3, [0.48, 0.40], 27, "t", bias=bias, vcm=0.47)
    assert "xflt_rp vp flt_c1p 0 rppd w=2u l=34.57u" in text and "xflt_c2p vp 0 cap_cmim" in text
    assert "xflt_swf vp flt_pf thl_n 0 sg13_lv_nmos" in text and "cflt_wc1p flt_c1p 0 10f" in text
    assert "vpsrc flt_c1p 0 pwl(0 0.7100 " in text and "vnsrc flt_c1n 0 pwl(0 0.2300 " in text
    assert "vlad2 thl_n_s 0 dc 0.40500" in text and "rlad2 thl_n_s thl_n 10k" in text and "vfbk fallback 0 dc 0" in text
    aid = [ln for ln in text.split("\n") if ln.startswith("vaid ")][0]
    pts = [float(x) for x in aid[aid.index("(") + 1:-1].split()]
    t, v = pts[0::2], pts[1::2]
    ends = osc.point_ends([0.48, 0.40])
    for t_end in ends:              # zero over each reading window
        assert all(vv == 0 for tt, vv in zip(t, v) if t_end - osc.WINDOW - osc.T_EDGE <= tt <= t_end)
    assert max(tt for tt, vv in zip(t, v) if vv > 0 and tt < ends[0]) <= osc.T_AID + 1e-15
    text, _ = osc.deck("h.spice", net, 3, [0.30, 0.15], 27, "t", bias=bias, fallback=True)
    assert "vpsrc flt_c1p 0 pwl(0 0.3000 " in text and "vnsrc flt_c1n 0 pwl(0 0.0000 " in text
    assert "vfbk fallback 0 dc {vdd}" in text and "ven enl 0 dc 0" in text
    bad = _netlist(tmp_path, FILTER.replace("xrp vp c1p", "xrp vq c1p"))
    with pytest.raises(osc.BenchError):
        osc.deck("h.spice", bad, 3, [0.40], 27, "t", bias=bias)
    with pytest.raises(osc.BenchError):
        osc.deck("h.spice", _netlist(tmp_path, ""), 3, [0.40], 27, "t", bias=bias)


def test_deck_bias_sources_and_op(tmp_path):
    net = _netlist(tmp_path)
    bias = {n: 2e-5 for n in osc.BIAS_OUT} | {"vps": 0.7, "vns": 0.3, "thl_n": 0.405}
    text, _ = osc.deck("h.spice", net, 3, [0.48, 0.40], 27, "t", bias=bias)
    assert "xbias" not in text and "ib0 vdd ib_vco dc 2.000000e-05" in text
    text, _ = osc.deck("h.spice", net, 3, [0.40], 27, "t")
    assert "xbias ib_vco ib_ctl" in text
    text, _ = osc.deck("h.spice", net, 0, [0.66], 27, "t", tstop=1e-9, op=True)
    assert "xbias ib_vco_m ib_ctl_m" in text and "vm0 ib_vco_m ib_vco dc 0" in text
    assert "\nop\n" in text and "print i(vm3)" in text and "print v(thl_n)" in text and "tran" not in text


def test_bias_currents_refuse_a_missing_or_odd_value(tmp_path, monkeypatch):
    net = _netlist(tmp_path)
    taps = "v(vps) = 7.0e-01\nv(vns) = 3.0e-01\nv(thl_n) = 4.05e-01\n"
    logs = iter(["i(vm0) = 2.0e-05\ni(vm1) = 2.0e-05\ni(vm2) = 2.0e-05\n" + taps,
                 "i(vm0) = 2.0e-05\ni(vm1) = 2.0e-05\ni(vm2) = 2.0e-05\ni(vm3) = 3.0e-01\n" + taps,
                 "i(vm0) = 2.0e-05\ni(vm1) = 2.0e-05\ni(vm2) = 2.0e-05\ni(vm3) = 2.0e-05\nv(vps) = 7.0e-01\n",
                 "i(vm0) = 2.0e-05\ni(vm1) = 2.1e-05\ni(vm2) = 1.9e-05\ni(vm3) = 2.0e-05\n" + taps])
    monkeypatch.setattr(osc, "_run", lambda workdir, name, text: next(logs))
    osc._BIAS.clear()
    with pytest.raises(osc.BenchError):
        osc.bias_currents("h.spice", net, tmp_path, 27)
    with pytest.raises(osc.BenchError):
        osc.bias_currents("h.spice", net, tmp_path, 27)
    with pytest.raises(osc.BenchError):
        osc.bias_currents("h.spice", net, tmp_path, 27)        # a tap not printed
    got = osc.bias_currents("h.spice", net, tmp_path, 27)
    assert got == {"ib_vco": 2.0e-05, "ib_ctl": 2.1e-05, "ib_div2": 1.9e-05, "ib_out": 2.0e-05,
                   "vps": 0.7, "vns": 0.3, "thl_n": 0.405}
    assert osc.bias_currents("h.spice", net, tmp_path, 27) is got
    osc._BIAS.clear()


def _lines(k=-500e6, step=100e6, temps=(-40, 27, 125)):
    """A table of straight tuning lines: band b centred on 6 GHz + step (3.5 - b), slope k."""
    return {(t, b): [(vd, 6.0e9 + step * (3.5 - b) + k * (vd - 0.40), 0.6 - 0.01 * b, 0.3, 3e-3) for vd in osc.VDS]
            for t in temps for b in range(8)}


def test_figures_known_lines():
    fig = osc.bench_figures(_lines(), 27, 6.0e9 + 50e6 + 0.4e6, 1.2)
    span = 500e6 * (osc.THR_HI - osc.THR_LO)
    assert fig["dfdvd_sign"] == -1 and fig["dfdvd_sign_full"] == -1
    assert fig["kvco_spread"] == pytest.approx(1.0)
    assert fig["gain_min_ratio"] == pytest.approx(1.0)
    assert fig["kvco_mhz_per_v"] == pytest.approx(500.0)
    assert fig["span_steps_min"] == pytest.approx(span / 100e6)
    assert fig["overlap_min"] == pytest.approx((span - 100e6) / 100e6)
    assert fig["f_low_ghz"] == pytest.approx((6.0e9 - 350e6 - 0.21 * 500e6) / 1e9)
    assert fig["f_high_ghz"] == pytest.approx((6.0e9 + 350e6 + 0.21 * 500e6) / 1e9)
    assert fig["settle_err_mhz"] == pytest.approx(0.4)
    assert fig["swing_min_v"] == pytest.approx(0.53)
    assert fig["osc_power_mw"] == pytest.approx(1.2 * (3e-3 + 40e-6) * 1e3)


@pytest.mark.parametrize("temp", [-40, 125])
def test_figures_pick_the_worst_band_and_temperature(temp):
    """A flat stretch in one band at one temperature (either end of the list) sets the ratios."""
    table = _lines()
    rows = table[(temp, 7)]
    # between 0.32 and 0.40 V the gain halves: every point at or above 0.40 V 20 MHz higher
    table[(temp, 7)] = [(vd, f + (20e6 if vd >= 0.40 - 1e-9 else 0.0), a, c, i) for vd, f, a, c, i in rows]
    fig = osc.figures(table, 27)
    assert fig["kvco_spread"] == pytest.approx(500 / 250)
    assert fig["kvco_local_min_mhz_per_v"] == pytest.approx(250)
    assert fig["dfdvd_sign"] == -1


def test_figures_reversed_gain_and_missing_point():
    table = _lines()
    rows = table[(27, 2)]
    table[(27, 2)] = [(vd, f + (60e6 if vd >= 0.55 - 1e-9 else 0.0), a, c, i) for vd, f, a, c, i in rows]
    with pytest.raises(osc.BenchError):
        osc.figures(table, 27)                     # a reversed local gain: the spread has no meaning
    table = _lines()
    table[(27, 3)] = [r for r in table[(27, 3)] if abs(r[0] - 0.40) > 1e-9]
    with pytest.raises(osc.BenchError):
        osc.bench_figures(table, 27, 6.0e9, 1.2)   # no centre point for the settling check
    with pytest.raises(osc.BenchError):
        osc.bench_figures(_lines(), 27, float("nan"), 1.2)


def test_table_round_trip_and_garbled(tmp_path):
    table = _lines(temps=(27,))
    path = tmp_path / "osc_table.csv"
    osc.write_table(table, path)
    back = osc.read_table(path)
    assert sorted(back) == sorted(table)
    for key in table:
        for a, b in zip(table[key], back[key]):
            assert a == pytest.approx(b, rel=1e-4, abs=1e-4)
    bad = tmp_path / "bad.csv"
    bad.write_text(path.read_text().replace("0.40", "x.40", 1))
    with pytest.raises(osc.BenchError):
        osc.read_table(bad)
    bad.write_text("temp_c,band,vd_v,f_ghz\n27,0,0.12,6.1\n")
    with pytest.raises(osc.BenchError):
        osc.read_table(bad)
    bad.write_text(",".join(osc.TABLE_COLUMNS) + "\n")
    with pytest.raises(osc.BenchError):
        osc.read_table(bad)
    with pytest.raises(FileNotFoundError):
        osc.read_table(tmp_path / "none.csv")


def test_point_ends_keep_the_aid_off_before_each_reading():
    """A threshold near the grid's end (0.645 against 0.66 V) gets T_MIN, not a shorter point;
    the grids of every step of 28 mV or more keep their schedule."""
    ends = osc.point_ends([0.66, 0.645])
    assert ends[1] - ends[0] == pytest.approx(osc.T_MIN)
    assert osc.T_MIN >= osc.T_AID + osc.T_EDGE + osc.WINDOW + 3e-9 - 1e-18
    assert osc.T_STEP + osc.T_LOG * __import__("math").log(0.028 / osc.D_REF) > osc.T_MIN
    assert osc.grid(0.196, 0.645)[-2:] == [0.645, 0.66]
    net = _netlist(__import__("pathlib").Path(__import__("tempfile").mkdtemp()))
    bias = {n: 2e-5 for n in osc.BIAS_OUT} | {"vps": 0.7, "vns": 0.3, "thl_n": 0.405}
    osc.deck("h.spice", net, 3, [0.66, 0.645, 0.55], 27, "t", bias=bias)      # no short point


def test_fallback_points_read_after_the_aid_and_window():
    """In fallback each stepped point lasts T_MIN whatever the vp step; the first T_FIRST; the
    aid is off over every reading window; the differential schedule is point_ends'."""
    vps = [0.15, 0.25, 0.40, 0.55, 0.70]
    ends = osc.run_ends(vps, fallback=True)
    assert ends == pytest.approx([osc.T_FIRST + k * osc.T_MIN for k in range(5)])
    assert osc.run_ends([0.66, 0.55, 0.40]) == pytest.approx(osc.point_ends([0.66, 0.55, 0.40]))
    net = _netlist(__import__("pathlib").Path(__import__("tempfile").mkdtemp()))
    bias = {n: 2e-5 for n in osc.BIAS_OUT} | {"vps": 0.7, "vns": 0.3, "thl_n": 0.405}
    text, _ = osc.deck("h.spice", net, 3, vps, 27, "t", bias=bias, fallback=True)
    assert f"tran {osc.STEP:.4g} {ends[-1]:.6g} " in text
    aid = [ln for ln in text.split("\n") if ln.startswith("vaid ")][0]
    pts = [float(x) for x in aid[aid.index("(") + 1:-1].split()]
    for t_end in ends:
        assert all(v == 0 for t, v in zip(pts[0::2], pts[1::2]) if t_end - osc.WINDOW - osc.T_EDGE <= t <= t_end)
