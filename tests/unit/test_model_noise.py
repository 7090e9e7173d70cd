import math
import os
import tempfile
import unittest

from lwmeas.wave import MeasureError
from model import noise


def log_grid(low, high, per_decade=50):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


class Integral(unittest.TestCase):
    def test_flat_band(self):
        freq = log_grid(10, 1e5)
        total = noise.integrate(freq, [4e-16] * len(freq))
        self.assertAlmostEqual(total / (4e-16 * (1e5 - 10)), 1, places=9)

    def test_single_pole(self):
        pole = 2e4
        freq = log_grid(1e-2, 1e10)
        density = [1e-14 / (1 + (f / pole) ** 2) for f in freq]
        total = noise.integrate(freq, density)
        self.assertAlmostEqual(total / (1e-14 * pole * math.pi / 2), 1, delta=2e-3)

    def test_falling_frequency(self):
        with self.assertRaises(MeasureError):
            noise.integrate([1, 10, 5], [1, 1, 1])

    def test_tail(self):
        pole = 2e4
        freq = log_grid(1, 1e8)
        density = [1 / (1 + (f / pole) ** 2) for f in freq]
        # pole^2 (1/1e7 - 1/1e8) over pi/2 pole
        expected = pole ** 2 * 9e-8 / (math.pi / 2 * pole)
        self.assertAlmostEqual(noise.tail_share(freq, density) / expected, 1, delta=0.01)
        self.assertGreater(noise.tail_share(freq, [1] * len(freq)), 0.89)

    def test_rms_frequency_of_flat_band(self):
        freq = log_grid(1, 1e6)
        self.assertAlmostEqual(noise.rms_frequency(freq, [1] * len(freq)) / (1e6 / math.sqrt(3)), 1, delta=1e-3)


class Referral(unittest.TestCase):
    def test_output_over_low_frequency_gain(self):
        freq = log_grid(1, 1e8)
        referred = [1e-6] * len(freq)
        gain = [5e4 / (1 + 1j * f / 1e3) for f in freq]
        output = [abs(g) * r for g, r in zip(gain, referred)]
        variance, density, low_gain = noise.comparator_noise(freq, output, referred)
        self.assertAlmostEqual(low_gain, 5e4, delta=1)
        self.assertAlmostEqual(variance / (1e-12 * 1e3 * math.pi / 2), 1, delta=2e-3)
        self.assertAlmostEqual(density[0], 1e-12, delta=1e-15)


class Rice(unittest.TestCase):
    def test_known_rate(self):
        # 1e4 Hz, 5 sigma: 1e4 exp(-12.5) = 0.03727 per second
        rate = noise.rice_log10_rate(1e-3, 5e-3, 1e4)
        self.assertAlmostEqual(10 ** rate, 1e4 * math.exp(-12.5), delta=1e-6)
        self.assertAlmostEqual(10 ** rate, 0.03727, delta=1e-4)

    def test_sigma_and_margin_not_swapped(self):
        self.assertLess(noise.rice_log10_rate(1e-3, 5e-3, 1e4), noise.rice_log10_rate(5e-3, 1e-3, 1e4))

    def test_underflowing_rate_as_log(self):
        # 50 sigma: exp(-1250) underflows a float, its log does not
        self.assertAlmostEqual(noise.rice_log10_rate(1e-4, 5e-3, 1e3), 3 - 1250 / math.log(10), places=9)

    def test_no_noise(self):
        with self.assertRaises(MeasureError):
            noise.rice_log10_rate(0, 5e-3, 1e4)

    def test_mean_time(self):
        self.assertAlmostEqual(noise.mean_time_log10_years(-10), 10 - math.log10(365.25 * 86400), places=9)


class Thermal(unittest.TestCase):
    def test_one_kohm(self):
        # 4.07 nV/sqrt(Hz) for 1 kohm at 300 K
        self.assertAlmostEqual(math.sqrt(noise.thermal_density(1e3, 26.85)) / 4.07e-9, 1, delta=2e-3)

    def test_resistor_check(self):
        class Fake:
            def __init__(self, share):
                self.share = share

            def run(self, name, title, body, expect=()):
                return {"rppd_ohm": 741.5e3, "sim_temp_c": 27.0,
                        "density": noise.thermal_density(741.5e3, 27.0) * self.share}

        corner = {"temp": 27.0, "vdd": 1.2, "process": "tt", "name": "typical"}
        self.assertAlmostEqual(noise.resistor_check(Fake(1.05), corner)[1], 0.05, places=9)
        for share in (1.3, 0.7, 0.0, float("nan")):
            with self.assertRaises(MeasureError):
                noise.resistor_check(Fake(share), corner)
        with self.assertRaises(MeasureError):
            noise.resistor_check(Fake(1.0), dict(corner, temp=70.0))


class Spectrum(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "spectrum.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_good_table(self):
        self.write(" frequency onoise_spectrum inoise_spectrum\n"
                   " 1.0e+00 2.0e-03 4.0e-08\n 1.0e+01 1.0e-03 2.0e-08\n 1.0e+02 5.0e-04 1.0e-08\n")
        freq, output, referred = noise.read_spectrum(self.path)
        self.assertEqual(freq, [1.0, 10.0, 100.0])
        self.assertEqual(output[1], 1e-3)
        self.assertEqual(referred[2], 1e-8)

    def test_missing(self):
        with self.assertRaises(MeasureError):
            noise.read_spectrum(self.path)

    def test_garbled(self):
        for text in (
            " frequency onoise_spectrum inoise_spectrum\n 1 2e-3 4e-8\n 10 1e-3 x\n",
            " frequency onoise_spectrum inoise_spectrum\n 1 2e-3 4e-8\n 10 1e-3\n",
            " frequency onoise_spectrum inoise_spectrum\n 1 2e-3 4e-8\n",
            " frequency inoise_spectrum onoise_spectrum\n 1 2e-3 4e-8\n 10 1e-3 2e-8\n",
            " frequency onoise_spectrum inoise_spectrum\n 10 2e-3 4e-8\n 1 1e-3 2e-8\n",
            " frequency onoise_spectrum inoise_spectrum\n 1 2e-3 4e-8\n 10 -1e-3 2e-8\n",
            " frequency onoise_spectrum inoise_spectrum\n 1 2e-3 4e-8\n 10 nan 2e-8\n",
            "",
        ):
            self.write(text)
            with self.assertRaises(MeasureError, msg=text):
                noise.read_spectrum(self.path)


if __name__ == "__main__":
    unittest.main()
