"""The logic's RTL: lint in Verilator and yosys (read_slang), the Icarus reset test and the
bench's readers. A missing tool fails (it is not skipped)."""

import pathlib
import shutil
import subprocess

import pytest

from benches.logic import run
from flow import run as flow_run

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
