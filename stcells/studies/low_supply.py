import argparse
import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stcells import bench, dc_runs, spice

COMMAND = "python -m stcells.studies.low_supply"
WORK = dc_runs.ROOT / "build" / "low_supply"
CELLS = ("st_inv_1", dc_runs.KIT["st_inv_1"])
HYSTERETIC = ("st_inv_1",)  # the kit's inverter has no feedback, so only ours is searched for hysteresis
CORNERS = dc_runs.LOW_CORNERS
POINT = dc_runs.POINT  # where the gain's second method is run

# Near the onset part of the ramp's hysteresis is lag, so the search also runs on a ramp SLOWER times slower.
# The figure keeps the benches' ramp, so that it reads as their hysteresis does.
HYSTERESIS_FLOOR = 1e-3  # V, less counts as none
HYSTERESIS_BRACKET = (0.03, 0.5)  # V
HYSTERESIS_RESOLUTION = 5e-3  # V

GAIN_BRACKET = (0.02, 0.5)  # V
GAIN_RESOLUTION = 1e-3  # V
GAIN_WINDOW = 0.05  # the slope is fitted where the output lies within this share of VDD of VDD/2
GAIN_SAMPLES = 5  # fewer samples in the window leave the slope undecided

# At 71 mV and tt the gain reads the same at 0.01 Hz and 1 Hz, 4% lower at 100 Hz and 88% lower at 10 kHz, so at
# 1 Hz the output node's capacitance plays no part.
SMALL_SIGNAL_FREQUENCY = 1.0  # Hz
GAIN_LIMIT = 0.10  # the ramp's gain against the small-signal gain, as a share of the latter


class StudyError(Exception):
    pass


# SEARCH

@dataclass(frozen=True)
class Search:
    holds: float  # V, the lowest supply found to hold
    fails: float  # V, the highest supply found not to
    figures: dict  # {supply in V: figure} of every supply measured


def lowest_supply(measure, holds, low, high, resolution, what, show=str):
    """The lowest supply on the grid low + k * resolution (and high) at which holds(measure(supply)) is true.

    The bracket is checked first: the figure must hold at high and not at low. measure takes a supply in V.
    """
    if not 0 < low < high or resolution <= 0:
        raise StudyError(f"{what}: a bracket of {low:g} to {high:g} V by {resolution:g} V cannot be searched")
    figures = {}

    def verdict(supply):
        figures[supply] = measure(supply)
        return holds(figures[supply])

    broken = []
    if not verdict(high):
        broken.append(f"it does not hold at the top, {1e3 * high:g} mV ({show(figures[high])})")
    if verdict(low):
        broken.append(f"it holds at the bottom, {1e3 * low:g} mV ({show(figures[low])})")
    if broken:
        raise StudyError(f"{what}: the bracket {1e3 * low:g} to {1e3 * high:g} mV does not hold: " + "; ".join(broken))

    steps = math.ceil(round((high - low) / resolution, 6))

    def supply(step):
        return high if step == steps else round(low + step * resolution, 9)

    bottom, top = 0, steps
    while top - bottom > 1:
        middle = (bottom + top) // 2
        if verdict(supply(middle)):
            top = middle
        else:
            bottom = middle
    return Search(supply(top), supply(bottom), figures)


def at_supply(name, vdd):
    """The corner with its supply moved to vdd, named for it."""
    base = spice.CORNERS[name]
    return dataclasses.replace(base, name=f"{base.process}_{base.temp:03.0f}C_{1e3 * vdd:g}mV", vdd=vdd)


# HYSTERESIS

def has_hysteresis(trips, floor=HYSTERESIS_FLOOR):
    # Rounded to 1 nV, far below the measures' printed digits, so that two levels 1 mV apart sit on the floor
    return round(trips.hysteresis, 9) >= floor


def show_trips(trips):
    return (f"VT+ {1e3 * trips.plus:.3f} mV, VT- {1e3 * trips.minus:.3f} mV, "
            f"hysteresis {1e3 * trips.hysteresis:.3f} mV")


