import csv
import os
import re
import tempfile
import unittest

from lwmeas.wave import MeasureError
from model import threshold
from model.threshold import (check_monotonic, nearest_code, reference_curve, solve_threshold, table,
                             trim_range, trim_steps, trip_offset)

SUPPLY = [0.6 + 0.002 * k for k in range(401)]


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def good_level(level, trip, supply):
    """A comparator output that swings rail to rail over 1 mV around trip."""
    return supply * min(1.0, max(0.0, (level - trip) / 0.001 + 0.5))


def linear_ratios(high, low, step=-0.008):
    """Ratios flat in the supply, rising by step a code from high (GOOD high) and low at code 8."""
    ratios = {}
    for code in range(16):
        ratios[code, 1] = [high * (1 - step * (code - 8))] * len(SUPPLY)
        ratios[code, 0] = [low * (1 - step * (code - 8))] * len(SUPPLY)
    return ratios


class Equations(unittest.TestCase):
    def test_flat_ratio(self):
        vth = solve_threshold(SUPPLY, [0.5] * len(SUPPLY), [0.5] * len(SUPPLY), 0.002)
        self.assertAlmostEqual(vth, 1.004, places=6)

    def test_ratio_moving_with_supply(self):
        # v (0.4 + 0.1 v) = 0.5 has its root at exactly 1 V
        ratio = [0.4 + 0.1 * v for v in SUPPLY]
        vth = solve_threshold(SUPPLY, ratio, [0.49] * len(SUPPLY), 0.01)
        self.assertAlmostEqual(vth, 1.0, places=6)

    def test_vref_taken_at_the_threshold(self):
        vref = [0.45 + 0.05 * v for v in SUPPLY]       # 0.5 V at 1 V
        vth = solve_threshold(SUPPLY, [0.5] * len(SUPPLY), vref, 0.0)
        self.assertAlmostEqual(vth, 0.45 / 0.45, places=6)

    def test_threshold_outside_sweep_fails(self):
        with self.assertRaisesRegex(MeasureError, "outside"):
            solve_threshold(SUPPLY, [0.3] * len(SUPPLY), [0.5] * len(SUPPLY), 0.0)

    def test_table_states(self):
        ratios = linear_ratios(0.52, 0.505)
        rows = table(SUPPLY, [0.5] * len(SUPPLY), {"fall": 0.001, "rise": 0.002}, ratios)
        self.assertAlmostEqual(rows[8]["vth_fall_v"], 0.501 / 0.52, places=6)
        self.assertAlmostEqual(rows[8]["vth_rise_v"], 0.502 / 0.505, places=6)
        self.assertAlmostEqual(rows[8]["hyst_mv"], (0.502 / 0.505 - 0.501 / 0.52) * 1e3, places=3)
        self.assertGreater(rows[0]["vth_fall_v"], rows[15]["vth_fall_v"])
        self.assertAlmostEqual(rows[3]["ratio_good_high"], 0.52 * (1 + 0.008 * -5), places=9)

    def test_swapped_states_fail(self):
        ratios = linear_ratios(0.505, 0.52)
        with self.assertRaisesRegex(MeasureError, "not above"):
            table(SUPPLY, [0.5] * len(SUPPLY), {"fall": 0.0, "rise": 0.0}, ratios)

    def test_non_monotonic_fails(self):
        with self.assertRaisesRegex(MeasureError, "monotonic"):
            check_monotonic([1.0, 0.99, 0.98, 0.985, 0.97], "falling threshold")
        with self.assertRaisesRegex(MeasureError, "monotonic"):
            check_monotonic([1.0, 0.99, 0.99, 0.98], "falling threshold")
        check_monotonic([0.9, 0.91, 0.95], "rising")
        check_monotonic([0.95, 0.91, 0.9], "falling")

    def test_non_monotonic_table_fails(self):
        ratios = linear_ratios(0.52, 0.505)
        ratios[5, 1] = ratios[9, 1]
        with self.assertRaisesRegex(MeasureError, "falling threshold is not monotonic"):
            table(SUPPLY, [0.5] * len(SUPPLY), {"fall": 0.0, "rise": 0.0}, ratios)

    def test_steps_and_range(self):
        vth = [1.078 - 0.016 * code for code in range(16)]
        vth[15] = vth[14] - 0.020
        mean, largest = trim_steps(vth)
        self.assertAlmostEqual(mean, (0.016 * 14 + 0.020) / 15, places=9)
        self.assertAlmostEqual(largest, 0.020, places=9)
        low, high = trim_range(vth)
        self.assertAlmostEqual(low, 0.128 / 0.950, places=9)
        self.assertAlmostEqual(high, -(0.016 * 6 + 0.020) / 0.950, places=9)
        self.assertEqual(nearest_code(vth), 7)        # 0.966 beats 0.950
        self.assertEqual(nearest_code(list(reversed(vth))), 8)


