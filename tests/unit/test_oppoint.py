import unittest

from lwmeas.oppoint import probed_top
from lwmeas.wave import MeasureError

TOP = """.subckt lode_warden VDD VSS
XIREF VDD VSS IB_CMP IB_CC IB_OUT ICHG ITRIP VREF lw_iref
XCOMP VDD VSS VDIV VREF IB_CMP GOOD lw_comp
.ends
"""


class ProbedTop(unittest.TestCase):
    def test_meters_in_series(self):
        text = probed_top(TOP)
        self.assertIn("XIREF VDD VSS IB_CMP_P IB_CC_P IB_OUT_P ICHG_P ITRIP_P VREF lw_iref", text)
        self.assertIn("VAM_ICHG ICHG_P ICHG 0", text)
        self.assertIn("XCOMP VDD VSS VDIV VREF IB_CMP GOOD lw_comp", text)

    def test_missing_net_fails(self):
        with self.assertRaisesRegex(MeasureError, "ITRIP"):
            probed_top(TOP.replace(" ITRIP ", " X "))

    def test_no_reference_fails(self):
        with self.assertRaisesRegex(MeasureError, "lw_iref"):
            probed_top(TOP.replace("lw_iref", "lw_other"))


if __name__ == "__main__":
    unittest.main()
