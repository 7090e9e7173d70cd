"""ngspice runs of the project's command benches, in signoff's run folder."""

import os
import re
import subprocess
import sys

from .wave import MeasureError

# ngspice reports a singular matrix or a failed gmin step on its way to an operating point that it
# then finds, so those lines pass; a run that it cannot finish prints an error line or an abort
FAILED = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)


def bench_environment(tool):
    """signoff's run folder, the corner's header and the cells' netlist, or None once it has said
    which one is unset."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{tool}: {missing.args[0]} is not set", file=sys.stderr)
        return None


def run(folder, name, text):
    """Writes NAME.sp in folder, runs ngspice on it into NAME.log and returns the log's text.

    Raises MeasureError when ngspice exits with an error or its log reports a run it could not
    finish.
    """
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        output = log.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    bad = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if bad:
        raise MeasureError(f"{name}.sp: {bad[0]}")
    return output
