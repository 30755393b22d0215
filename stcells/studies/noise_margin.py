import argparse
import csv
import io
import re
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from stcells import bench, dc_runs, sizing, spice
from stcells.studies.low_supply import at_supply

ROOT = dc_runs.ROOT
COMMAND = "python -m stcells.studies.noise_margin"
WORK = ROOT / "build" / "noise_margin"
DOCUMENT = "noise_margin.md"
SAMPLES_FILE = ROOT / "doc" / "noise_margin_samples.csv"
PLOT = "noise_margin.png"

CELLS = ("st_inv_1", "st_nand2_1", "st_nor2_1")  # each on its own bench beside its kit cell
REFERENCES = ("ref_nand2_1", "ref_nor2_1")  # the long-L references of the central cells, not built yet
SUPPLIES = (0.5, 0.4, 0.3, 0.25, 0.2)  # V
CORNERS = dc_runs.LOW_CORNERS
SEEDS = tuple(range(1, 31))
FIGURES = ("hysteresis_mv", "centre_error_mv", "snm_keep0_mv", "snm_keep1_mv")
KEEPS = ("snm_keep0_mv", "snm_keep1_mv")
RATIO = 1.3  # the ST cell's least margin against its kit cell's
SECOND_POINT = ("st_inv_1", "tt_025C_0v50", 0.25)
NO_CURVE = re.compile(r"the output never (falls|rises) through")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str  # whose bench
    used: str  # the cell simulated on it, the bench's own or its kit cell
    corner: str
    supply: float  # V
    seed: int | None = None  # None for the nominal cell

    def where(self):
        sample = "nominal" if self.seed is None else f"seed {self.seed}"
        return f"{self.used} at {self.corner}, {self.supply * 1e3:g} mV, {sample}"


@dataclass(frozen=True)
class NoCurve:
    reason: str


# RUNS

def pairs(cells=CELLS):
    return [(cell, used) for cell in cells for used in (cell, dc_runs.KIT[cell])]


def points(cells=CELLS, corners=CORNERS, supplies=SUPPLIES, seeds=SEEDS):
    return [Point(cell, used, corner, supply, seed) for cell, used in pairs(cells) for corner in corners
            for supply in supplies for seed in (None, *seeds)]


def figures_of(folder, point):
    """The bench's figures in mV read from a finished run, or NoCurve where an output never crosses VDD/2."""
    try:
        return bench.figures(folder, point.used, bench.cell_inputs(point.cell, ROOT), point.supply)
    except bench.BenchError as error:
        if NO_CURVE.search(str(error)):
            return NoCurve(str(error))
        raise StudyError(f"{point.where()}: {error}") from None


def measure(point, folder, timeout=spice.TIMEOUT):
    corner = at_supply(point.corner, point.supply)
    instead = None if point.used == point.cell else point.used
    try:
        text = dc_runs.bench_deck(point.cell, corner, instead, sweeps=True, search=False, tap=False, seed=point.seed)
        spice.run(text, folder, (), spice.INIT, timeout)
    except spice.SpiceError as error:
        raise StudyError(f"{point.where()}: {error}") from None
    return figures_of(folder, point)


def run(work, jobs=None, cells=CELLS, corners=CORNERS, supplies=SUPPLIES, seeds=SEEDS):
    """({Point: figures or NoCurve}, workers) over every point, each session in a folder of its own under work."""
    work = dc_runs.fresh(Path(work))
    wanted = points(cells, corners, supplies, seeds)
    with spice.Simulator(work / "runs", jobs) as simulator:
        futures = [simulator.pool.submit(measure, point, simulator.folder(point.where()), simulator.timeout)
                   for point in wanted]
        return {point: future.result() for point, future in zip(wanted, futures)}, simulator.jobs


# PICKS
# A sample without a curve ranks below every margin: it keeps nothing.

def least(values):
    """The least margin, or None where any sample has no curve."""
    if not values:
        raise StudyError("no samples to pick from")
    return None if any(value is None for value in values) else min(values)


