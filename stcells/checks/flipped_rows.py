"""The kit's KLayout deck on every ordered pair of row cells, the upper one flipped (MX) onto the shared VGND rail."""

import argparse
import itertools
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from stcells import tech
from stcells.checks import CheckFailed, read_cell, report
from stcells.circuits import cell_names

TOP = "flipped_rows"
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"  # under PDK_ROOT
GAP = 5.0  # um between pairs, wider than any rule's reach

# The deck runs none of its rule groups unless asked, and still writes an empty report.
# Its density rules live in another deck, so none are run here.
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1"}

# Rules every full run lists in its report, with or without markers
EXPECTED_RULES = ("difftap.3", "poly.2", "li.3", "m1.2")


# PLACEMENT

def place_pairs(gds, names):
    """One cell for each ordered pair and overlap, the lower one upright at y = 0 and the upper one flipped above it.

    The upper cell steps across the lower one a site at a time, from meeting its left corner to meeting its right one.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(TOP)
    cells, widths = {}, {}
    for name in names:
        source_layout, source = read_cell(Path(gds) / f"{name}.gds", name)
        frame = db.Region(source.begin_shapes_rec(source_layout.layer(*tech.LAYERS["boundary"]))).bbox()
        height = round(tech.CELL_HEIGHT / source_layout.dbu)
        if frame.empty() or (frame.bottom, frame.top) != (0, height):
            raise CheckFailed(f"{name} has no boundary from y = 0 to {tech.CELL_HEIGHT}, so it cannot be flipped")
        widths[name] = frame.width() * source_layout.dbu
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(source)

    sites = {name: round(width / tech.SITE_WIDTH) for name, width in widths.items()}
    pairs = [(lower, upper, step) for lower, upper in itertools.product(names, repeat=2)
             for step in range(-sites[upper], sites[lower] + 1)]
    columns = math.ceil(math.sqrt(len(pairs)))
    pitch_x = 3 * max(cell.dbbox().width() for cell in cells.values()) + GAP
    pitch_y = 2 * tech.CELL_HEIGHT + GAP
    placed = {}
    for index, (lower, upper, step) in enumerate(pairs):
        pair = layout.create_cell(f"{lower}__{upper}__{step + sites[upper]}")
        shift = step * tech.SITE_WIDTH
        pair.insert(db.DCellInstArray(cells[lower].cell_index(), db.DTrans(db.DTrans.R0, 0, 0)))
        pair.insert(db.DCellInstArray(cells[upper].cell_index(), db.DTrans(db.DTrans.M0, shift, 2 * tech.CELL_HEIGHT)))
        row, column = divmod(index, columns)
        origin = db.DVector(column * pitch_x, row * pitch_y)
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(origin)))
        placed[pair.name] = (lower, upper, shift, origin)
    return layout, placed


# DECK

def run_deck(placement, report, deck, timeout, log):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckFailed("klayout is not on PATH")
    if not Path(deck).is_file():
        raise CheckFailed(f"missing DRC deck {deck}")
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={placement}", "-rd", f"top_cell={TOP}",
               "-rd", f"report={report}"]
    for name, value in SWITCHES.items():
        command += ["-rd", f"{name}={value}"]

    Path(report).unlink(missing_ok=True)
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"the DRC deck ran past {timeout} s (log {log})") from None
    if result.returncode != 0:
        raise CheckFailed(f"klayout exited with {result.returncode} (log {log})")


def read_report(path):
    """Every marker as (rule, cell, place); fails on a report that is missing, unreadable or short of rules."""
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckFailed(f"cannot read the DRC report {path}: {error}") from None
    rules = {category.name() for category in database.each_category()}
    missing = [rule for rule in EXPECTED_RULES if rule not in rules]
    if missing:
        raise CheckFailed(f"the DRC report {path} lists no rule {', '.join(missing)}, so the deck did not run in full")

    markers = []
    for category in database.each_category():
        for item in database.each_item_per_category(category.rdb_id()):
            cell = database.cell_by_id(item.cell_id()).name()
            markers.append((category.name(), cell, where(item)))
    return markers


def where(item):
    for value in item.each_value():
        for kind in ("box", "polygon", "edge_pair", "edge", "path", "text"):
            if getattr(value, f"is_{kind}")():
                centre = getattr(value, kind)().bbox().center()
                return f"({centre.x:.3f}, {centre.y:.3f})"
    return "(no place)"


def describe(rule, cell, place, placed):
    if cell in placed:
        lower, upper, shift, _ = placed[cell]
        return f"{rule}: {lower} upright under {upper} flipped and moved {shift:+.2f} um, at {place} in the pair's um"
    if cell == TOP:
        return f"{rule}: at {place} in {TOP}, between pairs"
    return f"{rule}: inside {cell} itself, at {place}"


# CHECK

def check(gds, names, work, deck=None, timeout=900):
    if not names:
        raise CheckFailed(f"no cells to place from {gds}")
    if deck is None:
        if not os.environ.get("PDK_ROOT"):
            raise CheckFailed("PDK_ROOT is not set")
        deck = Path(os.environ["PDK_ROOT"]) / DECK
    deck = Path(deck).resolve()
    # KLayout reads a relative report path from the input's folder, and exits with 0 when it cannot write there
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    placement = work / "placement.gds"
    report = work / "report.lyrdb"

    layout, placed = place_pairs(gds, names)
    layout.write(str(placement))
    run_deck(placement, report, deck, timeout, work / "klayout.log")
    markers = read_report(report)
    if markers:
        lines = [describe(rule, cell, place, placed) for rule, cell, place in markers]
        raise CheckFailed(f"{len(markers)} DRC markers in flipped rows (report {report}):\n  " + "\n  ".join(lines))
    return f"flipped rows: {len(placed)} placements of {len(names)} cells, no DRC markers"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.checks.flipped_rows")
    parser.add_argument("cells", nargs="*", help="default: every GDS in the folder and every cell of the library")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--work", default="build/checks/flipped_rows")
    parser.add_argument("--deck", help="default: the kit's sky130A_mr.drc under PDK_ROOT")
    parser.add_argument("--timeout", type=float, default=900, help="seconds")
    args = parser.parse_args(argv)
    names = args.cells or sorted({path.stem for path in Path(args.gds).glob("*.gds")} | set(cell_names(".")))
    return report(lambda: check(args.gds, names, args.work, args.deck, args.timeout))


if __name__ == "__main__":
    sys.exit(main())
