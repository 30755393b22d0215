"""DC figures from a bench's ramp sweeps: trip points, hysteresis, centre, pattern shift and keep margins.

signoff runs this as a bench's post script with whatever python3 is on PATH, so it and what it imports from the
package use only the standard library.
"""

import argparse
import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from stcells.circuits import CircuitError, load_cell

ALL = "all"  # the sweep with every input switching together
END = 0.01  # a sweep must start, peak and end within 1% of VDD of 0, VDD and 0


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    up: list  # (input, output) pairs in V, input rising from 0 to VDD
    down: list  # the same, input falling back to 0


@dataclass(frozen=True)
class Trips:
    plus: float  # VT+, V: where the output falls through VDD/2 as the input rises
    minus: float  # VT-, V: where it rises through VDD/2 as the input falls

    @property
    def hysteresis(self):
        return self.plus - self.minus

    @property
    def centre(self):
        return (self.plus + self.minus) / 2


# READING

def wrdata_rows(path, columns, where, kind):
    """Rows of numbers that wrdata wrote, each with the named columns, such as ("time", "input", "output")."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise BenchError(f"{where}: no {kind} {path}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or (number == 1 and not _numbers(fields)):
            continue  # wrdata's header of vector names
        values = _numbers(fields)
        if values is None or len(values) != len(columns):
            raise BenchError(f"{where}: line {number} of {path} is not {('two', 'three')[len(columns) - 2]} numbers "
                             f"({', '.join(columns)}): {line.strip()!r}")
        rows.append(values)
    return rows


def read_sweep(path, vdd, where):
    """The up and down halves of one ramp sweep, from wrdata's columns time, input and output."""
    rows = wrdata_rows(path, ("time", "input", "output"), where, "sweep file")
    if len(rows) < 3:
        raise BenchError(f"{where}: {path} holds {len(rows)} points, not a sweep")

    inputs = [row[1] for row in rows]
    peak = max(range(len(rows)), key=inputs.__getitem__)
    if abs(inputs[0]) > END * vdd or abs(inputs[peak] - vdd) > END * vdd or abs(inputs[-1]) > END * vdd:
        raise BenchError(f"{where}: the input runs {inputs[0]:.4g} V, {inputs[peak]:.4g} V, {inputs[-1]:.4g} V, "
                         f"not from 0 up to VDD = {vdd:g} V and back")
    up = [(row[1], row[2]) for row in rows[:peak + 1]]
    down = [(row[1], row[2]) for row in rows[peak:]]
    return Sweep(up, down)


def _numbers(fields):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        return None
    return values if all(math.isfinite(value) for value in values) else None


# TRIP POINTS

