# -----------------------------------------------------------------------------
# test_wup_events.py    tests of the WUP event measurement
# -----------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import wup_events  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = wup_events.main([str(word) for word in argv])
    return code, out.getvalue(), err.getvalue()


class Assertions(unittest.TestCase):

    def test_known_pulse_train(self):
        # two pulses of WUP at 1.2 V, rising at 1.0 ms and 3.0 ms
        code, out, _ = run(CASES / "wup_two_pulses.dat", "--vdd", 1.2,
                           "--quiet-from", 0, "--quiet-to", 4e-3,
                           "--burst", 2e-3, "--burst-to", 4e-3)
        self.assertEqual(code, 0)
        self.assertIn("quiet_wakes = 2", out)
        self.assertIn("wake_us = 1000.", out)

    def test_longest_of_two_bursts(self):
        # WUP rises 1.0 ms after the burst at 2 ms and is low before it
        code, out, _ = run(CASES / "wup_two_pulses.dat", "--vdd", 1.2,
                           "--burst", 0.5e-3, "--burst-to", 2e-3,
                           "--burst", 2e-3, "--burst-to", 4e-3)
        self.assertEqual(code, 0)
        self.assertIn("wake_us_burst1 = 500.", out)
        self.assertIn("wake_us_burst2 = 1000.", out)
        self.assertIn("wake_us = 1000.", out)

    def test_unpaired_burst_fails(self):
        code, _, err = run(CASES / "wup_two_pulses.dat", "--vdd", 1.2,
                           "--burst", 0.5e-3, "--burst", 2e-3, "--burst-to", 4e-3)
        self.assertEqual(code, 1)
        self.assertIn("--burst-to", err)

    def test_delay_counts_from_burst_not_from_zero(self):
        times = [0, 1e-3, 1.1e-3, 2e-3]
        values = [0, 0, 1.2, 1.2]
        events = wup_events.assertions(times, values, 1.2, 0.5e-3, 2e-3)
        self.assertEqual(events, [1.1e-3])
        self.assertAlmostEqual(events[0] - 0.5e-3, 0.6e-3)

    def test_asserted_at_window_start_counts(self):
        times = [0, 1e-3, 2e-3]
        values = [1.2, 1.2, 1.2]
        self.assertEqual(len(wup_events.assertions(times, values, 1.2, 0, 2e-3)), 1)

    def test_slow_edge_near_mid_rail_counts_once(self):
        times = [i * 1e-4 for i in range(8)]
        values = [0.0, 0.5, 0.8, 0.6, 0.8, 0.6, 0.3, 0.8]
        self.assertEqual(len(wup_events.assertions(times, values, 1.2, 0, 7e-4)), 2)

    def test_falling_wup_is_not_an_assertion(self):
        times = [0, 1e-3, 2e-3]
        values = [1.2, 0.0, 0.0]
        self.assertEqual(wup_events.assertions(times, values, 1.2, 0.5e-3, 2e-3), [])

    def test_low_supply_scales_thresholds(self):
        times = [0, 1e-3, 2e-3]
        values = [0, 0.7, 0.7]
        self.assertEqual(len(wup_events.assertions(times, values, 1.08, 0, 2e-3)), 1)
        self.assertEqual(len(wup_events.assertions(times, values, 1.32, 0, 2e-3)), 0)


class Release(unittest.TestCase):

    def test_known_last_fall(self):
        # the second pulse falls at 3.5 ms
        code, out, _ = run(CASES / "wup_two_pulses.dat", "--vdd", 1.2, "--release-after", 3e-3)
        self.assertEqual(code, 0)
        self.assertIn("release_us = 500.000", out)

    def test_edge_before_the_burst_end_reads_negative(self):
        code, out, _ = run(CASES / "wup_two_pulses.dat", "--vdd", 1.2, "--release-after", 4e-3)
        self.assertEqual(code, 0)
        self.assertIn("release_us = -500.000", out)

    def test_last_edge_is_the_latest_not_the_first(self):
        times = [0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3]
        values = [0, 1.2, 0, 1.2, 0, 0]
        self.assertEqual(wup_events.last_edge(times, values, 1.2), (4e-3, False))
        self.assertEqual(wup_events.last_edge(times[:4], values[:4], 1.2), (3e-3, True))

    def test_asserted_from_the_start_then_released(self):
        times = [0, 1e-3, 2e-3]
        values = [1.2, 0.0, 0.0]
        self.assertEqual(wup_events.last_edge(times, values, 1.2), (1e-3, False))

    def test_hover_near_mid_rail_is_not_an_edge(self):
        times = [0, 1e-3, 2e-3, 3e-3, 4e-3]
        values = [1.2, 0.6, 0.7, 0.6, 0.0]
        self.assertEqual(wup_events.last_edge(times, values, 1.2), (4e-3, False))

    def test_stuck_wup_fails(self):
        path = write("time v(wup)\n0 0\n1e-3 1.2\n2e-3 1.2\n")
        code, out, err = run(path, "--vdd", 1.2, "--release-after", 0.5e-3)
        self.assertEqual(code, 1)
        self.assertNotIn("release_us", out)
        self.assertIn("still asserted", err)

    def test_no_edge_fails(self):
        path = write("time v(wup)\n0 0\n1e-3 0\n2e-3 0\n")
        code, out, _ = run(path, "--vdd", 1.2, "--release-after", 0.5e-3)
        self.assertEqual(code, 1)
        self.assertNotIn("release_us", out)


class BadInput(unittest.TestCase):

    def test_missing_file_fails(self):
        code, _, err = run("/nonexistent/wup.dat", "--vdd", 1.2, "--burst", 0, "--burst-to", 1e-3)
        self.assertEqual(code, 1)
        self.assertIn("wup_events", err)

    def test_garbled_line_fails(self):
        path = write("time v(wup)\n0 0\n1e-3 zz\n2e-3 1.2\n")
        code, out, err = run(path, "--vdd", 1.2, "--burst", 0, "--burst-to", 2e-3)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_short_line_fails(self):
        path = write("time v(wup)\n0 0\n1e-3\n2e-3 1.2\n")
        self.assertEqual(run(path, "--vdd", 1.2, "--burst", 0, "--burst-to", 2e-3)[0], 1)

    def test_wrong_column_fails(self):
        path = write("time v(out)\n0 0\n1e-3 0\n2e-3 1.2\n")
        self.assertEqual(run(path, "--vdd", 1.2, "--burst", 0, "--burst-to", 2e-3)[0], 1)

    def test_window_past_the_data_fails(self):
        path = write("time v(wup)\n0 0\n1e-3 0\n2e-3 1.2\n")
        self.assertEqual(run(path, "--vdd", 1.2, "--burst", 0, "--burst-to", 5e-3)[0], 1)

    def test_no_wake_fails_instead_of_printing_a_delay(self):
        path = write("time v(wup)\n0 0\n1e-3 0\n2e-3 0\n")
        code, out, _ = run(path, "--vdd", 1.2, "--burst", 0, "--burst-to", 2e-3)
        self.assertEqual(code, 1)
        self.assertNotIn("wake_us", out)

    def test_missing_supply_fails(self):
        path = write("time v(wup)\n0 0\n1e-3 0\n2e-3 1.2\n")
        with mock.patch.dict(os.environ, clear=False):
            os.environ.pop("SIGNOFF_VDD", None)
            code, _, _ = run(path, "--burst", 0, "--burst-to", 2e-3)
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
