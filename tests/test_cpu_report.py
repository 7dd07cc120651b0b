"""tools/cpu_report.py on small run trees: cpu_s summed by bench, decks' wall time, failures."""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_report  # noqa: E402


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


@pytest.fixture
def tree(tmp_path):
    out = tmp_path / "tias"
    command_run(out / "spec/vco/tt", "core_ma_max = 3.2\ncpu_s = 150.5\n")
    command_run(out / "spec/vco/slow", "cpu_s = 140.0\n")
    command_run(out / "spec/cmrr/tt_sample_1", "cpu_s = 60\n")
    command_run(out / "spec/cmrr/tt_sample_2", "cpu_s = 61.5\n")
    command_run(out / "spec/cmrr/fast_sample_1", "cpu_s = 59\n")
    deck_run(out / "spec/pfd/tt", 42.0)
    command_run(out / "faults/logic_sticky_lol_search/run/spec/logic/tt", "cpu_s = 161\n")
    (out / "faults/logic_sticky_lol_search/run.log").write_text("signoff's own log\n")
    deck_run(out / "faults/cmwin_injection_swapped/run/spec/cmwin/tt", 2.0)
    deck_run(out / "faults/cmwin_injection_swapped/run/spec/cmwin/slow", 3.0)
    return out


def test_sums_by_bench_corner_and_fault(tree, capsys):
    benches, errors = cpu_report.collect(tree)
    assert errors == []
    assert benches["vco"]["kind"] == "cpu"
    assert sum(map(sum, benches["vco"]["clean"].values())) == pytest.approx(290.5)
    assert sorted(benches["cmrr"]["clean"]) == ["fast", "tt"]
    assert sum(benches["cmrr"]["clean"]["tt"]) == pytest.approx(121.5)
    assert benches["pfd"]["kind"] == "wall"
    assert benches["pfd"]["clean"]["tt"] == [pytest.approx(42.0)]
    assert not benches["logic"]["clean"]
    assert sum(benches["logic"]["faults"]["logic_sticky_lol_search"]) == pytest.approx(161.0)
    assert benches["cmwin"]["kind"] == "wall"
    assert not benches["cmwin"]["clean"]
    assert sorted(benches["cmwin"]["faults"]["cmwin_injection_swapped"]) == [pytest.approx(2.0), pytest.approx(3.0)]
    assert cpu_report.main([str(tree)]) == 0
    out = capsys.readouterr().out
    assert "fault logic_sticky_lol_search: 161 s in 1 runs" in out
    assert "fault cmwin_injection_swapped: 5 s in 2 runs" in out
    assert "fault reruns: cpu_s 161 s, wall 5 s" in out
    assert "cpu_s 632 s" in out          # 290.5 + 180.5 + 161 (fault reruns included)
    assert "deck benches 47 s of wall time" in out   # 42 + the fault's 2 + 3


def test_command_bench_without_cpu_s_fails(tree, capsys):
    command_run(tree / "spec/div/tt", "div_ok = 1\n")
    assert cpu_report.main([str(tree)]) == 1
    assert "printed no cpu_s" in capsys.readouterr().err


def test_garbled_cpu_s_fails(tree, capsys):
    command_run(tree / "spec/div/tt", "cpu_s = nan\n")
    assert cpu_report.main([str(tree)]) == 1
    assert "unparsed cpu_s" in capsys.readouterr().err


def test_folder_with_neither_fails(tree, capsys):
    (tree / "spec/ctlbuf/tt").mkdir(parents=True)
    (tree / "spec/ctlbuf/tt/run.sp").write_text("* deck, never run\n")
    assert cpu_report.main([str(tree)]) == 1
    assert "neither" in capsys.readouterr().err


def test_no_run_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    assert cpu_report.main([str(tmp_path / "empty")]) == 1
