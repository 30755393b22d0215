"""The routed block's ports and its crossings between VDDL and VDDH, read from the gate-level netlist."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from stcells import kit, liberty
from stcells.checks import CheckFailed, report
from stcells.circuits import CircuitError, cell_names, load_cell

LIBRARY = "lib/stcells__tt_025C_1v80.lib"
KIT_CORNER = "tt_025C_1v80"

VDDL, VDDH = "VDDL", "VDDH"
SHIFTER, SHIFTER_INPUTS = "ls_lh_1", ("A", "A_N")
SWITCH, SWITCH_SELECTS, SWITCH_OUTPUT = "tgate_1", ("S", "S_B"), "Z"
RING_KINDS = ("schmitt", "static")  # one ring, and one en bit, per logic cell of the library

# name: (level, directions it may be declared with)
PORTS = {
    "en": (VDDL, ("input",)),
    "in_a": (VDDL, ("input",)),
    "in_b": (VDDL, ("input",)),
    "in_c": (VDDL, ("input",)),
    "chain_in": (VDDL, ("input",)),
    "sense": (VDDL, ("output", "inout")),
    "addr": (VDDH, ("input",)),
    "div_out": (VDDH, ("output",)),
    "chain_tap_odd": (VDDH, ("output",)),
    "chain_tap_even": (VDDH, ("output",)),
}
SUPPLIES = {"VDDL": VDDL, "VDDH": VDDH, "VGND": None}
ARRAY_INPUTS = ("en", "in_a", "in_b", "in_c", "chain_in")
READ_OUTS = ("div_out", "chain_tap_odd", "chain_tap_even")

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "tri", "supply0", "supply1", "assign", "reg",
            "logic", "integer", "parameter", "localparam", "defparam", "always", "initial", "generate",
            "endgenerate", "genvar", "function", "endfunction", "task", "endtask", "begin", "end", "specify",
            "endspecify", "primitive", "endprimitive"}
DIRECTIONS = ("input", "output", "inout")
NETS = ("wire", "tri", "supply0", "supply1")


# CELLS

@dataclass(frozen=True)
class Pin:
    direction: str  # input, output or inout
    three_state: bool = False


@dataclass(frozen=True)
class CellPins:
    name: str
    kit: bool
    pins: dict
    supplies: frozenset

    @property
    def inputs(self):
        return [pin for pin, value in self.pins.items() if value.direction in ("input", "inout")]


def unquoted(value):
    return str(value).strip().strip('"')


def cell_pins(group, is_kit, where):
    name = unquoted(group.args[0])
    if group.get_groups("bus") or group.get_groups("bundle"):
        raise CheckFailed(f"{where}: {name} has bus pins, which this check does not read")
    pins = {}
    for pin in group.get_groups("pin"):
        direction = unquoted(pin["direction"]) if pin["direction"] is not None else ""
        if direction == "internal":
            continue
        if direction not in DIRECTIONS:
            raise CheckFailed(f"{where}: pin {unquoted(pin.args[0])} of {name} has direction {direction!r}")
        pins[unquoted(pin.args[0])] = Pin(direction, pin["three_state"] is not None)
    supplies = frozenset(unquoted(pin.args[0]) for pin in group.get_groups("pg_pin"))
    return CellPins(name, is_kit, pins, supplies)


def read_ours(path):
    try:
        library = liberty.load(path)
    except liberty.LibertyError as error:
        raise CheckFailed(str(error)) from None
    cells = {}
    for group in library.get_groups("cell"):
        cell = cell_pins(group, False, path)
        cells[cell.name] = cell
    return cells


def read_kit(path, names):
    """The kit cells among names, each cut out of the kit's Liberty and parsed alone; missing ones are left out."""
    if not Path(path).is_file():
        raise CheckFailed(f"cannot read the kit's Liberty {path}")
    cells = {}
    for name in sorted(names):
        try:
            group = kit.read_cell(name, path)
        except kit.KitError as error:
            if "no cell of that name" in str(error):
                continue
            raise CheckFailed(f"{path}: {error}") from None
        cells[name] = cell_pins(group, True, path)
    return cells


