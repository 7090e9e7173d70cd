"""Markdown table of the spec rows of a whole signoff run, for the README.

Usage: python3 tools/results_table.py CONFIG.toml RUN_FOLDER
RUN_FOLDER is the run's build/signoff/NAME. Each row gives its limits, the least and greatest value
over corners and samples, the smallest margin to a limit with its place, its verdict, and whether
the figures came from schematic netlists or from the extracted layout of the drawn core.
"""

import csv
import json
import os
import sys
import tomllib


def rows_of(config_path):
    """Spec rows of a configuration and of the files it includes, in order."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include")
    if include:
        rows += rows_of(include)
    return rows + config.get("spec", [])


def values_of(path):
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["netlist"]))
    return found


def margin(value, row):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError(f"row {row['name']} has no limit")
    return min(sides)


def limits_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def table(config_path, folder):
    with open(os.path.join(folder, "report.json")) as handle:
        report = json.load(handle)
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise SystemExit("report has no spec check")
    verdicts = {item["name"]: item["status"] for item in spec["items"]}
    values = values_of(os.path.join(folder, "spec", "values.csv"))
    lines = ["| row | limit | least to greatest | smallest margin, where | verdict | netlists |",
             "|---|---|---|---|---|---|"]
    for row in rows_of(config_path):
        name, unit = row["name"], row.get("unit", "")
        seen = values.get(name)
        if not seen:
            lines.append(f"| {name} | {limits_text(row)} {unit} | not run | | {verdicts.get(name, 'open')} | |")
            continue
        numbers = [v for _, v, _ in seen]
        where, worst, _ = min(seen, key=lambda s: margin(s[1], row))
        kinds = sorted({"extracted core" if k == "layout" else k for _, _, k in seen})
        verdict = "printed (stretch)" if row.get("stretch") else verdicts.get(name, "?")
        lines.append(f"| {name} | {limits_text(row)} {unit} | {min(numbers):.4g} to {max(numbers):.4g} "
                     f"({len(numbers)} values) | {margin(worst, row):.3g} {unit} at {where} | {verdict} | "
                     f"{', '.join(kinds)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/results_table.py CONFIG.toml RUN_FOLDER", file=sys.stderr)
        return 2
    print(table(argv[1], argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
