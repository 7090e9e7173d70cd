import os
import tempfile
import unittest

from lwmeas import trim
from lwmeas.trim import deck, falling_threshold, nearest_code, thresholds
from lwmeas.wave import MeasureError


def linear(offset, step):
    calls = []

    def measure(code):
        calls.append(code)
        return offset + step * (code - 8)
    return measure, calls


class NearestCode(unittest.TestCase):
    def test_rising_with_code(self):
        measure, _ = linear(0.930, 0.0125)
        code, seen = nearest_code(measure, 0.960)
        self.assertEqual(code, 10)          # 0.955 beats 0.9675
        self.assertIn(9, seen)
        self.assertIn(11, seen)

    def test_falling_with_code(self):
        measure, _ = linear(0.990, -0.0125)
        self.assertEqual(nearest_code(measure, 0.960)[0], 10)

    def test_nearest_not_just_below(self):
        measure, _ = linear(0.9545, 0.0125)
        self.assertEqual(nearest_code(measure, 0.960)[0], 8)   # 0.9545 is nearer than 0.967
        measure, _ = linear(0.9480, 0.0125)
        self.assertEqual(nearest_code(measure, 0.960)[0], 9)   # 0.9605 beats 0.948

    def test_end_of_range(self):
        measure, _ = linear(0.80, 0.0125)
        self.assertEqual(nearest_code(measure, 0.960)[0], 15)

    def test_flat_fails(self):
        with self.assertRaisesRegex(MeasureError, "does not move"):
            nearest_code(lambda code: 0.95, 0.960)

    def test_run_limit(self):
        measure, _ = linear(0.930, 0.0125)
        with self.assertRaisesRegex(MeasureError, "runs"):
            nearest_code(measure, 0.960, runs=3)


