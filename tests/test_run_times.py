# -----------------------------------------------------------------------------
# test_run_times.py    tests of the bench run time report
# -----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_times  # noqa: E402


class RunTimes(unittest.TestCase):
    def test_longest_first(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder)
            for name, seconds in (("gain/tt", 100), ("gain/slow_cold", 400), ("thd/tt", 50)):
                run = spec / name
                run.mkdir(parents=True)
                (run / "run.log.cmd").write_text("ngspice\n")
                (run / "run.log").write_text("done\n")
                os.utime(run / "run.log.cmd", (1000, 1000))
                os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))
            times = run_times.run_times(spec)
            self.assertEqual([name for _, name in times], ["gain/slow_cold", "gain/tt", "thd/tt"])
            self.assertEqual(times[0][0], 400)

    def test_folder_without_command_is_skipped(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "table").mkdir()
            (Path(folder) / "table" / "x").mkdir()
            self.assertEqual(run_times.run_times(Path(folder)), [])


if __name__ == "__main__":
    unittest.main()
