import argparse
import shlex
import shutil
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path


from stcells import sizing, spice, tech
from stcells.circuits import CircuitError, load_cell, sizes_table

COMMAND = "python -m stcells.studies.channel_length"
CELL = "st_inv_1"
TT = spice.CORNERS["tt_025C_0v50"]
SS = spice.CORNERS["ss_025C_0v50"]
HYSTERESIS_MIN = sizing.HYSTERESIS_MIN
SAMPLE_HYSTERESIS_MIN = sizing.SAMPLE_HYSTERESIS_MIN
SAMPLES = 30
GRID, STEPS, EVALUATIONS = sizing.GRID, sizing.STEPS, sizing.EVALUATIONS

FIRST_HALF = 2e-3  # s between the chain's two input edges before the delays are known
SETTLE = 20  # the chain waits this many of its slower delays before the next edge
RESOLUTION = 100  # time steps within the faster delay
DELAY_RUNS = 4


class StudyError(Exception):
    pass


# CENTRING SEARCH

def bounds(cell):
    """{device: (narrowest, widest)} in grid steps for a single finger."""
    return sizing.limits(cell)


def centre(measure, widths, target, mapper=map, steps=STEPS, budget=EVALUATIONS):
    """The sizing's coordinate search on one input, measure taking {device: um} and returning (VT+, VT-)."""
    def batch(points):
        return [{"A": trips} for trips in mapper(measure, points)]

    return sizing.search(batch, widths, target, steps=steps, budget=budget, aim=HYSTERESIS_MIN)


def best(candidates):
    return sizing.best(candidates, aim=HYSTERESIS_MIN)


# FIGURES

def instance(name, a, y):
    return f"{name} {a} 0 0 vpwr vpwr {y} {CELL}"


def dut(cell, sizes):
    return spice.subcircuit(cell, sizes) + instance("xdut", "a", "y") + "\n"


def least_hysteresis(samples):
    """(seed, VT+ - VT-) of the sample with the least hysteresis; samples is {seed: (VT+, VT-)}."""
    seed = min(samples, key=lambda each: samples[each][0] - samples[each][1])
    return seed, samples[seed][0] - samples[seed][1]


def seeds(count):
    return range(1, count + 1)


def fo1_body(subcircuit, half, step):
    """A step drives the first stage, the second is measured, the third loads it and the fourth loads the third."""
    chain = "\n".join(instance(f"x{index}", f"n{index - 1}", f"n{index}") for index in range(1, 5))
    return f"""{subcircuit.rstrip()}
vpwr vpwr 0 {{vdd}}
vin n0 0 pwl(0 0 1n 0 2n {{vdd}} {half:.6g} {{vdd}} {half + 1e-9:.6g} 0)
{chain}
.tran {step:.6g} {2 * half:.6g}
.meas tran rise trig v(n1) val={{vdd/2}} fall=1 targ v(n2) val={{vdd/2}} rise=1
.meas tran fall trig v(n1) val={{vdd/2}} rise=1 targ v(n2) val={{vdd/2}} fall=1
"""


def fo1_delays(simulator, name, corner, subcircuit, runs=DELAY_RUNS):
    """(rise, fall) in seconds of a stage loaded by one st_inv_1, rise being the output's rising edge.

    The first run only finds the scale of the delays. The next sets its time step and its stop from them,
    and is kept once a run confirms both.
    """
    half, step = FIRST_HALF, FIRST_HALF / 1000
    for _ in range(runs):
        text = spice.deck(name, corner, fo1_body(subcircuit, half, step))
        found = simulator.run(name, text, needs=("rise", "fall"))
        rise, fall = found["rise"], found["fall"]
        if rise <= 0 or fall <= 0:
            raise StudyError(f"{name}: a delay is not positive (rise {rise:g} s, fall {fall:g} s)")
        if step <= min(rise, fall) / RESOLUTION and half >= SETTLE * max(rise, fall):
            return rise, fall
        half, step = 2 * SETTLE * max(rise, fall), min(rise, fall) / (2 * RESOLUTION)
    raise StudyError(f"{name}: the delays had not settled after {runs} runs (rise {rise:g} s, fall {fall:g} s)")


def single_fingers(length, widths):
    """Sizes of st_inv_1 with every device one finger of the given {device: um}."""
    return {"length": length, CELL: sizes_table({name: (width, 1) for name, width in dict(widths).items()})}


def sites(root, length, widths):
    """Width in sites of st_inv_1 as its layout generator draws it with these single-finger sizes."""
    found = sizing.Floorplan(root, load_cell(CELL, root)).sites({name: (width, 1) for name, width in dict(widths).items()},
                                                                length)
    if isinstance(found, str):
        raise StudyError(f"at L = {length} um: {found}")
    return found


