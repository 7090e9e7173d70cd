import glob
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "rules")


def read_case(path):
    """Expected violation counts by rule, and boxes as (layer, datatype, x1, y1, x2, y2) in um."""
    expected, boxes = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "expect" and len(fields) == 3:
                expected[fields[1]] = int(fields[2])
            elif fields[0] == "box" and len(fields) == 6:
                layer, datatype = (int(x) for x in fields[1].split("/"))
                boxes.append((layer, datatype, *(float(x) for x in fields[2:])))
            else:
                raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
    if not expected or not boxes:
        raise ValueError(f"{path}: a case needs at least one expect and one box line")
    return expected, boxes


def write_gds(boxes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def counts(lines):
    found = {}
    for line in lines:
        name, _, rest = line.partition(": ")
        if rest and rest.split()[0].isdigit() and rest.split()[1] == "violations":
            found[name] = int(rest.split()[0])
    return found


class Cases(unittest.TestCase):
    def test_every_case(self):
        paths = sorted(glob.glob(os.path.join(CASES, "*.txt")))
        self.assertGreaterEqual(len(paths), 10)
        with tempfile.TemporaryDirectory() as folder:
            for path in paths:
                with self.subTest(case=os.path.basename(path)):
                    expected, boxes = read_case(path)
                    gds = os.path.join(folder, "case.gds")
                    write_gds(boxes, gds)
                    lines, _ = rules.check(gds)
                    found = counts(lines)
                    for rule, count in expected.items():
                        self.assertIn(rule, found, f"{rule} was not checked")
                        self.assertEqual(found[rule], count, "\n".join(lines))

    def test_each_rule_has_a_pass_and_a_fail(self):
        outcomes = {}
        for path in glob.glob(os.path.join(CASES, "*.txt")):
            for rule, count in read_case(path)[0].items():
                family = "Mn" + rule[2:] if rule[:2] in ("M2", "M3", "M4", "M5") else rule
                outcomes.setdefault(family, set()).add(count > 0)
        for family in ("LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"):
            self.assertEqual(outcomes.get(family), {True, False}, family)


class Failures(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rules.py"), *args],
                              capture_output=True, text=True)

    def test_missing_file(self):
        result = self.run_script("/nonexistent/core.gds")
        self.assertEqual(result.returncode, 2)
        self.assertIn("not found", result.stderr)

    def test_unreadable_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02garbled layout stream")
            self.assertEqual(self.run_script(path).returncode, 2)

    def test_nothing_to_check(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "poly.gds")
            write_gds([(5, 0, 0, 0, 1, 1)], path)
            result = self.run_script(path)
            self.assertEqual(result.returncode, 2)
            self.assertIn("no N+ active and no metal", result.stderr)

    def test_violation_exits_one(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "fail.gds")
            write_gds(read_case(os.path.join(CASES, "m1_above_width.txt"))[1], path)
            result = self.run_script(path)
            self.assertEqual(result.returncode, 1)
            self.assertIn("M1.e space 0.200 um", result.stdout)

    def test_clean_exits_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pass.gds")
            write_gds(read_case(os.path.join(CASES, "m1_at_space.txt"))[1], path)
            result = self.run_script(path)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertIn("rules: clean", result.stdout)

    def test_garbled_case_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bad.txt")
            with open(path, "w") as handle:
                handle.write("expect M1.e 1\nbox 8/0 0 0 one 5\n")
            with self.assertRaises(ValueError):
                read_case(path)


if __name__ == "__main__":
    unittest.main()
