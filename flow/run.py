#!/usr/bin/env python3
"""Flow bench: the logic (rtl/) through the stock OpenROAD-flow-scripts flow, ihp-sg13g2.

Runs `make finish` of $FLOW_HOME with flow/config.mk (both Liberty corners, CTS cluster
size 8, the cells' track pitches, filler cells without decaps) into build/flow/, then times
the routed design with its extracted parasitics at each Liberty corner, one corner loaded at
a time (flow/sta.tcl, with flow/constraint.sdc: 4.90 ns, 5 % derate). Prints
route_violations (the detailed router's DRC count plus the antenna check's net violations),
derate_pct (the smallest derate measured on a register-to-register path, late and early, at
both corners), setup_slack_{slow,fast}_ns, hold_slack_{slow,fast}_ns and cpu_s (CPU seconds of
the script and the flow's tools, tias.cpu; on a failure too). Exits non-zero on a
flow error, a missing report or an unparsed line: no figure defaults to zero.
"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tias import cpu  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "tias_logic"
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return pathlib.Path(home)


def run_flow(work):
    home = flow_home()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TIAS_ROOT=str(ROOT), WORK_HOME=str(work),
               DESIGN_CONFIG=str(ROOT / "flow/config.mk"))
    log = work / "make.log"
    with open(log, "w") as fh:
        r = subprocess.run(["make", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
                            f"WORK_HOME={work}", "finish"], stdout=fh, stderr=subprocess.STDOUT,
                           env=env)
    if r.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow failed (make finish, rc %d):\n%s" % (r.returncode, "\n".join(tail)))
    return log


def paths(work):
    sub = f"{PLATFORM}/{DESIGN}/base"
    return {
        "results": work / "results" / sub,
        "logs": work / "logs" / sub,
        "reports": work / "reports" / sub,
    }


def drc_count(p):
    """The detailed router's violations after its last iteration."""
    log = p["logs"] / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"missing route log {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    return int(counts[-1])


def sta(p, corner, work):
    home = flow_home()
    odb = p["results"] / "6_final.odb"
    spef = p["results"] / "6_final.spef"
    for f in (odb, spef):
        if not f.is_file():
            raise FlowError(f"missing flow result {f}")
    lib = home / "platforms" / PLATFORM / "lib" / LIBS[corner]
    if not lib.is_file():
        raise FlowError(f"missing Liberty file {lib}")
    env = dict(os.environ, FLOW_ODB=str(odb), FLOW_SPEF=str(spef), FLOW_LIB=str(lib),
               FLOW_SDC=str(ROOT / "flow/constraint.sdc"), FLOW_CORNER=corner,
               FLOW_ANT_REPORT=str(work / f"antenna_{corner}.rpt"))
    r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow/sta.tcl")],
                       capture_output=True, text=True, env=env)
    (work / f"sta_{corner}.log").write_text(r.stdout + r.stderr)
    if r.returncode:
        raise FlowError(f"timing at {corner} failed (rc {r.returncode}): {(r.stdout + r.stderr)[-800:]}")
    figs = {}
    for line in r.stdout.splitlines():
        if line.startswith("sta:"):
            m = re.fullmatch(r"sta: (\w+) = (-?[0-9.]+)", line.strip())
            if not m:
                raise FlowError(f"unparsed line from the timing run: {line!r}")
            figs[m.group(1)] = float(m.group(2))
    want = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns", f"derate_late_{corner}_pct",
            f"derate_early_{corner}_pct", "antenna_nets"]
    missing = [k for k in want if k not in figs]
    if missing:
        raise FlowError(f"the timing run at {corner} printed no {', '.join(missing)}")
    return figs


def main():
    work = ROOT / "build" / "flow"
    try:
        run_flow(work)
        p = paths(work)
        drc = drc_count(p)
        figs = {c: sta(p, c, work) for c in ("slow", "fast")}
    except (FlowError, subprocess.TimeoutExpired) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 2
    antenna = int(max(f["antenna_nets"] for f in figs.values()))
    derate = min(min(f[f"derate_late_{c}_pct"], f[f"derate_early_{c}_pct"]) for c, f in figs.items())
    metrics = p["logs"] / "6_report.json"
    if metrics.is_file():
        try:
            area = json.loads(metrics.read_text()).get("finish__design__instance__area")
            if area is not None:
                print(f"# instance area {area:.0f} um2 (6_report.json)")
        except (json.JSONDecodeError, AttributeError):
            pass
    print(f"# detailed-route DRC violations {drc}, antenna net violations {antenna}")
    for c, f in figs.items():
        print(f"# {c}: derate measured late {f[f'derate_late_{c}_pct']:.3f} %, "
              f"early {f[f'derate_early_{c}_pct']:.3f} %")
    print(f"route_violations = {drc + antenna}")
    print(f"derate_pct = {derate:.3f}")
    for c in ("slow", "fast"):
        print(f"setup_slack_{c}_ns = {figs[c][f'setup_slack_{c}_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {figs[c][f'hold_slack_{c}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    code = main()
    cpu.report()
    sys.exit(code)
