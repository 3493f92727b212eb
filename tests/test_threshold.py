# -----------------------------------------------------------------------------
# test_threshold.py    tests of the threshold bench runner
# -----------------------------------------------------------------------------

import contextlib
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import threshold  # noqa: E402


@contextlib.contextmanager
def solved_levels_stub(record):
    """threshold.simulate replaced: each deck is recorded and any node dump
    it asks for reads a = 0.5."""
    def simulate(name, text, folder, header, netlist):
        record(name, text, header)
        match = re.search(r"print all > (\S+)", text)
        if match:
            (folder / match[1]).write_text("a = 0.5\n")
        return {}

    original = threshold.simulate
    threshold.simulate = simulate
    try:
        yield
    finally:
        threshold.simulate = original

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

    def test_chain_without_step_needs_no_step_figures(self):
        text = LOG.replace("offset_step_mv", "offset_mv").replace("pulse_step_us", "pulse_us")
        parameters = threshold.chain_parameters(threshold.figures(text), step=False)
        self.assertNotIn("offset_step", parameters)
        with self.assertRaises(threshold.BenchError):
            threshold.chain_parameters(threshold.figures(text.replace("gain_gc15", "gain_gc1")),
                                       step=False)

    def test_missing_figure_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.chain_parameters(threshold.figures(LOG.replace("gain_gc15", "gain_gc1")))

    def test_garbled_figure_fails(self):
        with self.assertRaises(threshold.BenchError):
            threshold.figures("error_db = 1.2.3\n")
        with self.assertRaises(threshold.BenchError):
            threshold.figures("error_db = nan\n")


def power_law(x0, delay, power=0.6):
    """Readings at rates 1, 2, 4 and 8 of a trip x0 read late by delay * rate**power."""
    return {rate: x0 + delay * rate ** power for rate in threshold.RATES}


def trips_log(rise=1.0, fall=0.96, delay=0.06):
    """A trips deck log with every reading on an exact power law."""
    lines = ["vref_v = 0.9"]
    for code in threshold.CODES:
        for side in ("pos", "neg"):
            for edge, x0, sign in (("rise", rise, 1), ("fall", fall, -1)):
                for rate, value in power_law(x0, sign * delay).items():
                    lines.append(f"x_{edge}_{side}_rc{code}_m{rate} = {value:.9g}")
    return "\n".join(lines) + "\n"


CHAIN = {"offset_0": 0.0, "offset_15": 0.0, "gain_0": 100.0, "gain_15": 10 ** (52 / 20),
         "offset_step": 0.0}


class ZeroRate(unittest.TestCase):
    def test_power_law_limit(self):
        for power in (0.4, 0.6, 1.0, 1.5):
            readings = power_law(1.018, 0.058, power)
            self.assertAlmostEqual(threshold.zero_rate(readings[1], readings[2], readings[4]),
                                   1.018, places=9)

    def test_falling_edge_limit(self):
        readings = power_law(0.983, -0.031)
        self.assertAlmostEqual(threshold.zero_rate(readings[1], readings[2], readings[4]),
                               0.983, places=9)

    def test_readings_that_do_not_converge_fail(self):
        with self.assertRaises(threshold.BenchError):
            threshold.zero_rate(1.05, 1.10, 1.12)
        with self.assertRaises(threshold.BenchError):
            threshold.zero_rate(1.05, 1.05, 1.07)
        with self.assertRaises(threshold.BenchError):
            threshold.zero_rate(1.07, 1.05, 1.10)


