# -----------------------------------------------------------------------------
# test_threshold.py    tests of the threshold bench runner
# -----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import threshold  # noqa: E402

LOG = """Circuit: chain
offset_mv_gc0 = -1.25
gain_gc0 = 99.29
Note: Dynamic gmin stepping completed
offset_mv_gc15 = 3.5
gain_gc15 = 395.7
offset_step_mv = -2.4
pulse_step_us = 66.8
"""


class Figures(unittest.TestCase):
    def test_known_log(self):
        found = threshold.figures(LOG)
        self.assertEqual(found["offset_mv_gc0"], -1.25)
        self.assertEqual(found["gain_gc15"], 395.7)

    def test_offset_in_volts_keeps_its_sign(self):
        parameters = threshold.chain_parameters(threshold.figures(LOG))
        self.assertAlmostEqual(parameters["offset_0"], -0.00125)
        self.assertAlmostEqual(parameters["offset_15"], 0.0035)
        self.assertAlmostEqual(parameters["gain_0"], 99.29)
        self.assertAlmostEqual(parameters["offset_step"], -0.0024)

    def test_missing_gain_step_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.chain_parameters(threshold.figures(LOG.replace("offset_step_mv", "offset_mv")))

    def test_missing_figure_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.chain_parameters(threshold.figures(LOG.replace("gain_gc15", "gain_gc1")))

    def test_garbled_figure_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.figures("error_db = 1.2.3\n")
        with self.assertRaises(threshold.BenchError):
            threshold.figures("error_db = nan\n")


class Parameters(unittest.TestCase):
    DECK = "title\n.param offset_0  = 0\n.param gain_0    = 100\n"

    def test_values_replace_their_lines(self):
        text = threshold.with_parameters(self.DECK, {"offset_0": -0.002, "gain_0": 99.5})
        self.assertIn(".param offset_0 = -0.002\n", text)
        self.assertIn(".param gain_0 = 99.5\n", text)
        self.assertNotIn("= 100", text)

    def test_absent_parameter_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.with_parameters(self.DECK, {"gain_15": 398.0})



class StartingLevels(unittest.TestCase):
    SAMPLE = ("* tt sample 3\n"
              ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
              ".lib /kit/cornerRES.lib res_typ_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_tt\n"
              ".option seed=3\n")

    def test_mismatch_libraries_become_nominal(self):
        nominal = threshold.nominal_header(self.SAMPLE)
        self.assertIn(".lib /kit/cornerMOSlv.lib mos_tt\n", nominal)
        self.assertIn(".lib /kit/cornerRES.lib res_typ\n", nominal)
        self.assertNotIn("mismatch", nominal)
        self.assertIn(".option seed=3", nominal)

    def test_nominal_corner_needs_no_guess(self):
        self.assertIsNone(threshold.nominal_header(self.SAMPLE.replace("_mismatch", "")))

    def test_node_sets_skip_branches(self):
        text = "micp = 0.000000e+00\nx1.s1p = 1.909660e-01\nvdd#branch = -1.2e-05\n"
        sets = threshold.node_sets(text)
        self.assertEqual(sets, ".nodeset v(micp)=0\n.nodeset v(x1.s1p)=0.190966\n")

    def test_nan_node_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.node_sets("x1.s1p = nan\n")

    def test_empty_print_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.node_sets("no voltages here\n")


class GainCodeDecks(unittest.TestCase):
    CHAIN = ("title\n.param gcode = 0\n.nodeset v(micp)=0\n.NODESET v(x1.outp)={7*vref/18}\nR1 a 0 1k\n"
             ".control\nforeach code 0 15\n  op\nend\n.endc\n")

    def test_node_sets_removed(self):
        text = threshold.without_node_sets(self.CHAIN)
        self.assertNotIn("nodeset", text.lower())
        self.assertIn("R1 a 0 1k", text)

    def test_one_gain_code(self):
        text = threshold.at_gain_code(self.CHAIN, 15)
        self.assertIn("foreach code 15\n", text)
        self.assertNotIn("foreach code 0 15", text)
        self.assertIn(".param gcode = 15\n", text)

    def test_deck_without_the_loop_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.at_gain_code(self.CHAIN.replace("0 15", "0 7 15"), 0)


if __name__ == "__main__":
    unittest.main()