def write_run(header, supply, good_above, steps=2001):
    """A run file with GOOD high while the supply is above good_above(t), one row a microsecond."""
    path = os.path.join(tempfile.mkdtemp(), "t.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for k in range(steps):
            t = k * 1e-6
            vdd = supply(t)
            good = vdd if vdd > good_above(t) else 0.0
            handle.write(f"{t:.6e} {vdd:.6e} {good:.6e}\n")
    return path


def write_text(text):
    path = os.path.join(tempfile.mkdtemp(), "t.txt")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Thresholds(unittest.TestCase):
    def test_triangle(self):
        path = write_run("time v(vdd) v(xdut.good)",
                         lambda t: 1.15 - 0.3e3 * t if t < 1e-3 else 0.85 + 0.3e3 * (t - 1e-3),
                         lambda t: 0.96 if t < 1e-3 else 0.995)
        fall, rise = thresholds(path)
        self.assertAlmostEqual(fall, 0.96, delta=0.001)
        self.assertAlmostEqual(rise, 0.995, delta=0.001)

    def test_no_fall_fails(self):
        path = write_text("time v(vdd) v(xdut.good)\n0 1.2 1.2\n1e-6 1.2 1.2\n2e-6 1.2 1.2\n")
        with self.assertRaisesRegex(MeasureError, "never falls"):
            thresholds(path)


class FallingThreshold(unittest.TestCase):
    def test_ramp(self):
        path = write_run("time v(vdd) v(good)", lambda t: 1.3 - 0.3e3 * t, lambda t: 0.912)
        self.assertAlmostEqual(falling_threshold(path), 0.912, delta=0.001)

    def test_wrong_columns_fail(self):
        path = write_text("time v(good) v(vdd)\n0 1.2 1.2\n1e-6 1.2 1.2\n")
        with self.assertRaisesRegex(MeasureError, "expected time"):
            falling_threshold(path)


class Deck(unittest.TestCase):
    def test_code_bits_on_pins(self):
        text = deck("h.spice", "n.spice", "", 0b1010, None)
        self.assertIn("Rt3 t3 vdd 1k", text)
        self.assertIn("Rt2 t2 0 1k", text)
        self.assertIn("Rt1 t1 vdd 1k", text)
        self.assertIn("Rt0 t0 0 1k", text)
        self.assertNotIn(".temp", text)
        self.assertIn(".temp 27", deck("h", "n", "", 8, 27.0))

    def test_search_runs_the_threshold_path(self):
        text = deck("h", "n", "TOP", 8, 27.0, reduced=True)
        self.assertIn("lw_div", text)
        self.assertNotIn("TOP", text)
        self.assertIn("wrdata thresholds.txt v(vdd) v(good)", text)


if __name__ == "__main__":
    unittest.main()


class ForcedCode(unittest.TestCase):
    def test_codes(self):
        self.assertEqual(trim.forced_code("0"), 0)
        self.assertEqual(trim.forced_code("15"), 15)
        self.assertEqual(trim.forced_code("8.0"), 8)

    def test_out_of_range_or_garbled_fails(self):
        for text in ("16", "-1", "7.5", "nokit", ""):
            with self.assertRaises(MeasureError):
                trim.forced_code(text)


class CodePosition(unittest.TestCase):
    def test_between_codes(self):
        seen = {4: 0.99, 5: 0.97, 6: 0.95}
        self.assertAlmostEqual(trim.code_position(5, seen), 5.5)
        seen = {4: 0.98, 5: 0.955, 6: 0.94}
        self.assertAlmostEqual(trim.code_position(5, seen), 5 - 0.005 / 0.02)

    def test_ends_use_their_one_neighbour(self):
        self.assertAlmostEqual(trim.code_position(0, {0: 0.97, 1: 0.95}), 0.5)
        self.assertAlmostEqual(trim.code_position(15, {14: 0.97, 15: 0.95}), 14.5)

    def test_from_the_search(self):
        measure, _ = linear(0.9545, -0.018)
        code, seen = nearest_code(measure, 0.960)
        self.assertEqual(code, 8)
        self.assertAlmostEqual(trim.code_position(code, seen), 8 - 0.0055 / 0.018)

    def test_rising_or_lone_code_fails(self):
        with self.assertRaisesRegex(MeasureError, "does not fall"):
            trim.code_position(5, {4: 0.95, 5: 0.96, 6: 0.97})
        with self.assertRaisesRegex(MeasureError, "no neighbour"):
            trim.code_position(5, {5: 0.96})



def write_static(threshold, offset=0.0, vref=lambda vdd: 0.53, header="v-sweep v(vdiv) v(vref) v(good)", points=None):
    """A static sweep in which VDIV = 0.53 V * vdd / threshold and GOOD is high while VDIV is
    above VREF + offset, with junk (a false state) after GOOD falls."""
    path = os.path.join(tempfile.mkdtemp(), "s.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for k in range(points or trim.static_points()):
            vdd = trim.STATIC_TOP_V - k * trim.STATIC_STEP_V
            vdiv, ref = 0.53 * vdd / threshold, vref(vdd)
            good = vdd if vdiv > 0.53 + offset else 1e-7
            if good < vdd / 2:
                ref += 0.1
            handle.write(f"{vdd:.9e} {vdiv:.9e} {ref:.9e} {good:.9e}\n")
    return path


class StaticThresholds(unittest.TestCase):
    def test_known_thresholds_either_order(self):
        fall, rise = write_static(0.96023), write_static(0.98548)
        low, high = trim.static_thresholds(fall, rise)
        self.assertAlmostEqual(low, 0.96023, places=6)
        self.assertAlmostEqual(high, 0.98548, places=6)
        self.assertEqual(trim.static_thresholds(rise, fall), (high, low))

    def test_offset_either_sign(self):
        # GOOD falls before VDIV reaches VREF, or after: the threshold is where VDIV meets VREF
        for offset in (0.0013, -0.0013):
            fall, rise = write_static(0.96023, offset), write_static(0.98548, offset)
            low, high = trim.static_thresholds(fall, rise)
            self.assertAlmostEqual(low, 0.96023, places=6)
            self.assertAlmostEqual(high, 0.98548, places=6)

    def test_turning_comparator_next_to_the_edge_is_left_out(self):
        vdd = [1.0 - 0.001 * k for k in range(20)]
        vdiv = [0.5 * v for v in vdd]
        vref = [0.4906] * 18 + [0.4907, 0.4908]
        self.assertAlmostEqual(trim.static_threshold(vdd, vdiv, vref), 0.9812, places=7)

    def test_far_from_the_edge_or_short_fails(self):
        vdd = [1.0 - 0.001 * k for k in range(20)]
        vdiv = [0.5 * v for v in vdd]
        with self.assertRaisesRegex(MeasureError, "after VDIV passes VREF"):
            trim.static_threshold(vdd, vdiv, [0.5] * 20)
        with self.assertRaisesRegex(MeasureError, "before VDIV reaches VREF"):
            trim.static_threshold(vdd, vdiv, [0.47] * 20)
        with self.assertRaisesRegex(MeasureError, "fewer than 11"):
            trim.static_threshold(vdd[:10], vdiv[:10], [0.4906] * 10)

    def test_false_state_while_good_is_high_fails(self):
        fall = write_static(0.96)
        rise = write_static(0.985, vref=lambda vdd: 0.58 if 1.0 < vdd < 1.01 else 0.53)
        with self.assertRaisesRegex(MeasureError, "false state"):
            trim.static_thresholds(fall, rise)
        with self.assertRaisesRegex(MeasureError, "VREF differs by 50.0 mV"):
            trim.static_thresholds(rise, fall)

    def test_good_early_low_at_top_or_never_low_fails(self):
        with self.assertRaisesRegex(MeasureError, "before VDIV reaches VREF"):
            trim.static_thresholds(write_static(0.96, 0.008), write_static(0.98))
        with self.assertRaisesRegex(MeasureError, "top of the sweep"):
            trim.static_thresholds(write_static(1.4), write_static(0.98))
        with self.assertRaisesRegex(MeasureError, "does not fall"):
            trim.static_thresholds(write_static(0.5), write_static(0.98))

    def test_missing_garbled_or_short_input_fails(self):
        good = write_static(0.96)
        with self.assertRaisesRegex(MeasureError, "not found"):
            trim.static_thresholds(good, good + ".none")
        with self.assertRaisesRegex(MeasureError, "expected the sweep"):
            trim.static_thresholds(good, write_static(0.98, header="v-sweep v(vref) v(vdiv) v(good)"))
        with self.assertRaisesRegex(MeasureError, "sweep points"):
            trim.static_thresholds(good, write_static(0.98, points=trim.static_points() - 5))


class StaticDeck(unittest.TestCase):
    def test_path_code_and_states(self):
        text = trim.static_deck("h.spice", "n.spice", 0b0011, 70.0)
        self.assertIn(".temp 70\n", text)
        self.assertIn("XCOMP vdd 0 vdiv vref ib_cmp good lw_comp", text)
        self.assertIn("XDIV vdd 0 t3 t2 t1 t0 hys vdiv lw_div", text)
        self.assertIn("Rt3 t3 0 1k", text)
        self.assertIn("Rt0 t0 vdd 1k", text)
        self.assertIn("Rgh hys vdd {hys_on > 0.5 ? 1e12 : 1k}", text)
        self.assertIn("Rgl hys 0 {hys_on > 0.5 ? 1k : 1e12}", text)
        self.assertIn("alterparam hys_on = 1", text)
        self.assertIn("dc Vsup 1.32 0.7 -0.001", text)
        self.assertIn(f"wrdata {trim.static_data(70.0, 'rise')} v(vdiv) v(vref) v(good)", text)
        self.assertEqual(trim.static_data(0.0, "fall"), "static_00c_fall.txt")