# VERILOG

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<directive>`[A-Za-z_]+[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>(?:\d+)?'[sS]?[bBoOdDhH][0-9a-fA-F_xXzZ?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=\#])
""", re.X | re.S)
DIRECTIVES = ("`timescale", "`default_nettype")
BASES = {"b": 2, "o": 8, "d": 10, "h": 16}


@dataclass(frozen=True)
class Token:
    kind: str  # keyword, name, number, symbol, end
    text: str
    line: int


@dataclass(frozen=True)
class Constant:
    value: str  # 0, 1, x or z


@dataclass
class Netlist:
    module: str = ""
    order: list = field(default_factory=list)  # port names in the header
    ports: dict = field(default_factory=dict)  # port bit: direction
    declared: dict = field(default_factory=dict)  # name: its bits, most significant first
    instances: dict = field(default_factory=dict)  # name: (cell, {pin: bit, Constant or None}, line)
    assigns: list = field(default_factory=list)  # (bit, bit or Constant)


def tokens(text, path):
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise CheckFailed(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "directive" and not value.startswith(DIRECTIVES):
            raise CheckFailed(f"{path}:{line}: compiler directive {value.split()[0]} is not read")
        if kind == "escaped":
            found.append(Token("name", value[1:], line))
        elif kind == "name":
            found.append(Token("keyword" if value in KEYWORDS else "name", value, line))
        elif kind in ("number", "symbol"):
            found.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    found.append(Token("end", "", line))
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0
        self.netlist = Netlist()

    def fail(self, message, token=None):
        token = token or self.peek()
        raise CheckFailed(f"{self.path}:{token.line}: {message}")

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def accept(self, text):
        if self.peek().kind in ("symbol", "keyword") and self.peek().text == text:
            return self.take()
        return None

    def expect(self, text):
        token = self.take()
        if token.kind not in ("symbol", "keyword") or token.text != text:
            self.fail(f"expected {text!r}, found {token.text or 'the end of the file'!r}", token)
        return token

    def separator(self):
        token = self.take()
        if token.text != ",":
            self.fail(f"expected ',' or ')', found {token.text or 'the end of the file'!r}", token)

    def name(self):
        token = self.take()
        if token.kind != "name":
            self.fail(f"expected a name, found {token.text or 'the end of the file'!r}", token)
        return token.text

    def integer(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            self.fail(f"expected an index, found {token.text!r}", token)
        return int(token.text)

    # MODULE

    def parse(self):
        modules = []
        while self.peek().kind != "end":
            self.expect("module")
            modules.append(self.module())
        if len(modules) != 1:
            raise CheckFailed(f"{self.path}: {len(modules)} modules ({', '.join(modules) or 'none'}), where the "
                              "routed block is one flat module")
        return self.netlist

    def module(self):
        netlist = self.netlist
        netlist.module = self.name()
        if self.peek().text == "#":
            self.fail(f"module {netlist.module} has parameters, which a routed netlist does not")
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    if self.peek().kind == "keyword" and self.peek().text in DIRECTIONS:
                        direction = self.take().text
                        self.accept("wire")
                        bits_of = self.range()
                        netlist.order.append(self.declare(self.name(), bits_of, direction))
                        while self.peek().text == "," and self.tokens[self.position + 1].kind == "name":
                            self.take()
                            netlist.order.append(self.declare(self.name(), bits_of, direction))
                    else:
                        netlist.order.append(self.name())
                    if self.accept(")"):
                        break
                    self.separator()
        self.expect(";")

        while not self.accept("endmodule"):
            token = self.peek()
            if token.kind == "keyword" and token.text in DIRECTIONS + NETS:
                self.declaration()
            elif token.kind == "keyword" and token.text == "assign":
                self.assignment()
            elif token.kind == "name":
                self.instance()
            elif token.kind == "end":
                self.fail(f"module {netlist.module} has no endmodule")
            else:
                self.fail(f"{token.text!r} is not read in a structural netlist")

        undeclared = [name for name in netlist.order if not any(
            bit in netlist.ports for bit in netlist.declared.get(name, ()))]
        if undeclared:
            raise CheckFailed(f"{self.path}: the port list names {', '.join(undeclared)} without a direction")
        return netlist.module

    def range(self):
        """A function from a name to its bits, for [msb:lsb] or none."""
        if not self.accept("["):
            return lambda name: [name]
        first = self.integer()
        self.expect(":")
        last = self.integer()
        self.expect("]")
        step = -1 if first >= last else 1
        return lambda name: [f"{name}[{index}]" for index in range(first, last + step, step)]

    def declare(self, name, bits_of, direction=None):
        netlist = self.netlist
        bits = bits_of(name)
        if name in netlist.declared and netlist.declared[name] != bits:
            self.fail(f"{name} is declared twice with different ranges")
        netlist.declared[name] = bits
        if direction:
            for bit in bits:
                if bit in netlist.ports and netlist.ports[bit] != direction:
                    self.fail(f"port {bit} is declared {netlist.ports[bit]} and {direction}")
                netlist.ports[bit] = direction
        return name

    def declaration(self):
        kind = self.take().text
        if kind in DIRECTIONS:
            self.accept("wire")
            if self.peek().kind == "keyword":
                self.fail(f"{self.peek().text} ports are not read")
        bits_of = self.range()
        while True:
            name = self.name()
            if kind in DIRECTIONS and name not in self.netlist.order:
                self.fail(f"{name} is declared {kind} but is not in the module's port list")
            self.declare(name, bits_of, kind if kind in DIRECTIONS else None)
            if self.peek().text == "=":
                self.fail("a net declaration with an assignment is not read")
            if self.accept(";"):
                return
            self.expect(",")

    def assignment(self):
        self.take()
        while True:
            target = self.expression()
            self.expect("=")
            source = self.expression()
            if any(isinstance(bit, Constant) for bit in target):
                self.fail("an assign whose left side holds a constant is not read")
            if len(target) != len(source):
                self.fail(f"assign of {len(source)} bits to {len(target)} bits")
            self.netlist.assigns += list(zip(target, source))
            if self.accept(";"):
                return
            self.expect(",")

    def instance(self):
        line = self.peek().line
        cell = self.name()
        if self.peek().text == "#":
            self.fail(f"instance of {cell} with parameters is not read")
        name = self.name()
        if self.peek().text == "[":
            self.fail(f"instance array {name} is not read")
        if name in self.netlist.instances:
            self.fail(f"instance {name} is declared twice")
        self.expect("(")
        connections = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance {name} connects by position, where only named connections are read")
                pin = self.name()
                if pin in connections:
                    self.fail(f"instance {name} connects pin {pin} twice")
                self.expect("(")
                bits = [] if self.peek().text == ")" else self.expression()
                self.expect(")")
                if len(bits) > 1:
                    self.fail(f"instance {name} puts {len(bits)} bits on pin {pin}")
                connections[pin] = bits[0] if bits else None
                if self.accept(")"):
                    break
                self.separator()
        self.expect(";")
        self.netlist.instances[name] = (cell, connections, line)

    # EXPRESSIONS

    def expression(self):
        token = self.peek()
        if self.accept("{"):
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.expect("}")
            return bits
        if token.kind == "number":
            return self.constant(self.take())
        name = self.name()
        if name not in self.netlist.declared:
            self.fail(f"{name} is not declared", token)
        bits = self.netlist.declared[name]
        if not self.accept("["):
            return list(bits)
        first = self.integer()
        last = self.integer() if self.accept(":") else first
        self.expect("]")
        step = -1 if first >= last else 1
        selected = [f"{name}[{index}]" for index in range(first, last + step, step)]
        missing = [bit for bit in selected if bit not in bits]
        if missing:
            self.fail(f"{missing[0]} is outside the declared range of {name}", token)
        return selected

    def constant(self, token):
        match = re.fullmatch(r"(\d+)?'[sS]?([bBoOdDhH])([0-9a-fA-F_xXzZ?]+)", token.text)
        if match is None:
            self.fail(f"unsized number {token.text} in a connection", token)
        width = int(match.group(1) or 32)
        base, digits = match.group(2).lower(), match.group(3).replace("_", "").lower().replace("?", "z")
        if base == "b":
            values = digits
        elif base in ("o", "h") and any(digit in "xz" for digit in digits):
            per = 3 if base == "o" else 4
            values = "".join(digit * per if digit in "xz" else format(int(digit, 16), f"0{per}b") for digit in digits)
        else:
            try:
                values = format(int(digits, BASES[base]), "b")
            except ValueError:
                self.fail(f"cannot read the number {token.text}", token)
        values = values[-width:].rjust(width, values[0] if values[0] in "xz" else "0")
        return [Constant(value) for value in values]


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"missing netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckFailed(f"cannot read {path}: {error}") from None
    return Parser(text, path).parse()


# CONNECTIVITY

@dataclass(frozen=True)
class End:
    """One thing on a net: an instance pin, a port, a supply or a constant."""
    kind: str  # pin, port, supply, constant
    name: str  # instance, port bit, supply or value
    cell: str = ""
    pin: str = ""
    level: str | None = None
    three_state: bool = False
    kit: bool = False

    def __str__(self):
        if self.kind == "pin":
            return f"{self.name} ({self.cell} {self.pin})"
        if self.kind == "constant":
            return f"constant 1'b{self.name}"
        return f"{self.kind} {self.name}"


@dataclass
class Net:
    names: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    drivers: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def label(self):
        return (self.ports or sorted(self.names) or ["(no name)"])[0]


def pin_level(cell, pin):
    if cell.name == SHIFTER:
        return VDDL if pin in SHIFTER_INPUTS else VDDH
    if cell.kit or (cell.name == SWITCH and pin in SWITCH_SELECTS):
        return VDDH
    return VDDL


def base_of(bit):
    match = re.fullmatch(r"(.*)\[(\d+)\]", bit)
    return (match.group(1), int(match.group(2))) if match else (bit, None)


def is_select(end):
    return end.cell == SWITCH and end.pin in SWITCH_SELECTS


class Nets:
    """The netlist's bits joined by its assigns, with every driver and load on each."""

    def __init__(self, netlist, cells):
        self.cells = cells
        self.parent = {}
        for bits in netlist.declared.values():
            for bit in bits:
                self.parent.setdefault(bit, bit)
        for left, right in netlist.assigns:
            if not isinstance(right, Constant):
                self.join(left, right)

        self.nets = {}
        for bit in self.parent:
            self.net(bit).names.append(bit)
        for left, right in netlist.assigns:
            if isinstance(right, Constant) and right.value in "01":
                self.net(left).drivers.append(End("constant", right.value))

        for bit, direction in netlist.ports.items():
            net = self.net(bit)
            net.ports.append(bit)
            base, _ = base_of(bit)
            if base in SUPPLIES:
                net.drivers.append(End("supply", bit, level=SUPPLIES[base]))
                continue
            end = End("port", bit, level=PORTS[base][0] if base in PORTS else None)
            (net.drivers if direction == "input" else net.loads).append(end)

        # Every signal pin maps to its Net, to a Constant, or to None when nothing is on it
        self.pins = {}
        for instance, (cell_name, connections, _) in netlist.instances.items():
            cell = cells[cell_name]
            pins = self.pins[instance] = {pin: None for pin in cell.pins}
            for pin, bit in connections.items():
                if pin in cell.supplies:
                    continue
                if isinstance(bit, Constant):
                    pins[pin] = bit if bit.value in "01" else None
                    continue
                if bit is None:
                    continue
                spec = cell.pins[pin]
                end = End("pin", instance, cell.name, pin, pin_level(cell, pin), spec.three_state, cell.kit)
                net = pins[pin] = self.net(bit)
                if spec.direction in ("output", "inout"):
                    net.drivers.append(end)
                if spec.direction in ("input", "inout"):
                    net.loads.append(end)

    def root(self, bit):
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def net(self, bit):
        return self.nets.setdefault(self.root(bit), Net())

    def used(self):
        return [net for net in self.nets.values() if net.drivers or net.loads]

    def inputs(self, end):
        """What is on each input of the instance that drives end."""
        cell = self.cells[end.cell]
        return [(pin, self.pins[end.name][pin]) for pin in cell.inputs]

    def trace(self, start, leaf, what):
        """Follow start back through kit cells to the ends that leaf() accepts: (leaves, kit instances, problems)."""
        leaves, instances, problems, seen, stack = [], set(), [], set(), [start]
        while stack:
            net = stack.pop()
            if id(net) in seen:
                continue
            seen.add(id(net))
            if not net.drivers:
                problems.append(f"{what}: {net.label} has no driver")
            for driver in net.drivers:
                if leaf(driver):
                    leaves.append(driver)
                elif driver.kind == "pin" and driver.kit:
                    instances.add(driver.name)
                    stack += [found for _, found in self.inputs(driver) if isinstance(found, Net)]
                else:
                    problems.append(f"{what}: {net.label} is driven by {driver}, off a path of kit cells")
        return leaves, instances, problems


# RULES

def listed(ends):
    return ", ".join(str(end) for end in ends) or "nothing"


def crossing_problems(nets):
    problems = []
    for net in nets.used():
        drivers, loads = net.drivers, net.loads
        if not drivers:
            problems.append(f"{net.label}: no driver, so {listed(loads)} float")
            continue
        if len(drivers) > 1 and not all(end.three_state for end in drivers):
            problems.append(f"{net.label}: {len(drivers)} drivers ({listed(drivers)}), not all of them three-state")

        for driver in drivers:
            constant = driver.kind in ("constant", "supply")
            up = [end for end in loads if end.level == VDDH and driver.level == VDDL]
            down = [end for end in loads if end.level == VDDL and (driver.level == VDDH or constant)]
            selects = [end for end in up if is_select(end)]
            others = [end for end in up if not is_select(end)]
            if others:
                problems.append(f"{net.label}: VDDL net driven by {driver} reaches {listed(others)} on VDDH "
                                "without passing ls_lh_1")
            if selects:
                problems.append(f"{net.label}: tgate_1 select pins {listed(selects)} are driven from VDDL by "
                                f"{driver}, where the VDDH decoder drives them")
            if constant and down:
                problems.append(f"{net.label}: {driver} reaches {listed(down)}, and no constant is tied in the "
                                "VDDL region")
                continue
            shifters = [end for end in down if end.cell == SHIFTER]
            others = [end for end in down if end.cell != SHIFTER]
            if others:
                problems.append(f"{net.label}: VDDH net driven by {driver} reaches VDDL inputs {listed(others)}, "
                                "where only tgate_1's S and S_B may take VDDH")
            if shifters:
                problems.append(f"{net.label}: VDDH net driven by {driver} reaches {listed(shifters)}, and "
                                "ls_lh_1 takes A and A_N from VDDL")
    return problems


def pin_problems(netlist, cells, nets):
    """Inputs with nothing on them, and constants on pins of the VDDL region."""
    problems = []
    for instance, (cell_name, _, line) in netlist.instances.items():
        cell = cells[cell_name]
        for pin, found in nets.pins[instance].items():
            where = f"{instance} ({cell_name} {pin}), line {line}"
            if found is None and pin in cell.inputs:
                problems.append(f"{where}: input not connected")
            elif isinstance(found, Constant) and pin_level(cell, pin) == VDDL:
                problems.append(f"{where}: tied to 1'b{found.value}, and no constant is tied in the VDDL region")
    return problems


def declaration_problems(netlist, enables):
    problems = []
    for bit, direction in netlist.ports.items():
        base, _ = base_of(bit)
        if base in SUPPLIES:
            continue
        if base not in PORTS:
            problems.append(f"port {bit}: not one of the block's ports, so its level is unknown")
        elif direction not in PORTS[base][1]:
            problems.append(f"port {bit}: declared {direction}, where the block has it {' or '.join(PORTS[base][1])}")
    for bit in [f"en[{index}]" for index in range(enables)] + ["div_out"]:
        if bit not in netlist.ports:
            problems.append(f"port {bit}: missing from module {netlist.module}")
    return problems


def port_problems(netlist, nets):
    problems = []
    bases = {}
    for bit in netlist.ports:
        bases.setdefault(base_of(bit)[0], []).append(bit)

    # VDDL INPUTS
    for bit in [bit for base in ARRAY_INPUTS for bit in bases.get(base, ())]:
        net = nets.net(bit)
        foreign = [end for end in net.loads if end.kind != "pin" or end.kit or end.cell == SHIFTER
                   or is_select(end)]
        if not net.loads:
            problems.append(f"port {bit}: meets no cell")
        elif foreign:
            problems.append(f"port {bit}: meets {listed(foreign)}, where it meets our VDDL cells only, with no "
                            "kit buffer")

    # SENSE
    for bit in bases.get("sense", ()):
        net = nets.net(bit)
        foreign = [end for end in net.drivers + net.loads
                   if end.name != bit and not (end.cell == SWITCH and end.pin == SWITCH_OUTPUT)]
        if foreign:
            problems.append(f"port {bit}: meets {listed(foreign)}, where it meets tgate_1 outputs only")
        if not any(end.cell == SWITCH for end in net.drivers):
            problems.append(f"port {bit}: driven by no tgate_1")

    # DECODER
    decoder = set()
    for net in [net for net in nets.used() if any(is_select(end) for end in net.loads)]:
        others = [end for end in net.loads if not is_select(end)]
        if others:
            problems.append(f"{net.label}: a decoder output meets {listed(others)}, where it meets tgate_1 select "
                            "pins only")
        if not any(end.kit for end in net.drivers):
            problems.append(f"{net.label}: tgate_1 select pins driven by {listed(net.drivers)}, not by the "
                            "decoder's kit cells")
            continue
        _, instances, found = nets.trace(net, lambda end: end.kind == "port" and base_of(end.name)[0] == "addr"
                                         or is_tie(end, nets.cells), f"decoder of {net.label}")
        problems += found
        decoder |= instances
    for bit in bases.get("addr", ()):
        net = nets.net(bit)
        foreign = [end for end in net.loads if end.name not in decoder]
        if not net.loads:
            problems.append(f"port {bit}: meets no cell")
        elif foreign:
            problems.append(f"port {bit}: meets {listed(foreign)}, where it meets the kit cells of the decoder "
                            "only")

    # READ-OUT
    for bit in [bit for base in READ_OUTS for bit in bases.get(base, ())]:
        net = nets.net(bit)
        if len(net.drivers) != 1 or not net.drivers[0].kit:
            problems.append(f"port {bit}: driven by {listed(net.drivers)}, where one kit buffer drives it")
            continue
        leaves, _, found = nets.trace(net, lambda end: end.cell == SHIFTER or is_tie(end, nets.cells),
                                      f"read-out of {bit}")
        problems += found
        if not found and not any(end.cell == SHIFTER for end in leaves):
            problems.append(f"port {bit}: its kit cells reach no ls_lh_1 output")
    return problems


def is_tie(end, cells):
    """A kit cell without inputs, such as conb_1."""
    return end.kind == "pin" and end.kit and not cells[end.cell].inputs


# CHECK

def ring_count(root="."):
    try:
        return sum(load_cell(name, root).kind in RING_KINDS for name in cell_names(root))
    except (CircuitError, OSError) as error:
        raise CheckFailed(f"cannot count the library's rings: {error}") from None


def check(netlist_path, library=None, kit_library=None, enables=None, root="."):
    netlist = read_netlist(netlist_path)
    library = library or Path(root) / LIBRARY
    if not Path(library).is_file():
        raise CheckFailed(f"missing Liberty {library}")
    cells = read_ours(library)
    if kit_library is None:
        try:
            kit_library = liberty.kit_library(KIT_CORNER)
        except liberty.LibertyError as error:
            raise CheckFailed(str(error)) from None
    if not Path(kit_library).is_file():
        raise CheckFailed(f"missing kit Liberty {kit_library}")
    used = {cell for cell, _, _ in netlist.instances.values()}
    cells.update(read_kit(kit_library, {name for name in used if kit.is_kit(name)}))

    # UNKNOWN CELLS AND PINS
    problems = []
    for instance, (cell, connections, line) in netlist.instances.items():
        if cell not in cells:
            problems.append(f"{instance}: cell {cell} is in neither {library} nor the kit's Liberty (line {line})")
            continue
        for pin in connections:
            if pin not in cells[cell].pins and pin not in cells[cell].supplies:
                problems.append(f"{instance}: {cell} has no pin {pin} (line {line})")
    if problems:
        raise CheckFailed(f"{netlist_path}: cannot place every pin\n  " + "\n  ".join(problems))

    if enables is None:
        enables = ring_count(root)
    nets = Nets(netlist, cells)
    problems = (declaration_problems(netlist, enables) + port_problems(netlist, nets) + crossing_problems(nets)
                + pin_problems(netlist, cells, nets))
    if problems:
        noun = "problem" if len(problems) == 1 else "problems"
        raise CheckFailed(f"{len(problems)} port and crossing {noun} in {netlist_path}:\n  " + "\n  ".join(problems))

    counts = {"VDDL": 0, "VDDH": 0, SHIFTER: 0}
    for cell, _, _ in netlist.instances.values():
        counts[SHIFTER if cell == SHIFTER else VDDH if cells[cell].kit else VDDL] += 1
    ports = sorted({base_of(bit)[0] for bit in netlist.ports} - set(SUPPLIES))
    return (f"ports: {counts['VDDL']} VDDL and {counts['VDDH']} kit instances, {counts[SHIFTER]} ls_lh_1 at the "
            f"crossing, ports {', '.join(ports)} meet their cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.checks.ports")
    parser.add_argument("netlist", help="the routed block's gate-level Verilog")
    parser.add_argument("--lib", help=f"our Liberty, for the pins of our cells (default: ROOT/{LIBRARY})")
    parser.add_argument("--kit", help=f"default: the kit's sky130_fd_sc_hd__{KIT_CORNER}.lib under PDK_ROOT")
    parser.add_argument("--enables", type=int, help="en bits the block must have (default: the library's rings)")
    parser.add_argument("--root", default=".", help="repository root, for the library's cell list")
    args = parser.parse_args(argv)
    return report(lambda: check(args.netlist, args.lib, args.kit, args.enables, args.root))


if __name__ == "__main__":
    sys.exit(main())
