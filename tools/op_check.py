#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# op_check.py    refuse a run whose operating point fell back
# -----------------------------------------------------------------------------
"""Exit non-zero when an ngspice log shows a transient operating point.

ngspice turns a failed operating point into a transient one without an error,
and every figure of such a run rests on node levels that no DC solution set.
"""

import sys
from pathlib import Path

MARK = "Transient op started"


def fell_back(text):
    return MARK in text


def main(argv):
    if len(argv) != 2:
        print("usage: op_check.py RUN_LOG", file=sys.stderr)
        return 2
    path = Path(argv[1])
    if not path.is_file():
        print(f"op_check: no log at {path}", file=sys.stderr)
        return 1
    if fell_back(path.read_text(errors="replace")):
        print(f"op_check: an operating point fell back to a transient one in {path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