def crossing(points, level, falling, where):
    """Input level, by linear interpolation, where the output first crosses level in the given sense."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 >= level > y1) if falling else (y0 <= level < y1):
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    sense = "falls" if falling else "rises"
    raise BenchError(f"{where}: the output never {sense} through {level:g} V")


def trips(sweep, vdd, where):
    return Trips(crossing(sweep.up, vdd / 2, True, f"{where}, rising input"),
                 crossing(sweep.down, vdd / 2, False, f"{where}, falling input"))


def least_hysteresis(found):
    """(input, hysteresis in V) of the input with the least VT+ - VT-, each taken within its own input."""
    return min(((name, trip.hysteresis) for name, trip in found.items()), key=lambda item: item[1])


def worst_centre(found, vdd):
    """(input, error in V) of the input whose centre lies farthest from VDD/2."""
    return max(((name, abs(trip.centre - vdd / 2)) for name, trip in found.items()), key=lambda item: item[1])


def pattern_shift(together, found):
    """Centre with every input switching together less the single-input centre farthest from it, signed."""
    shifts = [together.centre - trip.centre for trip in found.values()]
    return max(shifts, key=abs)


# KEEP MARGINS

def _curve(points):
    """Input levels ascending and the output at each, from a sweep half."""
    ordered = sorted(points)
    return [x for x, _ in ordered], [y for _, y in ordered]


def keep_margin(holder, other, sense):
    """Side of the largest square between the curve of the stage that holds and the mirror of the other stage's.

    holder and other are (input, output) points of the branch each stage is on. sense is +1 when the holding stage's
    output is low (it is on the falling-input branch, the other on the rising one) and -1 when it is high. The noise
    moves each stage's input towards its switching point by s, so for a point (x0, y0) of the holder's curve the
    other stage's curve B must meet B(y0 + sense * s) = x0 + sense * s. Both cases reduce to B(t) - t = x0 - y0,
    and B(t) - t falls steadily as t grows, since B is an inverting transfer curve.
    """
    xs, ys = _curve(other)
    lead = [y - x for x, y in zip(xs, ys)]
    for index in range(1, len(lead)):  # the solver's noise must not turn B(t) - t back up
        lead[index] = min(lead[index], lead[index - 1])
    rising = [-value for value in lead]
    margins = [sense * (_solve(xs, lead, rising, x0 - y0) - y0) for x0, y0 in sorted(holder, reverse=sense > 0)]

    # From the held end the margin first reaches 0 at the stable point and falls below 0 again at the metastable
    # one. Beyond that the holder's points belong to the other state, and on a curve of low gain they can read
    # more than the held state's own square. Without a metastable point the loop has one state, midway, and
    # holds neither level.
    start = next((index for index, margin in enumerate(margins) if margin >= 0), None)
    if start is None:
        return max(margins)
    end = next((index for index in range(start, len(margins)) if margins[index] < 0), None)
    return 0.0 if end is None else max(margins[start:end])


def _solve(xs, lead, rising, target):
    """t where B(t) - t = target, with B held at its end values outside the sweep. rising is lead negated."""
    if target >= lead[0]:
        return xs[0] - (target - lead[0])
    if target <= lead[-1]:
        return xs[-1] + (lead[-1] - target)
    index = bisect.bisect_left(rising, -target)
    x0, x1, g0, g1 = xs[index - 1], xs[index], lead[index - 1], lead[index]
    return x0 if g1 == g0 else x0 + (target - g0) * (x1 - x0) / (g1 - g0)


def keep_margins(sweep):
    """(keep 0, keep 1) in V of a loop of two cells switching on this input, each stage on the branch it holds."""
    return keep_margin(sweep.down, sweep.up, +1), keep_margin(sweep.up, sweep.down, -1)


# RING

RING_FIGURES = ("ring_khz", "ring_start_mv", "readout_start_mv")
RING_UNDECIDED = re.compile(r"^ring at \S+ V: undecided\b", re.M)
RING_VERDICT = re.compile(r"^ring: no start at the corner's VDD$|" + RING_UNDECIDED.pattern, re.M)
READOUT_VERDICT = re.compile(r"^read-out: (none, nothing reads r3|X does not follow at the corner's VDD|undecided\b)",
                             re.M)
RING_STEP = re.compile(r"^ring at (\S+) V: starts, period (\S+) s", re.M)


def ring_figures(log, where):
    """{figure: value} that the ring search printed into an ngspice log.

    A ring that does not start at the corner's VDD, or whose search is undecided, prints no ring_start_mv, and
    says so, and so does a read-out whose X does not follow, whose search is undecided or that is not built. A log
    that lacks a figure and its reason, or with a figure that is not one number, fails.
    """
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in RING_FIGURES:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{where}: {name} is not a number: {line.strip()!r}") from None
        if name in found or not math.isfinite(number):
            raise BenchError(f"{where}: {name} is printed twice or is not finite: {line.strip()!r}")
        found[name] = number
    if "ring_start_mv" not in found and not RING_VERDICT.search(log):
        raise BenchError(f"{where}: the ring search printed neither ring_start_mv nor a reason for its absence")
    if "readout_start_mv" not in found and not READOUT_VERDICT.search(log):
        raise BenchError(f"{where}: the ring search printed neither readout_start_mv nor a reason for its absence")
    return found


def ring_steps(log):
    """{supply in V: period in s} of every supply at which the ring search found the ring to start."""
    return {float(supply): float(period) for supply, period in RING_STEP.findall(log)}


def read_wave(path, where):
    """(time, voltage) pairs of a waveform that wrdata wrote."""
    points = [tuple(row) for row in wrdata_rows(path, ("time", "voltage"), where, "waveform")]
    if len(points) < 2:
        raise BenchError(f"{where}: {path} holds {len(points)} points, not a waveform")
    return points


def ring_runs(points, supply):
    """(started, period in s) of a ring's output: each of its last three periods swings through 10% and 90% of
    the supply, and the last of them ends within two periods of the waveform's end. The period is None with
    fewer than four rising crossings of half the supply."""
    rises = _rises(points, supply / 2)
    if len(rises) < 4:
        return False, None
    first, *_, last = rises[-4:]
    period = (last - first) / 3
    if not _swings(points, rises[-4:], supply):
        return False, period
    return points[-1][0] - last <= 2 * period, period


# RING DECKS

SHIFTER = "ls_lh_1"
BUFFER = "st_inv_1"
SUPPLIES = {"0", "vgnd", "vpwr", "vring", "vddh", "vtap"}


def instances(text):
    """(name, nodes, cell) of each subcircuit instance of a deck, in lower case. Every cell here has its inputs
    first and its output last, around VGND, VNB, VPB and VPWR."""
    found = []
    for line in text.lower().splitlines():
        fields = line.split()
        if len(fields) >= 7 and fields[0].startswith("x"):
            found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def ring_tap_misses(text):
    """Lines naming each way a ring deck breaks the block's read-out: a shifter gate on a ring node, no shifter
    reading r3 through two st_inv_1 in series (A_N from the first, A from the second), or side inputs of the ring
    stages that are not all on one enable net."""
    placed = instances(text)
    stages = [(name, nodes) for name, nodes, _ in placed if re.fullmatch(r"xr\d+", name)]
    if not stages:
        return ["no ring stages xr1, xr2, ... in the deck"]
    ring = {nodes[-1] for _, nodes in stages}
    misses = []
    for name, nodes, cell in placed:
        if cell == SHIFTER:
            for pin, node in zip(("A", "A_N"), nodes[:2]):
                if node in ring:
                    misses.append(f"{name} takes {pin} on ring node {node}")

    buffers = [(nodes[0], nodes[-1]) for name, nodes, cell in placed
               if cell == BUFFER and len(nodes) == 6 and not re.fullmatch(r"xr\d+", name)]
    pairs = {(second, first) for start, first in buffers if start == "r3"
             for middle, second in buffers if middle == first}
    if not any(cell == SHIFTER and tuple(nodes[:2]) in pairs for _, nodes, cell in placed):
        misses.append("no ls_lh_1 reads r3 through two st_inv_1 in series, A_N from the first and A from the second")

    sides = {node for _, nodes in stages for node in nodes[1:-5]}
    if sides and (len(sides) > 1 or sides & SUPPLIES):
        misses.append(f"the ring stages' side inputs are on {', '.join(sorted(sides))}, not on one enable net")
    return misses


def readout_runs(points, ring_period, vddh, rate=0.10):
    """Whether ls_lh_1's X follows a ring of ring_period: each of its periods in the waveform's second half swings
    through 10% and 90% of vddh and lies within rate of the ring's period, there are at least three, and the last
    ends within two ring periods of the waveform's end."""
    second = points[-1][0] / 2
    rises = [rise for rise in _rises(points, vddh / 2) if rise > second]
    if not ring_period or len(rises) < 4:
        return False
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    return (_swings(points, rises, vddh) and all(abs(period - ring_period) <= rate * ring_period for period in periods)
            and points[-1][0] - rises[-1] <= 2 * ring_period)


