import os
import tempfile
import unittest

from lwmeas import post
from lwmeas.wave import MeasureError


POR_HEADER = "time v(vdd) v(rstn) v(xdut.good) v(xdut.dis) v(xdut.done) v(xdut.tmr) v(xdut.v0) v(xdut.vref)"


def por_table(folder, delay1=2e-3, delay2=1.5e-3, extra_pulse=False, start1=20e-6, start2=35e-6,
              pedestal1=3e-3, pedestal2=-4e-3, kicks=(), second_clear=True, end=12e-3, drop=(),
              good_first_v=1.0, ramp2=0.0):
    """Supply up at 0..100 us, dropout 6.1..6.32 ms; GOOD at 1.0 V; RESET_N after the delays.

    DIS clears start1 and start2 after GOOD rises, with TMR pedestal1 and pedestal2 away from V0
    (0.2 V); TMR ramps after that and sits at 0.35 V while DIS is high in the dropout. kicks are
    (time, volts, width) steps on VREF (0.5 V). drop names columns to leave out. good_first_v
    delays GOOD's first rise to that supply, as a lagging stack does on the slow ramp, and ramp2
    is the supply's return from 0.8 V after the dropout.
    """
    up1 = good_first_v / 1.2 * 100e-6
    up2 = 6.32e-3
    clear1, clear2 = up1 + start1, up2 + start2
    rows = []
    step = 2e-6
    t = 0.0
    while t <= end:
        if t < 100e-6:
            vdd = 1.2 * t / 100e-6
        elif 6.1e-3 <= t < 6.32e-3:
            vdd = 0.8
        elif 6.32e-3 <= t < 6.32e-3 + ramp2:
            vdd = 0.8 + 0.4 * (t - 6.32e-3) / ramp2
        else:
            vdd = 1.2
        good = vdd if (t >= up1 and vdd >= 1.0) else 0.0
        release = (up1 + delay1 <= t < 6.1e-3) or (t >= up2 + delay2)
        if extra_pulse and 8.0e-3 <= t < 8.01e-3:
            release = True
        dis = t < clear1 or (6.1e-3 <= t and (t < clear2 or not second_clear))
        if t < clear1:
            tmr = 0.2 + pedestal1
        elif t < 6.1e-3:
            tmr = min(0.5, 0.2 + pedestal1 + 150 * (t - clear1))
        elif t < clear2:
            tmr = 0.35 if t < up2 else 0.2 + pedestal2
        else:
            tmr = min(0.5, 0.2 + pedestal2 + 150 * (t - clear2))
        vref = 0.5 + sum(volts for start, volts, width in kicks if start <= t < start + width)
        row = {"time": t, "v(vdd)": vdd, "v(rstn)": vdd if release else 0.0, "v(xdut.good)": good,
               "v(xdut.dis)": vdd if dis else 0.0, "v(xdut.done)": vdd if release else 0.0,
               "v(xdut.tmr)": tmr, "v(xdut.v0)": 0.2, "v(xdut.vref)": vref}
        rows.append(row)
        t += step
    names = [n for n in POR_HEADER.split() if n not in drop]
    with open(os.path.join(folder, "por.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{row[n]:.9e}" for n in names) + "\n")


