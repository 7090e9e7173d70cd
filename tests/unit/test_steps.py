import os
import tempfile
import unittest

from lwmeas import steps
from lwmeas.steps import falling_crossing, figures, step_figures
from lwmeas.wave import MeasureError


def sweep():
    points = round((steps.SUPPLY_TOP_V - steps.SUPPLY_BOTTOM_V) / steps.SUPPLY_STEP_V) + 1
    return [steps.SUPPLY_TOP_V - k * steps.SUPPLY_STEP_V for k in range(points)]


def write(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def bench_folder(threshold, current=lambda vdd: 50e-9 * vdd):
    """VREF at 0.53 V and a divider ratio that puts code c's crossing at threshold(c)."""
    folder = tempfile.mkdtemp()
    vdd = sweep()
    write(folder, steps.DATA, "v-sweep v(vref)", [(v, 0.53) for v in vdd])
    for code in range(steps.CODES):
        ratio = 0.53 / threshold(code)
        write(folder, steps.divider_data(code), "v-sweep v(vdiv) i(vdiv)",
              [(v, ratio * v, -current(v)) for v in vdd])
    return folder


class Crossing(unittest.TestCase):
    def test_interpolated_either_way(self):
        vdd = [1.0, 0.99, 0.98, 0.97]
        vdiv = [0.55, 0.54, 0.52, 0.51]
        self.assertAlmostEqual(falling_crossing(vdd, vdiv, [0.53] * 4), 0.985)
        self.assertAlmostEqual(falling_crossing(vdd[::-1], vdiv[::-1], [0.53] * 4), 0.985)

    def test_missing_or_double_crossing_fails(self):
        with self.assertRaisesRegex(MeasureError, "does not cross"):
            falling_crossing([1.0, 0.9], [0.6, 0.55], [0.53, 0.53])
        with self.assertRaisesRegex(MeasureError, "twice"):
            falling_crossing([1.0, 0.9, 0.8, 0.7], [0.55, 0.52, 0.54, 0.51], [0.53] * 4)


class Steps(unittest.TestCase):
    def test_even_steps(self):
        mean, low, high = step_figures([1.1 - 0.017 * code for code in range(16)])
        self.assertAlmostEqual(mean, 0.017)
        self.assertAlmostEqual(low, 1.0)
        self.assertAlmostEqual(high, 1.0)

    def test_uneven_and_reversed(self):
        vth = [1.0, 0.98, 0.97, 0.975, 0.94]
        mean, low, high = step_figures(vth)
        self.assertAlmostEqual(mean, 0.015)
        self.assertAlmostEqual(low, -0.005 / 0.015)
        self.assertAlmostEqual(high, 0.035 / 0.015)

    def test_rising_threshold_fails(self):
        with self.assertRaisesRegex(MeasureError, "does not fall"):
            step_figures([0.9, 0.92, 0.94])


class Figures(unittest.TestCase):
    def test_from_files(self):
        values = figures(bench_folder(lambda code: 1.1 - 0.018 * code - (0.004 if code == 8 else 0.0)))
        self.assertAlmostEqual(values["vth_code00_v"], 1.1, places=5)
        self.assertAlmostEqual(values["vth_code15_v"], 1.1 - 0.27, places=5)
        self.assertAlmostEqual(values["step_mean_mv"], 18.0, places=3)
        self.assertAlmostEqual(values["step_min_rel"], 14 / 18, places=3)
        self.assertAlmostEqual(values["step_max_rel"], 22 / 18, places=3)
        self.assertAlmostEqual(values["idiv_max_na"], 66.0, places=3)

    def test_short_sweep_fails(self):
        folder = bench_folder(lambda code: 1.0 - 0.018 * code)
        write(folder, steps.divider_data(3), "v-sweep v(vdiv) i(vdiv)", [(1.2, 0.6, 0.0), (1.1, 0.5, 0.0)])
        with self.assertRaisesRegex(MeasureError, "expected"):
            figures(folder)

    def test_missing_file_fails(self):
        folder = bench_folder(lambda code: 1.0 - 0.018 * code)
        os.remove(os.path.join(folder, steps.divider_data(15)))
        with self.assertRaises(MeasureError):
            figures(folder)


class Deck(unittest.TestCase):
    def test_every_code_swept(self):
        text = steps.deck("h.spice", "n.spice")
        for code in range(steps.CODES):
            self.assertIn(f"alterparam step_code = {code}\n", text)
            self.assertIn(f"wrdata {steps.divider_data(code)} v(vdiv) i(vdiv)", text)
        self.assertIn("Rg good dvdd 1k", text)
        self.assertIn("lw_iref", text)


if __name__ == "__main__":
    unittest.main()
