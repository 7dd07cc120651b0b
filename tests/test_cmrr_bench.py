"""Known-answer tests of the cmrr bench's small-signal ratio (benches/cmrr.py): parse_ac, ac_ratio."""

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
