import argparse
import datetime
import itertools
import re
import runpy
import shlex
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from stcells import spice, tech
from stcells.circuits import CircuitError, devices, load_cell, sizes_table
from stcells.pcells import DrawError

COMMAND = "python -m stcells.sizing"
CELLS = ("st_inv_1", "st_nand2_1", "st_nor2_1")
LENGTH = 0.18  # um, chosen by the channel-length study
TT = spice.CORNERS["tt_025C_0v50"]
SS = spice.CORNERS["ss_025C_0v50"]

# TARGETS
TOLERANCE = 0.010  # V, of every input's centre from VDD/2 at tt
HYSTERESIS_MIN = 0.080  # V, every input at tt and ss
HYSTERESIS_AIM = 0.100  # V, preferred where the widths allow it
SAMPLE_HYSTERESIS_MIN = 0.060  # V, every input in every mismatch sample
SAMPLES = 30
SLACK = 1e-9  # V; float rounding of a difference of trip points, far below any figure we report

# SEARCH
GRID = 100  # grid steps a um
STEPS = (16, 8, 4, 2, 1)  # grid steps of the width search, coarse to fine
EVALUATIONS = 600  # most sizes one width search may simulate
BATCH = 4  # sizes a session; fixed, so the sizes sharing a session never depend on the number of workers
MOST_FINGERS = 2  # a device
EXTRA_FINGERS = 2  # most fingers a cell may have beyond one a device


class SizingError(Exception):
    pass


# CANDIDATES

@dataclass(frozen=True)
class Candidate:
    widths: tuple  # (device, um of one finger) pairs
    trips: tuple  # (input, VT+, VT-) for every input
    target: float

    def trip(self, pin):
        return next((up, down) for name, up, down in self.trips if name == pin)

    @property
    def errors(self):
        return [((up + down) / 2 - self.target) for _, up, down in self.trips]

    @property
    def error(self):
        """The centre error of the input furthest from the target, with its sign."""
        return max(self.errors, key=abs)

    @property
    def centre(self):
        return self.target + self.error

    @property
    def hysteresis(self):
        return min(up - down for _, up, down in self.trips)

    @property
    def centred(self):
        return abs(self.error) <= TOLERANCE + SLACK


def short(hysteresis, limit):
    return hysteresis < limit - SLACK


def rank(candidate, aim=HYSTERESIS_AIM):
    """Centred first, then 80 mV kept, then the aim met, then the nearer centre, then the wider hysteresis."""
    hysteresis = candidate.hysteresis
    return (not candidate.centred, short(hysteresis, HYSTERESIS_MIN), short(hysteresis, aim), abs(candidate.error),
            -hysteresis)


def best(candidates, aim=HYSTERESIS_AIM):
    return min(candidates, key=lambda candidate: rank(candidate, aim))


# WIDTH SEARCH

@dataclass(frozen=True)
class Search:
    best: Candidate
    tried: int
    stopped: bool  # by the count of EVALUATIONS, before the finest step had settled


def neighbours(point, step, limits):
    found = []
    for index, (low, high) in enumerate(limits):
        for sign in (1, -1):
            units = min(max(point[index] + sign * step, low), high)
            if units != point[index]:
                found.append(point[:index] + (units,) + point[index + 1:])
    return list(dict.fromkeys(found))


