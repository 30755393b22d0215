"""The routed block's met1 rails and supply pins in both domains, read from its final DEF."""

import argparse
import re
import sys
from pathlib import Path

from stcells import tech
from stcells.checks import CheckFailed, report

REGION = "VDDL"
POWER = {True: "VDDL", False: "VDDH"}  # by whether a place lies in the region
GROUND = "VGND"
DOUBLE_SITE = "st_dbl"
RAIL_LAYER = "met1"


def section(text, name):
    found = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}", text, re.M | re.S)
    return found.group(1) if found else ""


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"missing DEF {path}")
    text = path.read_text()
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))

    rows = [(site, int(x), int(y), int(count) * int(step))
            for site, x, y, count, step in re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0",
                                                      text, re.M)]
    boxes = re.findall(rf"^\s*- {REGION} ((?:\( -?\d+ -?\d+ \) ?)+)", section(text, "REGIONS"), re.M)
    if not boxes:
        raise CheckFailed(f"{path} has no region {REGION}")
    corners = [int(value) for value in re.findall(r"-?\d+", boxes[0])]
    region = (min(corners[0::2]), min(corners[1::2]), max(corners[0::2]), max(corners[1::2]))

    rails, pins = [], {}
    for net, body in re.findall(r"^\s*- (\S+) (.*?);\s*$", section(text, "SPECIALNETS"), re.M | re.S):
        for x0, y0, x1, y1 in re.findall(rf"{RAIL_LAYER} \d+ \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) "
                                         r"\( (-?\d+) (-?\d+) \)", body):
            rails.append((net, int(x0), int(x1), int(y0)))
        for instance, pin in re.findall(r"\( (\S+) (\S+) \)", body):
            pins[instance, pin] = net

    places = {}
    for name, master, x, y in re.findall(r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \)",
                                         section(text, "COMPONENTS"), re.M | re.S):
        places[name] = (master, int(x), int(y))
    return units, rows, region, rails, pins, places


def inside(region, x, y):
    return region[0] <= x < region[2] and region[1] <= y < region[3]


def check(path):
    units, rows, region, rails, pins, places = read_def(path)
    um = lambda value: f"{value / units:g}"
    problems = []

    # RAILS
    at = {}
    for net, x0, x1, y in rails:
        low = inside(region, x0, y) or (y == region[3] and region[0] <= x0 < region[2])
        if net not in (GROUND, POWER[low]):
            problems.append(f"{net} rail at y = {um(y)} from x = {um(x0)} lies in {POWER[low]}'s part")
        at.setdefault(y, set()).add(net)

    # DOUBLE ROWS
    doubles = [row for row in rows if row[0] == DOUBLE_SITE]
    if not doubles:
        raise CheckFailed(f"{path} has no {DOUBLE_SITE} row")
    height = round(tech.CELL_HEIGHT * units)
    for _, x, y, width in doubles:
        for edge, wanted in ((y, {GROUND}), (y + height // 2, {POWER[inside(region, x, y)]}), (y + height, {GROUND})):
            if at.get(edge) != wanted:
                found = " and ".join(sorted(at.get(edge, ()))) or "no"
                problems.append(f"{found} rail at y = {um(edge)} across the {DOUBLE_SITE} row at y = {um(y)}, "
                                f"where our cells have {' and '.join(wanted)}")

    # SUPPLY PINS
    for name, (master, x, y) in places.items():
        low = inside(region, x, y)
        for pin in ("VPWR", "VPB"):
            net = pins.get((name, pin))
            if net is not None and net != POWER[low]:
                problems.append(f"{name} ({master}) has {pin} on {net} in {POWER[low]}'s part")
        net = pins.get((name, "VGND"))
        if net is not None and net != GROUND:
            problems.append(f"{name} ({master}) has VGND on {net}")

    if problems:
        raise CheckFailed(f"{path}:\n  " + "\n  ".join(problems))
    counts = {net: sum(1 for rail in rails if rail[0] == net) for net in sorted({rail[0] for rail in rails})}
    return (f"block rails: {', '.join(f'{count} {net}' for net, count in counts.items())} rails and every supply pin "
            f"on its domain's net")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.checks.block_rails")
    parser.add_argument("def_file", nargs="?", default="build/block/6_final.def")
    args = parser.parse_args(argv)
    return report(lambda: check(args.def_file))


if __name__ == "__main__":
    sys.exit(main())
