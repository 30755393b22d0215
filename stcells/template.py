"""The double-height frame that every cell is drawn in, and the wiring pieces that cells share."""

import math
from pathlib import Path

import klayout.db as db

from stcells import tech
from stcells.circuits import load_cell, load_sizes, sizes_of
from stcells.pcells import DrawError, box, place
from stcells.pcells.geometry import contact_rows, snap, stack

H = tech.CELL_HEIGHT
MID = H / 2
INPUT_Y = round(tech.NSDM_BAND[1] + 0.06 + tech.LICON / 2, 3)  # poly contacts in the lower npc band
# Lowest mcon whose met1 keeps its spacing to the VPWR rail
ABOVE_VPWR = round(MID + tech.RAIL_WIDTH / 2 + tech.MET1_SPACE + tech.MET1_MCON_ENC_END + tech.MCON / 2, 3)


def top(y):
    """The top half's mirror of a bottom-half y."""
    return round(H - y, 3)


def pad_span(base, width, sign=1):
    """(low, high) of the li1 over a contact column, on a diffusion growing from base up (sign 1) or down (-1)."""
    rows = contact_rows(width)
    ends = (rows[0] - tech.LICON / 2 - tech.LI_LICON_ENC_END, rows[-1] + tech.LICON / 2 + tech.LI_LICON_ENC_END)
    return tuple(sorted(round(base + sign * end, 3) for end in ends))