class BlockResults(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            reference_curve(os.path.join(self.folder, "none.txt"))

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder, "vref.txt")
        with open(path, "w") as handle:
            handle.write("v(vdd) v(vref) ichg\n0.6 0.5 5e-8\n0.7 oops 5e-8\n")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            reference_curve(path)

    def test_missing_column_fails(self):
        path = write(os.path.join(self.folder, "vref.txt"), ["v(vdd)", "v(vref)"], [(0.6, 0.5), (0.7, 0.5)])
        with self.assertRaisesRegex(MeasureError, "ichg"):
            reference_curve(path)

    def test_stalled_reference_fails(self):
        rows = [(v, 0.5, 1e-12) for v in SUPPLY]
        path = write(os.path.join(self.folder, "vref.txt"), ["v(vdd)", "v(vref)", "ichg"], rows)
        with self.assertRaisesRegex(MeasureError, "not running at 1.400"):
            reference_curve(path)

    def test_reference_kept_above_its_start(self):
        # a stall at 0.9 V above a running stretch must cut the curve there, not at the first start
        rows = [(v, 0.45 + 0.05 * v, 1e-12 if v < 0.7 or abs(v - 0.9) < 1e-6 else 5e-8) for v in SUPPLY]
        path = write(os.path.join(self.folder, "vref.txt"), ["v(vdd)", "v(vref)", "ichg"], rows)
        vdd, vref = reference_curve(path)
        self.assertAlmostEqual(vdd[0], 0.902, places=6)
        self.assertAlmostEqual(vref[-1], 0.52, places=6)
        with self.assertRaisesRegex(MeasureError, "outside"):
            solve_threshold(vdd, [0.6] * len(vdd), vref, 0.0)

    def comparator(self, levels, trip):
        rows = [(k * 1e-5, x, good_level(x, trip, 1.0), 0.5, 1.0) for k, x in enumerate(levels)]
        return write(os.path.join(self.folder, "comp.txt"), ["time", "v(vdiv)", "v(good)", "v(vref)", "v(vdd)"], rows)

    def test_offset_both_directions(self):
        down = [0.54 - 0.0001 * k for k in range(801)]
        self.assertAlmostEqual(trip_offset(self.comparator(down, 0.50125), "fall"), 0.00125, places=7)
        up = list(reversed(down))
        self.assertAlmostEqual(trip_offset(self.comparator(up, 0.49875), "rise"), -0.00125, places=7)

    def test_offset_wrong_edge_fails(self):
        down = [0.54 - 0.0001 * k for k in range(801)]
        with self.assertRaisesRegex(MeasureError, "0 times"):
            trip_offset(self.comparator(down, 0.501), "rise")

    def test_comparator_never_switching_fails(self):
        down = [0.54 - 0.0001 * k for k in range(801)]
        with self.assertRaisesRegex(MeasureError, "0 times"):
            trip_offset(self.comparator(down, 0.9), "fall")


class FakeSimulator:
    """Writes the files that the decks would, from known block behaviour."""

    def __init__(self, folder, offset=0.0015, garble=None, vref=0.5):
        self.folder, self.offset, self.garble, self.vref = folder, offset, garble, vref
        self.ratios = linear_ratios(0.52, 0.505)
        self.names = []

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, title, body, expect=()):
        self.names.append(name)
        with open(self.path(name + ".sp"), "w") as handle:
            handle.write(body)
        if name == "threshold_vref":
            write(self.path("threshold_vref.txt"), ["v(vdd)", "v(vref)", "ichg"],
                  [(v, self.vref, 5e-8) for v in SUPPLY])
        elif name == "threshold_div":
            for (code, good), ratio in self.ratios.items():
                write(self.path(threshold.divider_name(code, good)), ["v(vdd)", "v(vdiv)"],
                      [(v, v * r) for v, r in zip(SUPPLY, ratio)])
        else:
            start, stop = (float(x) for x in re.search(r"pwl\(0 (\S+) \S+ \S+ \S+ (\S+)\)", body).groups())
            levels = [start + (stop - start) * k / 3000 for k in range(3001)]
            supply = float(re.search(r"Vsup vin 0 (\S+)", body).group(1))
            trip = self.vref + self.offset
            write(self.path(name + ".txt"), ["time", "v(vdiv)", "v(good)", "v(vref)", "v(vdd)"],
                  [(k * 4e-6, x, good_level(x, trip, supply), self.vref, supply) for k, x in enumerate(levels)])
        if self.garble and name == self.garble[0]:
            with open(self.path(self.garble[1]), "w") as handle:
                handle.write("v(vdd) v(vdiv)\n0.6 0.3\n0.602 nan\n")
        return {}


