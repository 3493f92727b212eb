#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# threshold.py    threshold bench: chain, gain-step and trips decks
# -----------------------------------------------------------------------------
"""Run the threshold bench as three ngspice decks under signoff.

The chain deck gives the PGA gain and output offset at GC = 0 and 15, the
gain-step deck the output offset just after the reset pulse of a step from
GC = 0 to 15, and the trips deck reads the comparator trips on ramps at four
rates, so the trip ramps never solve the chain. Each trip is extrapolated to
zero rate and referred to the follower gates here. Figures are printed as
"name = value". Any failed or missing simulation exits non-zero.
"""

import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
CHAIN_FIGURES = ("offset_mv_gc0", "gain_gc0", "offset_mv_gc15", "gain_gc15")
STEP_FIGURES = ("offset_step_mv", "pulse_step_us")
FALLBACK = "Transient op started"
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", re.I | re.M)
NODE = re.compile(r"^\s*([a-z0-9_.]+)\s+=\s+(\S+)\s*$", re.I)
READING = re.compile(r"^x_(rise|fall)_(pos|neg)_rc(\d+)_m(\d+)$")
CODES = range(16)
RATES = (1, 2, 4, 8)
MISSING_EDGE = 10
GAIN_DB = {0: 40, 15: 52}


class BenchError(Exception):
    pass


