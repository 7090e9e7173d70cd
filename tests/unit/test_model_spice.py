import unittest

from lwmeas.ngspice import FAILED
from model.spice import printed_figures


class PrintedFigures(unittest.TestCase):
    def test_names_and_numbers(self):
        text = "ichg_na = 50.98\nceq_pf = 3.2849e+02\n  delta = -1.5e-3\n"
        self.assertEqual(printed_figures(text), {"ichg_na": 50.98, "ceq_pf": 328.49, "delta": -1.5e-3})

    def test_last_value_wins(self):
        self.assertEqual(printed_figures("x = 1\nx = 2\n"), {"x": 2.0})

    def test_other_lines_are_not_figures(self):
        text = "No. of Data Rows : 1\nv = 1.2V\nconst.x = 3\nfoo bar = 2\n"
        self.assertEqual(printed_figures(text), {})


class FailedLines(unittest.TestCase):
    def test_errors_and_aborts(self):
        for line in ("Error: no such vector ichg", "  ERROR: measure failed", "tran simulation(s) aborted",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-3"):
            self.assertTrue(FAILED.search(line), line)

    def test_recovered_convergence_passes(self):
        for line in ("Warning: singular matrix:  check node n.xrt2.nr1#i2", "Warning: Dynamic gmin stepping failed",
                     "Note: Starting true gmin stepping"):
            self.assertFalse(FAILED.search(line), line)


if __name__ == "__main__":
    unittest.main()
