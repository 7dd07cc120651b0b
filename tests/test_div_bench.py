"""Known-answer tests of the div bench's readings (benches/div.py): fb_periods, run_power_mw."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402

F = 6.0e9
P = 30 / F
VDD = 1.2


def square(edges, t_stop, dt=1e-12):
    """fb high for half an fb period from each rising edge, sampled every dt."""
    t = np.arange(0.0, t_stop, dt)
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + P / 2)] = VDD
    return t, v


def run_edges(first, periods, t_stop):
    edges = [first]
    for p in periods:
        edges.append(edges[-1] + p)
    return [e for e in edges if e < t_stop]


def test_clean_divider_reads_30():
    t_stop = div.WARMUP + div.RUN_PERIODS * P
    t, v = square(run_edges(div.WARMUP - 0.3 * P, [P] * 10, t_stop), t_stop)
    ratio, good = div.fb_periods(t, v, F, VDD)
    assert ratio == pytest.approx(30, abs=1e-3)
    assert good


def test_run_length_holds_the_last_edge_read():
    # worst case: the first edge after the start-up comes just under a period after it
    t_stop = div.WARMUP + div.RUN_PERIODS * P
    t, v = square(run_edges(div.WARMUP + 0.99 * P, [P] * 10, t_stop), t_stop)
    ratio, good = div.fb_periods(t, v, F, VDD)
    assert ratio == pytest.approx(30, abs=1e-3)
    assert good


def test_one_miscounted_period_fails():
    t_stop = div.WARMUP + div.RUN_PERIODS * P
    periods = [P] * 10
    periods[3] = 29 / F
    t, v = square(run_edges(div.WARMUP + 0.2 * P, periods, t_stop), t_stop)
    ratio, good = div.fb_periods(t, v, F, VDD)
    assert not good
    assert ratio == pytest.approx(29.8, abs=1e-3)


def test_too_few_edges_read_zero():
    t_stop = div.WARMUP + 4 * P
    t, v = square(run_edges(div.WARMUP + 0.2 * P, [P] * 10, t_stop), t_stop)
    assert div.fb_periods(t, v, F, VDD) == (0.0, False)


def test_power_over_whole_periods():
    # a ripple at the fb period averages out over whole periods; a start-up transient is left out
    t = np.arange(0.0, div.WARMUP + div.RUN_PERIODS * P, 0.5e-12)
    i = 1.5e-3 + 0.5e-3 * np.sin(2 * np.pi * t / P) + np.where(t < div.WARMUP, 5e-3, 0.0)
    assert div.run_power_mw(t, i, F, VDD) == pytest.approx(1.5e-3 * VDD * 1e3, rel=1e-4)
