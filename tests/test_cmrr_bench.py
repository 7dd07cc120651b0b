"""Known-answer tests of the cmrr bench (benches/cmrr.py): parse_ac, ac_ratio, filter_passives, div15_front, same_draws, own_options."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cmrr  # noqa: E402

KV, KC = -700e6, -20e6          # Hz/V: varactor control, centre tap


def line(mode, tag, w, c, p, n):
    return f"acx {mode} {tag} " + " ".join(f"{z.real:.12g} {z.imag:.12g}" for z in (w, c, p, n))


def log_of(g1=1.0, track=0.98, lag=complex(0.9, -0.2)):
    """DC: nodes at the sources (dm 0.5/-0.5, cm 1/1); the varactor node follows vp, the centre
    tap follows vn by `track`. At 1 MHz every node scaled by g1 (the drive's divider) and the
    centre tap lagging by `lag`."""
    rows = []
    for tag, g, lg in (("dc", 1.0, 1.0), ("1m", g1, lag)):
        for mode, (p, n) in (("dm", (0.5, -0.5)), ("cm", (1.0, 1.0))):
            p, n = p * g, n * g
            rows.append(line(mode, tag, p, n * track * lg, p, n))
    return "\n".join(rows) + "\n"


def expected_1m(track, lag):
    # f = KV (w - ct) + KC ct with w = vp, ct = track lag vn: per unit vd and vcm at the nodes
    a = track * lag
    hdm = KV * (0.5 + 0.5 * a) + KC * (-0.5 * a)
    hcm = KV * (1 - a) + KC * a
    return 20 * math.log10(abs(hdm) / abs(hcm))


def sens(track):
    """kdm, kcm of the model at DC (nodes at the sources)."""
    return KV * (0.5 + 0.5 * track) - KC * 0.5 * track, KV * (1 - track) + KC * track


def test_ac_ratio_known_answer():
    kdm, kcm = sens(0.98)
    kv, kc, db = cmrr.ac_ratio(cmrr.parse_ac(log_of()), kdm, kcm)
    assert kv == pytest.approx(KV, rel=1e-9)
    assert kc == pytest.approx(KC, rel=1e-9)
    assert db == pytest.approx(expected_1m(0.98, complex(0.9, -0.2)), abs=1e-9)


def test_ac_ratio_does_not_depend_on_the_drive_divider():
    kdm, kcm = sens(0.98)
    ref = cmrr.ac_ratio(cmrr.parse_ac(log_of(g1=1.0)), kdm, kcm)[2]
    for g1 in (5.5e-3 * complex(0.8, -0.6), complex(0.3, 0.1)):
        assert cmrr.ac_ratio(cmrr.parse_ac(log_of(g1=g1)), kdm, kcm)[2] == pytest.approx(ref, abs=1e-9)


def test_ac_ratio_both_orders_of_the_two_paths():
    # a centre tap that tracks better gives the larger ratio, in either order of evaluation
    a = cmrr.ac_ratio(cmrr.parse_ac(log_of(track=0.99)), *sens(0.99))[2]
    b = cmrr.ac_ratio(cmrr.parse_ac(log_of(track=0.95)), *sens(0.95))[2]
    assert a > b
    assert cmrr.ac_ratio(cmrr.parse_ac(log_of(track=0.95)), *sens(0.95))[2] == pytest.approx(b)


def test_parse_ac_refuses_missing_and_garbled_lines():
    good = log_of().strip().split("\n")
    with pytest.raises(cmrr.BenchError):
        cmrr.parse_ac("\n".join(good[:-1]))
    with pytest.raises(cmrr.BenchError):
        cmrr.parse_ac("\n".join(good[:-1] + [good[-1].rsplit(" ", 1)[0]]))
    with pytest.raises(cmrr.BenchError):
        cmrr.parse_ac("\n".join(good[:-1] + [good[-1].rsplit(" ", 1)[0] + " nan?"]))
    # a line cut in two (as a note on stderr cuts it in a log), and a transfer twice
    half = len(good[1]) // 2
    cut = good[1][:half] + "\n" + good[1][half:]
    with pytest.raises(cmrr.BenchError):
        cmrr.parse_ac("\n".join([good[0], cut] + good[2:]))
    with pytest.raises(cmrr.BenchError):
        cmrr.parse_ac("\n".join(good + [good[0]]))


FILTER = """* a filter cell
.subckt filter vp vn preset fallback vps vns vpf vdd vss
xrp vp c1p vss rppd w=2u l=34.57u
xc1p1 c1p vss cap_cmim w=68.93u l=68.93u
xc1p2 c1p vss cap_cmim w=68.93u
+ l=68.93u
xc2p vp vss cap_cmim w=18.24u l=18.24u
xrn vn c1n vss rppd w=2u l=34.57u
xc1n1 c1n vss cap_cmim w=68.93u l=68.93u
xc2n vn vss cap_cmim w=25.79u l=25.79u
xpd pd fallback preset vdd vss sg13g2_nor2b_1
xswp vp pd vps vss sg13_lv_nmos w=10u l=0.5u ng=2
cwc1p c1p vss 10f $ wire estimate
cwg pd vss 2f $ wire estimate: switch gates
.ends filter
"""


def test_filter_passives_keep_the_pairs_network(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER)
    lines = cmrr.filter_passives(str(path))
    assert lines == ["xrp_flt vp flt_c1p 0 rppd w=2u l=34.57u",
                     "xc1p1_flt flt_c1p 0 cap_cmim w=68.93u l=68.93u",
                     "xc1p2_flt flt_c1p 0 cap_cmim w=68.93u l=68.93u",
                     "xc2p_flt vp 0 cap_cmim w=18.24u l=18.24u",
                     "xrn_flt vn flt_c1n 0 rppd w=2u l=34.57u",
                     "xc1n1_flt flt_c1n 0 cap_cmim w=68.93u l=68.93u",
                     "xc2n_flt vn 0 cap_cmim w=25.79u l=25.79u",
                     "cwc1p_flt flt_c1p 0 10f"]


def test_filter_passives_refuse_a_port_and_a_missing_part(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER.replace("xc2p vp vss", "xc2p vp vps"))
    with pytest.raises(cmrr.BenchError):
        cmrr.filter_passives(str(path))
    path.write_text(FILTER.replace("xrn vn c1n vss rppd", "xrn vn c1n vss sg13_lv_nmos"))
    with pytest.raises(cmrr.BenchError):
        cmrr.filter_passives(str(path))
    path.write_text(FILTER.replace(".subckt filter", ".subckt filtre"))
    with pytest.raises(cmrr.BenchError):
        cmrr.filter_passives(str(path))


DIV15 = """.subckt div15 in_p in_n fb fbs vdd vss
xcn1 dm in_n cs vss sg13_lv_nmos w=4u l=0.13u ng=1
xcn2 y1 in_p cs vss sg13_lv_nmos w=4u l=0.13u ng=1
xcp1 dm dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcp2 y1 dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrt cs vss vss rppd w=0.5u l=2.5u
xi2p y2 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n y2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2bp y3 y2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xi2bn y3 y2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi3p ck y3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xi3n ck y3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xfb fb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw2 y1 vss 1f
cw1 ck vss 2f
.ends div15
"""


def test_div15_front_keeps_the_converter_and_two_stages_in_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DIV15)
    out = cmrr.div15_front(str(path))
    assert out[0] == ".subckt div15_front in_p in_n vdd vss" and out[-1] == ".ends div15_front"
    names = [w.split()[0] for w in out[1:-1]]
    kept = [n for n in names if not n.startswith("rdraw")]
    assert kept == ["xcn1", "xcn2", "xcp1", "xcp2", "xrt", "xi2p", "xi2n", "xi2bp", "xi2bn", "cw2"]
    # three MOS left out (xi3p, xi3n, xfb), each replaced in its place by the kit's draws
    assert len(names) - len(kept) == 3 * cmrr.DRAWS_A_MOS
    assert names.index("cw2") > names.index("xi2bn") + 2 * cmrr.DRAWS_A_MOS
    assert all("agauss" in w for w in out if w.startswith("rdraw"))


def test_same_draws_fails_on_a_different_outbuf(tmp_path):
    (tmp_path / "draws_dm.txt").write_text("0.99 0.98 0.26 0.30\n")
    (tmp_path / "draws_cmrr.txt").write_text("0.99 0.98 0.26 0.30\n")
    cmrr.same_draws(tmp_path)
    (tmp_path / "draws_cmrr.txt").write_text("0.99 0.985 0.26 0.30\n")
    with pytest.raises(cmrr.BenchError):
        cmrr.same_draws(tmp_path)
    (tmp_path / "draws_cmrr.txt").unlink()
    with pytest.raises(cmrr.BenchError):
        cmrr.same_draws(tmp_path)


def test_own_options_only_when_asked(monkeypatch):
    monkeypatch.setattr(cmrr, "OPTIONS", "")
    assert cmrr.own_options() == []
    monkeypatch.setattr(cmrr, "OPTIONS", "klu")
    assert cmrr.own_options() == [".options klu"]
