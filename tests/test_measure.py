"""Known-answer tests of tias.measure: each is tight enough to catch a factor of 2, a swapped edge or sign."""

import numpy as np
import pytest

from tias import measure as m


def square(t, period, delay=0.0, rise=20e-12):
    """A 0..1 clock with linear edges: rising edges cross 0.5 at delay + k period."""
    phase = np.mod(t - delay + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return up - down


def test_crossings_of_a_sine_are_exact():
    t = np.linspace(0, 10e-9, 200001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.3)
    rise = m.crossings(t, v, 0.0, rising=True)
    fall = m.crossings(t, v, 0.0, rising=False)
    assert rise[0] == pytest.approx(0.3 / (2 * np.pi) * 1e-9, abs=1e-15)
    assert fall[0] == pytest.approx((0.3 / (2 * np.pi) + 0.5) * 1e-9, abs=1e-15)
    assert m.frequency(rise) == pytest.approx(1e9, rel=1e-6)


def test_frequency_catches_a_factor_of_two():
    t = np.linspace(0, 20e-9, 400001)
    f = m.frequency(m.crossings(t, np.sin(2 * np.pi * 3e9 * t), 0.0))
    assert f == pytest.approx(3e9, rel=1e-5)
    assert not f == pytest.approx(1.5e9, rel=0.1)


def test_pair_offsets_sign_and_value():
    period = 5e-9
    t = np.linspace(0, 100e-9, 400001)
    ref = m.crossings(t, square(t, period, 1e-9), 0.5)
    fb = m.crossings(t, square(t, period, 1e-9 + 100e-12), 0.5)   # fb lags by 100 ps: ref leads
    _, off = m.pair_offsets(ref, fb, period)
    assert np.allclose(off, 100e-12, atol=0.5e-12)
    _, off = m.pair_offsets(fb, ref, period)                       # swapped: ref lags
    assert np.allclose(off, -100e-12, atol=0.5e-12)


def test_pair_offsets_refuses_an_unlocked_pair():
    with pytest.raises(m.MeasureError):
        m.pair_offsets([0.0, 5e-9], [2.6e-9, 7.6e-9], 5e-9)


def test_last_cycles_mean_and_peak_to_peak_in_both_orders():
    offsets = [0.0] * 5 + [1.0, 4.0, 2.0, 3.0, 2.0, 5.0, 1.0, 2.0, 3.0, 7.0]
    mean, pp = m.last_cycles(range(len(offsets)), offsets, 10)
    assert mean == pytest.approx(3.0)
    assert pp == pytest.approx(6.0)
    mean, pp = m.last_cycles(range(len(offsets)), offsets[:5] + offsets[5:][::-1], 10)
    assert (mean, pp) == (pytest.approx(3.0), pytest.approx(6.0))
    with pytest.raises(m.MeasureError):
        m.last_cycles(range(4), [1, 2, 3, 4], 10)


def test_count_edges_counts_a_known_clock():
    edges = np.arange(0, 1000) * (1 / 6e9) + 1e-12
    assert m.count_edges(edges, 0.0, 50e-9) == 300
    assert m.count_edges(edges, 50e-9, 100e-9) == 300
    with pytest.raises(m.MeasureError):
        m.count_edges(edges, 1e-9, 1e-9)


def test_mean_power_of_a_square_current():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where(t < 5e-9, 10e-3, 20e-3)
    assert m.mean_power(t, i, 1.2, 0.0, 10e-9) == pytest.approx(1.2 * 15e-3, rel=2e-3)
    assert m.mean_power(t, i, 1.2, 6e-9, 10e-9) == pytest.approx(1.2 * 20e-3, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, i, 1.2, 0.0, 11e-9)


def test_count_periods_with_edges_either_side_of_both_ends():
    """Design review L3: an end 1 ps after or before an edge must not lose or gain a period."""
    period = 1 / 6e9
    start, stop = 10e-9, 10e-9 + 300 * period
    for first in (-1e-12, +1e-12):                 # the edge nearest the start: 1 ps before it, or after it
        for last in (-1e-12, +1e-12):              # the edge nearest the stop: before, or after
            edges = start + first + np.arange(-20, 321) * period
            edges[edges > stop - 2 * period] += last - first   # move only the edges at the stop's end
            assert m.count_periods(edges, start, stop) == 300, (first, last)
    edges = start + np.arange(-20, 321) * period
    assert m.count_periods(edges, start, start + 150 * period) == 150            # half the window: half the count
    assert m.count_periods(edges, start, stop - 1.4e-12) == 300
    assert m.count_edges(edges - 1e-12, start, stop) == 300                       # the old count's two reads
    assert m.count_edges(edges + 1e-12, start, stop + 2e-12) == 301
    with pytest.raises(m.MeasureError):
        m.count_periods(edges, stop, start)                                       # empty window
    with pytest.raises(m.MeasureError):
        m.count_periods(edges, start, stop + 50 * period)                         # beyond the last edge
    with pytest.raises(m.MeasureError):
        m.count_periods(np.delete(edges, 20), start, stop)                        # the start's edge is missing


def test_settle_drift_in_both_orders():
    offsets = [9.0] * 3 + [1.0, 3.0, 2.0, 2.0, 1.0, 3.0, 2.0, 2.0, 3.0, 1.0] + [8.0, 6.0, 7.0, 7.0, 8.0, 6.0, 7.0, 7.0, 8.0, 6.0]
    assert m.settle_drift(offsets) == pytest.approx(7.0 - 2.0)
    reverse = offsets[:3] + offsets[13:] + offsets[3:13]
    assert m.settle_drift(reverse) == pytest.approx(2.0 - 7.0)
    assert m.settle_drift([5.0] * 20) == 0.0
    with pytest.raises(m.MeasureError):
        m.settle_drift([1.0] * 19)


def test_tone_amplitude_at_2f():
    f0 = 6e9
    t = np.linspace(0, 60e-9, 600001)
    v = 0.4 + 0.009 * np.sin(2 * np.pi * 2 * f0 * t + 0.7) + 0.02 * np.sin(2 * np.pi * f0 * t)
    assert m.tone_amplitude(t, v, 2 * f0, 10e-9, 60e-9) == pytest.approx(0.009, rel=1e-3)
    assert m.tone_amplitude(t, v, f0, 10e-9, 60e-9) == pytest.approx(0.02, rel=1e-3)
    assert m.tone_amplitude(t, 0.4 + 0 * t, 2 * f0, 10e-9, 60e-9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, v, 2 * f0, 10e-9, 61e-9)


def test_correction_sign():
    t = np.linspace(0, 40e-9, 8001)
    period, t_edge = 5e-9, 25e-9
    ripple = 0.005 * np.sin(2 * np.pi * 12e9 * t)           # the tank's 2f on the pair: averages out
    step = np.clip(t - t_edge, 0, None)
    falling = 0.4 - 1e6 * step + ripple
    ok, change = m.correction_sign_ok(t, falling, t_edge, period, +100e-12, -1)
    assert ok == 1 and change == pytest.approx(-2.5e-3, rel=0.05)
    assert m.correction_sign_ok(t, falling, t_edge, period, -100e-12, -1)[0] == 0   # error of the other sign
    assert m.correction_sign_ok(t, falling, t_edge, period, +100e-12, +1)[0] == 0   # gain of the other sign
    rising = 0.4 + 1e6 * step
    assert m.correction_sign_ok(t, rising, t_edge, period, -100e-12, -1)[0] == 1
    with pytest.raises(m.MeasureError):
        m.correction_sign_ok(t, falling, 7e-9, period, 100e-12, -1)          # no whole cycles before


def test_correction_net_of_drift():
    """Design review L13: C1 drifting -11 uV a cycle before the enable is no correction."""
    t = np.linspace(0, 40e-9, 8001)
    period, t_edge = 5e-9, 25e-9
    ripple = 0.005 * np.sin(2 * np.pi * 12e9 * t)
    drift = -11e-6 / period * t                              # the same drift before and after the enable
    for sign in (+1, -1):
        ok, change = m.correction_sign_ok(t, 0.4 + sign * drift + ripple, t_edge, period, +100e-12, -1, before=4)
        assert ok == 0 and abs(change) < 1e-9                # drift alone reads 0, either way
    weak = 0.4 + drift - 1e6 * np.clip(t - t_edge, 0, None)   # correction -2.5 mV over the cycle's mean
    ok, change = m.correction_sign_ok(t, weak, t_edge, period, +100e-12, -1, before=4)
    assert ok == 1 and change == pytest.approx(-2.5e-3, rel=0.05)
    # a wrong-signed correction (+50 uV) smaller than a right-signed drift (-110 uV a cycle): reads 0
    wrong = 0.4 + 10 * drift + 2e4 * np.clip(t - t_edge, 0, None)
    ok, change = m.correction_sign_ok(t, wrong, t_edge, period, +100e-12, -1, before=4)
    assert ok == 0 and change == pytest.approx(+50e-6, rel=0.05)
    # the other order: a right-signed correction (-50 uV) against a wrong-signed drift (+110 uV): reads 1
    right = 0.4 - 10 * drift - 2e4 * np.clip(t - t_edge, 0, None)
    ok, change = m.correction_sign_ok(t, right, t_edge, period, +100e-12, -1, before=4)
    assert ok == 1 and change == pytest.approx(-50e-6, rel=0.05)


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1, 1], [0, 1, 2], 0.5)               # time does not rise
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(m.MeasureError):
        m.count_periods([1e-9], 0.5e-9, 2e-9)                 # one edge: no period
    with pytest.raises(m.MeasureError):
        m.count_periods([2e-9, 1e-9, 3e-9], 1e-9, 3e-9)       # edges out of order
    with pytest.raises(m.MeasureError):
        m.tone_amplitude([0, 1e-9], [0, float("inf")], 1e9, 0, 1e-9)
    with pytest.raises(m.MeasureError):
        m.settle_drift([float("nan")] * 0)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, ["v(a)"])
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("time v(b)\n0 1\n1e-9 2\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(wrong, ["v(a)"])
    good = tmp_path / "good.txt"
    good.write_text(" time  v(a)  i(vdd)\n 0 1 2\n 1e-9 3 4\n")
    data = m.read_wrdata(good, ["v(a)", "i(vdd)"])
    assert list(data["v(a)"]) == [1, 3] and list(data["i(vdd)"]) == [2, 4]