def search(measure, widths, target, drawable=None, steps=STEPS, budget=EVALUATIONS, aim=HYSTERESIS_AIM):
    """Coordinate search for widths that centre every input's trip points on target.

    measure takes a list of {name: um} and returns, for each, {input: (VT+, VT-)} in volts. widths is
    {name: (narrowest, widest)} in grid steps, a name being a device or a group that shares one width, and the
    search starts from the narrowest of all. It assumes no
    direction: every width is tried both ways in whole grid steps, coarse to fine. A size that drawable refuses
    is never simulated, and one off the grid or the limits stops the search.
    """
    names, limits = list(widths), list(widths.values())
    tried, refused = {}, set()

    def sizes(point):
        return tuple((name, units / GRID) for name, units in zip(names, point))

    def evaluate(points):
        fresh = [point for point in dict.fromkeys(points) if point not in tried and point not in refused]
        for point in fresh:
            if not all(isinstance(units, int) and low <= units <= high for units, (low, high) in zip(point, limits)):
                raise SizingError(f"the search proposed {sizes(point)}, which cannot be drawn")
        if drawable:
            refused.update(point for point in fresh if not drawable(dict(sizes(point))))
            fresh = [point for point in fresh if point not in refused]
        if not fresh:
            return
        found = measure([dict(sizes(point)) for point in fresh])
        if len(found) != len(fresh):
            raise SizingError(f"{len(fresh)} sizes were simulated but {len(found)} came back")
        for point, trips in zip(fresh, found):
            tried[point] = Candidate(sizes(point), tuple((pin, up, down) for pin, (up, down) in trips.items()), target)

    point = tuple(low for low, _ in limits)
    evaluate([point])
    if point not in tried:
        raise SizingError(f"the narrowest sizes {dict(sizes(point))} cannot be drawn")
    stopped = False
    for step in steps:
        while True:
            moves = neighbours(point, step, limits)
            room = budget - len(tried)
            if len([move for move in moves if move not in tried and move not in refused]) > room:
                stopped = True
                break
            evaluate(moves)
            nearest = min([point, *[move for move in moves if move in tried]], key=lambda each: rank(tried[each], aim))
            if nearest == point:
                break
            point = nearest
        if stopped:
            break
    return Search(best(tried.values(), aim), len(tried), stopped)


# INPUT LEVELS

def conducts(tree, levels):
    if isinstance(tree, str):
        return bool(levels[tree])
    parts = [conducts(part, levels) for part in tree[1:]]
    return all(parts) if tree[0] == "&" else any(parts)


def side_levels(cell, pin):
    """Levels (0 or 1) of the other inputs at which pin alone switches the pull-down network, the first found
    trying 1 before 0 on each input in order."""
    others = [name for name in cell.inputs if name != pin]
    for values in itertools.product((1, 0), repeat=len(others)):
        levels = dict(zip(others, values))
        if conducts(cell.pulldown, dict(levels, **{pin: 1})) != conducts(cell.pulldown, dict(levels, **{pin: 0})):
            return levels
    raise SizingError(f"{cell.name}: no levels of the other inputs let {pin} switch the pull-down network")


# DECKS

def subcircuit(cell, entries, name):
    """The cell's schematic at {device: (um, fingers)}, as a subcircuit called name."""
    text = spice.subcircuit(cell, {"length": LENGTH, cell.name: sizes_table(entries)})
    return re.sub(rf"(?m)^(\.SUBCKT|\.ENDS) {cell.name}\b", rf"\1 {name}", text)


def instance(cell, pin, name, subckt, output):
    levels = side_levels(cell, pin)
    nodes = ["a" if each == pin else ("vpwr" if levels[each] else "0") for each in cell.inputs]
    return f"{name} {' '.join(nodes)} 0 0 vpwr vpwr {output} {subckt}"


def batch_body(cell, batch):
    """One ramp driving every input of every size in batch (a list of {device: (um, fingers)})."""
    parts, outputs = [], []
    for index, entries in enumerate(batch):
        subckt = f"{cell.name}_s{index}"
        parts.append(subcircuit(cell, entries, subckt))
        for pin in cell.inputs:
            label = f"{index}_{pin.lower()}"
            parts.append(instance(cell, pin, f"x{label}", subckt, f"y{label}") + "\n")
            outputs.append((f"_{label}", f"y{label}"))
    return spice.ramp_body("".join(parts), outputs=outputs)


def trips_of(cell, found, index):
    return {pin: (found[f"vt_up_{index}_{pin.lower()}"], found[f"vt_down_{index}_{pin.lower()}"]) for pin in cell.inputs}


