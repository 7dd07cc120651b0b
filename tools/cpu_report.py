#!/usr/bin/env python3
"""CPU of each sign-off bench, from the run folders that `signoff run` (or `signoff sim`) left.

    python3 tools/cpu_report.py [FOLDER ...]      default: every folder in build/signoff/

A run folder is spec/BENCH/POINT/ of a configuration's out folder, or of a fault's rerun
(faults/FAULT/run/spec/BENCH/POINT/). A command bench's run gives the `cpu_s = N` that its
command printed last in command.log (tias.cpu.report: the bench and its waited children). A
deck bench's run (plain ngspice deck, no cpu_s) gives its wall time, from the deck's (run.sp)
to its log's (run.log, or a post command's post.log) modification time, shown as wall time:
an upper bound of its one-thread CPU. A run folder with neither, an unparsed cpu_s line, or
no run folder at all fails the script (exit 1).
"""

import argparse
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CPU_LINE = re.compile(r"^cpu_s\s*=\s*(.*)$", re.M)
NUMBER = re.compile(r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?")


class ReportError(RuntimeError):
    pass


def run_seconds(point):
    """(kind, seconds) of one run folder: ('cpu', cpu_s) or ('wall', deck's wall time)."""
    command = point / "command.log"
    if command.is_file():
        found = CPU_LINE.findall(command.read_text(errors="replace"))
        if not found:
            raise ReportError(f"{point}: the command bench printed no cpu_s line")
        value = found[-1].strip()
        if not NUMBER.fullmatch(value):
            raise ReportError(f"{point}: unparsed cpu_s line: cpu_s = {value}")
        return "cpu", float(value)
    deck, log = point / "run.sp", point / "run.log"
    if deck.is_file() and log.is_file():
        end = max(f.stat().st_mtime for f in (log, point / "post.log") if f.is_file())
        seconds = end - deck.stat().st_mtime
        if seconds < 0:
            raise ReportError(f"{point}: the log is older than the deck")
        return "wall", seconds
    raise ReportError(f"{point}: neither a command bench's command.log nor a deck's run.sp and run.log")


def corner_of(point_name):
    """The corner of a point folder's name ('tt', 'tt_sample_3', 'slow_vdd=1.1' -> tt, tt, slow)."""
    return re.split(r"[_ ]", point_name, maxsplit=1)[0]


def collect(folder):
    """{bench: {'kind', 'clean': {corner: [seconds]}, 'faults': {fault: [seconds]}}} of one out folder."""
    benches = collections.defaultdict(lambda: {"kind": None, "clean": collections.defaultdict(list),
                                               "faults": collections.defaultdict(list)})
    places = [(None, folder / "spec")]
    places += [(f.name, f / "run" / "spec") for f in sorted((folder / "faults").glob("*")) if f.is_dir()]
    errors = []
    for fault, spec in places:
        if not spec.is_dir():
            continue
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            for point in sorted(p for p in bench.iterdir() if p.is_dir()):
                try:
                    kind, seconds = run_seconds(point)
                except (ReportError, OSError) as err:
                    errors.append(str(err))
                    continue
                entry = benches[bench.name]
                if entry["kind"] not in (None, kind):
                    errors.append(f"{point}: bench {bench.name} gives cpu_s in some runs and not in others")
                entry["kind"] = kind
                if fault is None:
                    entry["clean"][corner_of(point.name)].append(seconds)
                else:
                    entry["faults"][fault].append(seconds)
    return benches, errors


def table(folder, benches):
    lines = [f"== {folder}",
             f"{'bench':<14} {'kind':<5} {'runs':>4} {'seconds':>9}  by corner; fault reruns"]
    total = {"cpu": 0.0, "wall": 0.0}
    faults_total = {"cpu": 0.0, "wall": 0.0}
    for name, b in sorted(benches.items(), key=lambda kv: -sum(map(sum, kv[1]["clean"].values()))):
        runs = sum(len(v) for v in b["clean"].values())
        seconds = sum(map(sum, b["clean"].values()))
        total[b["kind"]] += seconds
        parts = [", ".join(f"{c} {sum(v):.0f} ({len(v)})" for c, v in sorted(b["clean"].items()))]
        for fault, v in sorted(b["faults"].items()):
            parts.append(f"fault {fault}: {sum(v):.0f} s in {len(v)} runs")
            faults_total[b["kind"]] += sum(v)
        kind = "cpu" if b["kind"] == "cpu" else "wall"
        lines.append(f"{name:<14} {kind:<5} {runs:>4} {seconds:>9.1f}  {'; '.join(p for p in parts if p)}")
    lines.append(f"total: cpu_s {total['cpu']:.0f} s, wall time of deck benches {total['wall']:.0f} s; "
                 f"fault reruns: cpu_s {faults_total['cpu']:.0f} s, wall {faults_total['wall']:.0f} s")
    return lines, total["cpu"] + faults_total["cpu"], total["wall"] + faults_total["wall"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folders", nargs="*", type=pathlib.Path,
                    help="signoff out folders (default: every folder in build/signoff/)")
    args = ap.parse_args(argv)
    folders = args.folders or sorted(p for p in (ROOT / "build/signoff").glob("*") if p.is_dir())
    if not folders:
        print("cpu_report: no signoff out folder (build/signoff/*) to read", file=sys.stderr)
        return 1
    failed, cpu, wall = [], 0.0, 0.0
    for folder in folders:
        benches, errors = collect(folder)
        failed += errors
        if not benches and not errors:
            failed.append(f"{folder}: no run folder (spec/BENCH/POINT)")
            continue
        lines, c, w = table(folder, benches)
        print("\n".join(lines))
        cpu, wall = cpu + c, wall + w
    print(f"all folders: cpu_s {cpu:.0f} s ({cpu / 60:.1f} min) of command benches, fault reruns included; "
          f"deck benches {wall:.0f} s of wall time (an upper bound of their CPU)")
    for err in failed:
        print(f"cpu_report: {err}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
