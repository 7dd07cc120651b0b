"""Build the logic's RTL in Icarus and run cocotb cases closed around the model's plant.

    python3 -m benches.logic.run --case all  [--params FILE] [--build DIR]
    python3 -m benches.logic.run --case ramp --params FILE [--build DIR] [--ends -40,125] [--f-ref HZ]
    python3 -m benches.logic.run --case reset

all: every case of benches/logic/cases.py; prints `failures`, `cases` and each case's
result and figures. ramp: the temperature ramp of benches/logic/ramp.py; prints
`ramp_searches` and `ramp_relock_us`. reset: the Icarus reset test (benches/logic/reset_tb.sv);
prints `reset_unknowns`. A case name (or several, comma-separated) runs those cases only.
Exits non-zero when the build or the simulator fails, a result is missing, or (ramp,
reset) a figure can't be read.
"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ["tias_sync.sv", "tias_rstsync.sv", "tias_fbdiv.sv", "tias_search.sv", "tias_lockdet.sv",
       "tias_drift.sv", "tias_seq.sv", "tias_regs.sv", "tias_logic.sv"]
TOP = "tias_logic"
TB_TOP = "tias_tb"                      # benches/logic/tias_tb.sv: the cocotb top, wiring only
DEFAULT_PARAMS = ROOT / "tests/cases/model_params_tt.json"


class RunError(RuntimeError):
    pass


def sources(rtl_dir=None):
    paths = [pathlib.Path(rtl_dir or ROOT / "rtl") / f for f in RTL]
    for p in paths:
        if not p.is_file():
            raise RunError(f"missing RTL source {p}")
    return paths


def cocotb_run(module, build, params, testcase=None, extra=None):
    """Build (Icarus, SystemVerilog 2012) and run one cocotb test module; its results.xml."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise RunError(f"cocotb is not installed ({e})") from None
    build = pathlib.Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources() + [ROOT / "benches/logic/tias_tb.sv"], hdl_toplevel=TB_TOP,
                 build_dir=build, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]),
           "TIAS_LOGIC_PARAMS": str(pathlib.Path(params).resolve()),
           "COCOTB_RANDOM_SEED": "1"}
    if os.environ.get("TIAS_LOGIC_PROFILE"):
        env["COCOTB_ENABLE_PROFILING"] = "1"
    env.update(extra or {})
    xml = build / f"results_{module.rsplit('.', 1)[-1]}.xml"
    if xml.exists():
        xml.unlink()
    log = build / f"sim_{module.rsplit('.', 1)[-1]}.log"
    try:
        runner.test(test_module=module, hdl_toplevel=TB_TOP, build_dir=build, test_dir=build,
                    testcase=testcase, extra_env=env, results_xml=str(xml), log_file=log, seed=1)
    except SystemExit as e:       # the runner exits on a simulator failure
        raise RunError(f"simulator failed ({e}); see {log}") from None
    if not xml.is_file():
        raise RunError(f"no results from the simulator ({xml}); see {log}")
    return xml, log


def read_results(xml):
    """[(case, passed, message)] from a cocotb results.xml."""
    try:
        tree = ET.parse(xml)
    except ET.ParseError as e:
        raise RunError(f"{xml}: not readable ({e})") from None
    out = []
    for tc in tree.iter("testcase"):
        fail = tc.find("failure")
        err = tc.find("error")
        bad = fail if fail is not None else err
        msg = "" if bad is None else (bad.get("message") or (bad.text or "")).strip().splitlines()[:1]
        out.append((tc.get("name"), bad is None, (msg[0] if msg else "failed") if bad is not None else ""))
    return out


def read_figures(log):
    figs = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        m = re.search(r"figure: (\w+) = (\S+)", line)
        if m:
            figs[m.group(1)] = m.group(2)
    return figs