def median(values):
    """The median margin, samples without a curve ranked lowest, or None where the middle has no curve."""
    if not values:
        raise StudyError("no samples to pick from")
    ordered = sorted(values, key=lambda value: (value is not None, value or 0.0))
    middle = len(ordered) // 2
    chosen = ordered[middle - 1:middle + 1] if len(ordered) % 2 == 0 else ordered[middle:middle + 1]
    return None if None in chosen else sum(chosen) / len(chosen)


@dataclass(frozen=True)
class Summary:
    nominal: dict | NoCurve
    least: dict  # {keep: mV or None}
    median: dict
    without: int  # samples without a curve
    samples: int


def summarise(results, used, corner, supply):
    nominal = results.get(Point(cell_of(used), used, corner, supply))
    if nominal is None:
        raise StudyError(f"{used} at {corner}, {supply * 1e3:g} mV: no nominal run")
    samples = [figures for point, figures in results.items()
               if (point.used, point.corner, point.supply) == (used, corner, supply) and point.seed is not None]
    if not samples:
        raise StudyError(f"{used} at {corner}, {supply * 1e3:g} mV: no mismatch samples")
    keeps = {keep: [None if isinstance(figures, NoCurve) else figures[keep] for figures in samples] for keep in KEEPS}
    return Summary(nominal, {keep: least(values) for keep, values in keeps.items()},
                   {keep: median(values) for keep, values in keeps.items()},
                   sum(isinstance(figures, NoCurve) for figures in samples), len(samples))


def cell_of(used):
    for cell, kit in dc_runs.KIT.items():
        if used in (cell, kit):
            return cell
    raise StudyError(f"{used} is neither a central cell nor its kit cell")


def least_margin(summary):
    """The least of both keep margins over the samples, None without a curve."""
    found = list(summary.least.values())
    return None if None in found else min(found)


def keeps_ratio(ours, kit, ratio=RATIO):
    """Whether an ST cell's least margin is at least ratio times its kit cell's. A kit cell that keeps nothing is
    beaten by any margin above zero."""
    if ours is None or ours <= 0:
        return False
    return kit is None or kit <= 0 or ours >= ratio * kit


# ANSWER

def millivolts(supplies):
    return ", ".join(f"{supply * 1e3:g}" for supply in supplies)


def answer(summaries, cells=CELLS, corners=CORNERS, supplies=SUPPLIES):
    """A line per ST cell and corner: the lowest supply down to which it keeps the ratio unbroken from the top
    supply, and every supply where it does not."""
    lines = []
    for cell in cells:
        kit = dc_runs.KIT[cell]
        for corner in corners:
            verdicts = [(supply, keeps_ratio(least_margin(summaries[cell, corner, supply]),
                                             least_margin(summaries[kit, corner, supply])))
                        for supply in sorted(supplies, reverse=True)]
            run_down = []
            for supply, verdict in verdicts:
                if not verdict:
                    break
                run_down.append(supply)
            kept = [supply for supply, verdict in verdicts if verdict]
            missed = [supply for supply, verdict in verdicts if not verdict]
            again = [supply for supply in kept if supply not in run_down]
            head = f"- {cell} at {corner} keeps at least {RATIO:g} times {kit}'s least margin"
            if not missed:
                lines.append(f"{head} at every supply studied, down to {run_down[-1] * 1e3:g} mV.")
            elif run_down:
                tail = f", though it does again at {millivolts(again)} mV" if again else ""
                lines.append(f"{head} down to {run_down[-1] * 1e3:g} mV, and not at {millivolts(missed)} mV{tail}.")
            else:
                tail = f". It does at {millivolts(kept)} mV" if kept else ", nor at any other supply studied"
                lines.append(f"{head} not at {millivolts(missed)} mV{tail}.")
    return lines


# RECORD

def mv(value):
    return "no curve" if value is None else f"{value:.1f}"