def hysteresis_search(simulator, cell, name, bracket=HYSTERESIS_BRACKET, resolution=HYSTERESIS_RESOLUTION,
                      ramp=spice.RAMP):
    dut = dc_runs.dut(cell)

    def measure(vdd):
        corner = at_supply(name, vdd)
        return bench.Trips(*spice.trip_points(simulator, f"{cell}_{corner.name}_hysteresis_{ramp:g}s", corner, dut,
                                              ramp=ramp))

    return lowest_supply(measure, has_hysteresis, *bracket, resolution,
                         f"{cell} at {name}, hysteresis of {1e3 * HYSTERESIS_FLOOR:g} mV", show_trips)


# GAIN

@dataclass(frozen=True)
class Reading:
    gain: float | None  # |dVO/dVI| at the crossing, None where the output never falls through VDD/2
    level: float | None  # V, the input where the output falls through VDD/2 on the up ramp
    samples: int  # in the fit
    path: Path
    snap: bool = False  # the output jumped across the window, and gain is a lower bound


def reaches_unity(reading):
    # Without a fall through VDD/2 an inverter's output stays on one side of it, swinging less than VDD/2 for the
    # input's VDD, so it cannot restore a level there. Such a supply counts as one without unity gain.
    return reading.gain is not None and reading.gain >= 1


def gain_text(reading):
    if reading.gain is None:
        return "no crossing"
    return f"at least {reading.gain:.4g}, a snap" if reading.snap else f"{reading.gain:.4f}"


def show_reading(reading):
    return gain_text(reading) if reading.gain is None else f"gain {gain_text(reading)}"


def first_fall(points, level):
    """Index of the last point before the output first falls through level, or None."""
    for index, ((_, y0), (_, y1)) in enumerate(zip(points, points[1:])):
        if y0 >= level > y1:
            return index
    return None


def window(points, index, level, band):
    """The run of points around the fall after points[index] whose outputs stay within band of level."""
    start = end = index + 1
    while start > 0 and abs(points[start - 1][1] - level) <= band:
        start -= 1
    while end < len(points) and abs(points[end][1] - level) <= band:
        end += 1
    return points[start:end]


def snap_bound(points, index, level, band):
    """The least mean gain across the window, from the last point above it to the first below, or None."""
    above = [point for point in points[:index + 1] if point[1] > level + band]
    below = [point for point in points[index + 1:] if point[1] < level - band]
    if not above or not below or below[0][0] <= above[-1][0]:
        return None
    (x0, y0), (x1, y1) = above[-1], below[0]
    return (y0 - y1) / (x1 - x0)


def read_gain(path, vdd, where, band=GAIN_WINDOW):
    """The gain where the up ramp's output falls through VDD/2, by least squares over the samples within band * VDD
    of VDD/2."""
    half = vdd / 2
    points = bench.read_sweep(path, vdd, where).up
    index = first_fall(points, half)
    if index is None:
        return Reading(None, None, 0, Path(path))
    level = bench.crossing(points, half, True, where)
    near = window(points, index, half, band * vdd)
    inputs = np.array([x for x, _ in near])
    if len(near) >= GAIN_SAMPLES and np.ptp(inputs) > 0:
        slope = np.polyfit(inputs, np.array([y for _, y in near]), 1)[0]
        return Reading(abs(float(slope)), level, len(near), Path(path))

    # Above the hysteresis supply the up ramp snaps, and the simulator leaves few samples within the window
    bound = snap_bound(points, index, half, band * vdd)
    if bound is not None and bound >= 1:
        return Reading(bound, level, len(near), Path(path), snap=True)
    raise StudyError(f"{where}: {path} holds {len(near)} samples within {band:.0%} of VDD of VDD/2, too few to fit "
                     f"a slope, and the output does not snap across them")


def gain_ramp(simulator, cell, corner):
    """The gain reading of one slow ramp, as the benches write it."""
    folder = simulator.folder(f"{cell}_{corner.name}_gain")
    body = spice.ramp_body(dc_runs.dut(cell), outputs=()) + "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata ramp.dat v(a) v(y)", ".endc"]) + "\n"
    text = spice.deck(f"{cell}, slow ramp for the gain", corner, body)
    simulator.pool.submit(spice.run, text, folder, (), spice.INIT, simulator.timeout).result()
    return read_gain(folder / "ramp.dat", corner.vdd, f"{cell} at {corner.name}")


