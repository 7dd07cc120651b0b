#!/usr/bin/env python3
"""pump_kitdrive: the pump bench (benches/pump.py) with --kit-drive, on the netlist of a signoff sim run.

Usage: benches/dev/pump_kitdrive.py RUN_DIR OUT_DIR [--window]
RUN_DIR is a bench folder that `signoff sim signoff/tias.toml pump|pump_window --corner C` left
(build/signoff/.../spec/pump/C): its header.spice (models, corner) and cells.spice (the extracted
pump, cmwin and tunelim when the cells carry their layout key). The kit's sg13g2_buf_4 is added,
and the bench runs in OUT_DIR with the PFD's four outputs through those buffers: the drawn block's
figures with the PFD's drive taken out. Development only.
"""
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    if len(args) != 2:
        sys.exit(__doc__)
    run, out = pathlib.Path(args[0]).resolve(), pathlib.Path(args[1]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corner = run.name
    limits = tomllib.loads((ROOT / "signoff/tias.limits.toml").read_text())
    c = next(e for e in limits["corner"] if e["name"] == corner)
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    m = re.search(r"^\.subckt sg13g2_buf_4 .*?^\.ends", kit.read_text(), re.S | re.M | re.I)
    if not m:
        sys.exit("pump_kitdrive: no sg13g2_buf_4 in the kit")
    header = (run / "header.spice").read_text()
    (out / "header.spice").write_text(header)
    (out / "cells.spice").write_text((run / "cells.spice").read_text() + "\n" + m.group(0) + "\n")
    init = run.parent.parent.parent / "spice/.spiceinit"
    (out / ".spiceinit").write_text(init.read_text())
    env = os.environ | {"SIGNOFF_HEADER": str(out / "header.spice"), "SIGNOFF_NETLIST": str(out / "cells.spice"),
                        "SIGNOFF_DIR": str(out), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(c["vdd"]),
                        "SIGNOFF_TEMP": str(c["temp"]), "SPICE_USERINIT_DIR": str(out)}
    cmd = [sys.executable, str(ROOT / "benches/pump.py"), "--kit-drive"]
    if "--window" in sys.argv[1:]:
        cmd.append("--window")
    return subprocess.run(cmd, env=env, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