def table(summaries, cells=CELLS, corners=CORNERS, supplies=SUPPLIES):
    header = ["cell", "corner", "VDD (mV)", "hysteresis (mV)", "centre error (mV)", "keep 0 (mV)", "keep 1 (mV)",
              "least keep 0", "median keep 0", "least keep 1", "median keep 1", "samples without a curve"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell, used in pairs(cells):
        for corner in corners:
            for supply in supplies:
                found = summaries[used, corner, supply]
                nominal = (["no curve"] * 4 if isinstance(found.nominal, NoCurve)
                           else [f"{found.nominal[key]:.1f}" for key in FIGURES])
                spread = [mv(found.least[KEEPS[0]]), mv(found.median[KEEPS[0]]), mv(found.least[KEEPS[1]]),
                          mv(found.median[KEEPS[1]])]
                lines.append(f"| {used} | {corner} | {supply * 1e3:g} | " + " | ".join(nominal + spread)
                             + f" | {found.without} of {found.samples} |")
    return lines


def samples_text(results, run_name):
    out = io.StringIO()
    out.write(f"# Generated by `{COMMAND}` (make studies) on {run_name}. Edit the study, not this file.\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["cell", "corner", "supply_mv", "seed", *FIGURES])
    for point, figures in results.items():
        values = (["no curve"] * len(FIGURES) if isinstance(figures, NoCurve)
                  else [f"{figures[key]:.3f}" for key in FIGURES])
        writer.writerow([point.used, point.corner, f"{point.supply * 1e3:g}",
                         "nominal" if point.seed is None else point.seed, *values])
    return out.getvalue()


def read_samples(path):
    """{(cell, corner, supply in mV, seed or "nominal"): {figure: mV or None}} of a committed samples file."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != {"cell", "corner", "supply_mv", "seed", *FIGURES}:
        raise StudyError(f"{path}: not a samples file of the study")
    found = {}
    for number, row in enumerate(rows, 2):
        try:
            values = {key: None if row[key] == "no curve" else float(row[key]) for key in FIGURES}
            seed = row["seed"] if row["seed"] == "nominal" else int(row["seed"])
            found[row["cell"], row["corner"], float(row["supply_mv"]), seed] = values
        except (TypeError, ValueError):
            raise StudyError(f"{path}: row {number} is garbled: {row}") from None
    return found


def plot(summaries, path, cells=CELLS, corners=CORNERS, supplies=SUPPLIES):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(corners), figsize=(5 * len(corners), 4), sharey=True)
    for axis, corner in zip(axes, corners):
        for index, (cell, used) in enumerate(pairs(cells)):
            kept = [(supply * 1e3, least_margin(summaries[used, corner, supply])) for supply in supplies]
            kept = [(supply, margin) for supply, margin in kept if margin is not None]
            if kept:
                axis.plot(*zip(*kept), marker="o", linestyle="-" if used == cell else "--",
                          color=f"C{index // 2}", label=used.replace("sky130_fd_sc_hd__", "kit "))
        axis.set_title(corner)
        axis.set_xlabel("VDD (mV)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel(f"least keep margin of {len(SEEDS)} samples (mV)")
    axes[-1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def document(summaries, loop, figures, seconds, jobs, command):
    cell, corner, supply = SECOND_POINT
    lines = [
        f"Generated by `{COMMAND}` (`make studies`). Edit the study, not this file.",
        "",
        "# Noise-margin study",
        "",
        "The shuttle asks whether ST gates hold their noise margin at and below 0.5 V better than plain static "
        "CMOS. This study answers it in simulation for the central cells, st_inv_1, st_nand2_1 and st_nor2_1, each "
        "against its nearest kit cell, at VDD of 0.5 V down to 0.2 V, at tt and ss (25 C), on the nominal cell and "
        f"over {len(SEEDS)} mismatch samples. The answer is a result, never a pass mark.",
        "",
        "## How the figures are made",
        "",
        "- Every cell is the netlist that `signoff extract` writes from its layout, ours and the kit's alike, and "
        "every run is the ST cell's own bench deck with its ring unpowered and its ring search left out. A kit cell "
        "takes the ST cell's place on the same bench.",
        "- Each input ramps 5 s up and 5 s down in 1000 steps while the others hold the level at which they do not "
        "control the output. The hysteresis is the least VT+ - VT- over the inputs, the centre error the greatest "
        "distance of a centre from VDD/2.",
        "- The keep margins are the benches' own: the side of the largest square between the transfer curve of the "
        "stage that holds and the mirror of the other's, for a loop of two of the cell, each stage on the branch it "
        "is on. Each is the least over the cell's inputs. The square lies between the held state's stable point and "
        "the loop's metastable point, and a loop with no metastable point holds neither level and keeps 0 mV "
        "(design review D71).",
        f"- A mismatch sample is one session with the kit's mismatch models switched on and ngspice's seed set, "
        f"seeds {SEEDS[0]} to {SEEDS[-1]}. The least and the median are taken over the samples.",
        "- A cell whose output no longer crosses VDD/2 for some input has no curve there. Such a sample is counted, "
        "ranks below every margin, and makes the least \"no curve\".",
        f"- The long-L reference cells ({', '.join(REFERENCES)}) are not built yet, so they are not in this study. "
        "They join the table when they are built.",
        "",
        "## Results",
        "",
        *table(summaries),
        "",
        f"![least keep margin of {len(SEEDS)} samples against VDD](noise_margin.png)",
        "",
        "The plot shows the least of both keep margins over the samples. A supply at which some sample has no "
        "curve is left out of its line and stands in the table.",
        "",
        "## Answer",
        "",
        f"An ST cell holds its margin better where its least keep margin over the samples is at least {RATIO:g} "
        "times its kit cell's, or above zero where the kit cell keeps nothing.",
        "",
        *answer(summaries),
        "",
        "## Second method",
        "",
        f"At {cell}, {corner} and {supply * 1e3:g} mV two nominal cells hold each level in a loop while a noise "
        f"staircase in {dc_runs.NOISE_STEP * 1e3:g} mV steps moves each input towards its switching point, as "
        "`make second-methods` does at 0.5 V. The last level held is the keep margin. It must lie within "
        f"{dc_runs.LOOP_LIMIT:g} mV of the study's nominal figure.",
        "",
        *dc_runs.loop_lines(figures, loop)[1:],
    ]
    lines += sizing.run_section(command, ROOT, seconds, jobs)
    return "\n".join(lines)


def second_method(work):
    """(loop keeps, the study's nominal figures there) at the second method's point."""
    cell, corner, supply = SECOND_POINT
    return dc_runs.loop_keeps(cell, at_supply(corner, supply), dc_runs.fresh(Path(work)))


def summaries_of(results, cells=CELLS, corners=CORNERS, supplies=SUPPLIES):
    return {(used, corner, supply): summarise(results, used, corner, supply)
            for _, used in pairs(cells) for corner in corners for supply in supplies}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Keep margins of the central ST cells and their kit "
                                     "cells from 0.5 V down to 0.2 V at tt and ss, with mismatch.")
    parser.add_argument("--work", default=str(WORK), help="folder for the runs (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="ngspice sessions at once (default: the number of cores)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the record, its plot and its samples "
                        "(default: %(default)s)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    work, out = Path(args.work), Path(args.out)
    try:
        results, jobs = run(work / "study", args.jobs)
        summaries = summaries_of(results)
        loop = second_method(work / "second_method")
    except (StudyError, spice.SpiceError) as error:
        sys.exit(f"{COMMAND}: {error}")
    cell, corner, supply = SECOND_POINT
    nominal = summaries[cell, corner, supply].nominal
    if isinstance(nominal, NoCurve):
        sys.exit(f"{COMMAND}: {cell} at {corner}, {supply * 1e3:g} mV has no curve, so the second method has "
                 "nothing to hold")
    seconds = time.monotonic() - start
    command = " ".join([COMMAND, shlex.join(sys.argv[1:] if argv is None else argv)]).strip()
    run_name = f"commit {sizing.provenance(ROOT)}"
    text = document(summaries, loop, nominal, seconds, jobs, command)
    out.mkdir(parents=True, exist_ok=True)
    plot(summaries, out / PLOT)
    (out / SAMPLES_FILE.name).write_text(samples_text(results, run_name))
    (out / DOCUMENT).write_text(text + "\n")
    print(text)
    if misses := dc_runs.loop_misses(nominal, loop):
        sys.exit(f"{COMMAND}: the second method disagrees:\n  " + "\n  ".join(misses))


if __name__ == "__main__":
    main()
