#!/usr/bin/env python3
"""Write doc/datasheet.md from a sign-off run of signoff/tias.toml.

Usage: python3 tools/datasheet.py [--run build/signoff/tias] [--out doc/datasheet.md]

Reads the run's spec/values.csv (each row's figure at each corner and the netlist it
came from), report.json (verdict), the figures every bench printed at each corner
(spec/BENCH/CORNER/command.log or run.log: `name = number` lines), the rows of
signoff/tias.toml and the limits it includes, signoff/pending, the analog level's and
the logic's ports and the register map in rtl/tias_regs.sv. The datasheet is
generated: edit this script, not the file. Exits non-zero when a file it needs is
missing or unreadable.
"""
import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from results import bound, load_run, pending, rows, span, summary  # noqa: E402  (the README table's readers)
CORNERS = ["tt", "slow", "fast"]

DIAGRAM = """\
ref_in --50R-- REFBUF --ref--> PFD --up/dn--> PUMP (differential, CM window) --vp/vn--> FILTER
                                ^   |ph_ok     |  lim_hi/lim_lo, cm_hi/cm_lo            |
                                |   v          v                                        | vp (direct)
                                |  LOGIC <--reg port; lock, lol out                     | vn -> CTLBUF -> centre tap
                             fb |   | band[2:0], mode, preset, trim, pump_en            v
                              DIV15 <-- DIV2 <----------------------------- VCO: core, varactors, bank, coil
                                                                            |
                              out_p/out_n <-- OUTBUF <--------------------- (AC-coupled from the tank)"""

# Pins: (name, level where it is a port, direction, what it is). Each name is checked
# against the port lists of the analog level and the logic's top module.
PINS = [
    ("ref_in", "analog", "in", "reference clock, 196 to 204 MHz, driven through 50 ohm"),
    ("out_p, out_n", "analog", "out", "differential CML clock, 5.88 to 6.12 GHz, into the ADC's clock input"),
    ("vdd, vss", "analog", "supply", "1.2 V +- 5 %"),
    ("rst_n", "logic", "in", "asynchronous reset, active low (synchronised inside)"),
    ("addr, wdata, we", "logic", "in", "register port: 3-bit address, 8-bit write data, write enable (on ref's rising edge)"),
    ("rdata", "logic", "out", "register port: 8-bit read data, follows addr"),
    ("lock", "logic", "out", "lock flag: 32 consecutive cycles inside the lock sampler's window"),
    ("lol", "logic", "out", "loss-of-lock flag, sticky until written 1 in STATUS or a mode change"),
]

# The fallback column: for a row, the figure that a bench prints in fallback mode at the same
# corners (rows bind in differential mode only; these gate nothing). Each names its bench:
# bandwidth, margin and lock from the model bench's linear loop and plant in fallback, the jitter
# estimate with the loop in fallback, the spur from the pump bench's fallback steady state, and the
# power of the whole transistor loop with the control buffer off.
FALLBACK = {
    "loop_bandwidth": "model.bw_fallback_mhz",
    "phase_margin": "model.pm_fallback_deg",
    "fallback_lock": "model.fallback_locked",
    "jitter": "model.jitter_fallback_fs",
    "ref_spur": "pump.spur_fallback_dbc",
    "power": "loop.power_fallback_mw",
}


# Figures of the model bench that come straight from its transistor sweep of the oscillator group,
# not from the loop model.
SWEEP = {"f_low_ghz", "f_high_ghz", "overlap_min", "dfdvd_sign", "dfdvd_sign_full", "gain_min_ratio",
         "kvco_spread", "span_steps_min", "settle_err_mhz"}


def fail(message):
    sys.exit(f"datasheet: {message}")


