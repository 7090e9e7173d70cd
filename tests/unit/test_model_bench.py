import io
import os
import tempfile
import unittest
from collections import OrderedDict
from contextlib import redirect_stderr
from unittest import mock

from lwmeas import post
from lwmeas.wave import MeasureError
from model import bench, delay


def power_up_run(threshold=1.0, good_lag=2e-6, clear_after=30e-6, release_at=2.0e-3):
    """Supply ramps 0 to 1.2 V in 100 us; GOOD rises good_lag after the supply passes threshold."""
    crossing = threshold / 1.2 * 100e-6
    good_at = crossing + good_lag
    rows = []
    for k in range(0, 3001):
        t = k * 1e-6
        vdd = min(1.2, t / 100e-6 * 1.2)
        good = vdd if t >= good_at else 0.0
        dis = 0.0 if t >= good_at + clear_after else vdd
        done = vdd if t >= release_at else 0.0
        rows.append((t, vdd, done, good, dis, done, 0.2, 0.2, 0.5))
    path = os.path.join(tempfile.mkdtemp(), "power_up.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(post.POR_COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


class PowerUp(unittest.TestCase):
    def test_delay_from_the_crossing(self):
        # the threshold is read as the supply at GOOD's rise, so the delay counts from there
        found, start = bench.power_up_delay(power_up_run(release_at=2.0e-3))
        threshold_time = (1.0 / 1.2 * 100e-6) + 2e-6
        self.assertAlmostEqual(found, 2.0e-3 - threshold_time, delta=2e-6)
        self.assertAlmostEqual(start, 30e-6, delta=2e-6)

    def test_no_release_fails(self):
        with self.assertRaisesRegex(MeasureError, "RESET_N release"):
            bench.power_up_delay(power_up_run(release_at=5e-3))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            bench.power_up_delay(os.path.join(tempfile.mkdtemp(), "power_up.txt"))


class Part:
    def __init__(self, name, figures):
        self.__name__, self.result = name, figures

    def figures(self, sim, corner):
        return OrderedDict(self.result)


class Collect(unittest.TestCase):
    def test_order_kept(self):
        parts = [Part("a", [("x_v", 1.0), ("y_v", 2.0)]), Part("b", [("z_mv", 3.0)])]
        self.assertEqual(list(bench.collect(parts, None, {})), ["x_v", "y_v", "z_mv"])

    def test_same_name_twice_fails(self):
        parts = [Part("a", [("x_v", 1.0)]), Part("b", [("x_v", 1.5)])]
        with self.assertRaisesRegex(MeasureError, "second time"):
            bench.collect(parts, None, {})

    def test_delay_is_a_part(self):
        self.assertIn(delay, bench.PARTS)


ENVIRON = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
           "SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


class Environment(unittest.TestCase):
    def test_corner(self):
        self.assertEqual(bench.corner_from(ENVIRON),
                         {"name": "typical", "process": "tt", "vdd": 1.2, "temp": 27.0})

    def test_missing_variable_fails(self):
        for key in ENVIRON:
            environ = {k: v for k, v in ENVIRON.items() if k != key}
            with self.assertRaisesRegex(MeasureError, key):
                bench.run(environ, os.getcwd())

    def test_garbled_supply_fails(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            bench.corner_from(dict(ENVIRON, SIGNOFF_VDD="1.2V"))

    def test_main_exits_non_zero(self):
        with mock.patch.dict(os.environ, {}, clear=True), redirect_stderr(io.StringIO()) as error:
            self.assertEqual(bench.main(["model.bench"]), 1)
        self.assertIn("SIGNOFF_DIR", error.getvalue())

    def test_unknown_part_is_refused(self):
        with redirect_stderr(io.StringIO()) as error:
            self.assertEqual(bench.main(["model.bench", "nopart"]), 2)
        self.assertIn("usage", error.getvalue())


if __name__ == "__main__":
    unittest.main()
