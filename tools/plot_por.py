"""Draw the por bench's power-up, dropout and second delay (doc/por_typical.png is made by this)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from lwmeas.wave import read_table  # noqa: E402

TRACES = [("v(vdd)", "VDD"), ("v(xdut.tmr)", "TMR"), ("v(xdut.good)", "GOOD"), ("v(rstn)", "RESET_N")]


def main(source, target, title):
    table = read_table(source, ["time"] + [name for name, _ in TRACES])
    time_ms = [t * 1e3 for t in table["time"]]
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(7, 5.5))
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot(time_ms, table[name], linewidth=1)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ms)")
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90, metadata={"Software": "tools/plot_por.py from the por bench"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_por.py POR_TXT PNG TITLE")
    main(*sys.argv[1:])