def simulate(simulator, cell, batch, corner, name, seed=None):
    """{input: (VT+, VT-)} of every size in batch, from one ngspice session."""
    text = spice.deck(name, corner, batch_body(cell, batch), seed)
    needs = [f"vt_{edge}_{index}_{pin.lower()}" for index in range(len(batch)) for pin in cell.inputs
             for edge in ("up", "down")]
    try:
        found = simulator.run(name, text, needs=needs)
    except spice.SpiceError as error:
        measure = re.search(r"measure (vt_(?:up|down))_(\d+)_(\w+)", str(error))
        where = f"input {measure[3].upper()} of size {measure[2]}" if measure else f"inputs {', '.join(cell.inputs)}"
        raise SizingError(f"{cell.name}, {where} at {corner.name}: {error}") from None
    return [trips_of(cell, found, index) for index in range(len(batch))]


def chunks(items, size=BATCH):
    return [items[start:start + size] for start in range(0, len(items), size)]


# LAYOUT

class Floorplan:
    """The cell's own layout generator, run in this process to tell whether sizes can be drawn and how wide."""

    lock = threading.Lock()  # the package's PCell library is shared

    def __init__(self, root, cell):
        path = Path(root) / "cells" / cell.name / "layout.py"
        if not path.is_file():
            raise SizingError(f"{cell.name}: no layout generator {path}")
        self.cell = cell
        generator = runpy.run_path(str(path))
        for function in ("build", "ties"):
            if not callable(generator.get(function)):
                raise SizingError(f"{cell.name}: {path} has no function {function}")
        self.build, self.generator_ties = generator["build"], generator["ties"]

    def ties(self, fingers):
        """Groups of devices that share one width, such as those on one diffusion, each device in exactly one."""
        groups = [tuple(group) for group in self.generator_ties(fingers)]
        names = [device.name for device in devices(self.cell)]
        listed = [name for group in groups for name in group]
        if sorted(listed) != sorted(names):
            raise SizingError(f"{self.cell.name}: the floorplan's ties {groups} do not hold each device once")
        return groups

    def sites(self, entries, length=LENGTH):
        """Width in sites of the cell drawn at {device: (um, fingers)}, or the reason it cannot be drawn."""
        sizes = {"length": length, self.cell.name: sizes_table(entries)}
        with self.lock:
            try:
                frame = self.build(sizes)
                frame.check_lvtn()
            except (DrawError, CircuitError) as error:
                reason = str(error)
                return reason if reason.startswith(f"{self.cell.name}: ") else f"{self.cell.name}: {reason}"
        return frame.sites


def finger_counts(cell):
    """Every finger count a device up to MOST_FINGERS, with at most EXTRA_FINGERS beyond one a device."""
    names = [device.name for device in devices(cell)]
    found = []
    for extra in range(EXTRA_FINGERS + 1):
        for chosen in itertools.combinations_with_replacement(names, extra):
            counts = {name: 1 + chosen.count(name) for name in names}
            if max(counts.values()) <= MOST_FINGERS and counts not in found:
                found.append(counts)
    return found


def limits(cell, groups=None):
    """{device: (narrowest, widest)} one finger may be, in grid steps. With groups of devices that share a width,
    {"N0_A=N1_A": ...} for each group instead, within the limits of all its devices."""
    kinds = {tech.NFET: "nfet", tech.PFET: "pfet"}
    single = {device.name: (round(tech.MIN_WIDTH * GRID), round(tech.FINGER_LIMIT[kinds[device.model]] * GRID))
              for device in devices(cell)}
    if groups is None:
        return single
    found = {}
    for group in groups:
        low, high = max(single[name][0] for name in group), min(single[name][1] for name in group)
        if low > high:
            raise SizingError(f"{cell.name}: no width fits every device of {'='.join(group)}")
        found["=".join(group)] = (low, high)
    return found


def expand(widths):
    """{device: um} from the widths of groups that share them."""
    return {name: width for key, width in dict(widths).items() for name in key.split("=")}


# ONE CELL

