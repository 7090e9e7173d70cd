"""Markdown table of a run's row figures, one column a corner, for doc/verification.md.

Usage: python3 tools/corner_table.py RUN_FOLDER [ROW ...]
RUN_FOLDER is a run's build/signoff/NAME (or a signoff sim --out folder). Each cell holds the figure
of the nominal run at that corner, or the least and greatest over the samples where there are
several, and "-" where the row was not run at that corner. Rows default to all rows in the run.
"""

import csv
import os
import sys


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"{path} not found")
    rows, corners, cells = [], [], {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            row, where = record["row"], record["where"]
            corner = where.split()[0]
            if row not in rows:
                rows.append(row)
            if corner not in corners:
                corners.append(corner)
            cells.setdefault((row, corner), []).append((float(record["value"]), record["unit"]))
    return rows, corners, cells


def cell_text(found):
    if not found:
        return "-"
    values = [v for v, _ in found]
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)})"


def table(folder, wanted):
    rows, corners, cells = read_values(folder)
    if wanted:
        missing = [r for r in wanted if r not in rows]
        if missing:
            raise SystemExit(f"rows not in the run: {', '.join(missing)}")
        rows = wanted
    units = {row: next((u for (r, _), found in cells.items() if r == row for _, u in found), "")
             for row in rows}
    lines = ["| row | unit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for row in rows:
        lines.append(f"| {row} | {units[row]} | "
                     + " | ".join(cell_text(cells.get((row, c))) for c in corners) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 tools/corner_table.py RUN_FOLDER [ROW ...]", file=sys.stderr)
        return 2
    print(table(argv[1], argv[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
