"""Development: the loop bench's fallback_power() alone, on a finished run's folder (its
group_op.txt, front_op.txt, header and netlist copies), at that run's band and preset vd.

  SPICE_USERINIT_DIR=<run's spice folder> python3 benches/dev/fallback_op_guess.py RUN_DIR WORK_DIR BAND VD [VDD]"""
import os, pathlib, sys
ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
run, work, band, vd = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), int(sys.argv[3]), float(sys.argv[4])
os.environ.update(SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                  SIGNOFF_DIR=str(work), SIGNOFF_VDD=sys.argv[5] if len(sys.argv) > 5 else "1.26")
import loop  # noqa: E402
loop.setup()
work.mkdir(parents=True, exist_ok=True)
loop.group_level(vd)                        # fills FRONT_NETS for start_state()
state = loop.start_state(run / "group_op.txt", run / "front_op.txt")
delta, cpu = loop.fallback_power(band, vd, state)
print(f"fallback_delta_mw = {delta * 1e3:.3f}\ncpu_fallback_s = {cpu:.1f}")