@dataclass(frozen=True)
class Option:
    fingers: dict  # device: count
    sites: int
    search: Search
    ss: dict  # input: (VT+, VT-), or empty where the tt figures already fail
    samples: dict  # seed: {input: (VT+, VT-)}, or empty

    @property
    def entries(self):
        return {name: (width, self.fingers[name]) for name, width in sorted(expand(self.search.best.widths).items())}

    @property
    def least_ss(self):
        return min(up - down for up, down in self.ss.values()) if self.ss else None

    @property
    def least_sample(self):
        """(seed, input, hysteresis) of the narrowest input of the worst sample."""
        return least_sample(self.samples) if self.samples else None

    def misses(self):
        """What the option misses, each with its figure."""
        found, lines = self.search.best, []
        if not found.centred:
            lines.append(f"the centre is {abs(found.error) * 1e3:.1f} mV from 250 mV, "
                         f"{(abs(found.error) - TOLERANCE) * 1e3:.1f} mV past the 10 mV allowed")
        if short(found.hysteresis, HYSTERESIS_MIN):
            lines.append(f"the hysteresis at tt is {found.hysteresis * 1e3:.1f} mV, "
                         f"{(HYSTERESIS_MIN - found.hysteresis) * 1e3:.1f} mV under 80 mV")
        if self.ss and short(self.least_ss, HYSTERESIS_MIN):
            lines.append(f"the hysteresis at ss is {self.least_ss * 1e3:.1f} mV, "
                         f"{(HYSTERESIS_MIN - self.least_ss) * 1e3:.1f} mV under 80 mV")
        if self.samples:
            seed, pin, least = self.least_sample
            if short(least, SAMPLE_HYSTERESIS_MIN):
                lines.append(f"mismatch sample {seed} keeps {least * 1e3:.1f} mV on input {pin}, "
                             f"{(SAMPLE_HYSTERESIS_MIN - least) * 1e3:.1f} mV under 60 mV")
        if self.search.stopped:
            lines.append(f"the width search stopped at its count of {EVALUATIONS} sizes")
        return lines


def least_sample(samples):
    """(seed, input, VT+ - VT-) of the narrowest hysteresis over samples {seed: {input: (VT+, VT-)}}."""
    if not samples:
        raise SizingError("no mismatch samples to judge")
    return min(((seed, pin, up - down) for seed, trips in samples.items() for pin, (up, down) in trips.items()),
               key=lambda each: each[2])


def seeds(count):
    return range(1, count + 1)


def size_option(simulator, cell, floorplan, fingers, sites, samples):
    def entries(widths):
        return {name: (width, fingers[name]) for name, width in expand(widths).items()}

    def drawable(widths):
        return floorplan.sites(entries(widths)) == sites

    def measure(batch):
        parts = chunks([entries(widths) for widths in batch])
        found = simulator.map(lambda part: simulate(simulator, cell, part, TT, f"{cell.name}_search"), parts)
        return [trips for part in found for trips in part]

    found = search(measure, limits(cell, floorplan.ties(fingers)), TT.vdd / 2, drawable)
    option = Option(fingers, sites, found, {}, {})
    if not found.best.centred or short(found.best.hysteresis, HYSTERESIS_MIN):
        return option
    entries = option.entries
    tasks = [lambda: simulate(simulator, cell, [entries], SS, f"{cell.name}_ss")[0]]
    tasks += [lambda seed=seed: simulate(simulator, cell, [entries], TT, f"{cell.name}_sample{seed}", seed)[0]
              for seed in seeds(samples)]
    ss, *spread = simulator.map(lambda task: task(), tasks)
    return Option(fingers, sites, found, ss, dict(zip(seeds(samples), spread)))


@dataclass(frozen=True)
class Result:
    cell: str
    chosen: Option
    options: list  # every option simulated, in the order of their sites
    drawable: list  # (fingers, sites) of every finger count the floorplan draws
    refused: list  # the floorplan's reason for every finger count it cannot draw
    met: bool


def pick(options):
    """The best ranked of the options that meet every target, or None."""
    passing = [option for option in options if option.ss and not option.misses()]
    return min(passing, key=lambda option: rank(option.search.best)) if passing else None