@dataclass(frozen=True)
class Point:
    length: float
    search: sizing.Search
    ss: tuple  # (VT+, VT-)
    samples: dict  # seed: (VT+, VT-)
    sites: int
    rise: float
    fall: float


def study(simulator, root, length, samples):
    cell = load_cell(CELL, root)
    label = f"L{length:g}"

    def measure(widths):
        return spice.trip_points(simulator, f"{label}_search", TT, dut(cell, single_fingers(length, sizing.expand(widths))))

    groups = sizing.Floorplan(root, cell).ties(dict.fromkeys(bounds(cell), 1))
    search = centre(measure, sizing.limits(cell, groups), TT.vdd / 2, simulator.map)
    widths = tuple(sizing.expand(search.best.widths).items())
    sizes = single_fingers(length, widths)
    circuit = dut(cell, sizes)

    def mismatch():
        found = simulator.map(lambda seed: spice.trip_points(simulator, f"{label}_sample{seed}", TT, circuit, seed),
                              seeds(samples))
        return dict(zip(seeds(samples), found))

    tasks = (lambda: spice.trip_points(simulator, f"{label}_ss", SS, circuit),
             mismatch,
             lambda: sites(root, length, widths),
             lambda: fo1_delays(simulator, f"{label}_fo1", TT, spice.subcircuit(cell, sizes)))
    ss, spread, width, (rise, fall) = simulator.map(lambda task: task(), tasks)
    return Point(length, search, ss, spread, width, rise, fall)


# REPORT

def mv(value):
    return f"{value * 1e3:.1f}"


def signed(value):
    return f"{value * 1e3:+.1f}"


def row(point):
    found = point.search.best
    widths = sizing.expand(found.widths)
    n_widths = ", ".join(f"{widths[name]:.2f}" for name in widths if name.startswith("N"))
    p_widths = ", ".join(f"{widths[name]:.2f}" for name in widths if name.startswith("P"))
    ss_up, ss_down = point.ss
    ups = [up for up, _ in point.samples.values()]
    downs = [down for _, down in point.samples.values()]
    seed, least = least_hysteresis(point.samples)
    verdict = "yes" if found.centred else "no, best found"
    cells = [f"{point.length:.2f}", n_widths, p_widths, mv(found.centre), signed(found.error), verdict,
             *map(mv, found.trip("A")), mv(found.hysteresis),
             mv(ss_up), mv(ss_down), mv(ss_up - ss_down), mv((ss_up + ss_down) / 2),
             f"{statistics.stdev(ups) * 1e3:.2f}", f"{statistics.stdev(downs) * 1e3:.2f}", f"{mv(least)} (seed {seed})",
             str(point.sites), f"{point.rise * 1e9:.0f}", f"{point.fall * 1e9:.0f}"]
    return "| " + " | ".join(cells) + " |"


def shortfalls(points, samples):
    lines = []
    for point in points:
        found, (ss_up, ss_down) = point.search.best, point.ss
        where = f"L = {point.length:.2f} um"
        if not found.centred:
            lines.append(f"At {where} no drawable single-finger sizes centre st_inv_1 within 10 mV. The best found "
                         f"centres at {mv(found.centre)} mV, {abs(found.error) * 1e3:.1f} mV off.")
        for corner, hysteresis in ((TT, found.hysteresis), (SS, ss_up - ss_down)):
            if hysteresis < HYSTERESIS_MIN:
                lines.append(f"At {where} the hysteresis at {corner.process} is {mv(hysteresis)} mV, under 80 mV.")
        seed, least = least_hysteresis(point.samples)
        if least <= SAMPLE_HYSTERESIS_MIN:
            lines.append(f"At {where} sample {seed} of {samples} keeps only {mv(least)} mV of hysteresis, "
                         f"under the 60 mV every sample must keep.")
        if point.search.stopped:
            lines.append(f"At {where} the search stopped at its limit of {EVALUATIONS} sizes before it had settled.")
    return lines or ["Every row is centred within 10 mV and keeps at least 80 mV of hysteresis at tt and ss and "
                     "more than 60 mV in every sample."]


