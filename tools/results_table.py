"""Markdown table of the spec rows of a whole signoff run, for the README.

Usage: python3 tools/results_table.py build/signoff/lode_warden/report.json
Prints one line a row: name, verdict and signoff's own text (worst figure, corner, range).
"""

import json
import sys


def table(report):
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise SystemExit("report has no spec check")
    lines = ["| row | verdict | figure (worst, where, and the range over corners and samples) |",
             "|---|---|---|"]
    for item in spec["items"]:
        text = item["text"].replace("|", "/")
        lines.append(f"| {item['name']} | {item['status']} | {text} |")
    for note in spec.get("notes", []):
        if note.startswith("stretch row "):
            name, _, text = note[len("stretch row "):].partition(", ")
            lines.append(f"| {name} (stretch) | printed | {text.replace('|', '/')} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/results_table.py REPORT_JSON", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        print(table(json.load(handle)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
