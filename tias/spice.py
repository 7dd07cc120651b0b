"""One ngspice batch run for the command benches: deck to file, log beside it, failure raised."""
import os
import pathlib
import re
import subprocess

FAILED = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted")


def run(workdir, name, text, error=RuntimeError):
    """Write workdir/name.sp, run `ngspice -b` there, return the log's text.

    Raises `error` when ngspice exits non-zero or its log holds an error, a fatal
    message, a too-small timestep or an aborted simulation."""
    workdir = pathlib.Path(workdir)
    (workdir / f"{name}.sp").write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": os.environ.get("SPICE_USERINIT_DIR", str(workdir))})
    log_text = log.read_text(errors="replace")
    bad = [ln for ln in log_text.split("\n") if FAILED.match(ln)]
    if done.returncode != 0 or bad:
        raise error(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return log_text
