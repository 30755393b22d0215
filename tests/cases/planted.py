"""Planted cases for the own checks: cells they must fail."""

import klayout.db as db

from stcells import tech
from stcells.pcells import box

TAP = "st_tapvpwrvgnd_1"


def frame_cell(folder, name, stub=False):
    """An empty one-site frame; the stub is poly 0.1 um below the top edge, so two flipped stubs are 0.2 um apart."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    box(layout, cell, "boundary", 0, 0, tech.SITE_WIDTH, tech.CELL_HEIGHT)
    if stub:
        box(layout, cell, "poly", 0.155, 4.9, 0.305, tech.CELL_HEIGHT - 0.1)
    layout.write(str(folder / f"{name}.gds"))


def changed_tap(gds, folder, change):
    layout = db.Layout()
    layout.read(str(gds / f"{TAP}.gds"))
    cell = layout.cell(TAP)
    change(lambda name: cell.shapes(layout.layer(*tech.LAYERS[name])))
    path = folder / f"{TAP}.gds"
    layout.write(str(path))
    return path


def without_licon(shapes):
    """The tap cell with every contact removed."""
    shapes("licon").clear()


def p_type_well_tap(shapes):
    """The VPWR tap drawn p-type: its nsdm becomes psdm."""
    well_tie = db.Region(shapes("nsdm")).overlapping(db.Region(shapes("nwell")))
    rest = db.Region(shapes("nsdm")) - well_tie
    shapes("nsdm").clear()
    shapes("nsdm").insert(rest)
    shapes("psdm").insert(well_tie)