def report(points, samples, command, root, seconds, jobs):
    header = ["L (um)", "N0, N1, N2 (um)", "P0, P1, P2 (um)", "centre tt (mV)", "error (mV)", "within 10 mV",
              "VT+ tt (mV)", "VT- tt (mV)", "hysteresis tt (mV)", "VT+ ss (mV)", "VT- ss (mV)", "hysteresis ss (mV)",
              "centre ss (mV)", "sigma VT+ (mV)", "sigma VT- (mV)", f"least hysteresis of {samples} samples (mV)",
              "width (sites)", "FO1 rise (ns)", "FO1 fall (ns)"]
    searches = ", ".join(f"{point.search.tried} at L = {point.length:.2f} um" for point in points)
    lines = [
        f"Generated by `{COMMAND}` (`make studies`). Edit the study, not this file.",
        "",
        "# Channel-length study",
        "",
        f"For each candidate channel length we re-size {CELL} so that its schematic centres at 250 mV "
        "(0.5 V, tt, 25 C), and then measure what the choice of L rests on: the trip points at tt and ss, "
        "their spread under mismatch, the cell's width and its delay. The study does not choose L. "
        "The README does, from this table.",
        "",
        "## How the figures are made",
        "",
        f"- Every electrical figure is an ngspice run of the schematic netlist that stcells.schematic writes for {CELL}, with "
        "the kit's combined models included file by file and signoff's start-up settings (HSPICE compatibility, "
        "one thread a session).",
        f"- Trip points come from a transient ramp of the input from 0 to VDD in {spice.RAMP:g} s and back in as "
        f"long, the input moving at most {TT.vdd * 1e3 / spice.RAMP_STEPS:g} mV in one time step. VT+ is the input "
        "level where Y crosses VDD/2 on the way up, and VT- the level on the way down. A DC sweep is not used, "
        "because under the HSPICE start-up it loses the branch the cell is on. At L = 0.18 um with every device at "
        "0.42 um, a ramp ten times slower and a DC sweep outside the HSPICE start-up agree with the ramp within "
        "1 mV (tests/test_channel_length.py).",
        "- The sizes come from the sizing's coordinate search, each device one finger on the 0.01 um grid, from "
        "0.42 um up to the template's finger limit (0.51 um for an nfet, 1.00 um for a pfet). N0 and N1 share one "
        "width, as do P0 and P1, because each pair is drawn on one diffusion, where a width step cannot be drawn. "
        f"The search starts with every device at 0.42 um and moves one width at a time by {', '.join(f'{step / GRID:.2f}' for step in STEPS)} um "
        "in turn, as long as a move improves the ranking. Centred sizes rank first, then those with at least 80 mV "
        "of hysteresis at tt, then the nearer centre, then the wider hysteresis. "
        f"Sizes simulated by the search: {searches}.",
        "- The ss figures are taken with the same sizes at ss, 25 C, 0.5 V.",
        f"- Mismatch uses {samples} sessions at tt with seeds 1 to {samples} at every L, each drawing every "
        "device's threshold from the kit's mismatch model. Sigma is the sample standard deviation, and the least "
        "hysteresis is the worst sample's, with its seed. Over seeds 1 to 30 the threshold of a single "
        "nfet_01v8_lvt spreads within 20% of the kit's 5.456 mV / sqrt(W L) (tests/test_channel_length.py).",
        f"- The width is that of {CELL}'s layout generator run with these sizes, its boundary over the 0.46 um site.",
        f"- The FO1 delay comes from a chain of four {CELL} at tt, 0.5 V. A step drives the first stage, the "
        "second is measured, the third is its only load, and the fourth loads the third. Delays run from input to "
        "output at VDD/2. Rise is the delay to the output's rising edge, fall to its falling edge. At L = 0.18 um "
        "with every device at 0.42 um, both edges agree within 5% with the stages of a three-stage ring "
        "(tests/test_channel_length.py).",
        "",
        "## Results",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
        *map(row, points),
        "",
        *(f"- {line}" for line in shortfalls(points, samples)),
        *sizing.run_section(command, root, seconds, jobs),
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Re-size {CELL} at each channel length and tabulate it.")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(tech.LENGTHS), metavar="UM",
                        help="channel lengths in um (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="ngspice sessions at once (default: the number of cores)")
    parser.add_argument("--out", default="doc/channel_length.md", help="table to write (default: %(default)s)")
    parser.add_argument("--root", default=".", help="repository root (default: the current folder)")
    parser.add_argument("--work", help="folder for the runs (default: build/studies/channel_length under the root)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2 for a standard deviation")
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if any(length < tech.MIN_LENGTH for length in args.lengths):
        parser.error(f"every length must be at least {tech.MIN_LENGTH} um")

    root = Path(args.root)
    work = Path(args.work) if args.work else root / "build" / "studies" / "channel_length"
    if work.exists():
        shutil.rmtree(work)
    start = time.monotonic()
    try:
        with spice.Simulator(work / "runs", args.jobs) as simulator:
            points = simulator.map(lambda length: study(simulator, root, length, args.samples), args.lengths)
            text = report(points, args.samples, shlex.join([*COMMAND.split(), *argv]), root.resolve(),
                          time.monotonic() - start, simulator.jobs)
    except (spice.SpiceError, StudyError, CircuitError) as error:
        sys.exit(f"{COMMAND}: {error}; no table written")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out} ({time.monotonic() - start:.0f} s)")


if __name__ == "__main__":
    main()
