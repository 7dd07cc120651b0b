#!/usr/bin/env python3
"""Logic bench (sign-off bench `logic`, no corners): the RTL of rtl/ in Icarus under cocotb,
closed around the model's plant (model.plant.Plant) with the typical parameter set
tests/cases/model_params_tt.json, every case of benches/logic/cases.py; then the Icarus
reset test (benches/logic/reset_tb.sv).

Prints failures (cases that failed), cases (cases run) and reset_unknowns (output bits,
or register addresses read back, unknown in or after reset, plus wrong reset values), then
cpu_s (CPU seconds of the bench and its simulators, tias.cpu; on a failure too).
Exits non-zero when the simulator, the build or a result file fails.
"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.logic.run import RunError, run_cases, run_reset  # noqa: E402
from tias import cpu  # noqa: E402


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    params = ROOT / "tests/cases/model_params_tt.json"
    try:
        if not params.is_file():
            raise RunError(f"no parameter file {params}")
        run_reset(work / "reset")
        run_cases(work / "cases", params)
    except RunError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    code = main()
    cpu.report()
    sys.exit(code)