def run_cases(build, params, testcase=None):
    xml, log = cocotb_run("benches.logic.cases", build, params, testcase)
    res = read_results(xml)
    if not res:
        raise RunError(f"{xml}: no case ran")
    for name, ok, msg in res:
        print(f"# case {name}: {'pass' if ok else 'FAIL'}{'' if ok else ': ' + msg}")
    for k, v in read_figures(log).items():
        print(f"# {k} = {v}")
    failed = [n for n, ok, _ in res if not ok]
    print(f"failures = {len(failed)}")
    print(f"cases = {len(res)}")
    if failed:
        print("# failed cases: " + ", ".join(failed))
    return len(failed)


def run_ramp(build, params, ends=None, f_ref_hz=None):
    out = pathlib.Path(build).resolve() / "ramp.json"
    if out.exists():
        out.unlink()
    extra = {"TIAS_RAMP_OUT": str(out)}
    if ends:
        extra["TIAS_RAMP_ENDS"] = ends
    if f_ref_hz:
        extra["TIAS_RAMP_FREF_HZ"] = str(f_ref_hz)
    xml, log = cocotb_run("benches.logic.ramp", build, params, extra=extra)
    res = read_results(xml)
    if not out.is_file():
        msg = "; ".join(m for _, ok, m in res if not ok)
        raise RunError(f"the ramp wrote no figures ({msg or 'see ' + str(log)})")
    figs = json.loads(out.read_text())
    for k in ("ramp_searches", "ramp_relock_us"):
        if k not in figs or figs[k] is None:
            raise RunError(f"the ramp did not measure {k}")
    for k, v in figs.items():
        if k not in ("ramp_searches", "ramp_relock_us"):
            print(f"# {k} = {v}")
    print(f"ramp_searches = {figs['ramp_searches']}")
    print(f"ramp_relock_us = {figs['ramp_relock_us']:.4g}")
    return 0


def run_reset(build, rtl_dir=None):
    """The Icarus reset test: every output (and rdata at every address) known after reset."""
    build = pathlib.Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    exe = build / "reset_tb.vvp"
    tb = ROOT / "benches/logic/reset_tb.sv"
    cmd = ["iverilog", "-g2012", "-o", str(exe), "-s", "reset_tb", str(tb)] + [str(p) for p in sources(rtl_dir)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        raise RunError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=300)
    (build / "reset_tb.log").write_text(r.stdout + r.stderr)
    m = re.findall(r"^reset_unknowns = (\d+)$", r.stdout, re.M)
    if r.returncode or len(m) != 1 or "reset test done" not in r.stdout:
        raise RunError(f"the reset test did not finish (rc {r.returncode}): {r.stdout[-500:]} {r.stderr[-500:]}")
    for line in r.stdout.splitlines():
        if line.startswith("# "):
            print(line)
    print(f"reset_unknowns = {m[0]}")
    return int(m[0])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", default="all", help="all, ramp, reset, or case names (comma-separated)")
    ap.add_argument("--params", default=str(DEFAULT_PARAMS))
    ap.add_argument("--build", default=str(ROOT / "build/logic"))
    ap.add_argument("--ends", default=None, help="ramp: start temperatures, e.g. -40,125 (both, the default)")
    ap.add_argument("--f-ref", type=float, default=None, help="ramp: reference in Hz (200e6 unless set)")
    a = ap.parse_args(argv)
    try:
        if a.case == "reset":
            run_reset(a.build)
        elif a.case == "ramp":
            if not pathlib.Path(a.params).is_file():
                raise RunError(f"no parameter file {a.params}")
            run_ramp(pathlib.Path(a.build) / "ramp", a.params, a.ends, a.f_ref)
        else:
            if not pathlib.Path(a.params).is_file():
                raise RunError(f"no parameter file {a.params}")
            run_cases(pathlib.Path(a.build) / "cases", a.params, None if a.case == "all" else a.case)
    except (RunError, subprocess.TimeoutExpired) as e:
        print(f"logic run: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