class Frame:
    def __init__(self, name, sites, implants=True):
        if sites < 1:
            raise DrawError(f"{name}: a cell is at least one site wide")
        self.name = name
        self.sites = sites
        self.width = round(sites * tech.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.cuts = {}  # layer name: boxes taken out of it when the cell is written
        w = self.width

        self.box("boundary", 0, 0, w, H)

        # RAILS
        half = tech.RAIL_WIDTH / 2
        for net, y in (("VGND", 0.0), ("VPWR", MID), ("VGND", H)):
            self.pin(net, "met1", 0, y - half, w, y + half, label=(tech.SITE_WIDTH / 2, y))

        # WELLS
        low, high = tech.NWELL_BAND
        over = tech.NWELL_OVERHANG
        self.box("nwell", -over, low, w + over, high)
        self.box("nwell_pin", -over, low, w + over, high)
        self.text("VPB", "nwell_label", tech.SITE_WIDTH / 2, MID)

        if implants:
            n_low, n_high = tech.NSDM_BAND
            p_low, p_high = tech.PSDM_BAND
            self.box("nsdm", 0, n_low, w, n_high)
            self.box("nsdm", 0, top(n_high), w, top(n_low))
            self.box("psdm", 0, p_low, w, top(p_low))
            # poly contacts sit in these bands, drawn full width as the kit's cells draw them, so neighbours merge
            n_low, n_high = tech.NPC_BAND
            self.box("npc", 0, n_low, w, n_high)
            self.box("npc", 0, top(n_high), w, top(n_low))

    def li_rails(self, middle=True):
        """li1 under the met1 rails, full width, as the kit's cells draw it. Logic cells cross the middle one on li1."""
        half = tech.LI_WIDTH / 2
        for y in (0.0, MID, H) if middle else (0.0, H):
            self.li(0, y - half, self.width, y + half)

    # DRAWING

    def box(self, layer, x1, y1, x2, y2):
        box(self.layout, self.cell, layer, x1, y1, x2, y2)

    def cut(self, layer, x1, y1, x2, y2):
        """Leave a hole in a layer, such as an implant band, whatever else draws it."""
        self.cuts.setdefault(layer, []).append(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, name, layer, x, y):
        self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(db.DText(name, x, y))

    def pin(self, name, metal, x1, y1, x2, y2, label=None):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + "_pin", x1, y1, x2, y2)
        x, y = label if label else ((x1 + x2) / 2, (y1 + y2) / 2)
        self.text(name, metal + "_label", x, y)

    def substrate_pin(self, x, y):
        """VNB on a small pwell pin in an n-channel row, as the kit's cells mark it."""
        half = tech.LICON / 2
        self.box("pwell_pin", x - half, y - half, x + half, y + half)
        self.text("VNB", "pwell_label", x, y)

    def li(self, x1, y1, x2, y2):
        self.box("li1", x1, y1, x2, y2)

    def wire(self, x, y1, y2):
        """Vertical li1 of minimum width centred on x."""
        half = tech.LI_WIDTH / 2
        self.li(x - half, y1, x + half, y2)

    def poly_contact(self, x, y, upright=False):
        """licon on a poly pad with its npc; li1 and poly reach 0.08 past it across (or along, if upright)."""
        half = tech.LICON / 2
        end, side = tech.LICON_POLY_ENC_END, tech.LICON_POLY_ENC
        self.box("licon", x - half, y - half, x + half, y + half)
        if upright:
            self.box("poly", x - half - side, y - half - end, x + half + side, y + half + end)
            self.li(x - half, y - half - tech.LI_LICON_ENC_END, x + half, y + half + tech.LI_LICON_ENC_END)
        else:
            self.box("poly", x - half - end, y - half - side, x + half + end, y + half + side)
            self.li(x - half - tech.LI_LICON_ENC_END, y - half, x + half + tech.LI_LICON_ENC_END, y + half)
        enc = tech.NPC_ENC
        self.box("npc", x - half - enc, y - half - enc, x + half + enc, y + half + enc)

    def mcon(self, x, y, upright=True):
        """mcon with met1 around it, 0.06 past it along the wire (vertical if upright)."""
        half = tech.MCON / 2
        self.box("mcon", x - half, y - half, x + half, y + half)
        side, end = tech.MET1_MCON_ENC, tech.MET1_MCON_ENC_END
        if upright:
            self.box("met1", x - half - side, y - half - end, x + half + side, y + half + end)
        else:
            self.box("met1", x - half - end, y - half - side, x + half + end, y + half + side)

    def rail_mcon(self, x, y):
        """mcon on a rail at the site column nearest x, where a kit neighbour's rail mcons also sit."""
        offset, pitch = tech.LI_TRACK_X
        column = min(max(round((x - offset) / pitch), 0), self.sites - 1)
        self.mcon(round(offset + column * pitch, 3), y)

    def met1(self, x, y1, y2):
        """Vertical met1 as wide as an mcon's landing."""
        half = tech.MCON / 2 + tech.MET1_MCON_ENC
        self.box("met1", x - half, min(y1, y2), x + half, max(y1, y2))

    def place(self, pcell, params, x, y, mirror=False):
        return place(self.layout, self.cell, pcell, params, x, y, mirror)

    # OUTPUT

    def check_lvtn(self):
        """lvtn must clear the hvtp of a kit cell beside us. signoff's decks do not hold it to lvtn.9, so this does."""
        lvtn = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*tech.LAYERS["lvtn"])))
        low, high = tech.KIT_HVTP_BAND
        beside = db.Region()
        for x1, x2 in ((-1.0, 0.0), (self.width, self.width + 1.0)):
            beside.insert(db.DBox(x1, low, x2, high).to_itype(self.layout.dbu))
        space = round(tech.LVTN_HVTP_SPACE / self.layout.dbu)
        if not lvtn.separation_check(beside, space).is_empty():
            raise DrawError(f"{self.name}: lvtn comes within {tech.LVTN_HVTP_SPACE} um of a kit neighbour's hvtp")

    def write(self, path):
        self.check_lvtn()
        self.cell.flatten(True)
        for index in [c.cell_index() for c in self.layout.each_cell() if c.cell_index() != self.cell.cell_index()]:
            if self.layout.is_valid_cell_index(index):
                self.layout.delete_cell(index)
        holes = {self.layout.layer(*tech.LAYERS[name]): boxes for name, boxes in self.cuts.items()}
        for layer in self.layout.layer_indexes():
            shapes = self.cell.shapes(layer)
            region = db.Region(shapes)
            if region.is_empty():
                continue
            for hole in holes.get(layer, []):
                region -= db.Region(hole.to_itype(self.layout.dbu))
            texts = [s.dtext for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path




# TWO-INPUT GATES

ROWS = {  # diffusion edge the row grows from, direction, device, copy of the network
    "bottom_n": (tech.NDIFF_BOTTOM, 1, "nfet", "N0"),
    "bottom_p": (tech.PDIFF_TOP, -1, "pfet", "P0"),
    "top_p": (top(tech.PDIFF_TOP), 1, "pfet", "P1"),
    "top_n": (top(tech.NDIFF_BOTTOM), -1, "nfet", "N1"),
}
SUPPLY_ROW = {"VGND": "bottom_n", "VPWR": "bottom_p"}
CROSSING_MARGIN = tech.LI_WIDTH / 2 + 0.26  # li1 across the middle rail stays clear of a neighbour's li1 rail
PITCH = tech.LI_WIDTH + tech.LI_SPACE


def two_input_gate(name, root, inputs, nets, sizes=None):
    """A two-input ST gate: four rows of two devices on the same two gates, and the feedback pair on the left.

    inputs names the left and the right gate, and a row's devices are its copy of the network on each (N0_B and
    N0_A for gates B and A in the lower n-channel row). nets gives, for each row of ROWS, the net at each of its
    three contact columns. Nets other than VGND, VPWR, mn, mp and Y are inner nodes of a series pair, contacted
    only because the parallel pair in the other rows needs the column.

    The feedback pair has P2 under N2, mp and VPWR in its left column, VGND and mn in the next one, and a split
    gate, so N2's part of the poly has a contact of its own (at that column, in the upper npc band). P2 may have
    a second finger, which ends on the upper p-channel row's first column (mp), while N2's diffusion runs on to
    the upper n-channel row's first column (mn). Every other device is one finger. sizes defaults to
    cells/sizes.toml.
    """
    sizes = load_sizes(root) if sizes is None else sizes
    length, found = sizes["length"], sizes_of(load_cell(name, root), sizes)
    size = {device: entry.width for device, entry in found.items()}
    p2_fingers = found["P2"].fingers
    for device, entry in found.items():
        most = 2 if device == "P2" else 1
        if entry.fingers > most:
            raise DrawError(f"{name}: the floorplan draws {device} with {'at most two fingers' if most > 1 else 'one finger'}, "
                            f"not {entry.fingers}")
    check_nets(name, nets)
    if p2_fingers > 1 and nets["top_p"][0] != "mp":
        raise DrawError(f"{name}: P2's second finger ends on the upper p-channel row, which must start with mp")
    w = {row: [size[f"{copy}_{pin}"] for pin in inputs] for row, (*_, copy) in ROWS.items()}
    columns = stack(length, [tech.MIN_WIDTH] * 2, [True])  # the same gates and contact columns in all four rows
    pair = stack(length, [size["P2"]] * p2_fingers, [True] * (p2_fingers - 1))
    end = tech.LICON / 2 + tech.LICON_DIFF_ENC

    # COLUMNS, left to right: feedback pair, the rows' three, then mn across the middle rail
    first = round(CROSSING_MARGIN + pair.nodes[-1] + (2 * end + tech.DIFF_SPACE if p2_fingers == 1 else 0), 3)
    right = first + columns.nodes[2] + PITCH + CROSSING_MARGIN
    sites = math.ceil(round(right / tech.SITE_WIDTH, 6))
    shift = (tech.LI_TRACK_X[0] - first) % tech.LI_TRACK_X[1]  # inputs on li1 tracks where the slack allows it
    shift = round(shift if shift <= sites * tech.SITE_WIDTH - right + 1e-9 else 0, 3)
    f0 = round(CROSSING_MARGIN + shift, 3)
    f1 = round(f0 + pair.nodes[1], 3)
    x0 = round(first + shift, 3)
    cols = [round(x0 + x, 3) for x in columns.nodes]
    x_mn = round(cols[2] + PITCH, 3)
    gates = [(round(x0 + left, 3), round(x0 + right_edge, 3)) for left, right_edge in columns.gates]
    frame = Frame(name, sites)
    frame.li_rails(middle=False)
    half = tech.LI_WIDTH / 2

    # ROWS
    pads, reach = {}, {}
    for row, (base, sign, device, _) in ROWS.items():
        frame.place("stacked_fet", dict(device=device, length=length, widths=w[row], contacts=[True], fingers=[1, 1],
                                        align="bottom" if sign > 0 else "top"), x0, base)
        narrow = (w[row][0], min(w[row]), w[row][1])
        pads[row] = [pad_span(base, width, sign) for width in narrow]
        reach[row] = round(base + sign * max(w[row]), 3)
    for left, right_edge in gates:
        for low, high in ((reach["bottom_n"], reach["bottom_p"]), (tech.PDIFF_TOP, top(tech.PDIFF_TOP)),
                          (reach["top_p"], reach["top_n"])):
            frame.box("poly", left, low, right_edge, high)

    # FEEDBACK PAIR
    p2_bottom = top(tech.PDIFF_TOP)
    n2_bottom = round(top(tech.NDIFF_BOTTOM) - size["N2"], 3)
    frame.place("feedback_pair", dict(length=length, wn=size["N2"], wp=size["P2"], n_bottom=round(n2_bottom - p2_bottom, 3),
                                      n_fingers=1, p_fingers=p2_fingers, split=True), f0, p2_bottom)
    p2_pad = pad_span(p2_bottom, size["P2"])
    n2_pad = pad_span(n2_bottom, size["N2"])
    if p2_fingers > 1:
        # P2's second finger shares the row's contact column, where a width step cannot be drawn
        if abs(size["P2"] - w["top_p"][0]) > 1e-9:
            raise DrawError(f"{name}: P2's second finger joins the upper p-channel row, so P2 must be as wide as "
                            f"P1_{inputs[0]} ({w['top_p'][0]:.2f} um), not {size['P2']:.2f} um")
        frame.box("diff", f1, n2_bottom, x0, n2_bottom + size["N2"])
        frame.box("lvtn", f0 + pair.gates[0][1], n2_bottom - tech.LVTN_ENC, gates[0][0],
                  n2_bottom + size["N2"] + tech.LVTN_ENC)
    split = p2_bottom + snap(size["P2"] + (n2_bottom - p2_bottom - size["P2"]) / 2)  # as feedback_pair cuts its poly

    # INPUTS: one contact each in the lower npc band, left of the left gate and right of the right gate
    y_in = INPUT_Y
    contact = tech.LICON / 2
    pad_half = contact + tech.LICON_POLY_ENC
    if (y_in - contact - tech.POLY_LICON_DIFF_SPACE < reach["bottom_n"]
            or y_in + contact + tech.POLY_LICON_PDIFF_SPACE > reach["bottom_p"]
            or y_in - contact - tech.LI_LICON_ENC_END - tech.LI_SPACE < max(high for _, high in pads["bottom_n"])
            or y_in + contact + tech.LI_LICON_ENC_END + tech.LI_SPACE > min(low for low, _ in pads["bottom_p"])):
        raise DrawError(f"{name}: no room for the input contacts between the lower rows")
    bar_half = contact + tech.LICON_POLY_ENC_END  # as tall as the upright pad, so no notch is left beside the gate
    for pin, x, bar in ((inputs[0], cols[0], (cols[0] - pad_half, gates[0][1])),
                        (inputs[1], cols[2], (gates[1][0], cols[2] + pad_half))):
        frame.box("poly", bar[0], y_in - bar_half, bar[1], y_in + bar_half)
        frame.poly_contact(x, y_in, upright=True)
        reach_y = contact + tech.LI_LICON_ENC_END
        frame.pin(pin, "li1", x - half, y_in - reach_y, x + half, y_in + reach_y)

    # Y: P2's contact above P2 in a hole of the p implant, N2's on a bar to the right column in the upper npc band
    gate_x = round(f0 + sum(pair.gates[0]) / 2, 3)
    y_p2 = round(p2_bottom + size["P2"] + tech.POLY_LICON_PDIFF_SPACE + contact, 3)
    y_n2 = top(y_in)
    bar_half = contact + tech.LICON_POLY_ENC
    band = (round(y_p2 - contact, 3), round(y_p2 + contact, 3))
    if (y_p2 + bar_half > split - tech.POLY_SPACE / 2 or y_n2 - bar_half < split + tech.POLY_SPACE / 2
            or y_n2 + contact + tech.POLY_LICON_DIFF_SPACE > reach["top_n"]
            or band[0] - tech.LI_SPACE < max(high for _, high in pads["top_p"] + [p2_pad])
            or band[1] + tech.LI_SPACE > min(low for low, _ in pads["top_n"] + [n2_pad])):
        raise DrawError(f"{name}: no room for the feedback gate's two contacts between the upper rows")
    frame.poly_contact(gate_x, y_p2)
    if p2_fingers > 1:
        frame.box("poly", f0 + pair.gates[0][0], y_p2 - bar_half, f0 + pair.gates[-1][1], y_p2 + bar_half)
    hole = contact + 0.11  # licon.9, poly contact to psdm
    frame.cut("psdm", gate_x - hole, y_p2 - hole, gate_x + hole, top(tech.PSDM_BAND[0]))
    frame.box("npc", gate_x - contact - tech.NPC_ENC, y_p2 - contact - tech.NPC_ENC, gate_x + contact + tech.NPC_ENC,
              top(tech.NPC_BAND[1]))
    frame.box("poly", f0 + pair.gates[0][0], y_n2 - bar_half, f1 + contact + tech.LICON_POLY_ENC_END, y_n2 + bar_half)
    frame.poly_contact(f1, y_n2)
    frame.wire(f1, y_p2, y_n2)
    last = max(x for row in ("top_p", "top_n") for x, net in zip(cols, nets[row]) if net == "Y")
    frame.pin("Y", "li1", gate_x - contact - tech.LI_LICON_ENC_END, band[0], last + half, band[1])
    for x, net, (low, high) in zip(cols, nets["top_p"], pads["top_p"]):
        if net == "Y":
            frame.wire(x, high, y_p2)
    for x, net, (low, high) in zip(cols, nets["top_n"], pads["top_n"]):
        if net == "Y":
            frame.wire(x, y_p2, low)

    # mp: down from the upper p-channel row and up from the lower one to a jog under the middle rail
    mid = tech.CELL_HEIGHT / 2
    drops = [(f0, p2_pad[0])]  # a second P2 finger ends on the upper row's mp column, which drops below
    drops += [(x, low) for x, net, (low, high) in zip(cols, nets["top_p"], pads["top_p"]) if net == "mp"]
    drops += [(x, high) for x, net, (low, high) in zip(cols, nets["bottom_p"], pads["bottom_p"]) if net == "mp"]
    for x, y in drops:
        frame.wire(x, mid, y)
    frame.li(f0 - half, mid - half, max(x for x, _ in drops) + half, mid + half)

    # SUPPLIES: N2 down to VPWR and P2 up to VGND on met1, the lower rows straight to their rails
    centre = round(sum(n2_pad) / 2, 3)
    frame.mcon(f0, centre)
    frame.met1(f0, centre, mid)
    ground = max(round(sum(p2_pad) / 2, 3), ABOVE_VPWR)
    frame.wire(f1, p2_pad[0], max(p2_pad[1], ground + tech.MCON / 2))
    frame.mcon(f1, ground)
    frame.met1(f1, ground, tech.CELL_HEIGHT)
    frame.rail_mcon(f1, tech.CELL_HEIGHT)
    for x, net, (low, high) in zip(cols, nets["bottom_n"], pads["bottom_n"]):
        if net == "VGND":
            frame.wire(x, -half, high)
            frame.rail_mcon(x, 0)
    for x, net, (low, high) in zip(cols, nets["bottom_p"], pads["bottom_p"]):
        if net == "VPWR":
            centre = round((low + high) / 2, 3)
            frame.mcon(x, centre)
            frame.met1(x, centre, mid)
    frame.substrate_pin(f0, sum(pads["bottom_n"][0]) / 2)

    # mn: to its own column right of the rows, li1 up that column across the middle. The right column joins it on
    # li1, because two mcons one li1 pitch apart are too close; the others reach it on met1.
    ends = []
    for row in ("bottom_n", "top_n"):
        found = [(x, low, high) for x, net, (low, high) in zip(cols, nets[row], pads[row]) if net == "mn"]
        y = round((found[-1][1] + found[-1][2]) / 2, 3)
        if found[-1][0] == cols[2]:
            frame.li(cols[2] - half, found[-1][1], x_mn + half, found[-1][2])
            found.pop()
        if found:
            if any(y - tech.MCON / 2 < low or y + tech.MCON / 2 > high for _, low, high in found):
                raise DrawError(f"{name}: the mn contacts of the {row} row do not line up for one met1 strap")
            for x, _, _ in found + [(x_mn, 0, 0)]:
                frame.mcon(x, y, upright=False)
            met1_half = tech.MCON / 2 + tech.MET1_MCON_ENC
            frame.box("met1", found[0][0], y - met1_half, x_mn, y + met1_half)
        ends.append(y)
    frame.wire(x_mn, ends[0] - tech.MCON / 2, ends[1] + tech.MCON / 2)
    low = max(n2_pad[0], pads["top_n"][0][0])
    high = min(n2_pad[1], pads["top_n"][0][1])
    frame.li(f1 - half, low, cols[0] + half, high)
    return frame


def two_input_ties(inputs, fingers):
    """Devices drawn on one diffusion, which must share a width: each row's two, and P2 with the upper p-channel
    row once its second finger joins that row."""
    groups = [[f"{copy}_{pin}" for pin in inputs] for *_, copy in ROWS.values()] + [["N2"]]
    if fingers["P2"] > 1:
        next(group for group in groups if group[0].startswith("P1_")).append("P2")
    else:
        groups.append(["P2"])
    return groups


def check_nets(name, nets):
    if set(nets) != set(ROWS):
        raise DrawError(f"{name}: nets must be given for the rows {', '.join(ROWS)}")
    if nets["top_n"][0] != "mn":
        raise DrawError(f"{name}: the upper n-channel row must start with mn, which a li1 strap joins to N2 beside it")
    for row, names in nets.items():
        for net in names:
            if net in SUPPLY_ROW and SUPPLY_ROW[net] != row:
                raise DrawError(f"{name}: {net} can reach its rail only from the {SUPPLY_ROW[net]} row, not {row}")
    for net, rows in (("mn", ("bottom_n", "top_n")), ("Y", ("top_p", "top_n"))):
        if not all(net in nets[row] for row in rows):
            raise DrawError(f"{name}: {net} must appear in the rows {' and '.join(rows)}")
