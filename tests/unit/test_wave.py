import math
import os
import tempfile
import unittest
from contextlib import redirect_stdout
from io import StringIO

from lwmeas.wave import (MeasureError, average, crossings, farthest_from, logic_edges,
                         phase_margin, print_figures, read_table, value_at)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class ReadTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_columns_by_name(self):
        path = write(self.folder, "a.txt", " time v(a)\n 0 1.5\n 1e-3 2.5\n")
        table = read_table(path, ["time", "v(a)"])
        self.assertEqual(table["v(a)"], [1.5, 2.5])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            read_table(os.path.join(self.folder, "none.txt"))

    def test_garbled_number_fails(self):
        path = write(self.folder, "b.txt", "time v(a)\n0 1\n1 x2\n")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            read_table(path)

    def test_short_row_fails(self):
        path = write(self.folder, "c.txt", "time v(a)\n0 1\n1\n")
        with self.assertRaisesRegex(MeasureError, "fields"):
            read_table(path)

    def test_missing_column_fails(self):
        path = write(self.folder, "d.txt", "time v(a)\n0 1\n1 2\n")
        with self.assertRaisesRegex(MeasureError, "no column"):
            read_table(path, ["v(b)"])

    def test_nan_fails(self):
        path = write(self.folder, "e.txt", "time v(a)\n0 1\n1 nan\n")
        with self.assertRaisesRegex(MeasureError, "NaN"):
            read_table(path)


class Crossings(unittest.TestCase):
    time = [0, 1, 2, 3, 4]
    value = [0, 2, 0, 2, 0]

    def test_rising_interpolated(self):
        self.assertEqual(crossings(self.time, self.value, 0.5, "rise"), [0.25, 2.25])

    def test_falling_not_rising(self):
        self.assertEqual(crossings(self.time, self.value, 0.5, "fall"), [1.75, 3.75])

    def test_wiggle_counted_once_with_rearm(self):
        time = [0, 1, 2, 3, 4, 5, 6]
        value = [0, 1.0, 0.98, 1.02, 0.5, 0.0, 1.1]
        self.assertEqual(len(crossings(time, value, 0.99, "rise")), 3)
        self.assertEqual(len(crossings(time, value, 0.99, "rise", rearm=0.05)), 2)
        self.assertEqual(len(crossings([0, 1, 2, 3], [1, 0, 0.02, -0.1], 0.01, "fall", rearm=0.05)), 1)

    def test_bad_direction(self):
        with self.assertRaises(ValueError):
            crossings(self.time, self.value, 0.5, "up")


class LogicEdges(unittest.TestCase):
    def test_hysteresis_and_order(self):
        time = [0, 1, 2, 3, 4, 5, 6]
        supply = [1.2] * 7
        signal = [0, 0.5, 1.0, 0.5, 0.0, 0.5, 1.2]
        self.assertEqual(logic_edges(time, signal, supply), [(2, "rise"), (4, "fall"), (6, "rise")])

    def test_low_supply_not_judged(self):
        time = [0, 1, 2, 3]
        supply = [0.3, 0.3, 1.2, 1.2]
        signal = [0.3, 0.0, 0.0, 1.2]
        self.assertEqual(logic_edges(time, signal, supply), [(3, "rise")])

    def test_threshold_follows_supply(self):
        time = [0, 1, 2]
        supply = [1.2, 0.8, 0.8]
        signal = [0.0, 0.0, 0.7]
        self.assertEqual(logic_edges(time, signal, supply), [(2, "rise")])


class Averages(unittest.TestCase):
    def test_ramp_average(self):
        time = [0, 1, 2, 3, 4]
        value = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(average(time, value, 1, 3), 2.0)
        self.assertAlmostEqual(average(time, value, 0.5, 1.5), 1.0)

    def test_window_outside_fails(self):
        with self.assertRaises(MeasureError):
            average([0, 1], [0, 1], 0.5, 2)

    def test_value_at(self):
        self.assertAlmostEqual(value_at([0, 2], [1, 3], 0.5), 1.5)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(farthest_from([0.98, 1.10], 1.0), 1.10)
        self.assertEqual(farthest_from([1.10, 0.98], 1.0), 1.10)
        self.assertEqual(farthest_from([0.80, 1.02], 1.0), 0.80)
        self.assertEqual(farthest_from([1.02, 0.80], 1.0), 0.80)

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            farthest_from([], 1.0)


def one_pole_loop(gain, poles, frequencies):
    real, imag = [], []
    for f in frequencies:
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * f / pole
        real.append(value.real)
        imag.append(value.imag)
    return real, imag


class PhaseMargin(unittest.TestCase):
    frequencies = [10 ** (k / 50) for k in range(-50, 400)]

    def test_two_pole_known_answer(self):
        # gain 1e4, poles at 1 Hz and 1 kHz: crossover at 3.08 kHz, margin 18.0 degrees
        real, imag = one_pole_loop(1e4, [1, 1000], self.frequencies)
        self.assertAlmostEqual(phase_margin(self.frequencies, real, imag), 18.0, delta=0.5)
        # gain 100: crossover at 99.5 Hz, margin 84.9 degrees
        real, imag = one_pole_loop(100, [1, 1000], self.frequencies)
        self.assertAlmostEqual(phase_margin(self.frequencies, real, imag), 84.9, delta=0.5)

    def test_three_poles_unstable_is_negative(self):
        real, imag = one_pole_loop(1000, [1, 10, 100], self.frequencies)
        self.assertLess(phase_margin(self.frequencies, real, imag), 0)

    def test_lead_past_180_counts_its_distance(self):
        # |T| 2 and 0.5 at 10 and 100 Hz, phase 150 and 250 degrees: crossover at 200 degrees
        frequencies = [1.0, 10.0, 100.0]
        gains = [(10.0, 0.0), (2.0, 150.0), (0.5, 250.0)]
        real = [g * math.cos(math.radians(p)) for g, p in gains]
        imag = [g * math.sin(math.radians(p)) for g, p in gains]
        self.assertAlmostEqual(phase_margin(frequencies, real, imag), 20.0, delta=0.01)

    def test_no_crossover(self):
        real, imag = one_pole_loop(0.5, [1], self.frequencies)
        self.assertEqual(phase_margin(self.frequencies, real, imag), 180.0)

    def test_sign_error_shows(self):
        real, imag = one_pole_loop(-1e4, [1, 1000], self.frequencies)
        with self.assertRaisesRegex(MeasureError, "positive feedback"):
            phase_margin(self.frequencies, real, imag)

    def test_dead_loop_has_no_crossover_whatever_its_phase(self):
        real, imag = one_pole_loop(-1e-4, [1, 1000], self.frequencies)
        self.assertEqual(phase_margin(self.frequencies, real, imag), 180.0)


class PrintedFigures(unittest.TestCase):
    def test_lines_in_order_with_digits(self):
        with redirect_stdout(StringIO()) as out:
            print_figures({"delay_ms": 1.23456789, "edges": 3}, 4)
        self.assertEqual(out.getvalue(), "delay_ms = 1.235\nedges = 3\n")


if __name__ == "__main__":
    unittest.main()