def printed(run):
    """{bench: {corner: {name: value}}} from every bench log of the run."""
    found = {}
    for log in sorted((run / "spec").glob("*/*/command.log")) + sorted((run / "spec").glob("*/*/run.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").split("\n"):
            hit = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if hit:
                try:
                    found.setdefault(bench, {}).setdefault(corner, {})[hit[1]] = float(hit[2])
                except ValueError:
                    pass
    return found


def ports():
    level = (ROOT / "levels/tias_analog.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+tias_analog\s+(.*?)\n(?!\+)", level)
    if not body:
        fail("levels/tias_analog.spice has no .subckt tias_analog")
    analog = set(body[1].replace("\n+", " ").split())
    rtl = (ROOT / "rtl/tias_logic.sv").read_text()
    head = re.search(r"(?s)module\s+tias_logic\s*\((.*?)\);", rtl)
    if not head:
        fail("rtl/tias_logic.sv has no module tias_logic")
    logic = set(re.findall(r"(\w+)\s*,?\s*(?://.*)?$", head[1], re.M))
    return {"analog": analog, "logic": logic}


def registers():
    text = (ROOT / "rtl/tias_regs.sv").read_text()
    lines = []
    for line in text.split("\n"):
        if not line.startswith("//"):
            if lines:
                break
            continue
        hit = re.match(r"^//\s+(\d)\s+(\w+)\s+(.*)$", line)
        if hit:
            lines.append([hit[1], hit[2], hit[3].strip()])
        elif lines and re.match(r"^//\s{6,}\S", line):
            lines[-1][2] += " " + line[2:].strip()
    if len(lines) != 8:
        fail(f"rtl/tias_regs.sv's header lists {len(lines)} registers, not 8")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="build/signoff/tias")
    ap.add_argument("--out", default="doc/datasheet.md")
    a = ap.parse_args()
    run, verdict, records = load_run(a.run, fail)
    measured = {}
    for record in records:
        measured.setdefault(record["row"], {})[record["where"]] = record
    figures = printed(run)
    waits = pending()
    found = ports()
    for names, level, _, _ in PINS:
        for name in names.split(", "):
            if name not in found[level]:
                fail(f"pin {name} is not a port of the {level} level")

    config = tomllib.loads((ROOT / "signoff/tias.toml").read_text())
    spec_rows = tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    own_rows = config.get("spec", [])
    out = ["# Tias datasheet", "",
           f"Generated by tools/datasheet.py from `signoff run signoff/tias.toml` (verdict SIGNOFF {verdict});",
           "edit the script, not this file. Every figure names the bench that made it and whether it",
           "comes from the model or from the schematic netlists (no block of the IP is drawn and",
           "extracted in this run). Jitter and phase noise are estimates from simulated sensitivities",
           "and device noise (ngspice's devices are silent in transient).", "",
           "## What Tias is", "",
           "Tias is a 6 GHz integer-N clock synthesizer IP in IHP SG13G2 1.2 V CMOS. From a 196 to",
           "204 MHz reference it makes 5.88 to 6.12 GHz (N = 30) as a differential CML clock for a",
           "high-speed ADC's clock input, with lock and loss-of-lock flags and a register port. Its",
           "technique is semi-differential varactor control: one varactor terminal takes the positive",
           "filter node directly, the other (the coil's centre tap) follows the negative node through",
           "a two-stage buffer, so common-mode noise on the control pair does not move the frequency;",
           "a differential charge pump with an open-loop common-mode window holds the pair's common",
           "mode.", "", "```", DIAGRAM, "```", "",
           "## Pins", "", "| pin | level | direction | function |", "|---|---|---|---|"]
    out += [f"| {n} | {lv} | {d} | {w} |" for n, lv, d, w in PINS]
    out += ["", "## Registers", "",
            "8-bit synchronous port, written on ref's rising edge with we; rdata follows addr.", "",
            "| addr | name | contents |", "|---|---|---|"]
    out += [f"| {n} | {name} | {what} |" for n, name, what in registers()]
    out += ["", "## Operating modes", "",
            "- Differential (CTRL[0] = 0, the default): vp drives the varactors, the control buffer",
            "  makes the centre tap follow vn, the common-mode window is active. Every row binds here.",
            "- Fallback (CTRL[0] = 1): the control buffer is powered down (centre tap at vss), vn is",
            "  held at vss, the window is off: single-ended control on vp with the same thresholds and",
            "  sign chain. It must lock at every corner in the model; its figures are printed beside",
            "  the differential ones and gate nothing.",
            "- A mode change clears loss of lock and starts no search. CTRL[1] starts a band search;",
            "  CTRL[2] selects manual band (BAND written directly).", "",
            "## Results", "",
            "Differential: sign-off's worst figure (least margin to either limit) over the corners",
            "where the row binds (tt: tt, 1.2 V, 27 C; slow: ss, 1.14 V, 125 C; fast: ff, 1.26 V,",
            "-40 C) and the range over those corners and samples, least to greatest. Fallback: the",
            "range of the same figure in fallback mode over the same corners, where a bench prints",
            "one (it gates nothing).", "",
            "| row | limit | differential, worst | differential, range | fallback, range | where | from | status |",
            "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows + own_rows:
        name, bench = row["name"], row["figure"].split(".")[0]
        got = measured.get(name, {})
        figure = row["figure"].split(".")[1]
        if bench == "model" and figure in SWEEP:
            source = "schematic (the model bench's oscillator sweep)"
        else:
            source = "model" if bench in ("model", "logic") else ("flow" if bench == "flow" else "schematic")
        note = " (estimate)" if name == "jitter" else ""
        if not got:
            reason = waits.get(f"tias:spec:{name}", "no figure in this run")
            out.append(f"| {name} | {bound(row)} | - | - | - | - | bench {bench} | not measured: {reason} |")
            continue
        worst, least, greatest, met = summary(row, list(got.values()))
        unit = row.get("unit", "")
        fallback = "-"
        if name in FALLBACK:
            fbench, fname = FALLBACK[name].split(".")
            fvals = [figures.get(fbench, {}).get(c, {}).get(fname) for c in got]
            fvals = [v for v in fvals if v is not None]
            if fvals:
                fallback = f"{span(min(fvals), max(fvals), unit)}{note} (bench {fbench}, {len(fvals)} corner{'s' if len(fvals) > 1 else ''})"
        status = ("stretch, " if row.get("stretch") else "") + ("met" if met else "unmet")
        if not met and f"tias:spec:{name}" in waits:
            status += ": " + waits[f"tias:spec:{name}"]
        out.append(f"| {name} | {bound(row)} | {float(worst['value']):.4g} {unit}{note} | "
                   f"{span(least, greatest, unit)}{note} | {fallback} | {worst['where']} | bench {bench}, {source} | {status} |")
    open_parts = [k for k in waits if ":" not in k]
    out += ["", "## Not built or not met", "",
            "signoff/pending at the time of this run lists these parts and rows:", ""]
    out += [f"- `{k}`: {v}" for k, v in waits.items()] or ["- nothing"]
    plots = [("doc/plots/tuning_tt.png", "Tuning curves at tt (the model bench's oscillator sweep, schematic)"),
             ("doc/plots/lock_transient_tt.png", "Lock transient at tt: transistor loop (schematic) and model"),
             ("doc/plots/phase_noise_tt.png", "Phase noise by source at tt (an estimate, model with schematic inputs)"),
             ("doc/plots/pump_layout.png", "The pump's layout")]
    out += ["", "## Plots", ""]
    for path, caption in plots:
        if (ROOT / path).is_file():
            out += [f"![{caption}]({path[len('doc/'):]})", "", caption + ".", ""]
        else:
            out += [f"{caption}: not made yet ({path} is missing).", ""]
    (ROOT / a.out).write_text("\n".join(out).rstrip() + "\n")
    print(f"datasheet: {a.out} written ({len(open_parts)} parts open)")


if __name__ == "__main__":
    main()
