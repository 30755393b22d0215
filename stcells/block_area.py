"""The routed block's core area against its goal, and its cell area by structure, from the final DEF."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GOAL = 900.0  # um2, the core area's binding goal
STRETCH = 600.0  # um2
YOSYS_LIMIT = 0.001  # the synthesised cells' area against Yosys's stat, as a share of Yosys's

# Instance names that block/generate.py gives, then cells by master
STRUCTURES = (
    ("rings", lambda name, cell: re.fullmatch(r"vddl_\w+_r\d", name)),
    ("tap buffers", lambda name, cell: re.fullmatch(r"vddl_\w+_b\d", name)),
    ("shifters", lambda name, cell: cell == "ls_lh_1"),
    ("our taps", lambda name, cell: cell == "st_tapvpwrvgnd_1"),
    ("kit taps", lambda name, cell: cell == "sky130_fd_sc_hd__tapvpwrvgnd_1"),
    ("fill", lambda name, cell: re.match(r"sky130_fd_sc_hd__(fill|decap)_", cell)),
    ("kit read-out", lambda name, cell: cell.startswith("sky130_fd_sc_hd__")),
)
SYNTHESISED = ("rings", "tap buffers", "shifters", "kit read-out")  # the cells that Yosys's stat counts


class AreaError(Exception):
    pass


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set, so the kit's LEF cannot be found")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def sizes(paths):
    """{macro or site: (width, height) in um} of LEF files."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError:
            raise AreaError(f"missing LEF {path}") from None
        for kind, name, body in re.findall(r"^\s*(MACRO|SITE) (\S+)\n(.*?)^\s*END \2", text, re.M | re.S):
            if size := re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M):
                found[name] = (float(size[1]), float(size[2]))
    return found


def read_def(path, lefs):
    """(core area in um2, [(instance, master, area in um2)]) of a DEF, the core taken as its rows' extent."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise AreaError(f"missing DEF {path}") from None
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units:
        raise AreaError(f"{path}: no UNITS DISTANCE MICRONS line")
    scale = int(units[1])

    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) \d+ ;", text, re.M)
    if not rows:
        raise AreaError(f"{path}: no rows")
    boxes = []
    for site, x, y, count, step in rows:
        if site not in lefs:
            raise AreaError(f"{path}: no LEF gives the size of site {site}")
        left, bottom = int(x) / scale, int(y) / scale
        boxes.append((left, bottom, left + int(count) * int(step) / scale, bottom + lefs[site][1]))
    core = ((max(box[2] for box in boxes) - min(box[0] for box in boxes))
            * (max(box[3] for box in boxes) - min(box[1] for box in boxes)))

    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise AreaError(f"{path}: no COMPONENTS section")
    placed = re.findall(r"^\s*- (\S+) (\S+) ", section[2], re.M)
    if len(placed) != int(section[1]):
        raise AreaError(f"{path}: COMPONENTS says {section[1]} and lists {len(placed)}")
    instances = []
    for name, master in placed:
        if master not in lefs:
            raise AreaError(f"{path}: no LEF gives the size of {master} ({name})")
        width, height = lefs[master]
        instances.append((name, master, width * height))
    return core, instances


def by_structure(instances):
    """{structure: (count, area in um2)}. An instance of no structure fails."""
    found = {name: (0, 0.0) for name, _ in STRUCTURES}
    for name, master, area in instances:
        structure = next((label for label, test in STRUCTURES if test(name.replace("\\", ""), master)), None)
        if structure is None:
            raise AreaError(f"instance {name} ({master}) belongs to no structure")
        count, total = found[structure]
        found[structure] = (count + 1, total + area)
    return found


def yosys_area(path):
    """The chip area that Yosys's stat printed."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise AreaError(f"missing Yosys stat report {path}") from None
    found = re.findall(r"^\s*Chip area for module \S+: ([\d.]+)$", text, re.M)
    if len(found) != 1:
        raise AreaError(f"{path}: {len(found)} chip-area lines, not one")
    return float(found[0])


def misses(core, structures, yosys, goal=GOAL, limit=YOSYS_LIMIT):
    """Lines naming a core over its goal, or synthesised cells whose area differs from Yosys's."""
    found = []
    if core > goal:
        found.append(f"core area {core:.1f} um2 is over the goal of {goal:g} um2")
    synthesised = sum(structures[name][1] for name in SYNTHESISED)
    if abs(synthesised - yosys) > limit * yosys:
        found.append(f"the synthesised cells take {synthesised:.2f} um2 in the DEF against {yosys:.2f} um2 "
                     f"in Yosys's stat (limit {limit:.1%})")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.block_area", description=__doc__)
    parser.add_argument("def_file", help="the routed block's DEF")
    parser.add_argument("stat", help="Yosys's stat report of the block's synthesis")
    args = parser.parse_args(argv)
    try:
        lefs = sizes([ROOT / "lef" / "st_dbl_site.lef", *sorted(ROOT.glob("cells/*/*.lef")), kit_lef(),
                      kit_lef().parents[1] / "techlef" / "sky130_fd_sc_hd__nom.tlef"])
        core, instances = read_def(args.def_file, lefs)
        structures = by_structure(instances)
        found = misses(core, structures, yosys_area(args.stat))
    except AreaError as error:
        sys.exit(f"stcells.block_area: {error}")
    print("| structure | cells | area (um2) |\n|---|---|---|")
    for name, (count, area) in structures.items():
        print(f"| {name} | {count} | {area:.1f} |")
    print(f"\ncore area {core:.1f} um2 against the goal of {GOAL:g} um2 and the stretch of {STRETCH:g} um2"
          f" ({'met' if core <= STRETCH else 'missed'})")
    if found:
        sys.exit("stcells.block_area: " + "\n  ".join(found))


if __name__ == "__main__":
    main()
