#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_times.py    wall time of each bench run of a sign-off
# -----------------------------------------------------------------------------
"""Print the longest bench runs of a signoff run folder.

A run's wall time is taken from its files: the command file that signoff
writes before it starts ngspice or the bench command, and the newest file in
the run folder when it ended.
"""

import argparse
import sys
from pathlib import Path


def run_times(spec):
    times = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
        if not starts:
            continue
        end = max(path.stat().st_mtime for path in folder.iterdir())
        times.append((end - min(starts), f"{folder.parent.name}/{folder.name}"))
    return sorted(times, reverse=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()
    if not args.spec.is_dir():
        print(f"run_times: no folder {args.spec}", file=sys.stderr)
        return 1
    times = run_times(args.spec)
    if not times:
        print(f"run_times: no bench runs in {args.spec}", file=sys.stderr)
        return 1
    for seconds, name in times[:args.top]:
        print(f"run_times: {seconds / 60:5.1f} min  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
