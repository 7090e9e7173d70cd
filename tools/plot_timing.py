"""Timing diagram of power-up, the 200 us dropout and the second release, from the por bench's por.txt."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from lwmeas.wave import read_table  # noqa: E402

TRACES = [("v(vdd)", "VDD"), ("v(xdut.good)", "GOOD"), ("v(xdut.dis)", "DIS"), ("v(xdut.tmr)", "TMR"),
          ("v(xdut.done)", "DONE"), ("v(rstn)", "RESET_N")]

# the two windows: power-up and the dropout, each from just before the edge to past the release
WINDOWS = [(0.0, 2.6e-3, "power-up"), (6.05e-3, 8.7e-3, "dropout to 0.8 V and back")]


def main(source, target, title):
    table = read_table(source, ["time"] + [name for name, _ in TRACES])
    time = table["time"]
    figure, axes = plt.subplots(len(TRACES), len(WINDOWS), sharex="col", sharey="row", figsize=(8, 6))
    for column, (start, stop, label) in enumerate(WINDOWS):
        kept = [k for k, t in enumerate(time) if start <= t <= stop]
        time_ms = [time[k] * 1e3 for k in kept]
        for row, (name, trace) in enumerate(TRACES):
            axis = axes[row][column]
            axis.plot(time_ms, [table[name][k] for k in kept], linewidth=1)
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel(f"{trace} (V)", fontsize=8)
        axes[0][column].set_title(label, fontsize=9)
        axes[-1][column].set_xlabel("time (ms)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80, metadata={"Software": "tools/plot_timing.py from the por bench"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_timing.py POR_TXT PNG TITLE")
    main(*sys.argv[1:])