def _rises(points, middle):
    return [t0 + (middle - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if v0 < middle <= v1]


def _swings(points, rises, supply):
    """Whether each period between the rises reaches 10% and 90% of the supply."""
    for start, end in zip(rises, rises[1:]):
        inside = [v for t, v in points if start <= t <= end]
        if min(inside) > 0.1 * supply or max(inside) < 0.9 * supply:
            return False
    return True


# FIGURES

def cell_inputs(cell, root="."):
    try:
        return list(load_cell(cell, root).inputs)
    except CircuitError as error:
        raise BenchError(str(error)) from None


def sweeps(folder, cell, inputs, vdd, together):
    """{input: Sweep} read from CELL.INPUT.dat in folder, with ALL for the sweep of every input at once."""
    names = list(inputs) + ([ALL] if together and len(inputs) > 1 else [])
    return {name: read_sweep(Path(folder) / f"{cell}.{name}.dat", vdd, f"{cell}, input {name}") for name in names}


def figures(folder, cell, inputs, vdd):
    """{figure: value} of one cell's bench, in mV."""
    found = sweeps(folder, cell, inputs, vdd, together=True)
    tripped = {name: trips(sweep, vdd, f"{cell}, input {name}") for name, sweep in found.items()}
    single = {name: trip for name, trip in tripped.items() if name != ALL}
    result = {}
    for name, trip in single.items():
        result[f"vt_plus_{name.lower()}_mv"] = 1e3 * trip.plus
        result[f"vt_minus_{name.lower()}_mv"] = 1e3 * trip.minus
    result["hysteresis_mv"] = 1e3 * least_hysteresis(single)[1]
    result["centre_error_mv"] = 1e3 * worst_centre(single, vdd)[1]
    if ALL in tripped:
        result["pattern_shift_mv"] = 1e3 * pattern_shift(tripped[ALL], single)
    margins = [keep_margins(found[name]) for name in single]
    result["snm_keep0_mv"] = 1e3 * min(keep0 for keep0, _ in margins)
    result["snm_keep1_mv"] = 1e3 * min(keep1 for _, keep1 in margins)
    return result


def hysteresis_figures(folder, cells, vdd, root="."):
    """{CELL_hysteresis_mv: value} of several cells swept in one session (the mismatch bench)."""
    result = {}
    for cell in cells:
        inputs = cell_inputs(cell, root)
        found = sweeps(folder, cell, inputs, vdd, together=False)
        tripped = {name: trips(sweep, vdd, f"{cell}, input {name}") for name, sweep in found.items()}
        result[f"{cell}_hysteresis_mv"] = 1e3 * least_hysteresis(tripped)[1]
    return result


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a bench's post script")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stcells.bench",
                                     description="Print a bench's DC figures from the sweeps its deck wrote.")
    parser.add_argument("cells", nargs="+", help="cells swept in the run")
    parser.add_argument("--hysteresis", action="store_true", help="only each cell's least hysteresis, named after it")
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or environment("SIGNOFF_DIR")
        vdd = args.vdd if args.vdd is not None else float(environment("SIGNOFF_VDD"))
        if args.hysteresis:
            result = hysteresis_figures(folder, args.cells, vdd)
        elif len(args.cells) != 1:
            raise BenchError("the figures of a cell's own bench are printed for one cell at a time")
        else:
            result = figures(folder, args.cells[0], cell_inputs(args.cells[0]), vdd)
    except (BenchError, ValueError) as error:
        sys.exit(f"stcells.bench: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