RELEASE1 = 1.0 / 1.2 * 100e-6 + 2e-3
RELEASE2 = 6.32e-3 + 1.5e-3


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

    def test_known_pedestals_and_starts(self):
        por_table(self.folder, start1=20e-6, start2=36e-6, pedestal1=3e-3, pedestal2=-4.5e-3)
        figures = post.por(self.folder)
        self.assertAlmostEqual(figures["start1_us"], 20, delta=2.5)
        self.assertAlmostEqual(figures["start2_us"], 36, delta=2.5)
        self.assertAlmostEqual(figures["pedestal1_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["pedestal2_mv"], 4.5, delta=0.05)

    def test_pedestals_and_starts_not_swapped(self):
        por_table(self.folder, start1=40e-6, start2=10e-6, pedestal1=-6e-3, pedestal2=1e-3)
        figures = post.por(self.folder)
        self.assertAlmostEqual(figures["start1_us"], 40, delta=2.5)
        self.assertAlmostEqual(figures["start2_us"], 10, delta=2.5)
        self.assertAlmostEqual(figures["pedestal1_mv"], 6.0, delta=0.05)
        self.assertAlmostEqual(figures["pedestal2_mv"], 1.0, delta=0.05)

    def test_good_rising_before_the_crossing_after_the_dropout(self):
        # GOOD rose at 1.1 V on the power-up ramp and rises at 1.0 V on a 40 us return
        por_table(self.folder, good_first_v=1.1, ramp2=40e-6, start2=36e-6)
        figures = post.por(self.folder)
        self.assertAlmostEqual(figures["start2_us"], 36 - 20, delta=2.5)
        self.assertAlmostEqual(figures["delay2_ms"], 1.5 - 0.03, delta=0.01)

    def test_rise_of_dis_is_not_a_start(self):
        # DIS sets at the dropout with TMR at 0.35 V and never clears again
        por_table(self.folder, second_clear=False, delay2=1.5e-3)
        with self.assertRaisesRegex(MeasureError, "fall of DIS"):
            post.por(self.folder)

    def test_missing_column_fails(self):
        por_table(self.folder, drop=("v(xdut.v0)",))
        with self.assertRaisesRegex(MeasureError, "no column"):
            post.por(self.folder)

    def test_vref_step_known(self):
        por_table(self.folder, kicks=[(RELEASE1 + 200e-6, -1.5e-3, 20e-6)])
        self.assertAlmostEqual(post.por(self.folder)["vref_step_mv"], 1.5, delta=0.01)

    def test_vref_step_worst_in_both_orders(self):
        por_table(self.folder, kicks=[(RELEASE1 + 100e-6, 1.0e-3, 20e-6), (RELEASE2 + 100e-6, 1.7e-3, 20e-6)])
        self.assertAlmostEqual(post.por(self.folder)["vref_step_mv"], 1.7, delta=0.01)
        por_table(self.folder, kicks=[(RELEASE1 + 100e-6, 1.7e-3, 20e-6), (RELEASE2 + 100e-6, 1.0e-3, 20e-6)])
        self.assertAlmostEqual(post.por(self.folder)["vref_step_mv"], 1.7, delta=0.01)

    def test_vref_window(self):
        inside = (RELEASE1 + 0.9e-3, 2e-3, 20e-6)
        later = (RELEASE1 + 1.2e-3, 3e-3, 20e-6)
        before = (RELEASE1 - 30e-6, 3e-3, 20e-6)
        dropout = (6.1e-3 + 10e-6, 3e-3, 20e-6)
        por_table(self.folder, kicks=[inside, later, before, dropout])
        self.assertAlmostEqual(post.por(self.folder)["vref_step_mv"], 2.0, delta=0.01)

    def test_vref_window_cut_short_fails(self):
        por_table(self.folder, end=RELEASE2 + 0.5e-3)
        with self.assertRaisesRegex(MeasureError, "ends within"):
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


class HoldLoop(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def loop(self, gain, poles, sign=1):
        with open(os.path.join(self.folder, "hold_loop.txt"), "w") as handle:
            handle.write("frequency t_real t_imag\n")
            for k in range(0, 350):
                f = 10 ** (1 + k / 50)
                value = complex(sign * gain)
                for pole in poles:
                    value /= 1 + 1j * f / pole
                handle.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e}\n")

    def test_known_margin(self):
        # the second pole sits at the crossover, 35.4 kHz: 45 degrees
        self.loop(1000, [50, 35.36e3])
        self.assertAlmostEqual(post.hold_loop(self.folder)["pm_deg"], 45.0, delta=1.0)
        self.loop(1000, [50, 300e3])
        self.assertAlmostEqual(post.hold_loop(self.folder)["pm_deg"], 80.6, delta=1.0)

    def test_positive_feedback_fails(self):
        self.loop(1000, [50, 300e3], sign=-1)
        with self.assertRaisesRegex(MeasureError, "positive feedback"):
            post.hold_loop(self.folder)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            post.hold_loop(self.folder)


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
