"""The package's PCells, registered in the klayout.db library "stcells"."""

import klayout.db as db

from stcells import tech
from stcells.pcells.geometry import DrawError, check_length, check_width, contact_rows, snap, stack

LIBRARY = "stcells"


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# DRAWING

def draw_stacked_fet(layout, cell, device, length, widths, contacts, fingers=None, align="bottom"):
    """Series stack, its first contact centred on x = 0; align "bottom" grows up from y = 0, "top" down.

    fingers gives each device's count (default one each). The returned Stack tells which chain node each
    column carries, so the cell can join the columns of a node that the diffusion meets more than once.
    """
    if device not in ("nfet", "pfet"):
        raise DrawError(f"device must be nfet or pfet, not {device!r}")
    check_length(length)
    for index, width in enumerate(widths):
        check_width(width, device, f"width {index}")
    geometry = stack(length, widths, contacts, fingers)
    sign = 1 if align == "bottom" else -1
    half = tech.LICON / 2
    end = half + tech.LICON_DIFF_ENC

    def span(lower, upper):
        return (lower, upper) if sign > 0 else (-upper, -lower)

    diffusion = db.Region()
    for index, (left, right) in enumerate(geometry.gates):
        width = geometry.widths[index]
        x1 = geometry.nodes[index] - (end if geometry.contacted[index] else 0)
        x2 = geometry.nodes[index + 1] + (end if geometry.contacted[index + 1] else 0)
        y1, y2 = span(0, width)
        diffusion.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        y1, y2 = span(-tech.POLY_EXT, width + tech.POLY_EXT)
        box(layout, cell, "poly", left, y1, right, y2)
    diffusion.merge()
    cell.shapes(layout.layer(*tech.LAYERS["diff"])).insert(diffusion)

    for index, x in enumerate(geometry.nodes):
        if not geometry.contacted[index]:
            continue
        neighbours = [geometry.widths[k] for k in (index - 1, index) if 0 <= k < len(geometry.widths)]
        narrow = min(neighbours)
        rows = contact_rows(narrow)
        for row in rows:
            y1, y2 = span(row - half, row + half)
            box(layout, cell, "licon", x - half, y1, x + half, y2)
        y1, y2 = span(rows[0] - half - tech.LI_LICON_ENC_END, rows[-1] + half + tech.LI_LICON_ENC_END)
        box(layout, cell, "li1", x - half, y1, x + half, y2)

    outline = diffusion.bbox().to_dtype(layout.dbu)
    implant = "nsdm" if device == "nfet" else "psdm"
    enc = tech.IMPLANT_ENC
    box(layout, cell, implant, outline.left - enc, outline.bottom - enc, outline.right + enc, outline.top + enc)
    if device == "nfet":
        gates = db.DBox(geometry.gates[0][0], outline.bottom, geometry.gates[-1][1], outline.top)
        enc = tech.LVTN_ENC
        box(layout, cell, "lvtn", gates.left - enc, gates.bottom - enc, gates.right + enc, gates.top + enc)
    return geometry


