"""Second methods of the Liberty file's leakage and internal energy of st_inv_1, at one state and one table point."""

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stcells import characterise, liberty, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIB = ROOT / "build" / "lib" / "stcells__tt_025C_0v50.lib"
WORK = ROOT / "build" / "liberty_methods"

CELL = "st_inv_1"
INPUT = "A"
OUTPUT = "Y"
NODES = {INPUT: "a", OUTPUT: "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
STATE = "!A"

LIMIT = 0.10  # each figure against the Liberty value, as a share of it

# TRANSIENT
RAMP_SHARE = 0.6  # a straight ramp crosses 20% to 80% in this share of its full time
START_RAMPS = 0.1  # the ramp begins after this many of its own lengths at the input's first level
RAMP_STEPS = 200  # the time step is at most the ramp over this
STOP_STEPS = 20000  # or the run's length over this, if longer, so that a run of a fast ramp stays small
FIRST_STOP = 100  # ramps, the first run's length, doubled on each further run
RUNS = 7
START_SHARE = 0.1  # the output must start within this share of VDD from its first rail
SETTLE_SHARE = 0.01  # and has settled once it stays within this share of VDD from the other

# At 0.5 V the cell's inner nodes go on recovering through subthreshold devices for tens of us after the output
# has settled, and what the supply draws above leakage meanwhile is a fifth of the middle point's fall energy. So
# the window runs on from the output's settling, doubled, until two doublings in a row each move the energy by less
# than this share. One quiet doubling is not enough, as the first ones add little time against a tail that slow.
CONVERGED = 0.01
QUIET_DOUBLINGS = 2

COLUMNS = ("time", "v(y)", "i(vpwr)")


class MethodError(Exception):
    pass


class ShortRun(MethodError):
    """The run ended before the output crossed, settled or its energy stopped moving."""


# COMPARISON

def difference(figure, reference, where):
    """(figure - reference) / reference. A reference of zero or none leaves nothing to compare against."""
    if not math.isfinite(figure) or not math.isfinite(reference) or reference == 0:
        raise MethodError(f"{where}: cannot compare {figure:.6g} with the Liberty value {reference:.6g}")
    return (figure - reference) / reference


# WAVES

def read_wave(path, columns=COLUMNS):
    """(times, {column: values}) of a wrdata file with one time column and the named vectors."""
    try:
        data = characterise.read_columns(path, columns)
    except characterise.CharacteriseError as error:
        raise MethodError(str(error)) from None
    return data[:, 0], {name: data[:, column] for column, name in enumerate(columns) if column}


def charge(times, current, start, stop):
    """Trapezoidal integral of current from start to stop, both taken inside the samples by interpolation."""
    if not times[0] <= start < stop <= times[-1]:
        raise MethodError(f"window {start:.4g} s to {stop:.4g} s lies outside the samples, "
                          f"{times[0]:.4g} s to {times[-1]:.4g} s")
    inside = (times > start) & (times < stop)
    span = np.concatenate(([start], times[inside], [stop]))
    values = np.concatenate(([np.interp(start, times, current)], current[inside], [np.interp(stop, times, current)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(span)))


def crossing(times, wave, level, rising, after):
    """First time after `after` at which wave passes level in the given direction, interpolated, or None."""
    beyond = wave >= level if rising else wave <= level
    for index in np.flatnonzero(beyond[1:] & ~beyond[:-1]) + 1:
        if times[index] <= after:
            continue
        t0, t1, v0, v1 = times[index - 1], times[index], wave[index - 1], wave[index]
        return float(max(after, t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return None


def settle_time(times, wave, rail, tolerance):
    """Time from which wave stays within tolerance of rail to the end, or None if it ends outside."""
    outside = np.flatnonzero(np.abs(wave - rail) > tolerance)
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return None
    return float(times[outside[-1] + 1])


# ENERGY

def internal_energy(times, current, vdd, start, stop, half, before, after, load, output_edge):
    """J drawn from the supply from start to stop, less leakage and, for a rising output, the load's CV2.

    current is i(vpwr), negative while the supply delivers. before and after are leakage powers in W, before
    and after the output's 50% crossing at half.
    """
    drawn = -vdd * charge(times, current, start, stop)
    leakage = before * (half - start) + after * (stop - half)
    return drawn - leakage - (load * vdd * vdd if output_edge == "rise" else 0.0)


@dataclass
class Window:
    half: float  # s, the output's 50% crossing
    settled: float  # s, where the output has settled
    settled_energy: float  # J, with the window ending there
    stop: float  # s, where the energy stopped moving
    energy: float  # J


def window_energy(times, output, current, vdd, output_edge, start, ramp_end, before, after, load):
    """Internal energy over a window from the ramp's start, past the output's settling, until it stops moving."""
    rising = output_edge == "rise"
    first_rail, last_rail = (0.0, vdd) if rising else (vdd, 0.0)
    first = float(np.interp(start, times, output))
    if abs(first - first_rail) > START_SHARE * vdd:
        raise MethodError(f"the output should {output_edge} but starts at {first:.4g} V")

    half = crossing(times, output, vdd / 2, rising, start)
    if half is None:
        raise ShortRun(f"the output never crosses {vdd / 2:.4g} V going {output_edge}")
    settled = settle_time(times, output, last_rail, SETTLE_SHARE * vdd)
    if settled is None or settled < half:
        raise ShortRun(f"the output never settles within {SETTLE_SHARE:.0%} of VDD from {last_rail:g} V")

    def energy_to(stop):
        return internal_energy(times, current, vdd, start, stop, half, before, after, load, output_edge)

    stop = max(settled, ramp_end)
    settled_energy = previous = energy_to(stop)
    quiet = 0
    while start + 2 * (stop - start) <= times[-1]:
        stop = start + 2 * (stop - start)
        energy = energy_to(stop)
        quiet = quiet + 1 if abs(energy - previous) <= CONVERGED * abs(energy) else 0
        if quiet == QUIET_DOUBLINGS:
            return Window(half, settled, settled_energy, stop, energy)
        previous = energy
    raise ShortRun(f"the energy still moves by more than {CONVERGED:.0%} a doubling of the window at {stop:.4g} s")


# LIBERTY

def unquoted(value):
    return None if value is None else str(value).strip().strip('"')


@dataclass
class Point:
    slew: float  # s, 20% to 80%
    load: float  # F
    energy: float  # J
    index: tuple


def read_leakage(cell_group, state, where):
    """W of the cell's leakage_power group when state."""
    found = [group for group in cell_group.get_groups("leakage_power") if unquoted(group["when"]) == state]
    if len(found) != 1:
        raise liberty.LibertyError(f"{where}: {len(found)} leakage_power groups when {state!r}")
    try:
        return float(found[0]["value"]) * liberty.NW
    except (TypeError, ValueError):
        raise liberty.LibertyError(f"{where}: leakage_power when {state!r} has no value") from None


def read_energy(cell_group, kind, index, where):
    """The Point of table kind (rise_power or fall_power) of OUTPUT related to INPUT. index None is the middle."""
    groups = [found for pin in cell_group.get_groups("pin", OUTPUT) for found in pin.get_groups("internal_power")
              if unquoted(found["related_pin"]) == INPUT]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{where}: {len(groups)} internal_power groups of {OUTPUT} related to {INPUT}")
    slews, loads, values = liberty.table_array(groups[0], kind, where)
    values = np.atleast_2d(values)
    if values.shape != (len(slews), len(loads)):
        raise liberty.LibertyError(f"{where}: {kind} has {values.shape} values for {len(slews)} x {len(loads)} indices")
    i, j = index if index is not None else (len(slews) // 2, len(loads) // 2)
    if not (0 <= i < len(slews) and 0 <= j < len(loads)):
        raise liberty.LibertyError(f"{where}: {kind} has no point [{i}][{j}]")
    return Point(float(slews[i]) * liberty.NS, float(loads[j]) * liberty.PF, float(values[i, j]) * liberty.PJ, (i, j))


# DECKS

def instance(netlist):
    """The include and instance line of the cell, with VPWR and VPB on the supply vpwr."""
    text = Path(netlist).read_text()
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    ports = next((head[2:] for head in heads if len(head) > 1 and head[1] == CELL), None)
    if ports is None:
        raise MethodError(f"{netlist} has no .subckt {CELL}")
    unknown = [port for port in ports if port not in NODES]
    if unknown:
        raise MethodError(f"{netlist}: ports {' '.join(unknown)} are not pins of {CELL}")
    return f".include {Path(netlist).resolve()}\nxdut {' '.join(NODES[port] for port in ports)} {CELL}\n"


def op_deck(corner, netlist, state):
    level = "0" if state.startswith("!") else "{vdd}"
    body = instance(netlist) + "\n".join([
        "vpwr vpwr 0 {vdd}", f"va a 0 {level}",
        ".control", "op", "let supply = i(vpwr)", "let output = v(y)", "print supply", "print output", ".endc"])
    return f"* {CELL} operating point when {state} at {corner.name}\n{spice.header(corner)}{body}\n.end\n"


def transient_deck(corner, netlist, input_edge, slew, load, stop):
    ramp = slew / RAMP_SHARE
    start = START_RAMPS * ramp
    low, high = ("0", "{vdd}") if input_edge == "rise" else ("{vdd}", "0")
    step = max(ramp / RAMP_STEPS, stop / STOP_STEPS)
    body = instance(netlist) + "\n".join([
        "vpwr vpwr 0 {vdd}", f"va a 0 pwl(0 {low} {start:.9g} {low} {start + ramp:.9g} {high})",
        f"cload y 0 {load:.9g}",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
        "wrdata wave.txt v(y) i(vpwr)", ".endc"])
    return f"* {CELL}, input {input_edge} over {slew:.4g} s into {load:.4g} F at {corner.name}\n" \
           f"{spice.header(corner)}{body}\n.end\n"


# RUNS

def leakage(simulator, corner, netlist, state):
    """W drawn from VPWR and VPB together at the DC operating point of state."""
    found = simulator.run(f"{CELL}_{corner.name}_op_{state.replace('!', 'not_')}", op_deck(corner, netlist, state),
                          needs=("supply", "output"))
    high = state.startswith("!")
    if abs(found["output"] - (corner.vdd if high else 0.0)) > START_SHARE * corner.vdd:
        raise MethodError(f"{CELL} when {state}: the operating point puts the output at {found['output']:.4g} V")
    return -corner.vdd * found["supply"]


def transient_energy(simulator, corner, netlist, output_edge, point, leakages):
    """The Window of one transient at the point, lengthened run by run until the energy has settled."""
    input_edge = "fall" if output_edge == "rise" else "rise"
    before = leakages["A" if input_edge == "fall" else "!A"]
    after = leakages["!A" if input_edge == "fall" else "A"]
    ramp = point.slew / RAMP_SHARE
    start = START_RAMPS * ramp
    stop = start + FIRST_STOP * ramp
    where = f"{CELL} at {corner.name}, {output_edge}_power"
    for run in range(RUNS):
        if run:
            stop = start + 2 * (stop - start)
        folder = simulator.folder(f"{CELL}_{corner.name}_{output_edge}_power_{run}")
        spice.run(transient_deck(corner, netlist, input_edge, point.slew, point.load, stop), folder,
                  timeout=simulator.timeout)
        times, waves = read_wave(folder / "wave.txt")
        try:
            return window_energy(times, waves["v(y)"], waves["i(vpwr)"], corner.vdd, output_edge, start,
                                 start + ramp, before, after, point.load)
        except ShortRun as error:
            reason = error
        except MethodError as error:
            raise MethodError(f"{where}: {error}") from None
    raise MethodError(f"{where}: after {RUNS} runs, the last to {stop:.4g} s: {reason}")


# CHECK

@dataclass
class Figure:
    name: str
    unit: str
    ours: float  # in the unit
    theirs: float
    note: str = ""


def check(lib, state=STATE, index=None, netlists=EXTRACTED, work=WORK, corner_name="tt_025C_0v50"):
    """Figures of the leakage when state and the rise and fall energies at the table point, with the Liberty's."""
    corner = spice.CORNERS[corner_name]
    where = str(lib)
    library_group = liberty.load(lib)
    try:
        voltage = float(library_group["nom_voltage"])
    except (TypeError, ValueError):
        voltage = math.nan
    if not abs(voltage - corner.vdd) < 1e-6:
        raise liberty.LibertyError(f"{where}: nom_voltage {voltage:g}, not the {corner.vdd:g} V of {corner.name}")
    cell_group = liberty.find_cell(library_group, CELL, where)
    theirs_leakage = read_leakage(cell_group, state, where)
    points = {edge: read_energy(cell_group, f"{edge}_power", index, where) for edge in ("rise", "fall")}
    netlist = Path(netlists) / f"{CELL}.spice"
    if not netlist.is_file():
        raise MethodError(f"no extracted netlist {netlist}")

    Path(work).mkdir(parents=True, exist_ok=True)
    root = Path(tempfile.mkdtemp(prefix=f"{corner.name}_", dir=work))
    with spice.Simulator(root) as simulator:
        states = ("!A", "A")
        leakages = dict(zip(states, simulator.map(lambda one: leakage(simulator, corner, netlist, one), states)))
        edges = ("rise", "fall")
        windows = dict(zip(edges, simulator.map(
            lambda edge: transient_energy(simulator, corner, netlist, edge, points[edge], leakages), edges)))

    figures = [Figure(f"leakage_power when {state}", "nW", leakages[state] / liberty.NW,
                      theirs_leakage / liberty.NW)]
    for edge in ("rise", "fall"):
        point, window = points[edge], windows[edge]
        i, j = point.index
        note = (f"transition {point.slew / liberty.NS:.4g} ns, load {point.load / liberty.PF:.4g} pF; window to "
                f"{window.stop * 1e6:.3g} us; to the output's settling at {window.settled * 1e6:.3g} us it reads "
                f"{window.settled_energy / liberty.PJ:.4g} pJ")
        figures.append(Figure(f"{edge}_power {OUTPUT} from {INPUT} [{i}][{j}]", "pJ", window.energy / liberty.PJ,
                              point.energy / liberty.PJ, note))
    return corner, root, figures


def report(figures, limit=LIMIT):
    """(lines, misses) of the figures beside the Liberty values."""
    lines = ["| figure | second method | Liberty | difference |", "|---|---|---|---|"]
    misses, notes = [], []
    for figure in figures:
        share = difference(figure.ours, figure.theirs, figure.name)
        lines.append(f"| {figure.name} ({figure.unit}) | {figure.ours:.6g} | {figure.theirs:.6g} | {share:+.2%} |")
        if figure.note:
            notes.append(f"{figure.name}: {figure.note}")
        if abs(share) > limit:
            misses.append(f"{figure.name}: {figure.ours:.5g} {figure.unit} against the Liberty's {figure.theirs:.5g} "
                          f"{figure.unit}, {share:+.1%} (limit {limit:.0%})")
    return lines + [""] + notes, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.liberty_methods", description=__doc__)
    parser.add_argument("--lib", default=str(LIB), help="Liberty file (default: %(default)s)")
    parser.add_argument("--when", default=STATE, choices=("!A", "A"), help="input state of the leakage")
    parser.add_argument("--point", type=int, nargs=2, metavar=("I", "J"),
                        help="table point of the energies (default: the middle)")
    parser.add_argument("--work", default=str(WORK), help="folder of the runs (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        corner, root, figures = check(Path(args.lib), args.when, args.point, work=Path(args.work))
        lines, misses = report(figures)
    except (MethodError, liberty.LibertyError, spice.SpiceError) as error:
        sys.exit(f"stcells.liberty_methods: {error}")
    print(f"{CELL} at {corner.name}, {args.lib}, runs in {root}\n")
    print("\n".join(lines))
    if misses:
        sys.exit("stcells.liberty_methods: second methods disagree with the Liberty file:\n  " + "\n  ".join(misses))
    print(f"\nsecond methods: within {LIMIT:.0%} of the Liberty file")


if __name__ == "__main__":
    main()
