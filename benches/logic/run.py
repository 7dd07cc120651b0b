"""The logic's RTL closed around the model's plant: cocotb cases in Icarus, the ramps verilated.

    python3 -m benches.logic.run --case all  [--params FILE] [--build DIR]
    python3 -m benches.logic.run --case ramp --params FILE [--build DIR] [--starts NAMES] [--ramp-s S]
    python3 -m benches.logic.run --case reset

all: every case of benches/logic/cases.py; prints `failures`, `cases` and each case's
result and figures. ramp: the temperature ramps of benches/logic/ramp.py on the verilated
logic (benches/logic/lean.py, no cocotb); prints `note:` lines with each start's drift steps,
`ramp_steps_min`, `ramp_searches` and, when some ramp made a step, `ramp_relock_us`. reset: the Icarus reset test (benches/logic/reset_tb.sv);
prints `reset_unknowns`. A case name (or several, comma-separated) runs those cases only.
Exits non-zero when the build or the simulator fails, a result is missing, or (ramp,
reset) a figure can't be read.
"""

import argparse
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


def ramp_starts(params, names=None):
    """Every start of benches/logic/ramp.py, or those named (comma-separated)."""
    from benches.logic import ramp
    starts = ramp.lock_starts()
    for side in ("hi", "lo"):
        st, vd0, past = ramp.threshold_start(params, side)
        print(f"# {st.name}: band {st.band} at {st.f_ref_hz / 1e6:g} MHz, lock vd {vd0:.3f} V at {st.t0:g} C, "
              + (f"{past * 1e3:.0f} mV past the threshold at the far end (tuning tables)" if past
                 else "no crossing of the threshold in the tuning tables"))
        starts.append(st)
    if names:
        want = names.split(",")             # a name, or its beginning (near_hi, lock200)
        unknown = [w for w in want if not any(s.name.startswith(w) for s in starts)]
        if unknown:
            raise RunError(f"unknown ramp start {', '.join(unknown)}")
        starts = [s for s in starts if any(s.name.startswith(w) for w in want)]
    return starts


def run_ramp(build, params_path, names=None, ramp_s=None):
    """The ramps on the verilated logic (benches/logic/lean.py); prints each start's steps,
    ramp_steps_min, ramp_searches and, when some ramp stepped, ramp_relock_us."""
    from benches.logic import lean, ramp
    from benches.logic.closed import LogicError
    from model.params import ParamError, load
    try:
        params = load(params_path)
    except ParamError as e:
        raise RunError(str(e)) from None
    starts = ramp_starts(params, names)
    try:
        lib = lean.build(pathlib.Path(build).resolve(), sources())
        worst, n = lean.check_plant(lib, params)
    except (lean.BuildError, LogicError) as e:
        raise RunError(str(e)) from None
    print(f"# compiled plant against model.plant.Plant: {n} cycles, flags alike, feedback edges "
          f"within {worst:.2g} s")
    results = []
    for st in starts:
        rtl = lean.Rtl(lib)
        plant = lean.FastPlant(lib, params, f_ref_hz=st.f_ref_hz, temp_c=st.t0)
        try:
            loop = lean.Loop(rtl, params, plant=plant)
            results.append(lean.drive(ramp.run_start(loop, st, ramp_s or ramp.RAMP_S)))
        except LogicError as e:
            raise RunError(f"ramp {st.name}: {e}") from None
        finally:
            rtl.close()
            plant.close()
    lines, figs = ramp.summary(results)
    for line in lines:
        print(line)
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if "ramp_relock_us" not in figs:
        print("note: no ramp made a drift step: ramp_relock_us not measured")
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
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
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
    ap.add_argument("--starts", default=None, help="ramp: start names, comma-separated (all unless set)")
    ap.add_argument("--ramp-s", type=float, default=None, help="ramp: length there and back (2e-3 unless set)")
    a = ap.parse_args(argv)
    try:
        if a.case == "reset":
            run_reset(a.build)
        elif a.case == "ramp":
            if not pathlib.Path(a.params).is_file():
                raise RunError(f"no parameter file {a.params}")
            run_ramp(pathlib.Path(a.build) / "ramp", a.params, a.starts, a.ramp_s)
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
