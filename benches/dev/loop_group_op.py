#!/usr/bin/env python3
"""Design runs: the loop bench's ways to the oscillator group's operating point, each probed alone.

Usage: eval "$(tools/devsim --prepare DIR --corner C --cells '...')"; [TIAS_LOOP_LOCK_BAND=B]
       python3 benches/dev/loop_group_op.py [--vd V]
The band as the loop bench chooses it (or TIAS_LOOP_LOCK_BAND), vd from its first point (or --vd);
then the group's (group0's) transient's first point (initial_point()) and its op alone, ngspice's
transient op cut short, once per way in benches/loop.py's GROUP_OP_WAYS (the first guess: that
first point): for each, whether Newton, gmin and source stepping found the op (no transient op),
its Newton iterations and CPU seconds. For design only.
"""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--vd", type=float)
    a = ap.parse_args()
    loop.setup()
    loop.WORK.mkdir(parents=True, exist_ok=True)
    if a.vd is None:
        band, table, slope, cpu = loop.choose_band()
        vd = loop.VD_PRESET + (loop.N * loop.F_REF - table[band]) / slope
        print(f"band {band}, vd {vd:.4f} V (search CPU {cpu:.1f} s)", flush=True)
    else:
        band, vd = int(loop.os.environ.get("TIAS_LOOP_LOCK_BAND", "3")), a.vd
    text = loop.deck("tias_group", band, vd, "oscillator group")
    point, cpu = loop.initial_point("first_point", text, vd)
    held = "Transient op started" in (loop.WORK / "first_point.log").read_text(errors="replace")
    print(f"the transient's first point: {len(point)} nodes, CPU {cpu:.1f} s"
          + (" (its op by ngspice's transient op, cut to 1 us)" if held else ""), flush=True)
    for tag, shunt, guessed in loop.GROUP_OP_WAYS:
        deck = loop.group_op_deck(text, shunt, point if guessed else None)
        name = f"probe{tag or '0'}"
        probe = deck.replace("\n.end\n", f"\n.control\n{loop.OPTRAN_SHORT}\nop\nrusage totiter\n.endc\n.end\n")
        cpu = loop.ngspice(name, probe)
        log = (loop.WORK / f"{name}.log").read_text(errors="replace")
        iters = re.findall(r"(?i)total iterations\s*=\s*(\S+)", log)
        print(f"way {tag or '-'} shunt {shunt} first guess {guessed}: "
              f"{'missed (transient op)' if 'Transient op started' in log else 'found'}, "
              f"Newton iterations {iters[-1] if iters else '?'}, CPU {cpu:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
