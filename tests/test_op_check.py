# -----------------------------------------------------------------------------
# test_op_check.py    tests of the operating-point check
# -----------------------------------------------------------------------------

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import op_check  # noqa: E402


def log(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def run(path):
    with contextlib.redirect_stderr(io.StringIO()):
        return op_check.main(["op_check.py", path])


class OperatingPoint(unittest.TestCase):
    def test_converged_log_passes(self):
        path = log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
        self.assertEqual(run(path), 0)

    def test_fallback_fails(self):
        path = log("Warning: source stepping failed\nNote: Transient op started\n"
                   "Note: Transient op finished successfully\n")
        self.assertEqual(run(path), 1)

    def test_missing_log_fails(self):
        self.assertEqual(run("/nonexistent/run.log"), 1)


if __name__ == "__main__":
    unittest.main()
