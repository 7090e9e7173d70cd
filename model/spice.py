"""Block decks of the model bench, each run once through ngspice in the bench's folder."""

import os
import re
import subprocess

from lwmeas.wave import MeasureError

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice reports a singular matrix or a failed gmin step on its way to an operating point that it
# then finds, so those lines pass; a run that it cannot finish prints an error line or an abort,
# or leaves a figure unprinted, which expect catches
FAILED = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)


def printed_figures(text):
    """Every "name = number" line of a log, the last one of a name winning."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Simulator:
    """Writes NAME.sp in folder with the corner's header and the cells' netlist, and runs it."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def deck(self, title, body):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body.strip()}\n.end\n"

    def run(self, name, title, body, expect=()):
        """Runs one deck and returns its printed figures; every name in expect must be printed."""
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(self.deck(title, body))
        log_path = os.path.join(self.folder, name + ".log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        with open(log_path) as log:
            text = log.read()
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode})")
        bad = [line for line in text.splitlines() if FAILED.search(line)]
        if bad:
            raise MeasureError(f"{name}.sp: {bad[0].strip()}")
        figures = printed_figures(text)
        missing = [key for key in expect if key not in figures]
        if missing:
            raise MeasureError(f"{name}.sp printed no {', '.join(missing)}")
        return figures

    def path(self, name):
        return os.path.join(self.folder, name)