class Figures(unittest.TestCase):
    corner = {"name": "typical", "process": "tt", "vdd": 1.2, "temp": 27.0}

    def test_known_blocks(self):
        folder = tempfile.mkdtemp()
        sim = FakeSimulator(folder)
        figures = threshold.figures(sim, self.corner)
        self.assertAlmostEqual(figures["vth_fall_code08_v"], 0.5015 / 0.52, places=5)
        self.assertAlmostEqual(figures["vth_rise_code08_v"], 0.5015 / 0.505, places=5)
        self.assertAlmostEqual(figures["offset_fall_mv"], 1.5, places=4)
        self.assertAlmostEqual(figures["offset_rise_mv"], 1.5, places=4)
        self.assertAlmostEqual(figures["vref_at_fall_v"], 0.5, places=6)
        self.assertEqual(list(figures)[:3], ["vref_at_fall_v", "offset_fall_mv", "offset_rise_mv"])
        self.assertLess(figures["range_high_pct"], 0)
        self.assertGreater(figures["range_low_pct"], 0)
        with open(os.path.join(folder, "threshold_table.csv"), newline="") as handle:
            rows = list(csv.DictReader(handle))
        self.assertEqual([int(row["code"]) for row in rows], list(range(16)))
        self.assertAlmostEqual(float(rows[0]["vth_fall_v"]), 0.5015 / (0.52 * (1 - 0.064)), places=5)
        self.assertEqual(sim.names, ["threshold_vref", "threshold_div", "threshold_comp_fall", "threshold_comp_rise"])

    def test_garbled_divider_fails(self):
        sim = FakeSimulator(tempfile.mkdtemp(), garble=("threshold_div", threshold.divider_name(4, 0)))
        with self.assertRaisesRegex(MeasureError, "NaN"):
            threshold.figures(sim, self.corner)

    def test_missing_divider_file_fails(self):
        sim = FakeSimulator(tempfile.mkdtemp())
        del sim.ratios[11, 1]
        with self.assertRaisesRegex(MeasureError, "code11_good1.*not found"):
            threshold.figures(sim, self.corner)

    def test_stale_file_is_not_read(self):
        folder = tempfile.mkdtemp()
        write(os.path.join(folder, "threshold_comp_rise.txt"), ["v(vdiv)"], [(0.5,), (0.6,)])
        sim = FakeSimulator(folder)
        original = sim.run

        def no_rise_file(name, title, body, expect=()):
            if name == "threshold_comp_rise":
                return {}
            return original(name, title, body, expect)
        sim.run = no_rise_file
        with self.assertRaisesRegex(MeasureError, "not found"):
            threshold.figures(sim, self.corner)


class Comparison(unittest.TestCase):
    def trim_folder(self, skip=None, wrong=(None, None)):
        folder = tempfile.mkdtemp()
        for code in range(16):
            if code == skip:
                continue
            run = os.path.join(folder, "spec", "trim", f"typical_code{code:02d}")
            os.makedirs(run)
            fall = 1.064 - 0.016 * code
            with open(os.path.join(run, "command.log"), "w") as handle:
                handle.write(f"vth_fall_27c_v = {fall + 0.0002:.5f}\ncode = {wrong[1] if code == wrong[0] else code}\n"
                             f"vth_fall_v = {fall:.5f}\nvth_rise_v = {fall + 0.031:.5f}\n")
        return folder

    def model_table(self):
        path = os.path.join(tempfile.mkdtemp(), "threshold_table.csv")
        rows = [{"code": code, "vth_fall_v": 1.066 - 0.016 * code, "vth_rise_v": 1.093 - 0.016 * code}
                for code in range(16)]
        rows[5]["vth_rise_v"] += 0.006
        threshold.write_table(path, rows)
        return path

    def test_errors_code_by_code(self):
        target = os.path.join(tempfile.mkdtemp(), "trim_codes.csv")
        threshold.compare(self.trim_folder(), self.model_table(), target)
        rows = threshold.read_model_table(target)
        self.assertAlmostEqual(rows[0]["fall_error_mv"], 2.0, places=3)
        self.assertAlmostEqual(rows[3]["rise_error_mv"], -2.0, places=3)
        self.assertAlmostEqual(rows[5]["rise_error_mv"], 4.0, places=3)
        self.assertEqual(threshold.largest(rows, "rise_error_mv")[1], 5)
        self.assertAlmostEqual(rows[7]["spice_fall_ramp_v"], 1.064 - 0.016 * 7 + 0.0002, places=5)

    def test_missing_code_fails(self):
        with self.assertRaisesRegex(MeasureError, "typical_code07.*not found"):
            threshold.transistor_thresholds(self.trim_folder(skip=7))

    def test_wrong_code_fails(self):
        with self.assertRaisesRegex(MeasureError, "not 9"):
            threshold.transistor_thresholds(self.trim_folder(wrong=(9, 10)))


if __name__ == "__main__":
    unittest.main()
