"""Block decks of the model bench, each run once through ngspice in the bench's folder."""

import os
import re

from lwmeas.ngspice import run
from lwmeas.wave import MeasureError

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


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
        figures = printed_figures(run(self.folder, name, self.deck(title, body)))
        missing = [key for key in expect if key not in figures]
        if missing:
            raise MeasureError(f"{name}.sp printed no {', '.join(missing)}")
        return figures

    def path(self, name):
        return os.path.join(self.folder, name)