class TripFigures(unittest.TestCase):
    def figures(self, text, chain=CHAIN):
        found = threshold.figures(text)
        return threshold.trip_figures(threshold.ramp_readings(found), chain, found["vref_v"])

    def test_nominal_trips_read_no_error(self):
        out = self.figures(trips_log())
        self.assertAlmostEqual(out["trip_mv_rc0"], 80.0, places=5)
        self.assertAlmostEqual(out["trip_neg_mv_rc15"], -400.0, places=4)
        self.assertAlmostEqual(out["trip_fall_mv_rc0"], 76.8, places=5)
        self.assertAlmostEqual(out["error_db"], 0.0, places=6)
        self.assertAlmostEqual(out["gainstep_error_db"], 0.0, places=6)
        self.assertAlmostEqual(out["hysteresis_max_mv"], 16.0, places=4)
        self.assertLess(out["bench_error_db"], 1e-6)

    def test_known_trip_error(self):
        out = self.figures(trips_log(rise=10 ** (0.5 / 20)))
        self.assertAlmostEqual(out["error_db"], 0.5, places=6)
        self.assertAlmostEqual(out["cmp_error_db"], 0.5, places=6)
        rise_delay = 20 * math.log10(1 + 0.06 / 10 ** (0.5 / 20))
        fall_delay = -20 * math.log10(1 - 0.06 / 0.96)
        self.assertAlmostEqual(out["ramp_delay_db"], max(rise_delay, fall_delay), places=6)

    def test_output_offset_moves_one_comparator_each_way(self):
        chain = dict(CHAIN, offset_0=0.008)
        out = self.figures(trips_log(), chain)
        # 8 mV of offset against 80 mV at RC = 0, one side up and one down
        self.assertAlmostEqual(out["error_db"], abs(20 * math.log10(0.9)), places=6)
        self.assertAlmostEqual(out["gainstep_error_db"], 0.0, places=6)

    def test_without_a_gain_step_only_its_figures_go(self):
        chain = {key: value for key, value in CHAIN.items() if key != "offset_step"}
        out = self.figures(trips_log(rise=10 ** (0.5 / 20)), chain)
        self.assertAlmostEqual(out["error_db"], 0.5, places=6)
        self.assertNotIn("gainstep_error_db", out)
        self.assertNotIn("gainstep_bench_error_db", out)

    def test_bench_error_from_a_bent_law(self):
        readings = threshold.ramp_readings(threshold.figures(trips_log()))
        readings[("rise", "pos", 3)][8] += 0.01
        out = threshold.trip_figures(readings, CHAIN, 0.9)
        self.assertGreater(out["bench_error_db"], 0.01)
        self.assertAlmostEqual(out["error_db"], 0.0, places=6)

    def test_missing_reading_fails(self):
        text = trips_log().replace("x_fall_neg_rc7_m2", "x_fall_neg_rc7_m3")
        with self.assertRaises(threshold.BenchError):
            self.figures(text)

    def test_missing_edge_fails(self):
        lines = trips_log().splitlines()
        lines = [line if not line.startswith("x_rise_pos_rc0_m1 ") else "x_rise_pos_rc0_m1 = 10"
                 for line in lines]
        with self.assertRaises(threshold.BenchError):
            self.figures("\n".join(lines))

    def test_garbled_reading_fails(self):
        text = trips_log().replace("x_rise_neg_rc9_m4 = ", "x_rise_neg_rc9_m4 = 1.0.")
        with self.assertRaises(threshold.BenchError):
            self.figures(text)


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


class ChainByCode(unittest.TestCase):
    CHAIN = ("title\n.param gcode = 0\n.nodeset v(micp)=0\nR1 a 0 1k\n"
             ".control\nforeach code 0 15\n  op\nend\n.endc\n")

    def run_chain(self, nominal):
        decks = {}

        def record(name, text, header):
            decks[name] = (text, str(header))

        with solved_levels_stub(record), tempfile.TemporaryDirectory() as root:
            folder = Path(root, "tt_sample_1")
            folder.mkdir()
            (folder / "own.spice").write_text("* tt sample 1\n")
            (folder / "cells.spice").write_text("cells\n")
            threshold.chain_by_code(self.CHAIN, nominal, folder, str(folder / "own.spice"),
                                    folder / "cells.spice")
        return decks

    def test_each_code_starts_from_the_deck_node_sets(self):
        decks = self.run_chain(None)
        self.assertIn(".nodeset v(micp)=0", decks["start_gc0"][0])
        self.assertIn(".nodeset v(micp)=0", decks["start_gc15"][0])
        self.assertIn(".param gcode = 15\n", decks["start_gc15"][0])

    def test_nominal_run_needs_no_second_solution(self):
        decks = self.run_chain(None)
        self.assertNotIn("own_gc0", decks)
        self.assertTrue(decks["start_gc15"][1].endswith("own.spice"))
        self.assertIn(".include own_levels_gc15.spice", decks["chain_gc15"][0])
        self.assertIn("foreach code 15\n", decks["chain_gc15"][0])

    def test_sample_starts_from_nominal_models_at_its_own_code(self):
        decks = self.run_chain("nominal models\n")
        self.assertTrue(decks["start_gc15"][1].endswith("header_nominal.spice"))
        text, header = decks["own_gc15"]
        self.assertTrue(header.endswith("own.spice"))
        self.assertIn(".include start_levels_gc15.spice", text)
        self.assertNotIn("start_levels_gc0", text)
        self.assertIn(".include own_levels_gc15.spice", decks["chain_gc15"][0])


class SharedStartLevels(unittest.TestCase):
    def test_runs_of_one_corner_share_the_nominal_solution(self):
        solved = []
        with solved_levels_stub(lambda name, text, header: solved.append(name)), \
                tempfile.TemporaryDirectory() as root:
            runs = []
            for name, header in (("tt", "* tt\n.option reltol=1e-4\n"),
                                 ("tt_sample_1", "* tt sample 1\n.option seed=1 reltol=1e-4\n"),
                                 ("tt_sample_2", "* tt sample 2\n.option seed=2 reltol=1e-4\n")):
                folder = Path(root, name)
                folder.mkdir()
                (folder / "header.spice").write_text(header)
                (folder / "cells.spice").write_text("cells\n")
                runs.append(threshold.start_levels("start", "R1 a 0 1k", folder,
                                                   folder / "header.spice",
                                                   folder / "cells.spice"))
            other = Path(root, "slow_cold")
            other.mkdir()
            (other / "header.spice").write_text("* slow_cold\n.temp -40\n")
            (other / "cells.spice").write_text("cells\n")
            threshold.start_levels("start", "R1 a 0 1k", other, other / "header.spice",
                                   other / "cells.spice")
        self.assertEqual(solved, ["start", "start"])
        self.assertEqual(runs, [".nodeset v(a)=0.5\n"] * 3)


if __name__ == "__main__":
    unittest.main()
