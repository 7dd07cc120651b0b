"""Known-answer tests of the loop bench's deck helpers (benches/loop.py), no simulation."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

LEVEL = """* a level in the shape of tias_analog
.subckt tias_analog ref_in out_p fb vdd vss
xbias ib vps vns vdd vss bias
xref ref_in ref vdd vss refbuf
xpfd ref fb en up upb dn dnb ph_ok vdd vss pfd
xpump up upb dn dnb vp vn
+ ib vdd vss pump
xcmw vp vn up dn vdd vss cmwin
xlim vp vn vdd vss tunelim
xflt vp vn vps vns vss filter
xvco tank_p tank_n ct ib vdd vss vco
xd15 tank_p tank_n fb vdd vss div15
cwvp vp vss 20f $ wire estimate
cwup up vss 3f $ wire estimate
cwref ref vss 5f $ wire estimate
cwfb fb vss 5f $ wire estimate
.ends tias_analog
"""


@pytest.fixture
def level(tmp_path, monkeypatch):
    (tmp_path / "levels").mkdir()
    path = tmp_path / "levels" / "tias_analog.spice"
    path.write_text(LEVEL)
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    return path


def test_statements_join_continuations():
    assert loop.statements("xa 1 2\n+ 3 sub\nr1 a b 1k") == ["xa 1 2 3 sub", "r1 a b 1k"]


def test_vectors_for_save():
    assert loop.vectors(["v(a)-v(b)", "i(vdd)", "v(a)", "v(x.c1p)-v(x.c1n)"]) == "v(a) v(b) i(vdd) v(x.c1p) v(x.c1n)"


def test_group_level_keeps_the_filter_and_drops_the_blocks_ahead(level):
    text = loop.group_level(0.40)
    names = [line.split()[0] for line in text.split("\n") if line and not line.startswith("*")]
    assert ".subckt" in names and "xflt" in names and "xvco" in names and "xbias" in names
    for gone in ("xref", "xpfd", "xpump", "xcmw", "xlim", "cwup", "cwref"):   # wires left on no block go too
        assert gone not in names
    assert "cwvp" in names and "cwfb" in names
    assert "vgrp_p grp_p vss dc 0.70000" in text and "vgrp_n grp_n vss dc 0.30000" in text
    assert text.rstrip().endswith(".ends tias_group") and ".subckt tias_group" in text


def test_group_level_vd_of_the_other_sign(level):
    text = loop.group_level(-0.10)
    assert "vgrp_p grp_p vss dc 0.45000" in text and "vgrp_n grp_n vss dc 0.55000" in text


def test_group_level_refuses_a_level_without_a_block(level):
    level.write_text(LEVEL.replace("xref ref_in ref vdd vss refbuf\n", ""))
    with pytest.raises(loop.BenchError):
        loop.group_level(0.40)


def test_preset_taken_refuses_a_start_off_the_preset():
    import numpy as np
    t = np.linspace(0, 10e-9, 2001)
    ripple = 0.005 * np.sin(2 * np.pi * 12e9 * t)
    assert loop.preset_taken(t, 0.418 + ripple, 0.418) == pytest.approx(0.418, abs=1e-3)
    assert loop.preset_taken(t, 0.430 + ripple, 0.418) == pytest.approx(0.430, abs=1e-3)   # 12 mV: taken
    with pytest.raises(loop.BenchError):
        loop.preset_taken(t, 0.194 + ripple, 0.418)              # the fast corner's false start (vd 0.19 V)
    with pytest.raises(loop.BenchError):
        loop.preset_taken(t, 0.450 + ripple, 0.418)              # 32 mV high


def test_unwrap_counts_from_the_settled_end():
    t = loop.T_REF
    near = [x * 1e-9 for x in (-0.5, -1.2, -2.4, 2.3, 0.6, 0.02)]     # a 0.9-cycle closing, paired nearest
    assert [round(x * 1e9, 3) for x in loop.unwrap(near)] == [4.5, 3.8, 2.6, 2.3, 0.6, 0.02]
    small = [100e-12, 40e-12, -20e-12]
    assert list(loop.unwrap(small)) == pytest.approx(small)
    assert t == pytest.approx(5e-9)


def test_start_state_leaves_out_the_front_sources_and_resistor_taps(level, tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias ib vps vns vdd vss\nxr1 vdd ltop vss rppd w=1u l=2u\nxr2 ltop vps vss rppd w=1u l=2u\n"
                       "xm1 ib ib vss vss sg13_lv_nmos w=1u l=1u\n.ends bias\n")
    monkeypatch.setattr(loop, "NETLIST", netlist)
    loop.group_level(0.40)                                   # names the front's nets
    op = tmp_path / "group_op.txt"
    op.write_text("vdd = 1.2\nl_b0 = 1.2\nxip.vp = 0.7\nxip.vn = 0.3\nxip.ib = 0.5\nxip.xbias.ltop = 1.0\n"
                  "xip.xvco.tail = 0.2\nxip.grp_p = 0.7\nvdd#branch = -1e-3\nn.xip.xm1.nsg13#noi = 0\nph_ok = 0\n")
    state = loop.start_state(op)
    assert state == {"xip.xvco.tail": 0.2}                 # vp, vn: the preset's .ic; ib: the pump's bias line
    op.write_text("xip.vp = 0.7\nxip.vn = nan-ish\n")
    with pytest.raises(loop.BenchError):
        loop.start_state(op)
    op.write_text("xip.xvco.tail = 0.2\n")
    with pytest.raises(loop.BenchError):
        loop.start_state(op)
    with pytest.raises(loop.BenchError):
        loop.start_state(tmp_path / "missing.txt")


def test_pfd_inputs_and_skew(level, tmp_path, monkeypatch):
    import numpy as np
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd r f en up upb dn dnb ok vdd vss\nxa ra r vss vss sg13_lv_nmos w=1u l=0.13u\n"
                       "xb ra r vdd vdd sg13_lv_pmos w=1u l=0.13u\nxc fa f vss vss sg13_lv_nmos w=1u l=0.13u\n.ends pfd\n")
    monkeypatch.setattr(loop, "NETLIST", netlist)
    monkeypatch.setattr(loop, "VDD", 1.2)
    probes = loop.pfd_inputs()
    assert probes == ["v(xip.xpfd.ra)", "v(xip.xpfd.fa)"]
    t = np.arange(0, 60e-9, 2e-12)
    sq = lambda t0: 1.2 * (((t - t0) % 5e-9) < 2.5e-9)           # rising edges at t0 + k 5 ns
    data = {"v(xip.ref)": sq(1e-9), "v(fb)": sq(1.1e-9),
            probes[0]: 1.2 - sq(1e-9 + 60e-12), probes[1]: 1.2 - sq(1.1e-9 + 75e-12)}
    assert loop.pfd_skew(t, data, probes, 58e-9) == pytest.approx(15e-12, abs=3e-12)
    data[probes[1]] = np.zeros_like(t)                          # no answer: an error, not a zero
    with pytest.raises(loop.BenchError):
        loop.pfd_skew(t, data, probes, 58e-9)



def test_fallback_delta(monkeypatch):
    monkeypatch.setattr(loop, "VDD", 1.2)
    log = ("No. of Data Rows : 1\n@fallback-op differential\ni(vdd) = -1.4500000e-02\n"
           "@fallback-op fallback\ni(vdd) = -1.4000000e-02\n")
    assert loop.fallback_delta(log) == pytest.approx(-0.6e-3)            # fallback draws 0.5 mA less
    swapped = log.replace("differential", "x").replace("fallback\n", "differential\n").replace("x", "fallback")
    assert loop.fallback_delta(swapped) == pytest.approx(0.6e-3)
    for bad in (log.split("@fallback-op fallback")[0],                   # second operating point missing
                log.replace("-1.4000000e-02", "nan-ish"), log.replace("-1.4500000e-02", "1.0e-03")):
        with pytest.raises(loop.BenchError):
            loop.fallback_delta(bad)


FRONT_LEVEL = """.subckt tias_analog ref_in out_p fb vdd vss
xbias ib ibv vps vns vdd vss bias
xref ref_in ref vdd vss refbuf
xpfd ref fb fbs en up upb dn dnb ph_ok vdd vss pfd
xpump up upb dn dnb vp vn
+ ib vdd vss pump
xcmw vp vn up dn vdd vss cmwin
xlim vp vn vdd vss tunelim
xflt vp vn vps vns vss filter
xctl vn ct ibv vdd vss ctlbuf
xvco tank_p tank_n ct ibv vdd vss vco
xcoil tank_p tank_n ct vss coil
xvar tank_p tank_n vp vss varactor
xbank tank_p tank_n vdd vss bank
xd2 tank_p tank_n d2p d2n ibv vdd vss div2
xd15 d2p d2n fb fbs vdd vss div15
xob tank_p tank_n out_p ibv vdd vss outbuf
cwvp vp vss 20f $ wire estimate
cwtk tank_p vss 5f $ wire estimate
cwfb fb vss 5f $ wire estimate
.ends tias_analog
"""
FRONT_CELLS = "".join(f".subckt {name} {ports}\n.ends {name}\n" for name, ports in (
    ("div2", "in_p in_n out_p out_n ibias vdd vss"), ("outbuf", "in_p in_n out ibias vdd vss"),
    ("vco", "tank_p tank_n ct ibias vdd vss"), ("coil", "a b ct vss"), ("varactor", "g_p g_n vp vss"),
    ("bank", "tank_p tank_n vdd vss"), ("ctlbuf", "vn ct ibias vdd vss")))


@pytest.fixture
def front(tmp_path, monkeypatch):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "tias_analog.spice").write_text(FRONT_LEVEL)
    (tmp_path / "cells.spice").write_text(FRONT_CELLS)
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.spice")
    return tmp_path


def test_front_level_holds_the_groups_outputs_and_drops_its_blocks(front):
    held = {"xip.d2p": 1.0026, "xip.d2n": 0.9981, "out_p": 0.9683, "xip.vp": 0.7, "xip.vn": 0.3}
    text = loop.front_level(0.40, held)
    names = [line.split()[0] for line in text.split("\n") if line and not line.startswith("*")]
    for kept in ("xbias", "xref", "xpfd", "xpump", "xcmw", "xlim", "xflt", "xd15", "cwvp", "cwfb"):
        assert kept in names
    for gone in ("xctl", "xvco", "xcoil", "xvar", "xbank", "xd2", "xob", "cwtk"):
        assert gone not in names
    # div2's outputs (inner nets) and the output buffer's (a port of the level) at the group's values
    assert "vfr_d2p d2p vss dc 1.0026" in text and "vfr_d2n d2n vss dc 0.9981" in text
    assert "vfr_out_p out_p vss dc 0.9683" in text
    assert "vgrp_p grp_p vss dc 0.70000" in text and "vgrp_n grp_n vss dc 0.30000" in text
    assert text.rstrip().endswith(".ends tias_front") and ".subckt tias_front" in text
    del held["xip.d2n"]                                        # a missing value is an error, not a guess
    with pytest.raises(loop.BenchError):
        loop.front_level(0.40, held)


def test_front_level_refuses_a_level_without_a_group_block(front):
    (front / "levels" / "tias_analog.spice").write_text(FRONT_LEVEL.replace("xbank tank_p tank_n vdd vss bank\n", ""))
    with pytest.raises(loop.BenchError):
        loop.front_level(0.40, {"xip.d2p": 1.0, "xip.d2n": 1.0, "out_p": 1.0})


def test_start_state_takes_the_front_where_the_group_has_none(front, tmp_path):
    loop.group_level(0.40)                                   # names the front's nets
    group = tmp_path / "group_op.txt"
    group.write_text("xip.vp = 0.7\nxip.vn = 0.3\nxip.ref = 0.61\nxip.lgr = 1.2\nxip.xd15.a = 0.12\nph_ok = 0.6\n")
    op = tmp_path / "front_op.txt"
    op.write_text("xip.vp = 0.71\nxip.vn = 0.29\nxip.ref = 1.2\nxip.lgr = 0\nxip.xd15.a = 0.5\nph_ok = 0\n"
                  "xip.vfr_d2p = 1.0\nxip.grp_p = 0.7\nvdd = 1.2\nxip.xpfd.qu = 0\n")
    # ref is a front net: the group's floating value is left out either way; lgr (the logic's
    # pin buffer on ref) is the group's, a block that the group keeps
    assert loop.start_state(group) == {"xip.lgr": 1.2, "xip.xd15.a": 0.12}
    state = loop.start_state(group, op)
    assert state == {"xip.lgr": 1.2, "xip.xd15.a": 0.12, "xip.ref": 1.2, "ph_ok": 0.0, "xip.xpfd.qu": 0.0,
                     "xip.vp": 0.71, "xip.vn": 0.29}
    with pytest.raises(loop.BenchError):
        loop.start_state(group, tmp_path / "missing.txt")


GROUP_DECK = ("* t\n.ic v(xip.vp)=0.7 v(xip.vn)=0.3\n.ic v(xip.tank_p)=0.4000 v(xip.tank_n)=0.2000\n"
              ".options method=trap\nv1 a 0 dc 1\n.end\n")
FIRST_POINT = " time v(xip.ct) xip.xvco.tail vdd#branch v(xip.tank_p)\n 0 3.1e-01 7.0e-01 -1e-3 3.0e-01\n 1e-12 0 0 0 0\n"


@pytest.mark.parametrize("misses", [0, 1, 2, 3, 4])
def test_batch_takes_the_first_way_whose_op_ends_without_the_transient_op(monkeypatch, tmp_path, misses):
    """The group's op is probed alone (ngspice's transient op cut short) as the deck is, with the shunt,
    and from a first guess (the transient's first point, the tank held at vn) without and with it; the
    run takes the first way that Newton, gmin or source stepping ends, and where every way misses the
    bench fails (never a wait on the transient op)."""
    seen = []
    tags = [tag for tag, _, _ in loop.GROUP_OP_WAYS]

    def fake(name, text):
        seen.append((name, text))
        if name.endswith("_first"):
            assert ".ic v(xip.tank_p)=0.30000 v(xip.tank_n)=0.30000" in text and loop.OPTRAN_HELD in text
            (tmp_path / f"{name}.txt").write_text(FIRST_POINT)
            return 0.5
        if "_op" in name:
            assert loop.OPTRAN_SHORT in text and "\nop\n" in text
            k = tags.index(name.split("_op")[1])
            (tmp_path / f"{name}.log").write_text("Note: Transient op started\n" if k < misses else
                                                  "Note: Dynamic gmin stepping completed\n")
            return 1.0
        return 2.0

    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "ngspice", fake)
    monkeypatch.setattr(loop, "STEP", 5e-12, raising=False)
    names = ["group0_op", "group0_ops", "group0_first", "group0_opi", "group0_opj"]
    if misses == len(loop.GROUP_OP_WAYS):
        with pytest.raises(loop.BenchError, match="no operating point"):
            loop.batch("group0", GROUP_DECK, 1e-9, ["v(a)"], "g.txt", "op.txt", 0.4)
        assert [n for n, _ in seen] == names
        return
    cpu = loop.batch("group0", GROUP_DECK, 1e-9, ["v(a)"], "g.txt", "op.txt", 0.4)
    assert cpu == misses + 1.0 + 2.0 + (0.5 if misses >= 2 else 0)
    assert [n for n, _ in seen] == names[:misses + (2 if misses >= 2 else 1)] + ["group0"]
    run = seen[-1][1]
    assert ("rshunt=1e12" in run) == (misses in (1, 3)) and "print all > op.txt" in run
    # the first guess: the first point's node voltages, not the tank's, no branch currents
    assert (".nodeset v(xip.ct)=0.31\n.nodeset v(xip.xvco.tail)=0.7\n" in run) == (misses >= 2)
    assert "nodeset v(xip.tank_p)" not in run and "branch" not in run
    # an earlier run's node voltages take the first point's place
    if misses == 2:
        seen.clear()
        loop.batch("group1", GROUP_DECK, 1e-9, ["v(a)"], "g.txt", "op.txt", 0.4, {"xip.ct": 0.32})
        assert [n for n, _ in seen] == ["group1_op", "group1_ops", "group1_opi", "group1"]
        assert ".nodeset v(xip.ct)=0.32\n" in seen[-1][1]
    seen.clear()
    assert loop.batch("band3", GROUP_DECK, 1e-9, ["v(a)"], "b.txt") == 2.0 and [n for n, _ in seen] == ["band3"]


def test_batch_needs_the_trap_line_for_the_shunt(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "ngspice", lambda name, text: (tmp_path / f"{name}.log").write_text(
        "Note: Transient op started\n") and 1.0)
    with pytest.raises(loop.BenchError, match="method=trap"):
        loop.batch("group0", "* t\nv1 a 0 dc 1\n.end\n", 1e-9, ["v(a)"], "g.txt", "op.txt", 0.4)


@pytest.mark.parametrize("missed", [None, "group", "front"])
def test_preset_state_takes_the_group_and_front_ops_at_the_preset(monkeypatch, tmp_path, missed):
    """fallback_power()'s first guess: the group's op and then the front's (held by it) at the preset
    high in the mode asked, each an op alone with the transient op cut short; where one is missed,
    start_state()'s guess (the preset low) as it was given."""
    decks, runs = [], []

    def fake_deck(level, band, vd, title, start=None, shunt=False, preset=0, klu=True, held=None):
        decks.append((level, preset, held))
        return f"* {level}\n.options method=trap\n.end\n"

    def fake(name, text):
        runs.append((name, text))
        assert loop.OPTRAN_SHORT in text and "\nop\n" in text
        assert ("alter @vl_fallback[pwl] = [ 0 1.2 1 1.2 ]\nop\n" in text) == ("_fallback" in name)
        kind = name.split("_")[0]
        if name.endswith("i"):
            assert ".nodeset v(xip.b)=0.4" in text                  # the group's op at the preset low
        (tmp_path / f"{name}.log").write_text("Note: Transient op started\n" if kind == missed else "")
        (tmp_path / f"{name}.txt").write_text(f"xip.vp = 0.7\nxip.vn = 0.3\nxip.a = {0.1 if kind == 'group' else 0.2}\n")
        return 1.0

    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "deck", fake_deck)
    monkeypatch.setattr(loop, "ngspice", fake)
    monkeypatch.setattr(loop, "start_state", lambda group, front=None: {"group": group.name, "front": front.name})
    (tmp_path / "group_op.txt").write_text("xip.vp = 0.7\nxip.vn = 0.3\nxip.b = 0.4\n")
    low = {"xip.a": 0.5}
    for mode, level in (("differential", 0), ("fallback", 1.2)):
        decks.clear()
        runs.clear()
        guess, _ = loop.preset_state(3, 0.4, mode, level, low)
        names = [f"group_op_preset_{mode}", f"front_op_preset_{mode}"]
        assert [n for n, _ in runs] == ([names[0], names[0] + "i"] if missed == "group" else names)
        assert all(preset == 1 for _, preset, _ in decks)
        if missed:
            assert guess is low
        else:
            assert guess == {"group": f"group_op_preset_{mode}.txt", "front": f"front_op_preset_{mode}.txt"}
            assert decks[1][0] == "tias_front" and decks[1][2] == {"xip.vp": 0.7, "xip.vn": 0.3, "xip.a": 0.1}