def gain_search(simulator, cell, name, bracket=GAIN_BRACKET, resolution=GAIN_RESOLUTION):
    return lowest_supply(lambda vdd: gain_ramp(simulator, cell, at_supply(name, vdd)), reaches_unity, *bracket,
                         resolution, f"{cell} at {name}, gain of 1 at VDD/2", show_reading)


# SECOND METHOD

@dataclass(frozen=True)
class SecondMethod:
    cell: str
    corner: str
    vdd: float  # V
    level: float  # V, the input held where the ramp's output crossed VDD/2
    output: float  # V, the operating point's output
    ramp_gain: float
    small_signal_gain: float


def small_signal_gain(simulator, cell, corner, level, frequency=SMALL_SIGNAL_FREQUENCY):
    """(output level in V, |v(y)/v(a)|) at the operating point with the input held at level."""
    body = "\n".join([
        dc_runs.dut(cell).rstrip(), "vpwr vpwr 0 {vdd}", f"va a 0 dc {level:.9g} ac 1", ".control", "op",
        "let out_level = v(y)", "print out_level", f"ac lin 1 {frequency:g} {frequency:g}",
        "let ac_gain = mag(v(y))", "print ac_gain", ".endc"]) + "\n"
    text = spice.deck(f"{cell}, small-signal gain at {1e3 * level:.3f} mV", corner, body)
    found = simulator.run(f"{cell}_{corner.name}_small_signal", text, needs=("out_level", "ac_gain"))
    return found["out_level"], found["ac_gain"]


def second_method(simulator, search, cell, name):
    """The ramp's gain against the small-signal gain, at the unity-gain supply rounded to the mV."""
    vdd = round(search.holds, 3)
    corner = at_supply(name, vdd)
    where = f"{cell} at {corner.name}"
    ramp = search.figures.get(vdd) or gain_ramp(simulator, cell, corner)
    if ramp.gain is None or ramp.snap:
        raise StudyError(f"{where}: the ramp reads {gain_text(ramp)}, so there is no gain to hold the input for")

    # .op under hsa picks one branch, so the point must have no hysteresis to have only one
    trips = bench.Trips(*spice.trip_points(simulator, f"{cell}_{corner.name}_unique", corner, dc_runs.dut(cell)))
    if has_hysteresis(trips):
        raise StudyError(f"{where}: {show_trips(trips)}, so the operating point is not unique")
    output, gain = small_signal_gain(simulator, cell, corner, ramp.level)
    return SecondMethod(cell, name, vdd, ramp.level, output, ramp.gain, gain)


def gain_misses(ramp_gain, small_signal_gain, limit=GAIN_LIMIT):
    return dc_runs.share_misses(ramp_gain, small_signal_gain, limit,
                                lambda share: f"gain: the ramp's {ramp_gain:.4f} lies {share:+.1%} from the "
                                              f"small-signal {small_signal_gain:.4f} (limit {limit:.0%})",
                                f"gain: cannot compare the ramp's {ramp_gain} with the small-signal "
                                f"{small_signal_gain}")


def second_misses(point, band=GAIN_WINDOW):
    misses = gain_misses(point.ramp_gain, point.small_signal_gain)
    if abs(point.output - point.vdd / 2) > band * point.vdd:
        misses.append(f"operating point: the output sits at {1e3 * point.output:.3f} mV, outside the ramp's fit "
                      f"window of {1e3 * point.vdd / 2:g} +- {1e3 * band * point.vdd:.3g} mV")
    return misses


# STUDY

@dataclass(frozen=True)
class Study:
    searches: dict  # {(cell, corner, figure): Search}, figure "hysteresis", "slower" (its ramp) or "gain"
    failures: dict  # {(cell, corner, figure): message}, figure also "second method"
    second: SecondMethod | None
    seconds: float
    jobs: int


