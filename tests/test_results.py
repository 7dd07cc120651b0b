"""The results tables' worst figure and range over the corners."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import results  # noqa: E402
from results import span, summary  # noqa: E402


def rec(where, value):
    return {"where": where, "value": str(value)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_least_margin_and_range_is_whole(order):
    row = {"name": "model_agreement", "min": 0, "max": 20}
    records = [rec("tt", 8.49), rec("slow", 6.1), rec("fast", 4.05)][::order]
    worst, least, greatest, met = summary(row, records)
    assert worst["where"] == "fast"            # 4.05 is nearest the floor of 0
    assert (least, greatest, met) == (4.05, 8.49, True)


@pytest.mark.parametrize("order", [1, -1])
def test_a_miss_anywhere_is_unmet(order):
    row = {"name": "cmrr", "min": 40}
    records = [rec("tt sample 1", 52.0), rec("tt sample 2", 39.9)][::order]
    worst, least, greatest, met = summary(row, records)
    assert worst["where"] == "tt sample 2" and not met


def test_span_text_and_empty_rows():
    assert span(4.05, 8.49, "%") == "4.05 to 8.49 %"
    assert span(1.0, 1.0, "flag") == "1 flag"
    with pytest.raises(ValueError):
        summary({"name": "x", "max": 1}, [])
    with pytest.raises(ValueError):
        summary({"name": "x", "max": 1}, [rec("tt", "garbled")])


def _run_folder(tmp_path, header="row,where,value,unit,netlist", verdict="PASS"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(f"{header}\npower,tt,12.5,mW,schematic\n")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict} if verdict else {}))
    return tmp_path


def _fail(why):
    raise RuntimeError(why)


def test_load_run_reads_verdict_and_records(tmp_path):
    run, verdict, records = results.load_run(str(_run_folder(tmp_path)), _fail)
    assert run == tmp_path and verdict == "PASS"
    assert records == [{"row": "power", "where": "tt", "value": "12.5", "unit": "mW", "netlist": "schematic"}]


@pytest.mark.parametrize("broken", ["no values", "no verdict", "columns"])
def test_load_run_fails_on_a_broken_folder(tmp_path, broken):
    run = _run_folder(tmp_path, header="row,where,value" if broken == "columns" else
                      "row,where,value,unit,netlist", verdict=None if broken == "no verdict" else "PASS")
    if broken == "no values":
        (run / "spec/values.csv").unlink()
    with pytest.raises(RuntimeError):
        results.load_run(str(run), _fail)
