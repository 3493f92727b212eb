#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wup_events.py    WUP assertions and wake delay from a transient
# -----------------------------------------------------------------------------
"""Read a WUP waveform written by ngspice's wrdata and print bench figures.

The file holds a header line and columns of time and v(wup), as written with
wr_singlescale and wr_vecnames. WUP counts as asserted above 60% of VDD and as
released below 40%, so a slow edge that hovers near mid-rail counts once.
"""

import argparse
import math
import os
import sys
from pathlib import Path


class WaveformError(Exception):
    pass


def read_waveform(path, column="v(wup)"):
    """Time and voltage lists from a wrdata file, checked for order and size."""
    text = Path(path).read_text().split("\n")
    lines = [line.split() for line in text if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time" or column not in header:
        raise WaveformError(f"{path}: header {' '.join(lines[0])} lacks time or {column}")
    index = header.index(column)
    times, values = [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            time, value = float(words[0]), float(words[index])
        except ValueError as error:
            raise WaveformError(f"{path}: line {number}: {error}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}: line {number} is not finite")
        if times and time < times[-1]:
            raise WaveformError(f"{path}: time runs backwards at line {number}")
        times.append(time)
        values.append(value)
    return times, values


def assertions(times, values, vdd, start, stop):
    """Times at which WUP becomes asserted within [start, stop].

    A WUP that is already asserted at start counts as one assertion at start.
    """
    if stop <= start:
        raise WaveformError("the window is empty")
    if times[0] > start or times[-1] < stop:
        raise WaveformError(f"the waveform spans {times[0]:g} to {times[-1]:g} s, not the window {start:g} to {stop:g} s")
    high, low = 0.6 * vdd, 0.4 * vdd
    events = []
    state = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if time > stop:
            break
        if state is None:
            state = value > high
            if state:
                events.append(time)
            continue
        if not state and value > high:
            state = True
            events.append(time)
        elif state and value < low:
            state = False
    return events


def last_edge(times, values, vdd):
    """Time of the last WUP edge in the record and whether WUP ends asserted.

    The edges follow the same 60% and 40% levels as assertions, so a slow edge
    that hovers near mid-rail is one edge.
    """
    high, low = 0.6 * vdd, 0.4 * vdd
    state = values[0] > high
    edge = None
    for time, value in zip(times, values):
        if not state and value > high:
            state, edge = True, time
        elif state and value < low:
            state, edge = False, time
    return edge, state


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and v(wup)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--quiet-from", type=float, help="start of the silent or sub-threshold window, s")
    parser.add_argument("--quiet-to", type=float, help="end of that window, s")
    parser.add_argument("--quiet-name", default="quiet_wakes")
    parser.add_argument("--burst", type=float, action="append",
                        help="start of a burst, s (repeat for each burst)")
    parser.add_argument("--burst-to", type=float, action="append",
                        help="end of that burst's window for the wake delay, s")
    parser.add_argument("--delay-name", default="wake_us")
    parser.add_argument("--release-after", type=float,
                        help="end of a burst, s: prints the time from it to the last WUP edge")
    parser.add_argument("--release-name", default="release_us")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        times, values = read_waveform(args.file)
        if args.quiet_from is not None:
            quiet = assertions(times, values, vdd, args.quiet_from, args.quiet_to)
            print(f"{args.quiet_name} = {len(quiet)}")
        if args.burst:
            if len(args.burst) != len(args.burst_to or []):
                raise WaveformError("every --burst needs its own --burst-to")
            delays = []
            for start, stop in zip(args.burst, args.burst_to):
                wakes = assertions(times, values, vdd, start, stop)
                if not wakes:
                    raise WaveformError(f"WUP never asserted between {start:g} and {stop:g} s")
                delays.append((wakes[0] - start) * 1e6)
            # Each burst is printed, and the row takes the longest delay.
            if len(delays) > 1:
                for number, delay in enumerate(delays, start=1):
                    print(f"{args.delay_name}_burst{number} = {delay:.3f}")
            print(f"{args.delay_name} = {max(delays):.3f}")
        if args.release_after is not None:
            edge, asserted = last_edge(times, values, vdd)
            if edge is None:
                raise WaveformError("WUP has no edge in the record")
            if asserted:
                raise WaveformError(f"WUP is still asserted at {times[-1]:g} s, the end of the record")
            # An edge before the burst's end reads negative.
            print(f"{args.release_name} = {(edge - args.release_after) * 1e6:.3f}")
    except (WaveformError, KeyError, OSError, TypeError) as error:
        print(f"wup_events: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
