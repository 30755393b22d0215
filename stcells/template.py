"""The double-height frame that every cell is drawn in, and the wiring pieces that cells share."""

from pathlib import Path

import klayout.db as db

from stcells import tech
from stcells.pcells import DrawError, box, place

H = tech.CELL_HEIGHT
MID = H / 2


def top(y):
    """The top half's mirror of a bottom-half y."""
    return round(H - y, 3)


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
        for layer in self.layout.layer_indexes():
            shapes = self.cell.shapes(layer)
            region = db.Region(shapes)
            if region.is_empty():
                continue
            texts = [s.dtext for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path

