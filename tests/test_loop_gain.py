"""tools/loop_gain.py: known answers on straight tuning lines, and garbled inputs fail."""

import copy
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_gain", ROOT / "tools/loop_gain.py")
lg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lg)
BASE = json.loads((ROOT / "tests/cases/model_params_tt.json").read_text())


def straight(gains, step=110e6):
    """A set whose band b falls at gains[b] Hz/V at every temperature; pump currents flat 80 uA."""
    p = copy.deepcopy(BASE)
    vd = p["tuning"]["vd_v"]
    for t in p["tuning"]["temps_c"]:
        p["tuning"]["f_hz"][f"{t:g}"] = [[6.4e9 - b * step - gains[b] * (v - 0.4) for v in vd] for b in range(8)]
    for key in ("i_up_vn_a", "i_up_vp_a", "i_dn_vp_a", "i_dn_vn_a"):
        p["pump"][key] = [80e-6] * len(p["pump"]["vd_v"])
    return p


def test_flat_gain_spread_one():
    r = lg.evaluate(straight([500e6] * 8), lg.MEASURES["recentred"])
    assert r["spread"] == pytest.approx(1.0, abs=1e-6)
    assert r["g_min_mhz_per_v"] == pytest.approx(500.0, rel=1e-6)
    # span 0.30 V x 500 MHz/V over a 110 MHz step
    assert r["span_steps_min"] == pytest.approx(150 / 110, rel=1e-3)


def test_band_gains_both_orders():
    g = [400e6 + 50e6 * b for b in range(8)]
    for gains in (g, g[::-1]):
        r = lg.evaluate(straight(gains), lg.MEASURES["recentred"])
        assert r["spread"] == pytest.approx(750 / 400, rel=1e-6)
        assert r["at_min"][0] == gains.index(min(gains))


def test_icp_scale():
    p = straight([500e6] * 8)
    r = lg.evaluate(p, {"lo": 0.28, "hi": 0.58, "e": 1.0})
    top = 6.4e9 + 500e6 * (0.4 - 0.43)                  # band centres at vd 0.43 V
    assert r["spread"] == pytest.approx(top / (top - 7 * 110e6), rel=1e-6)


def test_moving_thresholds():
    m = {"lo": 0.28, "hi": 0.58, "slope_mv_per_k": -0.6}
    assert lg.thresholds(m, BASE, 125.0) == pytest.approx((0.28 - 0.0588, 0.58 - 0.0588))
    assert lg.thresholds(m, BASE, 27.0) == pytest.approx((0.28, 0.58))


def test_reversed_gain_fails():
    p = straight([500e6] * 8)
    p["tuning"]["f_hz"]["27"][3] = [6.0e9 + 500e6 * (v - 0.4) for v in p["tuning"]["vd_v"]]
    with pytest.raises(lg.GainError):
        lg.evaluate(p, lg.MEASURES["recentred"])


def test_garbled_osc_table_fails(tmp_path):
    bad = tmp_path / "osc_table.csv"
    bad.write_text("temp_c,band,vd_v,f_ghz\n27,0,0.12,abc\n")
    with pytest.raises(lg.GainError):
        lg.with_osc_table(BASE, bad)
    with pytest.raises(lg.GainError):
        lg.with_osc_table(BASE, tmp_path / "missing.csv")
    short = tmp_path / "short.csv"
    short.write_text("temp_c,band,vd_v,f_ghz\n" + "".join(f"27,{b},0.12,6.0\n" for b in range(8)))
    with pytest.raises(lg.GainError):
        lg.with_osc_table(BASE, short)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_spread_takes_each_temperatures_thresholds(temp):
    """model.loop_gain.spread (the model bench's loop_gain_spread) between the thresholds measured
    at each temperature (levels.by_temp): one band at one temperature whose gain rises with vd
    (500 MHz/V x (1 + 2 vd)) against 500 MHz/V elsewhere sets the spread at that temperature's
    upper threshold."""
    from model import loop_gain
    p = straight([500e6] * 8)
    p["tuning"]["vd_v"] = [round(0.10 + 0.02 * k, 2) for k in range(30)]
    vd = p["tuning"]["vd_v"]
    for t in p["tuning"]["temps_c"]:
        p["tuning"]["f_hz"][f"{t:g}"] = [[6.4e9 - b * 110e6 - 500e6 * (v - 0.4) for v in vd] for b in range(8)]
    p["tuning"]["f_hz"][f"{temp:g}"][5] = [6.4e9 - 5 * 110e6 - 500e6 * (v + v * v - 0.5225) for v in vd]
    by = {f"{t:g}": {"vd_lo_v": 0.20, "vd_hi_v": 0.50, "vcm_lo_v": 0.48, "vcm_hi_v": 0.52} for t in (-40.0, 27.0, 125.0)}
    p["levels"]["by_temp"] = by
    assert loop_gain.spread(p)["spread"] == pytest.approx(2.0, rel=2e-3)
    by[f"{temp:g}"]["vd_hi_v"] = 0.60
    r = loop_gain.spread(p)
    assert r["spread"] == pytest.approx(2.2, rel=2e-3)
    assert r["at_max"][0] == 5 and r["at_max"][2] == temp and r["at_max"][1] == pytest.approx(0.60, abs=0.002)
    del by["27"]                                     # a temperature without thresholds fails
    with pytest.raises(ValueError):
        loop_gain.spread(p)
