import math
import os
import tempfile
import unittest

from lwmeas.wave import MeasureError
from model import delay
from model.spice import printed_figures

C_M = 24e-12
C_TMR = 40e-12


def write_table(names, rows):
    path = os.path.join(tempfile.mkdtemp(), "run.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def step(t, at, low, high, edge=1e-6):
    """A logic edge from low to high starting at at, linear over edge."""
    if t <= at:
        return low
    if t >= at + edge:
        return high
    return low + (high - low) * (t - at) / edge


def trip_run(vdd=1.2, good=20e-6, clear=50e-6, done=400e-6, release_after=1e-6, jump=120e-6):
    """lw_out run: TMR ramps 0.2 V to 0.6 V from 100 us to 500 us, 1 mV/us."""
    rows = []
    for k in range(0, 5001):
        t = k * 0.1e-6
        tmr = 0.2 + max(0.0, min(400e-6, t - 100e-6)) * 1e3
        rows.append((t, tmr, step(t, good, 0, vdd), step(t, clear, vdd, 0), step(t, done, 0, vdd),
                     step(t, done + release_after, 0, vdd)))
    return write_table(["time", "v(tmr)", "v(good)", "v(dis)", "v(done)", "v(rstn)"], rows)


class Equations(unittest.TestCase):
    def test_k_zero_is_c_tmr_alone(self):
        self.assertEqual(delay.c_eq_of_k(0, C_M, C_TMR), C_TMR)
        self.assertAlmostEqual(delay.c_eq_of_k(12, C_M, C_TMR), 328e-12, delta=1e-18)

    def test_negative_k_fails(self):
        with self.assertRaises(ValueError):
            delay.c_eq_of_k(-1, C_M, C_TMR)

    def test_k_effective(self):
        self.assertAlmostEqual(delay.k_effective(328e-12, C_M, C_TMR), 12.0)
        self.assertAlmostEqual(delay.k_effective(304e-12, C_M, C_TMR), 11.0)

    def test_ramp_known_answer(self):
        # 328 pF over 0.3 V at 50 nA
        self.assertAlmostEqual(delay.ramp_time(328e-12, 0.2, 0.5, 50e-9), 1.968e-3, delta=1e-9)

    def test_ramp_doubles_with_swing(self):
        one = delay.ramp_time(328e-12, 0.2, 0.35, 50e-9)
        two = delay.ramp_time(328e-12, 0.2, 0.5, 50e-9)
        self.assertAlmostEqual(two / one, 2.0)

    def test_ramp_doubles_with_r_t(self):
        one = delay.string_ramp_time(1.0, 12, C_M, C_TMR, 6e6)
        two = delay.string_ramp_time(1.0, 12, C_M, C_TMR, 12e6)
        self.assertAlmostEqual(two / one, 2.0)
        self.assertAlmostEqual(one, 328e-12 * 6e6, delta=1e-12)

    def test_string_form_matches_ramp(self):
        # VTRIP - V0 = N ICHG R_t, so both forms agree
        ichg, n, r_t = 50e-9, 0.9, 6e6
        swing = n * ichg * r_t
        self.assertAlmostEqual(delay.ramp_time(328e-12, 0.2, 0.2 + swing, ichg),
                               delay.string_ramp_time(n, 12, C_M, C_TMR, r_t), delta=1e-12)

    def test_v0_and_trip_swapped_fails(self):
        with self.assertRaisesRegex(ValueError, "not above V0"):
            delay.ramp_time(328e-12, 0.5, 0.2, 50e-9)
        with self.assertRaises(ValueError):
            delay.ramp_time(328e-12, 0.3, 0.3, 50e-9)

    def test_zero_current_fails(self):
        with self.assertRaises(ValueError):
            delay.ramp_time(328e-12, 0.2, 0.5, 0.0)

    def test_lag_scaling(self):
        lag = -120e-6
        self.assertAlmostEqual(delay.lag_of_k(12, lag, 12, C_M, C_TMR), lag)
        self.assertEqual(delay.lag_of_k(0, lag, 12, C_M, C_TMR), 0.0)
        # K C_m / C_eq is 288/328 at 12 and 120/160 at 5
        self.assertAlmostEqual(delay.lag_of_k(5, lag, 12, C_M, C_TMR), lag * (120 / 160) / (288 / 328))

    def test_delay_sums_its_terms(self):
        self.assertAlmostEqual(delay.reset_delay(30e-6, 2e-3, -100e-6, 1e-8), 1.93001e-3)

    def test_error_both_ways(self):
        self.assertAlmostEqual(delay.error_pct(2.2e-3, 2.0e-3), 10.0)
        self.assertAlmostEqual(delay.error_pct(1.8e-3, 2.0e-3), 10.0)
        self.assertAlmostEqual(delay.error_pct(2.0e-3, 1.8e-3), 100 / 9)
        with self.assertRaises(ValueError):
            delay.error_pct(2e-3, 0.0)

    def test_ring_drop(self):
        # all of ICHG in R_n when C_TMR is negligible
        self.assertAlmostEqual(delay.ring_drop(12, 50e-9, 2.5e6, C_M, 0.0), 0.125)
        self.assertAlmostEqual(delay.ring_drop(12, 50e-9, 2.5e6, C_M, C_TMR), 0.125 * 288 / 328)

    def test_smallest_k(self):
        # 122 mV at K = 12 falls to 0.1 V near K = 4.3
        self.assertEqual(delay.smallest_k(0.122, 12, C_M, C_TMR), 5)
        self.assertEqual(delay.smallest_k(0.2, 12, C_M, C_TMR), 2)
        with self.assertRaises(MeasureError):
            delay.smallest_k(0.05, 12, C_M, C_TMR)


class BlockFigures(unittest.TestCase):
    def test_present(self):
        self.assertEqual(delay.number({"ichg_na": 50.2}, "ichg_na", 20, 200), 50.2)

    def test_missing(self):
        with self.assertRaisesRegex(MeasureError, "no ichg_na"):
            delay.number({"itrip_na": 50.0}, "ichg_na")

    def test_not_a_number(self):
        for bad in ("50", float("nan"), float("inf"), None, True):
            with self.assertRaises(MeasureError):
                delay.number({"ichg_na": bad}, "ichg_na")

    def test_outside_range(self):
        with self.assertRaisesRegex(MeasureError, "outside"):
            delay.number({"ichg_na": 3.0}, "ichg_na", 20, 200)

    def test_garbled_log_line_is_not_a_figure(self):
        found = printed_figures("ichg_na = 5O.1\nitrip_na = 50.0\nv0_v = nan\n")
        self.assertEqual(found, {"itrip_na": 50.0})


class FakeSimulator:
    """Hands back canned figures for each deck and no waveform."""

    def __init__(self, canned):
        self.canned = canned
        self.folder = tempfile.mkdtemp()

    def run(self, name, title, body, expect=()):
        return dict(self.canned.get(name, {}))

    def path(self, name):
        return os.path.join(self.folder, name)


BIAS = {"ichg_na": 51.0, "itrip_na": 51.0, "v0_v": 0.207, "v1_v": 0.233, "vtrip_v": 0.518}
CEQ = {"ceq_0_pf": 328.0, "ceq_1_pf": 328.5, "ceq_2_pf": 329.0, "vr_0_mv": 121.0, "vr_1_mv": 122.0,
       "vr_2_mv": 123.0}
SPLIT = {"c_tmr_pf": 40.0, "c_m_pf": 24.0}
CORNER = {"vdd": 1.2, "temp": 27.0, "process": "tt", "name": "typical"}


class Part(unittest.TestCase):
    def test_missing_block_figure_fails(self):
        split = dict(SPLIT)
        del split["c_m_pf"]
        with self.assertRaisesRegex(MeasureError, "c_m_pf"):
            delay.figures(FakeSimulator({"delay_bias": BIAS, "delay_ceq": CEQ, "delay_split": split}), CORNER)
        ceq = dict(CEQ)
        del ceq["ceq_1_pf"]
        with self.assertRaisesRegex(MeasureError, "ceq_1_pf"):
            delay.figures(FakeSimulator({"delay_bias": BIAS, "delay_ceq": ceq, "delay_split": SPLIT}), CORNER)

    def test_reference_that_did_not_start_fails(self):
        bias = dict(BIAS, ichg_na=0.01)
        with self.assertRaisesRegex(MeasureError, "ichg_na"):
            delay.figures(FakeSimulator({"delay_bias": bias, "delay_ceq": CEQ, "delay_split": SPLIT}), CORNER)

    def test_vtrip_below_v0_fails(self):
        bias = dict(BIAS, vtrip_v=0.1)
        with self.assertRaisesRegex(MeasureError, "vtrip_v"):
            delay.figures(FakeSimulator({"delay_bias": bias, "delay_ceq": CEQ, "delay_split": SPLIT}), CORNER)

    def test_missing_waveform_fails(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            delay.figures(FakeSimulator({"delay_bias": BIAS, "delay_ceq": CEQ, "delay_split": SPLIT}), CORNER)


class Waveforms(unittest.TestCase):
    def test_trip_known_answer(self):
        start, level, out = delay.trip_waveform(trip_run(), 1.2, 120e-6)
        self.assertAlmostEqual(start, 30e-6, delta=0.2e-6)
        self.assertAlmostEqual(level, 0.2 + 300.5e-6 * 1e3, delta=1e-3)   # DONE's mid point at 400.5 us
        self.assertAlmostEqual(out, 1e-6, delta=0.2e-6)

    def test_dis_still_set_at_the_jump_fails(self):
        with self.assertRaisesRegex(MeasureError, "DIS still set"):
            delay.trip_waveform(trip_run(clear=130e-6), 1.2, 120e-6)

    def test_reset_before_done_fails(self):
        with self.assertRaisesRegex(MeasureError, "before DONE"):
            delay.trip_waveform(trip_run(release_after=-20e-6), 1.2, 120e-6)

    def test_no_trip_fails(self):
        with self.assertRaisesRegex(MeasureError, "DONE"):
            delay.trip_waveform(trip_run(done=600e-6), 1.2, 120e-6)

    def test_garbled_file_fails(self):
        path = trip_run()
        with open(path, "a") as handle:
            handle.write("5.0e-4 0.6 1.2 0 x 1.2\n")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            delay.trip_waveform(path, 1.2, 120e-6)

    def test_ramp_known_answer(self):
        # DIS falls at 20.5 us, TMR leaves 0.2 V at 22 us at 0.15 mV/us
        rows = []
        for k in range(0, 2601):
            t = k * 1e-6
            rows.append((t, 0.2 + max(0.0, t - 22e-6) * 150, step(t, 20e-6, 1.2, 0), 0.2, 0.1))
        path = write_table(["time", "v(tmr)", "v(dis)", "v(xm)", "v(b)"], rows)
        self.assertAlmostEqual(delay.ramp_waveform(path, 1.2, 0.5), 1.5e-6 + 0.3 / 150, delta=0.5e-6)
        with self.assertRaisesRegex(MeasureError, "TMR reaching"):
            delay.ramp_waveform(path, 1.2, 0.7)


if __name__ == "__main__":
    unittest.main()
