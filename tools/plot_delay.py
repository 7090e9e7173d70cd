"""Reset delay over the corners (transistors and model) and the model's delay against K, from a signoff run folder."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from model.spice import printed_figures  # noqa: E402

CORNERS = ["slow_cold", "typical", "fast_hot"]
RATIOS = [5, 10, 15, 20, 25]


def row_values(values_csv):
    """{row: [(where, value)]} from a run's spec/values.csv."""
    rows = {}
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def model_figures(run, corner):
    path = os.path.join(run, "spec", "model", corner, "command.log")
    with open(path) as handle:
        figures = printed_figures(handle.read())
    if "delay_model_ms" not in figures:
        raise SystemExit(f"{path} has no delay_model_ms")
    return figures


def at_corner(pairs, corner):
    found = [value for where, value in pairs if where == corner]
    if len(found) != 1:
        raise SystemExit(f"expected one value at {corner}, found {len(found)}")
    return found[0]


def main(run, target, title):
    rows = row_values(os.path.join(run, "spec", "values.csv"))
    model = {corner: model_figures(run, corner) for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))

    places = range(len(CORNERS))
    left.plot(places, [at_corner(rows["delay"], c) for c in CORNERS], "o", label="first delay")
    left.plot(places, [at_corner(rows["delay_after_dropout"], c) for c in CORNERS], "s", fillstyle="none",
              label="after the dropout")
    left.plot(places, [model[c]["delay_model_ms"] for c in CORNERS], "x", markersize=8, label="model")
    samples = [value for _, value in rows.get("delay_mismatch", [])]
    left.plot([CORNERS.index("typical") + 0.15] * len(samples), samples, ".", color="gray",
              label=f"typical, {len(samples)} mismatch samples")
    left.set_xticks(list(places), CORNERS)
    left.set_ylabel("delay (ms)")
    left.set_ylim(0.8, 4.2)
    for limit in (1, 4):
        left.axhline(limit, color="red", linewidth=0.8)
    left.legend(fontsize=7, loc="upper right")
    left.grid(True, linewidth=0.3)

    for corner in CORNERS:
        right.plot(RATIOS, [model[corner][f"delay_k{k}_ms"] for k in RATIOS], marker=".", label=corner)
    right.axvline(12, color="gray", linewidth=0.8, linestyle="--")
    for limit in (1, 4):
        right.axhline(limit, color="red", linewidth=0.8)
    right.set_xlabel("K = R_k / R_n")
    right.set_ylabel("model delay (ms)")
    right.legend(fontsize=7)
    right.grid(True, linewidth=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80, metadata={"Software": "tools/plot_delay.py from a signoff run"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_delay.py RUN_FOLDER PNG TITLE")
    main(*sys.argv[1:])
