"""Every rail of the tap cell reaches tap diffusion of its own type through mcon, li1 and licon."""

import argparse
import sys

import klayout.db as db

from stcells import tech
from stcells.checks import CheckFailed, read_cell, report

CELL = "st_tapvpwrvgnd_1"
RAILS = (("VGND", 0.0, "p"), ("VPWR", tech.CELL_HEIGHT / 2, "n"), ("VGND", tech.CELL_HEIGHT, "p"))
KINDS = {"p": "p-tap (tap under psdm, outside the n-well)", "n": "n-tap (tap under nsdm, inside the n-well)"}


def regions(layout, cell):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    shapes = {name: region(name) for name in ("nwell", "tap", "nsdm", "psdm", "licon", "li1", "mcon", "met1")}
    tap = shapes["tap"]
    shapes["p"] = tap.inside(shapes["psdm"]).outside(shapes["nwell"]).not_overlapping(shapes["nsdm"])
    shapes["n"] = tap.inside(shapes["nsdm"]).inside(shapes["nwell"]).not_overlapping(shapes["psdm"])
    return shapes


def rail_ties(shapes, frame, net, y, kind):
    """The problems of one rail, empty if it is tied."""
    line = db.Region(db.Box(frame.left, y - 1, frame.right, y + 1))
    rail = shapes["met1"].interacting(line)
    where = f"{net} rail at y = {y * tech.DBU:g}"
    if rail.is_empty():
        return [f"{where}: no met1"]

    # FOLLOW THE RAIL DOWN
    reached = rail
    for layer in ("mcon", "li1", "licon", "tap"):
        reached = shapes[layer].overlapping(reached)
        if reached.is_empty():
            return [f"{where}: the connection stops above {layer}, so it reaches no {KINDS[kind]}"]

    problems = []
    if shapes[kind].overlapping(reached).is_empty():
        problems.append(f"{where}: reaches tap diffusion but no {KINDS[kind]}")
    other = reached.not_overlapping(shapes[kind])
    if not other.is_empty():
        places = ", ".join(str(polygon.bbox().to_dtype(tech.DBU)) for polygon in other.each())
        problems.append(f"{where}: reaches tap diffusion that is no {KINDS[kind]} at {places}")
    return problems


def check(path, name=CELL):
    layout, cell = read_cell(path, name)
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise CheckFailed(f"{path}: database unit {layout.dbu}, not {tech.DBU}")
    shapes = regions(layout, cell)
    frame = cell.bbox()
    problems = []
    for net, y, kind in RAILS:
        problems += rail_ties(shapes, frame, net, round(y / tech.DBU), kind)
    if problems:
        raise CheckFailed(f"{name} in {path} does not tie its wells:\n  " + "\n  ".join(problems))
    return f"tap ties: every rail of {name} reaches its own tap type"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.checks.tap_ties")
    parser.add_argument("gds", nargs="?", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    return report(lambda: check(args.gds, args.cell))


if __name__ == "__main__":
    sys.exit(main())
