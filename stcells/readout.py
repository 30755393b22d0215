"""The block's read-out: each ring enabled in turn on the extracted block, div_out against the ring over the
division ratio, and the same ring on the extracted cells without the block's wiring."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from stcells import bench, block_area, spice
from stcells.characterise import evaluate
from stcells.circuits import CircuitError, load_cell, parse

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "readout"
KIT_CONFIG = ROOT / "stcells" / "readout_kit.toml"
MERGE = "sky130_fd_sc_hd__xor3_1"

CORNERS = ("tt_025C_0v50", "ss_025C_0v50", "tt_025C_1v80")
POINT = ("st_inv_1", "tt_025C_0v50")  # where the second method runs
RATIO = 16  # four toggle stages
LIMIT = 0.01  # div_out x RATIO against the ring, as a share of the ring's frequency
LOAD = 5e-12  # F on div_out
VDDH = 1.8  # V, at the corners that name no vddh
SKIPPED = 2  # divider periods left out, since the ripple starts in an unknown state
MEASURED = 4  # divider periods measured
POINTS = 100  # time steps a ring period, at most
PLAIN_PERIODS = 40  # window of the run without wiring, in ring periods
SETTLE = 8  # ring periods left out at the start of the run without wiring
SECOND_LIMIT = 0.002  # the second method against the first, as a share
JOBS = 4

# A generous guess of the slowest ring's period, refitted once from the run without wiring
GUESS = {"tt_025C_0v50": 8e-6, "ss_025C_0v50": 20e-6, "tt_025C_1v80": 2e-9}


class ReadoutError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Ring:
    name: str
    enable: str  # the port, such as en[2]
    level: int  # the enable's asserted level
    tap: str  # r3, read at its third node
    shifted: str  # ls_lh_1's X
    members: tuple  # the ring's instances, its tap buffer and its shifter


@dataclass
class Figures:
    ring_hz: float
    div_hz: float
    edges: tuple = ()  # ring rises in each measured divider period

    @property
    def ratio(self):
        return self.div_hz * RATIO / self.ring_hz


# NETLIST OF THE ROUTED BLOCK

def read_verilog(path):
    """Instances of a flat gate-level netlist, as the flow writes it."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise ReadoutError(f"no netlist {path} (make block writes it)") from None
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    for cell, name, body in re.findall(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*?)\);", text, re.M | re.S):
        if cell in ("module", "input", "output", "wire", "inout"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", body))
        found.append(Instance(name.lstrip("\\"), cell, {pin: net.strip().lstrip("\\") for pin, net in pins.items()}))
    if not found:
        raise ReadoutError(f"{path} holds no instances")
    return found


def asserted_level(cell_name, enable_pin):
    """The level of enable_pin, with every other side input on it too, at which the cell inverts input A."""
    cell = load_cell(cell_name, ROOT)
    tree = parse(cell.function, cell.name, cell.inputs, "!&^|")
    for level in (1, 0):
        levels = dict.fromkeys(cell.inputs, level)
        if all(evaluate(tree, {**levels, "A": bit}) == 1 - bit for bit in (0, 1)):
            return level
    raise ReadoutError(f"{cell_name}: no level of {enable_pin} makes it invert A")


def find_rings(instances):
    """The block's rings, named by their r3 stage vddl_CELL_r3."""
    by_name = {instance.name: instance for instance in instances}
    rings = []
    for instance in instances:
        found = re.fullmatch(r"vddl_(\w+)_r3", instance.name)
        if not found:
            continue
        name = found[1]
        members = [by_name.get(f"vddl_{name}_{part}") for part in ("r1", "r2", "r3", "b1", "b2")]
        members.append(by_name.get(f"ls_{name}"))
        if None in members:
            raise ReadoutError(f"ring {name}: the netlist lacks one of its stages, its tap buffer or its shifter")
        first = members[0]
        enable = first.pins.get("B", "")
        if not re.fullmatch(r"en\[\d+\]", enable):
            raise ReadoutError(f"ring {name}: its first stage takes {enable or 'nothing'} on B, not an en bit")
        rings.append(Ring(name, enable, asserted_level(first.cell, "B"), instance.pins["Y"],
                          members[-1].pins["X"], tuple(members)))
    if not rings:
        raise ReadoutError("the netlist holds no ring")
    return sorted(rings, key=lambda ring: ring.enable)


def merge_cell(instances, rings):
    merges = [instance for instance in instances if instance.cell == MERGE]
    if len(merges) != 1:
        raise ReadoutError(f"the netlist holds {len(merges)} {MERGE}, not one")
    merge = merges[0]
    for ring in rings:
        if ring.shifted not in merge.pins.values():
            raise ReadoutError(f"ring {ring.name}: its X ({ring.shifted}) does not reach {MERGE}")
    return merge


# EXTRACTION OF THE ROUTED BLOCK

def def_components(path):
    """{name: (cell, x, y, orientation)} in um, from a DEF's COMPONENTS."""
    text = Path(path).read_text()
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    section = re.search(r"^COMPONENTS.*?^END COMPONENTS", text, re.M | re.S)
    if not units or not section:
        raise ReadoutError(f"{path}: no UNITS or COMPONENTS")
    scale = float(units[1])
    found = {}
    for name, cell, x, y, orientation in re.findall(
            r"-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", section[0]):
        found[name.replace("\\", "")] = (cell, int(x) / scale, int(y) / scale, orientation)
    return found


def origin(x, y, orientation, size):
    """Where a cell placed at DEF's (x, y) has its own origin."""
    width, height = size
    shift = {"N": (0, 0), "FS": (0, height), "S": (width, height), "FN": (width, 0)}
    if orientation not in shift:
        raise ReadoutError(f"orientation {orientation} is not one of a row's")
    return x + shift[orientation][0], y + shift[orientation][1]


def ext_uses(path, unit):
    """{use: (cell, x, y)} of a Magic .ext file, each use's origin in um."""
    found = {}
    for cell, use, c, f in re.findall(r"^use\s+(\S+)\s+(\S+)\s+-?\d+\s+-?\d+\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(-?\d+)",
                                      Path(path).read_text(), re.M):
        found[use] = (cell, int(c) * unit, int(f) * unit)
    return found


def match_uses(components, uses, sizes, names):
    """{instance: use} for each named instance, by cell and origin."""
    at = {(cell, round(x, 3), round(y, 3)): use for use, (cell, x, y) in uses.items()}
    found = {}
    for name in names:
        if name not in components:
            raise ReadoutError(f"instance {name} is not in the DEF")
        cell, x, y, orientation = components[name]
        if cell not in sizes:
            raise ReadoutError(f"no LEF size of {cell}")
        key = (cell, *(round(value, 3) for value in origin(x, y, orientation, sizes[cell])))
        if key not in at:
            raise ReadoutError(f"instance {name} ({cell} at {x:g}, {y:g} {orientation}) has no use in the GDS")
        found[name] = at[key]
    return found


class Aliases:
    """Names that Magic's merge lines join."""

    def __init__(self, ext_text):
        self.parent = {}
        for first, second in re.findall(r'^merge\s+"([^"]+)"\s+"([^"]+)"', ext_text, re.M):
            self.parent[self.find(second)] = self.find(first)

    def find(self, name):
        while self.parent.get(name, name) != name:
            name = self.parent[name]
        return name


def sanitised(name):
    return "n_" + re.sub(r"\W", "_", name)


def rewrite(netlist, wanted):
    """The extracted subcircuit with safe node names, and with each wanted node, given as {node: new name}, renamed
    and made a port."""
    lines = netlist.splitlines()
    head = next((number for number, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if head is None:
        raise ReadoutError("the extracted block holds no .subckt")
    _, top, *ports = lines[head].split()
    names = {port: re.sub(r"\W", "_", port) for port in ports} | dict(wanted)

    def rename(node):
        if node not in names:
            names[node] = sanitised(node)
        return names[node]

    out = []
    for line in lines[head + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            out.append(line)
            break
        if words[0][0] in "Xx":
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            out.append(" ".join([words[0], *map(rename, words[1:model]), *words[model:]]))
        elif words[0][0] in "Cc":
            out.append(" ".join([words[0], rename(words[1]), rename(words[2]), *words[3:]]))
        else:
            raise ReadoutError(f"the extracted block holds a line that is neither a device nor a capacitor: {line!r}")
    if len(set(names.values())) != len(names):
        raise ReadoutError("two nodes of the extracted block map to one safe name")
    new_ports = [names[port] for port in ports] + [name for name in dict(wanted).values()]
    return "\n".join([f".subckt {top} {' '.join(new_ports)}", *out]) + "\n", [names[port] for port in ports]


def magic_script(gds, top):
    return "\n".join([
        "crashbackups stop", "drc off", f"gds read {gds}", f"load {top}", "select top cell", "expand",
        'puts "UNIT [cif scale out]"', "extract do local", "ext2spice lvs", "ext2spice hierarchy off",
        "ext2spice subcircuit top on", "ext2spice cthresh 0", "extract no resistance", "extract do aliases",
        "extract all", f"ext2spice -o {top}.spice", 'puts "SCRIPT FINISHED"', "quit -noprompt"]) + "\n"


def extract_block(rings, instances, folder):
    """The routed block's GDS, extracted by Magic with capacitance as signoff extracts our cells, kit cells from
    their own layouts. Returns the subcircuit's text, its port order and its extra ports: each ring's r3 and X."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReadoutError("PDK_ROOT is not set")
    for name in ("6_final.gds", "6_final.def"):
        if not (BLOCK / name).is_file():
            raise ReadoutError(f"no {BLOCK / name} (make block writes it)")
    folder = fresh(folder)
    for name in ("6_final.gds", "6_final.def"):
        shutil.copy(BLOCK / name, folder / name)  # make block may run meanwhile
    top = "rings"
    (folder / "extract.tcl").write_text(magic_script(folder / "6_final.gds", top))
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=spice.TIMEOUT)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    unit = re.search(r"^UNIT\s+(\S+)", done.stdout, re.M)
    if "SCRIPT FINISHED" not in done.stdout or not unit or not (folder / f"{top}.spice").is_file():
        raise ReadoutError(f"Magic did not extract the block (see {folder / 'extract.log'})")

    lefs = [ROOT / "cells" / cell / f"{cell}.lef" for cell in {instance.cell for instance in instances}
            if (ROOT / "cells" / cell / f"{cell}.lef").is_file()]
    lefs.append(Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")
    named = [name for ring in rings for name in (f"vddl_{ring.name}_r3", f"ls_{ring.name}")]
    try:
        sizes = block_area.sizes(lefs)
    except block_area.AreaError as error:
        raise ReadoutError(str(error)) from None
    uses = match_uses(def_components(folder / "6_final.def"), ext_uses(folder / f"{top}.ext", float(unit[1])),
                      sizes, named)

    aliases = Aliases((folder / f"{top}.ext").read_text())
    netlist = (folder / f"{top}.spice").read_text()
    nodes = {word for line in netlist.splitlines() if line[:1] in "XC" for word in line.split()[1:5]}
    wanted = {}
    for ring in rings:
        for instance, pin, net in ((f"vddl_{ring.name}_r3", "Y", ring.tap), (f"ls_{ring.name}", "X", ring.shifted)):
            root_name = aliases.find(f"{uses[instance]}/{pin}")
            named = [node for node in nodes if aliases.find(node) == root_name]
            if len(named) != 1:
                raise ReadoutError(f"net {net} ({instance}/{pin}) is {len(named)} nodes of the extracted block")
            wanted[named[0]] = net
    text, ports = rewrite(netlist, wanted)
    (folder / "block.spice").write_text(text)
    return text, ports, list(wanted.values())


def special_models(corner):
    """The kit's flip-flops use special_nfet_01v8 and special_pfet_01v8_hvt, which the continuous model files leave
    out, so the corner's own cards for them are added."""
    folder = spice.model_folder().parent / "corners"
    path = folder / f"{corner.process}.spice"
    if not path.is_file():
        raise ReadoutError(f"no corner file {path}")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r'\.include\s+"?([^"\s]*special_[^"\s]*)"?', line)
        if found:
            lines.append(f".include {(folder / found[1]).resolve()}")
    if not lines:
        raise ReadoutError(f"{path} names no special FET models")
    return "\n".join(lines) + "\n"


def kit_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        done = subprocess.run(["signoff", "extract", str(KIT_CONFIG.relative_to(ROOT))], cwd=ROOT,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=spice.TIMEOUT)
        if done.returncode != 0 or not path.is_file():
            raise ReadoutError(f"signoff extract {KIT_CONFIG.name} did not write {path}: "
                               f"{(done.stdout + done.stderr).strip()[-300:]}")
    return path


def ports_of(path, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", Path(path).read_text(), re.M | re.I)
    if not found:
        raise ReadoutError(f"{path} holds no subcircuit {cell}")
    return found[1].split()


# DECKS

def vddh_of(corner):
    return dict(corner.params).get("vddh", VDDH)


def enable_sources(rings, on, start, edge, vdd):
    """Every enable held off, and on's asserted at start."""
    lines = []
    for ring in rings:
        off = vdd * (1 - ring.level)
        level = vdd * ring.level if ring is on else off
        lines.append(f"v{safe(ring.enable)} {safe(ring.enable)} 0 pwl(0 {off:g} {start:.6g} {off:g} "
                     f"{start + edge:.6g} {level:g})")
    return lines


def safe(net):
    return re.sub(r"\W", "_", net).strip("_")


def block_deck(corner, rings, ring, block, ports, extra, period, second=False):
    window = period * (0.1 + RATIO * (SKIPPED + MEASURED + 2) * 1.15)
    step = period / POINTS
    supplies = {"VDDL": "vddl", "VDDH": "vddh", "VGND": "0"}
    nodes = [supplies.get(port, safe(port)) for port in ports] + list(extra)
    # Trapezoidal integration rang by 4 mV a step on X and by 0.3 V on div_out, so Gear's is used
    lines = [special_models(corner).rstrip(), block.rstrip(), f"xblock {' '.join(nodes)} rings", ".option method=gear",
             "vvddl vddl 0 {vdd}", f"vvddh vddh 0 {vddh_of(corner):g}", f"cload div_out 0 {LOAD:g}",
             *enable_sources(rings, ring, period / 20, period / 100, corner.vdd),
             ".control", "set wr_singlescale", f"tran {step:.6g} {window:.6g} 0 {step:.6g}",
             f"wrdata readout.dat v({ring.tap}) v(div_out)"]
    if second:
        half, halfh = corner.vdd / 2, vddh_of(corner) / 2
        first = SKIPPED + 1
        lines += [f"meas tran div_span trig v(div_out) val={halfh:g} rise={first} "
                  f"targ v(div_out) val={halfh:g} rise={first + MEASURED}",
                  f"meas tran ring_span trig v({ring.tap}) val={half:g} rise={RATIO * first} "
                  f"targ v({ring.tap}) val={half:g} rise={RATIO * (first + MEASURED)}"]
    lines.append(".endc")
    title = f"Read-out of the {ring.name} ring on the extracted block"
    return spice.deck(title, corner, "\n".join(lines)), window


def plain_deck(corner, rings, ring, merge, period):
    """The ring, its tap buffer, its shifter and the merge gate on the extracted cells, nothing else."""
    window = PLAIN_PERIODS * period
    step = period / POINTS
    vddh = vddh_of(corner)
    members = [*ring.members, merge]
    includes, lines = [], []
    for instance in members:
        path = kit_netlist(instance.cell) if instance.cell == MERGE else EXTRACTED / f"{instance.cell}.spice"
        if not path.is_file():
            raise ReadoutError(f"no extracted netlist {path} (make extract writes it)")
        if f".include {path}" not in includes:
            includes.append(f".include {path}")
        low = instance.name.startswith("vddl_")
        supply = "vddl" if low else "vddh"
        ring_nets = {net for member in ring.members for net in member.pins.values()}
        nodes = []
        for port in ports_of(path, instance.cell):
            if port in ("VPWR", "VPB"):
                nodes.append(supply)
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            elif port not in instance.pins:
                raise ReadoutError(f"{instance.name}: the netlist leaves pin {port} open")
            else:
                net = instance.pins[port]
                # The merge gate's inputs from the other rings stand still in the block, so they are tied low here
                nodes.append(safe(net) if instance is not merge or net in ring_nets or port == "X" else "0")
        lines.append(f"x{safe(instance.name)} {' '.join(nodes)} {instance.cell}")
    source = enable_sources([ring], ring, period / 20, period / 100, corner.vdd)
    lines += ["vvddl vddl 0 {vdd}", f"vvddh vddh 0 {vddh:g}", *source, ".control", "set wr_singlescale",
              f"tran {step:.6g} {window:.6g} 0 {step:.6g}", f"wrdata plain.dat v({ring.tap})", ".endc"]
    title = f"The {ring.name} ring on the extracted cells without the block's wiring"
    return spice.deck(title, corner, "\n".join(includes + lines)), window


# READING

def rises(points, level):
    """Times at which the waveform rises through level, by linear interpolation."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 <= t0:
            raise ReadoutError(f"time does not increase at {t0:.6g} s")
        if v0 < level <= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def frequency(times):
    if len(times) < 2 or times[-1] <= times[0]:
        raise ReadoutError(f"{len(times)} rising crossings give no frequency")
    return (len(times) - 1) / (times[-1] - times[0])


def swings(points, start, end, supply):
    inside = [v for t, v in points if start <= t <= end]
    return bool(inside) and min(inside) <= 0.1 * supply and max(inside) >= 0.9 * supply


def plain_frequency(points, vdd, settle=SETTLE):
    """The ring's frequency after settle periods, from rises through half its supply."""
    found = rises(points, vdd / 2)
    if len(found) < settle + 4:
        raise ReadoutError(f"the ring rises {len(found)} times, fewer than {settle + 4}")
    found = found[settle:]
    if not swings(points, found[0], found[-1], vdd):
        raise ReadoutError("the ring does not swing through 10% and 90% of its supply")
    return frequency(found)


def readout_figures(ring_points, div_points, vdd, vddh, skipped=SKIPPED, measured=MEASURED):
    """div_out's frequency over measured periods after skipped ones, and the ring's over the same span."""
    divider = rises(div_points, vddh / 2)
    if len(divider) < skipped + measured + 1:
        raise ReadoutError(f"div_out rises {len(divider)} times, fewer than {skipped + measured + 1}")
    span = divider[skipped:skipped + measured + 1]
    if not swings(div_points, span[0], span[-1], vddh):
        raise ReadoutError("div_out does not swing through 10% and 90% of VDDH")
    ring = [t for t in rises(ring_points, vdd / 2) if span[0] <= t <= span[-1]]
    if not swings(ring_points, span[0], span[-1], vdd):
        raise ReadoutError("r3 does not swing through 10% and 90% of VDDL")
    edges = tuple(sum(start <= t < end for t in ring) for start, end in zip(span, span[1:]))
    return Figures(frequency(ring), frequency(span), edges)


def read_columns(path, where):
    rows = bench.wrdata_rows(path, ("time", "r3", "div_out"), where, "waveform")
    if len(rows) < 2:
        raise ReadoutError(f"{where}: {path} holds {len(rows)} points, not a waveform")
    return [(row[0], row[1]) for row in rows], [(row[0], row[2]) for row in rows]


def ratio_miss(figures, limit=LIMIT):
    error = figures.ratio - 1
    if not abs(error) <= limit:
        return f"div_out x {RATIO} lies {error:+.2%} from the ring's frequency (limit {limit:.0%})"
    return None


def worst(rows):
    """The row whose ratio lies furthest from 1."""
    if not rows:
        raise ReadoutError("no rows")
    return max(rows, key=lambda row: abs(row[1].ratio - 1))


def second_misses(figures, found, limit=SECOND_LIMIT):
    """ngspice's own span measures against the crossings read here."""
    misses = []
    for name, ours, span, periods in (("ring", figures.ring_hz, found.get("ring_span"), RATIO * MEASURED),
                                      ("div_out", figures.div_hz, found.get("div_span"), MEASURED)):
        if not span or span <= 0:
            misses.append(f"second method: no {name} span")
            continue
        theirs = periods / span
        if abs(ours / theirs - 1) > limit:
            misses.append(f"second method: {name} reads {ours:.6g} Hz here and {theirs:.6g} Hz in ngspice's measure")
    if any(count != RATIO for count in figures.edges):
        misses.append(f"second method: ring rises in each divider period {list(figures.edges)}, not {RATIO} each")
    return misses


# RUNS

def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def timed_run(text, folder, needs=()):
    start = time.monotonic()
    found = spice.run(text, folder, needs)
    return found, time.monotonic() - start


def plain_run(corner, rings, ring, merge, folder):
    """(frequency, wall time) of the ring without the block's wiring, its window refitted once."""
    period, wall = GUESS[corner.name], 0.0
    for attempt in (1, 2):
        text, _ = plain_deck(corner, rings, ring, merge, period)
        run_folder = folder / f"plain_{attempt}"
        _, seconds = timed_run(text, run_folder)
        wall += seconds
        points = bench.read_wave(run_folder / "plain.dat", f"{ring.name} at {corner.name}")
        try:
            hz = plain_frequency(points, corner.vdd)
        except ReadoutError:
            if attempt == 2:
                raise
            period *= 4  # too few periods: a slower ring than guessed
            continue
        if 1 / hz > period / 3 or attempt == 2:
            return hz, wall
        period = 1 / hz
    raise ReadoutError("unreachable")


def one(corner, rings, ring, merge, block, ports, extra, folder):
    where = f"{ring.name} at {corner.name}"
    folder = fresh(folder)
    plain_hz, plain_wall = plain_run(corner, rings, ring, merge, folder)
    second = (ring.name, corner.name) == POINT
    text, window = block_deck(corner, rings, ring, block, ports, extra, 1 / plain_hz, second)
    found, block_wall = timed_run(text, folder / "block", ("div_span", "ring_span") if second else ())
    ring_points, div_points = read_columns(folder / "block" / "readout.dat", where)
    figures = readout_figures(ring_points, div_points, corner.vdd, vddh_of(corner))
    misses = [miss for miss in [ratio_miss(figures)] if miss]
    if second:
        misses += second_misses(figures, found)
    return dict(corner=corner.name, ring=ring, figures=figures, plain_hz=plain_hz, window=window,
                block_wall=block_wall, plain_wall=plain_wall, misses=misses, second=second,
                second_found=found if second else {})


def scaled(hz):
    for unit, factor in (("MHz", 1e6), ("kHz", 1e3)):
        if hz >= factor:
            return f"{hz / factor:.4g} {unit}"
    return f"{hz:.4g} Hz"


def table(results, corner):
    rows = [result for result in results if result["corner"] == corner]
    lines = [f"### {corner}", "",
             "| ring | ring in the block | div_out | div_out x 16 / ring | ring on the cells alone | wiring's change |"
             " wall time (block, cells alone) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = row["figures"]
        change = figures.ring_hz / row["plain_hz"] - 1
        lines.append(f"| {row['ring'].name} | {scaled(figures.ring_hz)} | {scaled(figures.div_hz)} | "
                     f"{figures.ratio:.5f} | {scaled(row['plain_hz'])} | {change:+.2%} | "
                     f"{row['block_wall']:.0f} s, {row['plain_wall']:.0f} s |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.readout", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice sessions at once")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        instances = read_verilog(BLOCK / "6_final.v")
        rings = find_rings(instances)
        merge = merge_cell(instances, rings)
        block, ports, extra = extract_block(rings, instances, WORK / "extract")

        # Once, before the pool: two signoff extractions at once refuse to share their folder
        kit_netlist(merge.cell)
    except (ReadoutError, CircuitError, spice.SpiceError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"stcells.readout: {error}")
    print(f"block extracted with capacitance in {time.monotonic() - start:.0f} s")

    jobs = [(spice.CORNERS[name], ring) for name in args.corners for ring in rings]

    def attempt(job):
        corner, ring = job
        try:
            return one(corner, rings, ring, merge, block, ports, extra, WORK / corner.name / ring.name)
        except (ReadoutError, spice.SpiceError, bench.BenchError) as error:
            return dict(corner=corner.name, ring=ring, error=str(error))

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(attempt, jobs))

    failures = [f"{row['ring'].name} at {row['corner']}: {row['error']}" for row in results if "error" in row]
    good = [row for row in results if "error" not in row]
    for name in args.corners:
        if any(row["corner"] == name for row in good):
            print("\n".join(["", *table(good, name)]))
    for row in good:
        if row["second"]:
            figures, found = row["figures"], row["second_found"]
            print(f"\nsecond method, {row['ring'].name} at {row['corner']}: ngspice's spans read the ring at "
                  f"{scaled(RATIO * MEASURED / found['ring_span'])} and div_out at "
                  f"{scaled(MEASURED / found['div_span'])}; ring rises in each divider period: "
                  f"{', '.join(map(str, figures.edges))}")
    if good:
        name, figures = worst([(f"{row['ring'].name} at {row['corner']}", row["figures"]) for row in good])
        print(f"\nworst ratio: {figures.ratio:.5f} ({name}); limit {1 - LIMIT:g} to {1 + LIMIT:g}")
    print(f"wall time {time.monotonic() - start:.0f} s")
    failures += [f"{row['ring'].name} at {row['corner']}: {miss}" for row in good for miss in row["misses"]]
    if failures:
        sys.exit("stcells.readout: misses:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    main()