def size_cell(simulator, root, name, samples):
    cell = load_cell(name, root)
    floorplan = Floorplan(root, cell)
    narrowest = {name: low / GRID for name, (low, _) in limits(cell).items()}
    groups, refused = {}, []
    for fingers in finger_counts(cell):
        sites = floorplan.sites({name: (narrowest[name], fingers[name]) for name in fingers})
        if isinstance(sites, str):
            refused.append(sites)
        else:
            groups.setdefault(sites, []).append(fingers)
    drawable = [(fingers, sites) for sites in sorted(groups) for fingers in groups[sites]]
    if not groups:
        raise SizingError(f"{name}: its floorplan draws none of the finger counts tried")

    options = []
    for sites in sorted(groups):
        found = simulator.map(lambda fingers: size_option(simulator, cell, floorplan, fingers, sites, samples),
                              groups[sites])
        options += found
        chosen = pick(found)
        if chosen:
            return Result(name, chosen, options, drawable, refused, True)
    chosen = min(options, key=lambda option: (bool(option.misses()), rank(option.search.best), option.sites))
    return Result(name, chosen, options, drawable, refused, False)


# OUTPUT

def provenance(root):
    def git(*words):
        done = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *words], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "HEAD")
    if commit is None:
        return "not a git checkout"
    changes = git("status", "--porcelain")
    return f"{commit}, {'with uncommitted changes' if changes else 'clean tree'}"


def run_section(command, root, seconds, jobs):
    """The closing table of a study's record: what ran, on which commit, and how long it took."""
    return ["", "## Run", "", "| item | value |", "|---|---|",
            f"| command | `{command}` |",
            f"| commit | {provenance(root)} |",
            f"| ngspice | {spice.ngspice_version()} |",
            f"| date | {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC |",
            f"| wall time | {seconds:.0f} s with {jobs} ngspice workers |",
            ""]


def sizes_file(results, run):
    lines = [f"# Generated by `{COMMAND}` (make studies) on {run}. Edit the search, not this file.",
             "# width is that of one finger, in um.",
             f"length = {LENGTH!r}"]
    for result in results:
        lines += ["", f"[{result.cell}]"]
        lines += [f"{name} = {{ width = {width!r}, fingers = {count} }}" for name, (width, count) in
                  result.chosen.entries.items()]
    return "\n".join(lines) + "\n"


def mv(value):
    return f"{value * 1e3:.1f}"


def describe(fingers):
    extra = [f"{name} x{count}" for name, count in fingers.items() if count > 1]
    return ", ".join(extra) or "one each"


def cell_rows(result):
    rows = []
    for option in result.options:
        found = option.search.best
        chosen = option is result.chosen
        widths = ", ".join(f"{key} {width:.2f}" for key, width in found.widths)
        least = option.least_sample
        cells = [result.cell + (" (chosen)" if chosen else ""), describe(option.fingers), str(option.sites), widths,
                 "; ".join(f"{pin} {mv(up)} / {mv(down)}" for pin, up, down in found.trips),
                 f"{found.error * 1e3:+.1f}", mv(found.hysteresis),
                 mv(option.least_ss) if option.ss else "not run",
                 f"{mv(least[2])} (seed {least[0]}, {least[1]})" if least else "not run",
                 str(option.search.tried), "; ".join(option.misses()) or "none"]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def levels_text(results, root):
    found = []
    for result in results:
        cell = load_cell(result.cell, root)
        for pin in cell.inputs:
            levels = side_levels(cell, pin)
            if levels:
                found.append(f"{result.cell} {pin} with " + " and ".join(
                    f"{name} {'high' if level else 'low'}" for name, level in levels.items()))
    return "; ".join(found) or "no cell has a second input"


