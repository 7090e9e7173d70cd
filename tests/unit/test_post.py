import os
import tempfile
import unittest

from lwmeas import post
from lwmeas.wave import MeasureError


def por_table(folder, delay1=2e-3, delay2=1.5e-3, extra_pulse=False):
    """Supply up at 0..100 us, dropout 6.1..6.32 ms; GOOD at 1.0 V; RESET_N after the delays."""
    rows = []
    step = 2e-6
    t = 0.0
    while t <= 12e-3:
        if t < 100e-6:
            vdd = 1.2 * t / 100e-6
        elif 6.1e-3 <= t < 6.32e-3:
            vdd = 0.8
        else:
            vdd = 1.2
        up1 = 1.0 / 1.2 * 100e-6
        up2 = 6.32e-3
        good = vdd if (t >= up1 and vdd >= 1.0) else 0.0
        release = (up1 + delay1 <= t < 6.1e-3) or (t >= up2 + delay2)
        if extra_pulse and 8.0e-3 <= t < 8.01e-3:
            release = True
        rows.append((t, vdd, vdd if release else 0.0, 0.3, good))
        t += step
    with open(os.path.join(folder, "por.txt"), "w") as handle:
        handle.write("time v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


class Por(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_delays(self):
        por_table(self.folder, 2e-3, 1.5e-3)
        figures = post.por(self.folder)
        self.assertAlmostEqual(figures["delay1_ms"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["delay2_ms"], 1.5, delta=0.01)
        self.assertEqual(figures["edges"], 3)

    def test_delays_not_swapped(self):
        por_table(self.folder, 1.2e-3, 3.0e-3)
        figures = post.por(self.folder)
        self.assertAlmostEqual(figures["delay1_ms"], 1.2, delta=0.01)
        self.assertAlmostEqual(figures["delay2_ms"], 3.0, delta=0.01)

    def test_glitch_counts_as_edges(self):
        por_table(self.folder, 2e-3, 1.0e-3, extra_pulse=True)
        self.assertEqual(post.por(self.folder)["edges"], 3)
        por_table(self.folder, 2e-3, 3.5e-3, extra_pulse=True)
        self.assertEqual(post.por(self.folder)["edges"], 5)

    def test_no_release_fails(self):
        por_table(self.folder, 7e-3, 7e-3)
        with self.assertRaisesRegex(MeasureError, "release"):
            post.por(self.folder)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            post.por(self.folder)


class RstPeak(unittest.TestCase):
    def test_window_is_rising_supply_only(self):
        time = [i * 1e-6 for i in range(0, 31)]
        vdd = [min(1.2, 0.06 * i) for i in range(0, 31)]
        reset = [0.0] * 31
        reset[12] = 0.12 * vdd[12]   # 0.72 V supply: inside the window
        reset[25] = 1.0 * vdd[25]    # supply settled: outside
        self.assertAlmostEqual(post.rst_peak(time, vdd, reset), 0.12)

    def test_below_start_not_judged(self):
        time = [i * 1e-6 for i in range(0, 31)]
        vdd = [min(1.2, 0.06 * i) for i in range(0, 31)]
        reset = [0.0] * 31
        reset[5] = vdd[5]            # 0.3 V supply: below the window
        self.assertEqual(post.rst_peak(time, vdd, reset), 0.0)

    def test_supply_that_never_rises_fails(self):
        with self.assertRaises(MeasureError):
            post.rst_peak([0, 1], [0.2, 0.3], [0, 0])


class IrefStart(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def log(self, text):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write(text)

    def test_worst_in_both_orders(self):
        self.log("i_ramp10us_na = 49\ni_ramp10ms_na = 60\ni_ic_na = 50\n")
        self.assertAlmostEqual(post.iref_start(self.folder)["ratio"], 1.2)
        self.log("i_ramp10us_na = 60\ni_ramp10ms_na = 49\ni_ic_na = 50\n")
        self.assertAlmostEqual(post.iref_start(self.folder)["ratio"], 1.2)

    def test_dead_reference_shows(self):
        self.log("i_ramp10us_na = 0.001\ni_ramp10ms_na = 50\ni_ic_na = 50\n")
        self.assertLess(post.iref_start(self.folder)["ratio"], 0.01)

    def test_missing_line_fails(self):
        self.log("i_ramp10us_na = 49\ni_ic_na = 50\n")
        with self.assertRaisesRegex(MeasureError, "i_ramp10ms_na"):
            post.iref_start(self.folder)


class CcLoop(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def loop(self, name, gain, poles):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write("frequency real(t) imag(t)\n")
            for k in range(-50, 400):
                f = 10 ** (k / 50)
                value = complex(gain)
                for pole in poles:
                    value /= 1 + 1j * f / pole
                handle.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e}\n")

    def test_lowest_of_each_group(self):
        self.loop("loop_cc1_ring_v0.txt", 100, [1, 1000])
        self.loop("loop_cc1_ring_mid.txt", 1e4, [1, 1000])
        self.loop("loop_cc2_int_v0.txt", 100, [1, 1000])
        figures = post.cc_loop(self.folder)
        self.assertAlmostEqual(figures["pm1_deg"], 18.0, delta=0.5)
        self.assertAlmostEqual(figures["pm2_deg"], 84.9, delta=0.5)

    def test_missing_group_fails(self):
        self.loop("loop_cc1_ring_v0.txt", 100, [1, 1000])
        with self.assertRaisesRegex(MeasureError, "loop_cc2"):
            post.cc_loop(self.folder)


class Main(unittest.TestCase):
    def test_unknown_bench(self):
        self.assertEqual(post.main(["post", "nobench"]), 2)

    def test_failure_exit(self):
        self.assertEqual(post.main(["post", "por", tempfile.mkdtemp()]), 1)


if __name__ == "__main__":
    unittest.main()


class Brownout(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, vfall, assert_after, release=True):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write(f"vfall_v = {vfall}\n")
        level = vfall - 0.05
        with open(os.path.join(self.folder, "brownout.txt"), "w") as handle:
            handle.write("time v(vdd) v(rstn)\n")
            for k in range(0, 600):
                t = 4.9e-3 + k * 0.5e-6
                vdd = 1.2 if t < 5e-3 else max(level, 1.2 - (1.2 - level) * (t - 5e-3) / 1e-6)
                low = t >= 5.001e-3 + assert_after
                rst = 0.0 if (low or not release) else vdd
                handle.write(f"{t:.9e} {vdd:.9e} {rst:.9e}\n")

    def test_known_assert_time(self):
        self.write(0.96, 20e-6)
        figures = post.brownout(self.folder)
        self.assertAlmostEqual(figures["assert_us"], 20.0, delta=1.0)
        self.assertAlmostEqual(figures["vstep_v"], 0.91)

    def test_power_up_ramp_is_not_the_step(self):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("vfall_v = 0.96\n")
        level = 0.91
        with open(os.path.join(self.folder, "brownout.txt"), "w") as handle:
            handle.write("time v(vdd) v(rstn)\n")
            for k in range(0, 5200):
                t = k * 1e-6
                if t < 100e-6:
                    vdd = 1.2 * t / 100e-6
                elif t < 5e-3:
                    vdd = 1.2
                else:
                    vdd = max(level, 1.2 - (1.2 - level) * (t - 5e-3) / 1e-6)
                rst = vdd if 2.5e-3 <= t < 5.001e-3 + 30e-6 else 0.0
                handle.write(f"{t:.9e} {vdd:.9e} {rst:.9e}\n")
        self.assertAlmostEqual(post.brownout(self.folder)["assert_us"], 30.0, delta=1.0)

    def test_not_released_fails(self):
        self.write(0.96, 20e-6, release=False)
        with self.assertRaisesRegex(MeasureError, "not released"):
            post.brownout(self.folder)


class Dip(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, delays):
        """Release 2 ms after power-up, then a dip at 5 ms and 10 ms, each followed by its delay."""
        dips = [5e-3, 10e-3]
        with open(os.path.join(self.folder, "dip.txt"), "w") as handle:
            handle.write("time v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)\n")
            for k in range(0, 15000):
                t = k * 1e-6
                in_dip = any(d <= t < d + 10e-6 for d in dips)
                vdd = 0.9 if in_dip else 1.2
                good = 0.0 if in_dip else 1.2
                ends = [0.0] + [d + 10e-6 for d in dips]
                waits = [2e-3] + delays
                last = max(i for i, e in enumerate(ends) if e <= t)
                high = not in_dip and t >= ends[last] + waits[last]
                handle.write(f"{t:.6e} {vdd} {vdd if high else 0.0} 0.3 {good}\n")

    def test_shortest_delay(self):
        self.write([1.5e-3, 0.8e-3])
        figures = post.dip(self.folder)
        self.assertAlmostEqual(figures["delay_min_ms"], 0.8, delta=0.01)
        self.assertEqual(figures["asserted"], 2)
        self.write([0.8e-3, 1.5e-3])
        self.assertAlmostEqual(post.dip(self.folder)["delay_min_ms"], 0.8, delta=0.01)

    def test_no_release_fails(self):
        self.write([1.5e-3, 9e-3])
        with self.assertRaisesRegex(MeasureError, "release"):
            post.dip(self.folder)
