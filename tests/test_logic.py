"""The logic's RTL: lint in Verilator and yosys (read_slang), the Icarus reset test and the
bench's readers. A missing tool fails (it is not skipped)."""

import pathlib
import shutil
import subprocess

import pytest

from benches.logic import run
from flow import run as flow_run
from model.plant import Plant

ROOT = pathlib.Path(__file__).resolve().parent.parent
SRC = [str(p) for p in run.sources()]


def test_verilator_lint_clean():
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", run.TOP] + SRC,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "%Warning" not in r.stderr


def test_yosys_slang_lint_clean():
    script = f"read_slang {' '.join(SRC)} --top {run.TOP}; hierarchy -check -top {run.TOP}; proc; check -assert"
    r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "warning" not in (r.stdout + r.stderr).lower()


def test_reset_known(tmp_path, capsys):
    assert run.run_reset(tmp_path) == 0
    assert "reset_unknowns = 0" in capsys.readouterr().out


def test_reset_test_sees_an_unreset_register(tmp_path):
    """The reset test must count a register left without reset (trim here)."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "tias_regs.sv"
    text = regs.read_text()
    assert "      trim        <= 4'd8;\n" in text
    regs.write_text(text.replace("      trim        <= 4'd8;\n", "", 1))
    assert run.run_reset(tmp_path / "b", rtl_dir=rtl) >= 4


def _xml(path, cases):
    body = "".join(
        f'<testcase name="{n}" classname="c">' + ("" if ok else '<failure message="boom"/>') + "</testcase>"
        for n, ok in cases)
    path.write_text(f'<testsuites><testsuite name="s">{body}</testsuite></testsuites>')
    return path


def test_results_counted_both_orders(tmp_path):
    for cases in ([("a", True), ("b", False), ("c", True)], [("c", False), ("b", True), ("a", True)]):
        res = run.read_results(_xml(tmp_path / "r.xml", cases))
        assert [(n, ok) for n, ok, _ in res] == cases
        assert sum(not ok for _, ok, _ in res) == 1


def test_results_garbled_or_missing_fail(tmp_path):
    bad = tmp_path / "bad.xml"
    bad.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(run.RunError):
        run.read_results(bad)
    with pytest.raises((run.RunError, FileNotFoundError)):
        run.read_results(tmp_path / "none.xml")


def test_cases_with_no_result_fail(tmp_path, monkeypatch):
    empty = _xml(tmp_path / "e.xml", [])
    monkeypatch.setattr(run, "cocotb_run", lambda *a, **k: (empty, tmp_path / "log"))
    with pytest.raises(run.RunError):
        run.run_cases(tmp_path, tmp_path / "p.json")


def test_flow_route_log_missing_or_garbled(tmp_path):
    p = {"logs": tmp_path}
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_count(p)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0199] nothing counted here\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_count(p)
    (tmp_path / "5_2_route.log").write_text("Number of violations = 7.\nNumber of violations = 0.\n")
    assert flow_run.drc_count(p) == 0


# ---------------------------------------------------------------- the temperature ramp

def _relock(events, n_cycles, hold=4):
    """Relock fed from {cycle: (steps, inside)}; cycles not listed are inside, no step."""
    from benches.logic.ramp import Relock
    r = Relock(hold=hold)
    for c in range(1, n_cycles + 1):
        steps, inside = events.get(c, ([], True))
        r.cycle(c, steps, inside)
    r.finish(n_cycles)
    return r


def test_ramp_without_step_has_no_relock():
    r = _relock({5: ([], False), 6: ([], False)}, 100)
    assert r.steps == [] and r.worst() is None
    from benches.logic.ramp import summary, Start
    res = {"start": Start("a", 200e6, -40.0, None), "searched": 3, "band0": 3, "vd0": 0.4,
           "vd_min": 0.38, "vd_max": 0.52, "vd_lo": 0.19, "vd_hi": 0.61, "searches": 0, "steps": [], "pre_steps": 0, "lol": 0}
    lines, figs = summary([res, dict(res, start=Start("b", 200e6, 125.0, None))])
    assert figs == {"ramp_steps_min": 0, "ramp_searches": 0}
    assert "ramp_relock_us" not in figs
    assert "vd 0.380 to 0.520 V over the ramp (thresholds 0.190 / 0.610 V)" in lines[0]


def test_ramp_relock_counted_from_the_step():
    # step at cycle 10, outside until 20, then inside: relocked at the 4th cycle inside (23)
    ev = {10: ([(10, 3, 4)], False)}
    ev.update({c: ([], False) for c in range(11, 20)})
    r = _relock(ev, 100)
    assert r.steps[0]["relocked"] and r.steps[0]["relock"] == 23 - 10
    assert (r.steps[0]["frm"], r.steps[0]["to"]) == (3, 4)


def test_ramp_step_never_relocked_counts_to_the_end():
    ev = {c: ([], False) for c in range(30, 101)}
    ev[30] = ([(30, 4, 3)], False)
    r = _relock(ev, 100)
    assert not r.steps[0]["relocked"] and r.steps[0]["relock"] == 100 - 30
    assert r.worst() == 70


def test_ramp_worst_over_steps_both_orders():
    for first, second in ((5, 12), (12, 5)):
        ev = {10: ([(10, 3, 4)], False), 50: ([(50, 4, 5)], False)}
        ev.update({c: ([], False) for c in range(11, 10 + first)})
        ev.update({c: ([], False) for c in range(51, 50 + second)})
        r = _relock(ev, 200)
        assert sorted(s["relock"] for s in r.steps) == sorted([first + 3, second + 3])
        assert r.worst() == max(first, second) + 3


def test_ramp_summary_worst_and_least_over_starts():
    from benches.logic.ramp import summary, Start
    def res(name, relocks):
        steps = [{"cycle": 0, "frm": 3, "to": 4, "relock": 0, "relocked": True, "t_us": 1.0, "relock_us": x}
                 for x in relocks]
        return {"start": Start(name, 200e6, -40.0, None), "searched": 3, "band0": 3, "vd0": 0.4,
                "vd_min": 0.3, "vd_max": 0.62, "vd_lo": 0.19, "vd_hi": 0.61, "searches": 0, "steps": steps, "pre_steps": 0, "lol": 0}
    for order in ([res("a", [0.5]), res("b", [0.7, 0.6])], [res("b", [0.7, 0.6]), res("a", [0.5])]):
        lines, figs = summary(order)
        assert figs == {"ramp_steps_min": 1, "ramp_searches": 0, "ramp_relock_us": 0.7}
        assert sum("step at" in line for line in lines) == 3


def test_ramp_threshold_starts_cross_their_threshold():
    """Each threshold start's lock vd lies inside its threshold and the tuning tables carry it across."""
    from benches.logic import ramp
    from model.params import load, Tuning
    p = load(ROOT / "tests/cases/model_params_tt.json")
    lv = p["levels"]
    for side in ("hi", "lo"):
        st, vd0, past = ramp.threshold_start(p, side)
        assert 196e6 <= st.f_ref_hz <= 204e6 and past > 0
        assert lv["vd_lo_v"] < vd0 < lv["vd_hi_v"]
        near = lv["vd_hi_v"] - vd0 if side == "hi" else vd0 - lv["vd_lo_v"]
        assert abs(near - ramp.GUARD_V) < 0.01
        path = [v for v in ramp.vd_path(Tuning(p), st.band, p["n_div"] * st.f_ref_hz, st.t0) if v is not None]
        assert (max(path) > lv["vd_hi_v"]) if side == "hi" else (min(path) < lv["vd_lo_v"])