def report(results, samples, command, root, seconds, jobs):
    header = ["cell", "fingers", "sites", "widths of one finger (um)", "VT+ / VT- tt (mV)", "worst centre error (mV)",
              "least hysteresis tt (mV)", "least hysteresis ss (mV)", f"least of {samples} samples (mV)",
              "sizes simulated", "misses"]
    lines = [
        f"Generated by `{COMMAND}` (`make studies`). Edit the search, not this file.",
        "",
        "# Sizing",
        "",
        f"The central cells are sized on their schematic netlists at L = {LENGTH} um so that every input's curve "
        "centres on VDD/2 at 0.5 V. The search writes cells/sizes.toml, and this table is its record.",
        "",
        "## How the sizes are found",
        "",
        "- Every figure is an ngspice run of the schematic that stcells.schematic writes, one device a finger, with "
        "the kit's combined models included file by file and signoff's start-up settings.",
        f"- Trip points come from a transient ramp of one input from 0 to VDD in {spice.RAMP:g} s and back, the "
        "other inputs held where that input alone switches the pull-down network "
        f"({levels_text(results, root)}). One session holds a batch of sizes, each input of each size on the same ramp.",
        f"- Finger counts go up to {MOST_FINGERS} a device, with at most {EXTRA_FINGERS} fingers a cell beyond one "
        "a device. Each cell's own layout generator decides, with every device at 0.42 um, which counts it can draw "
        "and how many sites they take. "
        "Counts are taken in order of sites.",
        "- Devices drawn on one diffusion share one width, so the search moves them as one: the two devices of each "
        "row, and P2 with the upper p-channel row of a two-input cell once P2's second finger joins that row. "
        "The floorplan names these groups, and a width step within one cannot be drawn.",
        "- For each drawable count a coordinate search moves one width of one finger at a time, on the 0.01 um "
        "grid from 0.42 um to the template's finger limit, by "
        f"{', '.join(f'{step / GRID:.2f}' for step in STEPS)} um in turn, both ways, while the ranking improves. "
        "Before a size is simulated the generator must draw it in the same sites. The worse input judges a size. "
        "Centred sizes rank first, then those keeping 80 mV at tt, then those keeping 100 mV, then the nearer "
        "centre, then the wider hysteresis.",
        f"- A size that is centred and keeps 80 mV at tt is run at ss, 25 C, 0.5 V and in {samples} mismatch "
        f"sessions at tt with seeds 1 to {samples}. Each input's instance draws its own mismatch, so a sample's "
        "inputs are two draws of the cell, and the least hysteresis over inputs and samples is judged. The first "
        "site count with a size meeting every target gives the chosen size, the best ranked at that count.",
        "",
        "## Results",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
        *[row for result in results for row in cell_rows(result)],
        "",
    ]
    for result in results:
        total = len(result.drawable) + len(result.refused)
        drawn = "; ".join(f"{describe(fingers)} in {sites} sites" for fingers, sites in result.drawable)
        line = (f"- {result.cell}: {'every target is met' if result.met else 'no size meets every target'} with "
                f"{describe(result.chosen.fingers)} in {result.chosen.sites} sites. Of {total} finger counts the "
                f"floorplan draws {len(result.drawable)} ({drawn})")
        if result.refused:
            line += f" and refuses the rest, the first with \"{result.refused[0]}\""
        lines.append(line + ".")
    return "\n".join(lines + run_section(command, root, seconds, jobs))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the central cells and write cells/sizes.toml.")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cells to size (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="ngspice sessions at once (default: the number of cores)")
    parser.add_argument("--sizes", default="cells/sizes.toml", help="sizes to write (default: %(default)s)")
    parser.add_argument("--out", default="doc/sizing.md", help="table to write (default: %(default)s)")
    parser.add_argument("--root", default=".", help="repository root (default: the current folder)")
    parser.add_argument("--work", help="folder for the runs (default: build/studies/sizing under the root)")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    root = Path(args.root)
    work = Path(args.work) if args.work else root / "build" / "studies" / "sizing"
    if work.exists():
        shutil.rmtree(work)
    start = time.monotonic()
    try:
        with spice.Simulator(work / "runs", args.jobs) as simulator:
            results = [size_cell(simulator, root, name, args.samples) for name in args.cells]
            command = shlex.join([*COMMAND.split(), *argv])
            run = f"commit {provenance(root.resolve())}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
            text = report(results, args.samples, command, root.resolve(), time.monotonic() - start, simulator.jobs)
    except (spice.SpiceError, SizingError, CircuitError) as error:
        sys.exit(f"{COMMAND}: {error}; nothing written")
    for path, content in ((Path(args.sizes), sizes_file(results, run)), (Path(args.out), text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
    for result in results:
        for line in (result.chosen.misses() if not result.met else []):
            print(f"{result.cell}: {line}", file=sys.stderr)
    print(f"{args.sizes}, {args.out} ({time.monotonic() - start:.0f} s)")


if __name__ == "__main__":
    main()