def draw_feedback_pair(layout, cell, length, wn, wp, n_bottom, n_fingers=1, p_fingers=1, split=False):
    """P2 at y = 0 up to wp, N2 from n_bottom up, on shared vertical gates; left contacts on x = 0.

    P2 takes the first p_fingers gates and N2 the first n_fingers, so a gate beyond one device's count crosses
    only the other's diffusion. Columns alternate between the two nets of each device, starting from the left.
    """
    check_length(length)
    check_width(wn, "nfet", "N2 width")
    check_width(wp, "pfet", "P2 width")
    for what, count in (("N2", n_fingers), ("P2", p_fingers)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DrawError(f"{what} needs a whole number of fingers of at least 1, not {count!r}")
    gap = n_bottom - wp
    if gap < 2 * tech.POLY_EXT + (tech.POLY_SPACE if split else 0):
        raise DrawError(f"N2 starts {gap:.3f} um above P2, too close for the gate")
    gates = max(n_fingers, p_fingers)
    geometry = stack(length, [wp] * gates, [True] * (gates - 1))
    half = tech.LICON / 2
    end = half + tech.LICON_DIFF_ENC
    left = geometry.nodes[0] - end
    p_right, n_right = geometry.nodes[p_fingers] + end, geometry.nodes[n_fingers] + end
    box(layout, cell, "diff", left, 0, p_right, wp)
    box(layout, cell, "diff", left, n_bottom, n_right, n_bottom + wn)
    middle = snap(wp + gap / 2)
    for index, (x1, x2) in enumerate(geometry.gates):
        low = -tech.POLY_EXT if index < p_fingers else n_bottom - tech.POLY_EXT
        high = n_bottom + wn + tech.POLY_EXT if index < n_fingers else wp + tech.POLY_EXT
        if split:
            if index < p_fingers:
                box(layout, cell, "poly", x1, low, x2, snap(middle - tech.POLY_SPACE / 2))
            if index < n_fingers:
                box(layout, cell, "poly", x1, snap(middle + tech.POLY_SPACE / 2), x2, high)
        else:
            box(layout, cell, "poly", x1, low, x2, high)
    for bottom, width, count in ((0, wp, p_fingers), (n_bottom, wn, n_fingers)):
        rows = contact_rows(width)
        for x in geometry.nodes[:count + 1]:
            for row in rows:
                box(layout, cell, "licon", x - half, bottom + row - half, x + half, bottom + row + half)
            box(layout, cell, "li1", x - half, bottom + rows[0] - half - tech.LI_LICON_ENC_END,
                x + half, bottom + rows[-1] + half + tech.LI_LICON_ENC_END)
    enc = tech.IMPLANT_ENC
    box(layout, cell, "psdm", left - enc, -enc, p_right + enc, wp + enc)
    box(layout, cell, "nsdm", left - enc, n_bottom - enc, n_right + enc, n_bottom + wn + enc)
    enc = tech.LVTN_ENC
    box(layout, cell, "lvtn", geometry.gates[0][0] - enc, n_bottom - enc, geometry.gates[n_fingers - 1][1] + enc,
        n_bottom + wn + enc)
    return geometry


def draw_tap_strip(layout, cell, height, well):
    """Tap diffusion centred on x = 0 from y = 0 up, contacted along its length."""
    if well not in ("n", "p"):
        raise DrawError(f"well must be n or p, not {well!r}")
    minimum = tech.LICON + 2 * tech.LICON_TAP_ENC_END
    if height is None or height < minimum - 1e-9:
        raise DrawError(f"a tap strip must be at least {minimum:.2f} um long")
    half = tech.LICON / 2
    box(layout, cell, "tap", -half, 0, half, height)
    rows = contact_rows(height, end=tech.LICON_TAP_ENC_END)
    for row in rows:
        box(layout, cell, "licon", -half, row - half, half, row + half)
    box(layout, cell, "li1", -0.145, 0, 0.145, height)
    enc = tech.IMPLANT_ENC
    box(layout, cell, "nsdm" if well == "n" else "psdm", -half - enc, -enc, half + enc, height + enc)


# PCELLS

class StackedFet(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "nfet or pfet", default="nfet")
        self.param("length", self.TypeDouble, "L (um)", default=0.18)
        self.param("widths", self.TypeList, "W of each device (um)", default=["0.42"])
        self.param("contacts", self.TypeList, "inner nodes contacted (1/0)", default=[])
        self.param("fingers", self.TypeList, "fingers of each device", default=["1"])
        self.param("align", self.TypeString, "bottom or top", default="bottom")

    def produce_impl(self):
        draw_stacked_fet(self.layout, self.cell, self.device, self.length, [float(w) for w in self.widths],
                         [str(c) in ("1", "True", "true") for c in self.contacts], [int(f) for f in self.fingers],
                         self.align)


class FeedbackPair(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "L (um)", default=0.18)
        self.param("wn", self.TypeDouble, "N2 width (um)", default=0.42)
        self.param("wp", self.TypeDouble, "P2 width (um)", default=0.42)
        self.param("n_bottom", self.TypeDouble, "N2 diffusion above P2's lower edge (um)", default=1.83)
        self.param("n_fingers", self.TypeInt, "N2 fingers", default=1)
        self.param("p_fingers", self.TypeInt, "P2 fingers", default=1)
        self.param("split", self.TypeBoolean, "separate gates for N2 and P2", default=False)

    def produce_impl(self):
        draw_feedback_pair(self.layout, self.cell, self.length, self.wn, self.wp, self.n_bottom, self.n_fingers,
                           self.p_fingers, self.split)


class TapStrip(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("height", self.TypeDouble, "length of the strip (um)", default=0.5)
        self.param("well", self.TypeString, "n or p", default="p")

    def produce_impl(self):
        draw_tap_strip(self.layout, self.cell, self.height, self.well)


PCELLS = {"stacked_fet": StackedFet, "feedback_pair": FeedbackPair, "tap_strip": TapStrip}


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Schmitt-trigger cell devices"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library


def place(layout, parent, pcell, params, x=0.0, y=0.0, mirror=False):
    """Instantiate a PCell of the library; every parameter must be given, and a bad value stops the build."""
    declaration = PCELLS[pcell]()
    wanted = {p.name for p in declaration.get_parameters()}
    missing = sorted(wanted - set(params))
    if missing:
        raise DrawError(f"{pcell}: parameter {', '.join(missing)} is missing")
    unknown = sorted(set(params) - wanted)
    if unknown:
        raise DrawError(f"{pcell}: unknown parameter {', '.join(unknown)}")
    checked = dict(params)
    if pcell == "stacked_fet":
        checked["widths"] = [str(w) for w in params["widths"]]
        checked["contacts"] = ["1" if c else "0" for c in params["contacts"]]
        checked["fingers"] = [str(f) for f in params["fingers"]]

    # KLayout keeps going when produce_impl raises, leaving an empty variant, so each PCell is drawn once here first
    trial = db.Layout()
    trial.dbu = layout.dbu
    draw = {"stacked_fet": lambda c: draw_stacked_fet(trial, c, params["device"], params["length"], list(params["widths"]),
                                                      list(params["contacts"]), list(params["fingers"]), params["align"]),
            "feedback_pair": lambda c: draw_feedback_pair(trial, c, params["length"], params["wn"], params["wp"],
                                                          params["n_bottom"], params["n_fingers"], params["p_fingers"],
                                                          params["split"]),
            "tap_strip": lambda c: draw_tap_strip(trial, c, params["height"], params["well"])}[pcell]
    draw(trial.create_cell("trial"))
    library()
    variant = layout.create_cell(pcell, LIBRARY, checked)
    transform = db.DCplxTrans(1.0, 0.0, mirror, x, y)
    parent.insert(db.DCellInstArray(variant.cell_index(), transform))
    return variant
