"""The osc bench's step schedule, its bias stand-in and the parse of the bias currents."""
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


def _netlist(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("".join(f".subckt {c} a b\n.ends {c}\n" for c in
                         ("bias", "vco", "ctlbuf", "coil", "varactor", "bank", "div2", "div15", "outbuf", "adcload")))
    return p


def test_deck_bias_sources_and_op(tmp_path):
    net = _netlist(tmp_path)
    bias = {n: 2e-5 for n in osc.BIAS_OUT}
    text, _ = osc.deck("h.spice", net, 3, [0.48, 0.40], 27, "t", bias=bias)
    assert "xbias" not in text and "ib0 vdd ib_vco dc 2.000000e-05" in text
    text, _ = osc.deck("h.spice", net, 3, [0.40], 27, "t")
    assert "xbias ib_vco ib_ctl" in text
    text, _ = osc.deck("h.spice", net, 0, [0.66], 27, "t", tstop=1e-9, op=True)
    assert "xbias ib_vco_m ib_ctl_m" in text and "vm0 ib_vco_m ib_vco dc 0" in text
    assert "\nop\n" in text and "print i(vm3)" in text and "tran" not in text


def test_bias_currents_refuse_a_missing_or_odd_value(tmp_path, monkeypatch):
    net = _netlist(tmp_path)
    logs = iter(["i(vm0) = 2.0e-05\ni(vm1) = 2.0e-05\ni(vm2) = 2.0e-05\n",
                 "i(vm0) = 2.0e-05\ni(vm1) = 2.0e-05\ni(vm2) = 2.0e-05\ni(vm3) = 3.0e-01\n",
                 "i(vm0) = 2.0e-05\ni(vm1) = 2.1e-05\ni(vm2) = 1.9e-05\ni(vm3) = 2.0e-05\n"])
    monkeypatch.setattr(osc, "_run", lambda workdir, name, text: next(logs))
    osc._BIAS.clear()
    with pytest.raises(osc.BenchError):
        osc.bias_currents("h.spice", net, tmp_path, 27)
    with pytest.raises(osc.BenchError):
        osc.bias_currents("h.spice", net, tmp_path, 27)
    got = osc.bias_currents("h.spice", net, tmp_path, 27)
    assert got == {"ib_vco": 2.0e-05, "ib_ctl": 2.1e-05, "ib_div2": 1.9e-05, "ib_out": 2.0e-05}
    assert osc.bias_currents("h.spice", net, tmp_path, 27) is got
    osc._BIAS.clear()
