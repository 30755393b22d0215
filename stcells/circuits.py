import argparse
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from stcells import tech

KINDS = ("schmitt", "static", "tap", "shifter")
TYPES = {"nfet": (tech.NFET, "VNB"), "pfet": (tech.PFET, "VPB")}


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    function: str = ""
    inputs: tuple[str, ...] = ()
    output: str = ""
    pulldown: str | tuple | None = None  # pin name, or ("&" series | "|" parallel, part, part, ...)
    complements: tuple = ()  # (pin, the input it complements), which switch together
    vpwr: str | None = None  # the corner parameter at VPWR, for a cell whose output swings to another supply
    drawn: tuple = ()  # (Device, Size) of a cell whose devices are listed in cell.toml

    @property
    def free_inputs(self):
        """The inputs that the function names, without their complements."""
        paired = {pin for pin, _ in self.complements}
        return tuple(pin for pin in self.inputs if pin not in paired)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


# PARSING

def parse(text, cell, inputs, operators="&|"):
    """Tree of (operator, operand, ...) tuples over pin names, binding as in C and Verilog.

    Operands of one operator are merged, so "A & (B & C)" gives ("&", "A", "B", "C").
    """
    what = "pull-down network" if operators == "&|" else "function"
    tokens = re.findall(r"[A-Za-z_]\w*|\S", text)
    levels = [op for op in "|^&" if op in operators]
    position = 0

    def fail(reason):
        raise CircuitError(f"{cell}: {what} {text!r}: {reason}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            fail("ends early")
        position += 1
        return tokens[position - 1]

    def operand():
        token = take()
        if token == "!" and "!" in operators:
            return ("!", operand())
        if token == "(":
            tree = level(0)
            if peek() != ")":
                fail("unbalanced parentheses")
            take()
            return tree
        if not re.fullmatch(r"[A-Za-z_]\w*", token):
            fail(f"unexpected {token!r}")
        if token not in inputs:
            fail(f"pin {token} is not among the inputs {', '.join(inputs)}")
        return token

    def level(depth):
        if depth == len(levels):
            return operand()
        op = levels[depth]
        parts = [level(depth + 1)]
        while peek() == op:
            take()
            parts.append(level(depth + 1))
        if len(parts) == 1:
            return parts[0]
        merged = []
        for part in parts:
            merged.extend(part[1:] if isinstance(part, tuple) and part[0] == op else [part])
        return (op, *merged)

    if not tokens:
        fail("empty")
    tree = level(0)
    if position < len(tokens):
        fail(f"unexpected {tokens[position]!r}" if tokens[position] != ")" else "unbalanced parentheses")
    return tree


def pins(tree):
    if isinstance(tree, str):
        return [tree]
    return [pin for part in tree[1:] for pin in pins(part)]


def dual(tree):
    if isinstance(tree, str):
        return tree
    return ({"&": "|", "|": "&"}[tree[0]], *map(dual, tree[1:]))


# CELLS

def cell_names(root):
    return sorted(path.name for path in (Path(root) / "cells").iterdir() if path.is_dir())


def write_views(root, out, extension, render):
    """Write one view a cell (to cells/CELL/, or all to out), or none if any cell fails."""
    root = Path(root)
    texts = {}
    for name in cell_names(root):
        folder = Path(out) if out else root / "cells" / name
        texts[folder / f"{name}.{extension}"] = render(load_cell(name, root))
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)


def writer_main(module, noun, write_all, argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=f"Write each cell's {noun}.")
    parser.add_argument("--root", default=".", help="repository root (default: the current folder)")
    parser.add_argument("--out", help=f"folder for every {noun} (default: each cell's own folder)")
    args = parser.parse_args(argv)
    try:
        for path in write_all(args.root, args.out):
            print(path)
    except CircuitError as error:
        sys.exit(f"{module}: {error}; no file written")


def load_cell(name, root="."):
    path = Path(root) / "cells" / name / "cell.toml"
    if not path.is_file():
        raise CircuitError(f"{name}: no {path}")
    with open(path, "rb") as file:
        table = tomllib.load(file)

    kind = table.get("kind")
    if kind not in KINDS:
        raise CircuitError(f"{name}: kind {kind!r} is not one of {', '.join(KINDS)}")
    if kind == "tap":
        return Cell(name, kind)
    if kind == "shifter":
        return load_shifter(name, table)

    for key in ("function", "inputs", "output", "pulldown"):
        if key not in table:
            raise CircuitError(f"{name}: cell.toml has no {key}")
    inputs = tuple(table["inputs"])
    pulldown = parse(table["pulldown"], name, inputs)
    used = pins(pulldown)
    for pin in inputs:
        if used.count(pin) != 1:
            raise CircuitError(f"{name}: input {pin} appears {used.count(pin)} times in the pull-down network")
    parse(table["function"], name, inputs, "!&^|")
    return Cell(name, kind, table["function"], inputs, table["output"], pulldown)


