"""Known-answer tests of the pump bench's measurements (benches/pump.py): spur and cycle charge."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402

T = 5e-9          # 200 MHz
KV = 600e6        # Hz/V


def wave(amps, ramp=0.0, cycles=9, t0=2e-9):
    t = np.linspace(0, t0 + cycles * T + 1e-9, 200001)
    v = 0.4 + ramp * t
    for k, a in amps.items():
        v = v + a * np.sin(2 * math.pi * k / T * t + 0.7 * k)
    return t, v, t0, t0 + cycles * T


def expected(a, k):
    return 20 * math.log10(KV * a / (2 * k / T))


def test_spur_of_a_known_sine_under_a_ramp():
    t, v, t0, t1 = wave({1: 1e-3}, ramp=2e3)          # 2 mV/ns of drift, removed
    spurs, amps = pump.spur_components(t, v, t0, t1, KV, T, 3)
    assert amps[0] == pytest.approx(1e-3, rel=0.015)      # the trend removal takes under 1 %
    assert spurs[0] == pytest.approx(expected(1e-3, 1), abs=0.15)    # -56.48 dBc; a factor 2 is 6 dB
    assert spurs[1] < -100 and spurs[2] < -100


def test_spur_harmonics_and_the_worst_in_both_orders():
    t, v, t0, t1 = wave({1: 1e-3, 2: 4e-3})
    spurs, _ = pump.spur_components(t, v, t0, t1, KV, T, 2)
    assert spurs[1] == pytest.approx(expected(4e-3, 2), abs=0.15)
    assert max(spurs) == spurs[1]
    t, v, t0, t1 = wave({1: 4e-3, 2: 1e-3})
    spurs, _ = pump.spur_components(t, v, t0, t1, KV, T, 2)
    assert spurs[0] == pytest.approx(expected(4e-3, 1), abs=0.15)
    assert max(spurs) == spurs[0]


def test_spur_scales_with_the_gain():
    t, v, t0, t1 = wave({1: 1e-3})
    lo, _ = pump.spur_components(t, v, t0, t1, KV / 2, T, 1)
    hi, _ = pump.spur_components(t, v, t0, t1, KV, T, 1)
    assert hi[0] - lo[0] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_refuses_bad_input():
    t, v, t0, t1 = wave({1: 1e-3})
    with pytest.raises(pump.BenchError):
        pump.spur_components(t, v, t0, t1 - T / 3, KV, T, 1)           # not a whole number of periods
    with pytest.raises(pump.BenchError):
        pump.spur_components(t, v, t0, t[-1] + T, KV, T, 1)            # window past the waveform
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(pump.BenchError):
        pump.spur_components(t, bad, t0, t1, KV, T, 1)
    with pytest.raises(pump.BenchError):
        pump.spur_components(t[:10], v, t0, t1, KV, T, 1)             # garbled: lengths differ


def pulses(cycle, amp, width=200e-12, n=4):
    """Ammeter currents: a pulse of amp into vp and -amp/2 into vn in reference cycle `cycle`."""
    t = np.linspace(0, pump.T0 + n * T, 400001)
    start = pump.T0 + cycle * T + 0.1e-9
    on = (t >= start) & (t < start + width)
    return {"time": t, "iap": np.where(on, amp, 0.0), "ian": np.where(on, -amp / 2, 0.0)}


def test_cycle_charge_known_pulse_and_sign():
    d = pulses(2, 80e-6)
    q = [pump.cycle_charge(d, k) for k in range(4)]
    assert q[2][0] == pytest.approx(16e-15, rel=0.01)
    assert q[2][1] == pytest.approx(-8e-15, rel=0.01)
    assert abs(q[1][0]) < 1e-18 and abs(q[3][0]) < 1e-18
    assert pump.diff_charge(d, [2]) == pytest.approx(24e-15, rel=0.01)
    d = pulses(1, -80e-6)
    assert pump.diff_charge(d, [1]) == pytest.approx(-24e-15, rel=0.01)


def test_cycle_charge_refuses_a_short_run():
    d = pulses(0, 80e-6, n=2)
    with pytest.raises(pump.BenchError):
        pump.cycle_charge(d, 3)


NETLIST = """* two subcircuits; only the pump's capacitors count
.subckt other a b vss
Cx dmn vss 1p
.ends other
.subckt pump up dn vp vn vdd vss
X0 dmn vbp vdd vdd sg13_lv_pmos w=1u l=0.5u
Cw0 dmn vss 10f
Cw1 dmn dmp 2.5e-15
Cw2 YDP
+ vss 4f
Cw3 ydp ydn 1e-15
.ends pump
"""


def test_pump_loads_sum_each_node_with_coupling():
    loads = pump.pump_loads(NETLIST)
    assert loads["dmn"] == pytest.approx(12.5e-15)          # not the other subcircuit's 1 pF
    assert loads["dmp"] == pytest.approx(2.5e-15)            # a coupling capacitor counts on both nets
    assert loads["ydp"] == pytest.approx(5e-15)              # continuation line, upper case
    assert loads["ydn"] == pytest.approx(1e-15)
    assert loads["yup"] == 0.0


def test_pump_loads_schematic_and_garbled():
    assert pump.pump_loads(".subckt pump vp vn\nX0 vp vn vss vss sg13_lv_nmos w=1u l=1u\n.ends pump\n") is None
    with pytest.raises(pump.BenchError):
        pump.pump_loads(".subckt other a b\nC1 a b 1f\n.ends\n")            # no pump subcircuit
    with pytest.raises(pump.BenchError):
        pump.pump_loads(".subckt pump vp vn\nC1 vp vn one\n.ends pump\n")   # value not a number
    with pytest.raises(pump.BenchError):
        pump.pump_loads(".subckt pump vp vn\nC1 vp\n.ends pump\n")          # short line


def test_spice_number():
    assert pump.spice_number("5f") == pytest.approx(5e-15)
    assert pump.spice_number("2.2P") == pytest.approx(2.2e-12)
    assert pump.spice_number("1meg") == pytest.approx(1e6)
    assert pump.spice_number("3.5e-15") == pytest.approx(3.5e-15)
    with pytest.raises(pump.BenchError):
        pump.spice_number("x5")