def measure(work=WORK, jobs=None):
    """Every search at once, and the second method as soon as its search has found the unity-gain supply."""
    start = time.monotonic()
    work = dc_runs.fresh(Path(work))
    tasks = [(cell, name, figure) for cell in HYSTERETIC for name in CORNERS for figure in ("hysteresis", "slower")]
    tasks += [(cell, name, "gain") for cell in CELLS for name in CORNERS]
    searches, failures, second = {}, {}, []

    with spice.Simulator(work / "runs", jobs) as simulator:
        def one(task):
            cell, name, figure = task
            try:
                if figure == "gain":
                    searches[task] = gain_search(simulator, cell, name)
                else:
                    ramp = spice.RAMP * (dc_runs.SLOWER if figure == "slower" else 1)
                    searches[task] = hysteresis_search(simulator, cell, name, ramp=ramp)
            except (spice.SpiceError, bench.BenchError, StudyError) as error:
                failures[task] = str(error)
                return
            if (cell, name, figure) == (*POINT, "gain"):
                try:
                    second.append(second_method(simulator, searches[task], cell, name))
                except (spice.SpiceError, bench.BenchError, StudyError) as error:
                    failures[cell, name, "second method"] = str(error)

        simulator.map(one, tasks)
        jobs = simulator.jobs
    return Study(searches, failures, second[0] if second else None, time.monotonic() - start, jobs)


def problems(study):
    """Every failure and every miss of the second method, each a line."""
    lines = [f"{cell} at {name}, {figure}: {message}" for (cell, name, figure), message in study.failures.items()]
    if study.second is not None:
        lines += second_misses(study.second)
    elif not any((*POINT, figure) in study.failures for figure in ("gain", "second method")):
        lines.append(f"{POINT[0]} at {POINT[1]}: the second method did not run")
    return lines


# REPORT

def mv(value):
    return f"{1e3 * value:g}"


def hysteresis_cells(study, cell, name):
    task = (cell, name, "hysteresis")
    if cell not in HYSTERETIC:
        return ["not searched"] * 4
    slower = study.searches.get((cell, name, "slower"))
    if task not in study.searches:
        return ["failed"] * 3 + [mv(slower.holds) if slower else "failed"]
    found = study.searches[task]
    return [mv(found.holds), f"{1e3 * found.figures[found.holds].hysteresis:.2f}",
            f"{1e3 * found.figures[found.fails].hysteresis:.3f} at {mv(found.fails)} mV",
            mv(slower.holds) if slower else "failed"]


def gain_cells(study, cell, name):
    task = (cell, name, "gain")
    if task not in study.searches:
        return ["failed"] * 3
    found = study.searches[task]
    return [mv(found.holds), gain_text(found.figures[found.holds]),
            f"{gain_text(found.figures[found.fails])} at {mv(found.fails)} mV"]


def table(study):
    header = ["cell", "corner", "lowest VDD with hysteresis (mV)", "hysteresis there (mV)",
              "hysteresis just below (mV)", f"the same on a ramp {dc_runs.SLOWER} times slower (mV)",
              "lowest VDD with unity gain (mV)", "gain there", "gain just below"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in CELLS:
        for name in CORNERS:
            lines.append("| " + " | ".join([cell, name, *hysteresis_cells(study, cell, name),
                                             *gain_cells(study, cell, name)]) + " |")
    return lines


def second_lines(point):
    if point is None:
        return []
    return ["", f"Second method: {point.cell} at {point.corner} and {mv(point.vdd)} mV, the input held at "
                f"{1e3 * point.level:.3f} mV, where the ramp's output fell through VDD/2",
            "", "| method | gain |", "|---|---|",
            f"| slope of the up ramp, output within VDD/2 +- {GAIN_WINDOW:.0%} of VDD | {point.ramp_gain:.4f} |",
            f"| .op then .ac at {SMALL_SIGNAL_FREQUENCY:g} Hz, output at {1e3 * point.output:.3f} mV | "
            f"{point.small_signal_gain:.4f} |"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The lowest supplies at which the extracted "
                                     "inverters keep hysteresis and a gain of 1 at VDD/2.")
    parser.add_argument("--work", default=str(WORK), help="folder for the runs (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="ngspice sessions at once (default: the number of cores)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    study = measure(Path(args.work), args.jobs)
    print("\n".join(table(study) + second_lines(study.second)))
    print(f"\nwall time {study.seconds:.0f} s with {study.jobs} ngspice workers")
    if found := problems(study):
        sys.exit(f"{COMMAND}:\n  " + "\n  ".join(found))


if __name__ == "__main__":
    main()