def load_shifter(name, table):
    """A level shifter: its devices, sizes and complement inputs are listed in cell.toml."""
    for key in ("function", "inputs", "output", "complement", "vpwr", "devices"):
        if key not in table:
            raise CircuitError(f"{name}: cell.toml has no {key}")
    inputs = tuple(table["inputs"])
    complements = tuple(table["complement"].items())
    for pin, of in complements:
        if pin not in inputs or of not in inputs or pin == of:
            raise CircuitError(f"{name}: complement {pin} of {of} must pair two different inputs")
    function = parse(table["function"], name, inputs, "!&^|")
    if any(pin in dict(complements) for pin in pins(function)):
        raise CircuitError(f"{name}: the function must name {', '.join(of for _, of in complements)}, not a complement")
    vpwr = table["vpwr"]
    if not isinstance(vpwr, str) or not re.fullmatch(r"[A-Za-z_]\w*", vpwr):
        raise CircuitError(f"{name}: vpwr {vpwr!r} does not name a corner parameter")
    ports = {*inputs, table["output"], "VGND", "VPWR"}
    drawn = []
    for device, entry in table["devices"].items():
        if not isinstance(entry, dict) or set(entry) != {"type", "drain", "gate", "source", "width", "fingers"}:
            raise CircuitError(f"{name}: device {device} needs type, drain, gate, source, width and fingers")
        if entry["type"] not in TYPES:
            raise CircuitError(f"{name}: device {device} is of type {entry['type']!r}, not nfet or pfet")
        model, body = TYPES[entry["type"]]
        for terminal in ("drain", "gate", "source"):
            node = entry[terminal]
            if not isinstance(node, str) or not node:
                raise CircuitError(f"{name}: device {device} has {terminal} {node!r}, not a net name")
            if node in {"VNB", "VPB"} or (node[:1].isupper() and node not in ports):
                raise CircuitError(f"{name}: device {device} has {terminal} on {node}, which is no port of the cell")
        drawn.append((Device(device, model, entry["drain"], entry["gate"], entry["source"], body),
                      check_size(name, device, {"width": entry["width"], "fingers": entry["fingers"]})))
    used = {node for device, _ in drawn for node in (device.drain, device.gate, device.source)}
    if unused := sorted(ports - used):
        raise CircuitError(f"{name}: port {', '.join(unused)} meets no device")
    return Cell(name, "shifter", table["function"], inputs, table["output"], None, complements, vpwr,
                tuple(drawn))


# TOPOLOGY

def place(tree, out, rail, prefix, model, body, count=None):
    """Devices of a network between out and rail, drains towards out.

    Series parts run in the written order from out to rail, and their inner nodes are
    numbered in that order (prefix N0 gives n0_1, n0_2, ...).
    """
    count = count or itertools.count(1)
    if isinstance(tree, str):
        return [Device(f"{prefix}_{tree}", model, out, tree, rail, body)]
    op, *parts = tree
    if op == "|":
        ends = [(out, rail)] * len(parts)
    else:
        nodes = [out] + [f"{prefix.lower()}_{next(count)}" for _ in parts[1:]] + [rail]
        ends = list(zip(nodes, nodes[1:]))
    return [device for part, (upper, lower) in zip(parts, ends)
            for device in place(part, upper, lower, prefix, model, body, count)]


def devices(cell):
    if cell.kind == "tap":
        return []
    if cell.kind == "shifter":
        return [device for device, _ in cell.drawn]
    y, pulldown, pullup = cell.output, cell.pulldown, dual(cell.pulldown)
    if cell.kind == "static":
        return place(pulldown, y, "VGND", "N", tech.NFET, "VNB") + place(pullup, y, "VPWR", "P", tech.PFET, "VPB")
    return (place(pulldown, "mn", "VGND", "N0", tech.NFET, "VNB")
            + place(pulldown, y, "mn", "N1", tech.NFET, "VNB")
            + [Device("N2", tech.NFET, "VPWR", y, "mn", "VNB")]
            + place(pullup, "mp", "VPWR", "P0", tech.PFET, "VPB")
            + place(pullup, y, "mp", "P1", tech.PFET, "VPB")
            + [Device("P2", tech.PFET, "VGND", y, "mp", "VPB")])


# SIZES

def load_sizes(root="."):
    with open(Path(root) / "cells" / "sizes.toml", "rb") as file:
        sizes = tomllib.load(file)
    if not isinstance(sizes.get("length"), float):
        raise CircuitError("sizes.toml: length must be given in um")
    return sizes


@dataclass(frozen=True)
class Size:
    width: float  # um, of one finger
    fingers: int


def sizes_of(cell, sizes):
    """{device: Size} of the cell, checked against the topology. Each device is { width, fingers } in sizes.toml."""
    names = [device.name for device in devices(cell)]
    if not names:
        return {}
    if cell.kind == "shifter":
        return {device.name: size for device, size in cell.drawn}
    table = sizes.get(cell.name)
    if table is None:
        raise CircuitError(f"{cell.name}: sizes.toml has no table for the cell")
    found = {}
    for name in names:
        if name not in table:
            raise CircuitError(f"{cell.name}: sizes.toml has no width for device {name}")
        found[name] = check_size(cell.name, name, table[name])
    for name in table:
        if name not in names:
            raise CircuitError(f"{cell.name}: sizes.toml sizes device {name}, which the cell does not have")
    return found


def check_size(cell, name, entry):
    if not isinstance(entry, dict) or set(entry) != {"width", "fingers"}:
        raise CircuitError(f"{cell}: device {name} is {entry!r}, not {{ width = um, fingers = count }}")
    width, fingers = entry["width"], entry["fingers"]
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise CircuitError(f"{cell}: device {name} has width {width!r}, not a number in um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CircuitError(f"{cell}: device {name} has {fingers!r} fingers, not a whole number of 1 or more")
    if width < tech.MIN_WIDTH - 1e-9:
        raise CircuitError(f"{cell}: device {name} is {width} um wide, under the {tech.MIN_WIDTH} um minimum")
    if abs(width * 100 - round(width * 100)) > 1e-6:
        raise CircuitError(f"{cell}: device {name} is {width} um wide, off the 0.01 um grid")
    return Size(round(width, 2), fingers)


def sizes_table(entries):
    """sizes.toml's table of one cell from {device: (width, fingers)}."""
    return {name: {"width": width, "fingers": count} for name, (width, count) in entries.items()}