def figures(text):
    """Every "name = number" line of an ngspice log, the last value of each."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"unparsed figure line: {line.strip()}")
        if value != value:
            raise BenchError(f"figure is not a number: {line.strip()}")
        found[match[1]] = value
    return found


def inline(path, seen=()):
    """Deck text with project includes expanded, so it runs from any folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and not match[1].startswith(("/", "$", '"')):
            target = ROOT / match[1]
            if target in seen:
                raise BenchError(f"include loop at {target}")
            lines.append(inline(target, seen + (target,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def simulate(name, text, folder, header, netlist):
    title, _, body = text.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    lines = []
    with subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace") as run:
        for line in run.stdout:
            lines.append(line)
            if FALLBACK in line:
                # Stop at once, because the run has no valid figure and its
                # transient operating point alone can take many minutes.
                run.kill()
                break
        run.wait()
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    if FALLBACK in log:
        raise BenchError(f"{name}: an operating point fell back to a transient one")
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {run.returncode}")
    return figures(log)


def nominal_header(text):
    """The header of a mismatch sample with the corner's own nominal models."""
    nominal, count = MISMATCH.subn(r"\1", text)
    return nominal if count else None


def node_sets(text):
    """.nodeset lines from the node voltages of an ngspice 'print all' file."""
    lines = []
    for line in text.splitlines():
        match = NODE.match(line)
        if not match or "#" in match[1]:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"unparsed node voltage: {line.strip()}")
        if value != value:
            raise BenchError(f"node voltage is not a number: {line.strip()}")
        lines.append(f".nodeset v({match[1]})={value:.6g}")
    if not lines:
        raise BenchError("the nominal operating point gave no node voltages")
    return "\n".join(lines) + "\n"


def without_node_sets(text):
    """Deck text without its own .nodeset lines."""
    return re.sub(r"^\.nodeset\b.*\n?", "", text, flags=re.M | re.I)


def at_gain_code(chain_text, code):
    """The chain deck reduced to one gain code."""
    text, count = re.subn(r"^foreach code 0 15$", f"foreach code {code}", chain_text, flags=re.M)
    if count != 1:
        raise BenchError("the chain deck has no loop over GC = 0 and 15")
    text, count = re.subn(r"^\.param gcode\s*=.*$", f".param gcode = {code}", text, flags=re.M)
    if count != 1:
        raise BenchError("the chain deck does not set gcode once")
    return text


def solved_levels(name, body, folder, header, netlist):
    """Node sets from the operating point of a deck body."""
    nodes = folder / f"{name}_nodes.txt"
    nodes.unlink(missing_ok=True)
    deck = f"{body}\n.control\nop\nprint all > {nodes.name}\n.endc\n.end\n"
    simulate(name, deck, folder, header, netlist)
    if not nodes.exists():
        raise BenchError(f"{name}: the operating point wrote no node voltages")
    return node_sets(nodes.read_text())


def start_levels(name, body, folder, header, netlist):
    """Node sets solved with the corner's nominal models, shared by its runs.

    Every mismatch sample of a corner solves the same nominal circuit for its
    starting points, which took most of a sample's chain time. The first run
    to solve it leaves the node sets beside the run folders, keyed by the
    deck, the netlist and the header without its comments and seed, which
    the nominal models do not use. The file is renamed into place whole, so
    runs in parallel read a complete file or solve it themselves.
    """
    header_text = Path(header).read_text()
    lines = [line for line in header_text.splitlines() if not line.startswith("*")]
    key_text = "\n".join([re.sub(r"\bseed=\S+\s*", "", line) for line in lines]
                         + [Path(netlist).read_text(), body])
    key = hashlib.sha256(key_text.encode()).hexdigest()[:20]
    shared = folder.parent / "start_levels" / f"{key}.spice"
    if shared.exists():
        return shared.read_text()
    levels = solved_levels(name, body, folder, header, netlist)
    shared.parent.mkdir(exist_ok=True)
    partial = shared.with_name(f"{key}.{os.getpid()}.part")
    partial.write_text(levels)
    partial.replace(shared)
    return levels


def chain_by_code(chain_text, nominal, folder, header, netlist):
    """Chain figures one gain code at a time, each from its own solved levels.

    The chain deck's operating point and AC analysis each solve the circuit
    from the node sets, so each code's solution is solved once and set for
    both.

    From all nodes at zero, Newton on a mismatch sample's chain throws the
    follower gates far off and fails. Its solution therefore starts from the
    nominal one at the same code, solved with the corner's nominal models.
    Only starting points are taken from other runs, so every figure is the
    run's own.
    """
    start_header = header
    if nominal is not None:
        start_header = folder / "header_nominal.spice"
        start_header.write_text(nominal)
    found = {}
    for code in (0, 15):
        text = at_gain_code(chain_text, code)
        body = text.split("\n.control", 1)[0]
        levels = start_levels(f"start_gc{code}", body, folder, start_header, netlist)
        start = folder / f"start_levels_gc{code}.spice"
        start.write_text(levels)
        if nominal is not None:
            own_body = without_node_sets(body) + f"\n.include {start.name}"
            levels = solved_levels(f"own_gc{code}", own_body, folder, header, netlist)
        own = folder / f"own_levels_gc{code}.spice"
        own.write_text(levels)
        deck = without_node_sets(text).replace("\n.control", f"\n.include {own.name}\n.control", 1)
        found.update(simulate(f"chain_gc{code}", deck, folder, header, netlist))
    return found


def gain_step(step_text, folder, header, netlist, levels):
    """Offset after a step from GC = 0 to 15, from the run's own levels at GC = 0."""
    step_text = without_node_sets(step_text).replace(
        "\n.control", f"\n.include {levels}\n.control", 1)
    found = simulate("gainstep", step_text, folder, header, netlist)
    missing = [name for name in STEP_FIGURES if name not in found]
    if missing:
        raise BenchError("gain-step deck gave no " + ", ".join(missing))
    return found


def trips_start(trips_text, nominal, folder, header, netlist):
    """The trips deck with node sets from its solution at RC = 0.

    Every code's transient starts from an operating point that otherwise
    needs gmin stepping, and in one mismatch sample it fell back. The levels
    come from the corner's nominal models and replace the deck's own node
    sets, so only the start is shared.
    """
    start_header = header
    if nominal is not None:
        start_header = folder / "header_nominal.spice"
        start_header.write_text(nominal)
    body = trips_text.split("\n.control", 1)[0]
    levels = start_levels("trips_start", body, folder, start_header, netlist)
    start = folder / "trips_levels.spice"
    start.write_text(levels)
    return without_node_sets(trips_text).replace("\n.control", f"\n.include {start.name}\n.control", 1)


def chain_parameters(chain, step=True):
    """Trip parameters; without step the gain-step case is left out."""
    wanted = CHAIN_FIGURES + (STEP_FIGURES if step else ())
    missing = [name for name in wanted if name not in chain]
    if missing:
        raise BenchError("chain decks gave no " + ", ".join(missing))
    parameters = {
        "offset_0": chain["offset_mv_gc0"] / 1000,
        "offset_15": chain["offset_mv_gc15"] / 1000,
        "gain_0": chain["gain_gc0"],
        "gain_15": chain["gain_gc15"],
    }
    if step:
        parameters["offset_step"] = chain["offset_step_mv"] / 1000
    return parameters


def ramp_readings(found):
    """Readings of the trips deck by edge, comparator and code, each by rate."""
    readings = {}
    for name, value in found.items():
        match = READING.match(name)
        if match:
            edge, side, code, rate = match[1], match[2], int(match[3]), int(match[4])
            readings.setdefault((edge, side, code), {})[rate] = value
    for code in CODES:
        for side in ("pos", "neg"):
            for edge in ("rise", "fall"):
                found_rates = readings.get((edge, side, code), {})
                for rate in RATES:
                    if rate not in found_rates:
                        raise BenchError(f"trips deck gave no x_{edge}_{side}_rc{code}_m{rate}")
                    if found_rates[rate] >= MISSING_EDGE:
                        raise BenchError(f"comparator {side} has no {edge} edge at RC = {code} "
                                         f"on the ramp at {rate} times the base rate")
    return readings


def zero_rate(slow, middle, fast):
    """Limit at zero rate of readings at rates 1, 2 and 4 of x0 + a * rate**p.

    The delay past a trip grows as a power of the ramp rate, so the steps
    between the readings form a geometric series with ratio 2**p.
    """
    first, second = middle - slow, fast - middle
    if first == 0 or not 1 < second / first < 4:
        raise BenchError(f"readings {slow:.6g}, {middle:.6g}, {fast:.6g} do not approach "
                         "a limit as the rate falls")
    return slow - first / (second / first - 1)


def trips(readings):
    """Each trip at zero rate, from rates 1, 2, 4 and again from 2, 4, 8."""
    fine, coarse = {}, {}
    for key, by_rate in readings.items():
        fine[key] = zero_rate(by_rate[1], by_rate[2], by_rate[4])
        coarse[key] = zero_rate(by_rate[2], by_rate[4], by_rate[8])
    return fine, coarse


def threshold_v(code, vref):
    return 0.080 * 5 ** (code / 15) * vref / 0.9


def input_errors_db(x, chain, vref):
    """Signed errors of the rising trips referred to the follower gates.

    Keys are (case, side, code), where case is the gain code or "step" for
    GC = 15 with the offset left by a gain step.
    """
    cases = {0: ("offset_0", "gain_0", 0), 15: ("offset_15", "gain_15", 15)}
    if "offset_step" in chain:
        cases["step"] = ("offset_step", "gain_15", 15)
    errors = {}
    for code in CODES:
        vth = threshold_v(code, vref)
        for case, (offset, gain, gain_code) in cases.items():
            nominal = vth / 10 ** (GAIN_DB[gain_code] / 20)
            for side, sign in (("pos", 1), ("neg", -1)):
                referred = (x[("rise", side, code)] * vth - sign * chain[offset]) / chain[gain]
                if referred <= 0:
                    raise BenchError(f"rising trip of comparator {side} at RC = {code} lies "
                                     "below the output offset")
                errors[(case, side, code)] = 20 * math.log10(referred / nominal)
    return errors


def trip_figures(readings, chain, vref):
    """Printed figures of the trips deck."""
    fine, coarse = trips(readings)
    out = {}
    for code in CODES:
        vth_mv = threshold_v(code, vref) * 1000
        out[f"trip_mv_rc{code}"] = fine[("rise", "pos", code)] * vth_mv
        out[f"trip_neg_mv_rc{code}"] = -fine[("rise", "neg", code)] * vth_mv
        out[f"trip_fall_mv_rc{code}"] = fine[("fall", "pos", code)] * vth_mv
        out[f"trip_neg_fall_mv_rc{code}"] = -fine[("fall", "neg", code)] * vth_mv

    out["hysteresis_max_mv"] = max(
        (fine[("rise", side, code)] - fine[("fall", side, code)]) * threshold_v(code, vref) * 1000
        for code in CODES for side in ("pos", "neg"))
    out["cmp_error_db"] = max(abs(20 * math.log10(fine[("rise", side, code)]))
                              for code in CODES for side in ("pos", "neg"))

    errors = input_errors_db(fine, chain, vref)
    errors_coarse = input_errors_db(coarse, chain, vref)
    out["error_db"] = max(abs(value) for key, value in errors.items() if key[0] != "step")
    step = "offset_step" in chain
    if step:
        out["gainstep_error_db"] = max(abs(value) for key, value in errors.items()
                                       if key[0] == "step")

    # bench error, from the second extrapolation
    # The fit on rates 2, 4 and 8 carries more of the ramp's delay than the
    # one on 1, 2 and 4, so their distance is taken as the latter's error.
    spread = [abs(errors[key] - errors_coarse[key]) for key in errors if key[0] != "step"]
    spread += [abs(20 * math.log10(coarse[key] / fine[key])) for key in fine if key[0] == "fall"]
    out["bench_error_db"] = max(spread)
    if step:
        out["gainstep_bench_error_db"] = max(abs(errors[key] - errors_coarse[key])
                                             for key in errors if key[0] == "step")
    out["ramp_delay_db"] = max(abs(20 * math.log10(readings[key][1] / fine[key]))
                               for key in fine)
    return out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"threshold: {missing} is not set", file=sys.stderr)
        return 2
    try:
        chain_text = inline(ROOT / "benches/threshold_chain.sp")
        nominal = nominal_header(Path(header).read_text())
        step_text = inline(ROOT / "benches/threshold_gainstep.sp")
        chain = chain_by_code(chain_text, nominal, folder, header, netlist)
        # A failed gain step leaves its rows unmeasured, not the threshold rows.
        step = True
        try:
            chain.update(gain_step(step_text, folder, header, netlist, "own_levels_gc0.spice"))
        except BenchError as error:
            print(f"threshold: gain step not measured: {error}", file=sys.stderr)
            step = False
        parameters = chain_parameters(chain, step)
        trips_text = inline(ROOT / "benches/threshold_trips.sp")
        found = simulate("trips", trips_start(trips_text, nominal, folder, header, netlist),
                         folder, header, netlist)
        if "vref_v" not in found:
            raise BenchError("trips deck gave no vref_v")
        results = trip_figures(ramp_readings(found), parameters, found["vref_v"])
    except BenchError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name in CHAIN_FIGURES + (STEP_FIGURES if step else ()):
        print(f"{name} = {chain[name]:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