@pytest.fixture(scope="module")
def lean_lib(tmp_path_factory):
    from benches.logic import lean
    return lean.build(tmp_path_factory.mktemp("lean"), run.sources())


def test_lean_plant_matches_the_model_plant(lean_lib, monkeypatch):
    """The compiled plant against model.plant.Plant, and a departure caught (a plant that
    counts one more oscillator cycle a feedback edge)."""
    from benches.logic import lean
    from benches.logic.closed import LogicError
    from model.params import load
    p = load(ROOT / "tests/cases/model_params_tt.json")
    worst, n = lean.check_plant(lean_lib, p, cycles=1500)
    assert n == 1500 and worst < 1e-18

    class Departing(lean.FastPlant):
        def __init__(self, *a, **k):
            super().__init__(*a, **k)
            ref = Plant(p)
            self.dll.pl_set_scalars(self.h, lean._re([
                ref.n + 1, 5e-9, ref.t_overlap, ref.window_lo, ref.window_hi, ref.vdd, ref.vd_hi, ref.vd_lo,
                ref.hyst, ref.vcm_hi, ref.vcm_lo, ref.vps, ref.vns, ref.k_cm, ref.vcm_ref, 0.0, ref.n]))

    monkeypatch.setattr(lean, "FastPlant", Departing)
    with pytest.raises(LogicError):
        lean.check_plant(lean_lib, p, cycles=1500)


def test_lean_logic_resets_and_writes_band(lean_lib):
    """The verilated logic: reset values before the first edge, and a BAND write taken."""
    from benches.logic import lean
    rtl = lean.Rtl(lean_lib)
    try:
        o = lean.decode(rtl.outputs())
        assert o == {"b": 4, "mode": 0, "preset": 0, "pump_en": 0, "pfd_en": 0, "trim": 8, "lock": 0, "lol": 0}
        for _ in range(4):
            rtl.cycle(0, 0, 0, 0, 0, 0)
        for _ in range(3):
            rtl.cycle(1, 0, 0, 0, 0, 0)
        rtl.cycle(1, 0, 0, 1, 6, 1)                    # BAND write during settle
        rtl.cycle(1, 0, 0, 1, 6, 0)
        o = lean.decode(rtl.cycle(1, 0, 0, 1, 6, 0))
        assert o["b"] == 6
    finally:
        rtl.close()
