import os
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stcells import tech
from stcells.checks import flipped_rows
from stcells.circuits import cell_names
from stcells.pcells import DrawError, draw_stacked_fet, place
from stcells.template import Frame, two_input_gate

ROOT = Path(__file__).resolve().parents[1]


def build(name, root=ROOT):
    return runpy.run_path(str(root / "cells" / name / "layout.py"))["build"]()


def region(frame, layer):
    frame.cell.flatten(True)
    return db.Region(frame.cell.begin_shapes_rec(frame.layout.layer(*tech.LAYERS[layer])))


def fresh():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell("t")


# FINGERS

@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_finger_at_limit_is_drawn(device):
    layout, cell = fresh()
    draw_stacked_fet(layout, cell, device, 0.18, [tech.FINGER_LIMIT[device]], [])
    diff = db.Region(cell.shapes(layout.layer(*tech.LAYERS["diff"])))
    assert diff.bbox().height() * layout.dbu == pytest.approx(tech.FINGER_LIMIT[device])


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_finger_past_limit_is_refused(device):
    layout, cell = fresh()
    with pytest.raises(DrawError, match="wider than"):
        draw_stacked_fet(layout, cell, device, 0.18, [tech.FINGER_LIMIT[device] + 0.01], [])


@pytest.mark.parametrize("name", [n for n in cell_names(ROOT)])
def test_every_finger_fits(name):
    frame = build(name)
    nwell = region(frame, "nwell")
    diff = region(frame, "diff")
    for part, kind in ((diff & nwell, "pfet"), (diff - nwell, "nfet")):
        for polygon in part.each():
            assert polygon.bbox().height() * tech.DBU <= tech.FINGER_LIMIT[kind] + 1e-6, (name, kind)


# PCELL PARAMETERS

def test_narrow_width_is_refused():
    layout, cell = fresh()
    params = dict(device="nfet", length=0.18, widths=[0.41], contacts=[], fingers=[1], align="bottom")
    with pytest.raises(DrawError, match="0.410 um is under"):
        place(layout, cell, "stacked_fet", params)


def test_missing_parameter_is_refused():
    layout, cell = fresh()
    with pytest.raises(DrawError, match="parameter wp is missing"):
        place(layout, cell, "feedback_pair", dict(length=0.18, wn=0.42, n_bottom=1.83, n_fingers=1, p_fingers=1,
                                                      split=False))


def test_tap_strip_needs_a_well():
    layout, cell = fresh()
    with pytest.raises(DrawError, match="well must be n or p"):
        place(layout, cell, "tap_strip", dict(height=0.5, well="x"))


def test_split_gate_cuts_the_poly():
    layout, cell = fresh()
    params = dict(length=0.18, wn=0.42, wp=0.42, n_bottom=1.83, n_fingers=1, p_fingers=1)
    place(layout, cell, "feedback_pair", dict(params, split=False))
    place(layout, cell, "feedback_pair", dict(params, split=True), x=5)
    cell.flatten(True)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"]))).merged()
    assert poly.count() == 3


# TEMPLATE

@pytest.mark.parametrize("name", [n for n in cell_names(ROOT)])
def test_frame(name):
    frame = build(name)
    box = region(frame, "boundary").bbox().to_dtype(tech.DBU)
    assert (box.left, box.bottom, box.height()) == (0, 0, pytest.approx(5.44))
    assert round(box.width() / tech.SITE_WIDTH, 6) == int(round(box.width() / tech.SITE_WIDTH))
    met1 = region(frame, "met1")
    for y in (0.0, 2.72, 5.44):
        rail = db.DBox(0, y - 0.24, box.width(), y + 0.24).to_itype(tech.DBU)
        assert (db.Region(rail) - met1).is_empty(), (name, y)
    nwell = region(frame, "nwell").bbox().to_dtype(tech.DBU)
    assert (nwell.bottom, nwell.top) == (pytest.approx(1.305), pytest.approx(4.135))
    assert (nwell.left, nwell.right) == (pytest.approx(-0.19), pytest.approx(box.width() + 0.19))


def test_frame_needs_a_site():
    with pytest.raises(DrawError, match="at least one site"):
        Frame("empty", 0)


# SIZES

def test_missing_size_stops_the_build(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    sizes = tmp_path / "cells" / "sizes.toml"
    sizes.write_text("".join(line for line in sizes.read_text().splitlines(True) if not line.startswith("P2 ")))
    out = tmp_path / "st_inv_1.gds"
    run = subprocess.run([sys.executable, str(tmp_path / "cells" / "st_inv_1" / "layout.py"), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "st_inv_1: sizes.toml has no width for device P2" in run.stderr
    assert not out.exists()


def test_stack_of_four_contacts_only_where_asked():
    layout, cell = fresh()
    draw_stacked_fet(layout, cell, "nfet", 0.18, [0.42] * 4, [False, True, False])
    licons = db.Region(cell.shapes(layout.layer(*tech.LAYERS["licon"])))
    poly = db.Region(cell.shapes(layout.layer(*tech.LAYERS["poly"]))).merged()
    assert (licons.count(), poly.count()) == (3, 4)


@pytest.mark.parametrize("fingers, chain, gates", [
    ([1, 1], [0, 1, 2], 2),
    ([2, 1], [1, 0, 1, 2], 3),
    ([1, 2], [0, 1, 2, 1], 3),
    ([2, 2], [0, 1, 2, 1, 0], 4),
])
def test_fingers_per_device(fingers, chain, gates):
    layout, cell = fresh()
    geometry = draw_stacked_fet(layout, cell, "nfet", 0.18, [0.51, 0.51], [False], fingers)
    assert geometry.chain == chain
    assert [geometry.devices.count(k) for k in (0, 1)] == fingers
    poly = db.Region(cell.shapes(layout.layer(*tech.LAYERS["poly"]))).merged()
    assert poly.count() == gates
    # The middle node is contacted wherever it is met twice, so the cell can join its columns
    assert geometry.contacted == [node != 1 or chain.count(1) > 1 for node in chain]


@pytest.mark.parametrize("widths", [[0.51, 0.50], [0.50, 0.51]])
@pytest.mark.parametrize("contacted", [True, False])
def test_width_step_in_a_stack_is_refused(widths, contacted):
    # A step needs 0.25 um of diffusion past the wider gate and 0.075 um to the next gate (poly.7, poly.4)
    layout, cell = fresh()
    with pytest.raises(DrawError, match="a width step needs 0.325 um between their gates"):
        draw_stacked_fet(layout, cell, "nfet", 0.18, widths, [contacted])
    draw_stacked_fet(layout, cell, "nfet", 0.18, [0.51, 0.51], [contacted])


def test_fingers_that_need_two_diffusions_are_refused():
    layout, cell = fresh()
    with pytest.raises(DrawError, match=r"fingers \[1, 2, 1\] cannot be drawn on one diffusion"):
        draw_stacked_fet(layout, cell, "nfet", 0.18, [0.42] * 3, [True, True], [1, 2, 1])


def test_feedback_pair_fingers_apart():
    layout, cell = fresh()
    params = dict(length=0.18, wn=0.42, wp=0.47, n_bottom=1.83, n_fingers=1, p_fingers=2, split=True)
    place(layout, cell, "feedback_pair", params)
    cell.flatten(True)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"]))).merged()
    diff = sorted((box.bbox().bottom, box.bbox().width()) for box in
                  db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).merged().each())
    assert poly.count() == 3  # two P2 gates below the cut, one N2 gate above
    assert diff[0][1] - diff[1][1] == round(0.46 / tech.DBU)  # P2 one column wider than N2


def test_lvtn_near_a_side_is_refused(tmp_path):
    frame = Frame("edge", 4)
    frame.box("lvtn", 0.37, 0.19, 1.0, 1.3)
    with pytest.raises(DrawError, match="within 0.38 um of a kit neighbour's hvtp"):
        frame.write(tmp_path / "edge.gds")
    clear = Frame("clear", 4)
    clear.box("lvtn", 0.38, 0.19, 1.0, 1.3)
    assert clear.write(tmp_path / "clear.gds").exists()


# TWO-INPUT GATES

def sized_copy(tmp_path, cell, changes):
    """A copy of cells/ with {device: (width, fingers)} changed in one cell's sizes."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    sizes = tmp_path / "cells" / "sizes.toml"
    head, table = sizes.read_text().split(f"[{cell}]")
    table, rest = table.split("\n[", 1) if "\n[" in table else (table, None)
    lines = []
    for line in table.splitlines():
        device = line.split(" ")[0]
        if device in changes:
            line = f"{device} = {{ width = {changes[device][0]}, fingers = {changes[device][1]} }}"
        lines.append(line)
    sizes.write_text(head + f"[{cell}]" + "\n".join(lines) + "\n" + (f"\n[{rest}" if rest else ""))
    return tmp_path


@pytest.mark.parametrize("width, fits", [(0.62, True), (0.63, False)])
def test_upper_p_row_leaves_room_for_the_feedback_contacts(tmp_path, width, fits):
    # With one P2 finger the upper p-channel row is free of P2's width
    root = sized_copy(tmp_path, "st_nand2_1", {"P1_A": (width, 1), "P1_B": (width, 1), "P2": (0.42, 1)})
    if fits:
        assert build("st_nand2_1", root).sites == 7
    else:
        with pytest.raises(DrawError, match="st_nand2_1: no room for the feedback gate's two contacts"):
            build("st_nand2_1", root)


@pytest.mark.parametrize("change, message", [
    ({"top_n": ("n1_1", "mn", "Y")}, "upper n-channel row must start with mn"),
    ({"top_p": ("VGND", "Y", "mp")}, "VGND can reach its rail only from the bottom_n row, not top_p"),
    ({"top_n": ("mn", "n1_1", "n1_2")}, "Y must appear in the rows top_p and top_n"),
])
def test_two_input_nets_are_checked(change, message):
    layout = runpy.run_path(str(ROOT / "cells" / "st_nand2_1" / "layout.py"))
    nets = dict(layout["NETS"], **change)
    with pytest.raises(DrawError, match=message):
        two_input_gate("st_nand2_1", ROOT, ("B", "A"), nets)


def test_rail_contacts_sit_on_the_kit_columns():
    for name in ("st_nand2_1", "st_nor2_1"):
        frame = build(name)
        mcon = region(frame, "mcon")
        for y in (0.0, tech.CELL_HEIGHT):
            line = db.Region(db.DBox(0, y - 0.01, frame.width, y + 0.01).to_itype(tech.DBU))
            for polygon in mcon.interacting(line).each():
                centre = polygon.bbox().center().x * tech.DBU
                assert round((centre - 0.23) / 0.46, 6) == round((centre - 0.23) / 0.46), (name, y, centre)


# FINGERS AGAINST THE KIT'S DECK

def test_finger_stacks_pass_the_kit_deck(tmp_path):
    # No cell draws a row with fingers yet, so the stacks are checked on their own, each alone in the deck's top cell
    layout = db.Layout()
    layout.dbu = tech.DBU
    top_cell = layout.create_cell(flipped_rows.TOP)
    cases = ([2, 1], [1, 2], [2, 2], [3, 3], [2, 1, 1])
    for index, fingers in enumerate(cases):
        place(layout, top_cell, "stacked_fet", dict(device="nfet", length=0.18, widths=[0.51] * len(fingers),
                                                   contacts=[False] * (len(fingers) - 1), fingers=fingers, align="bottom"),
              x=6.0 * index)
    x = 6.0 * len(cases)
    place(layout, top_cell, "feedback_pair", dict(length=0.18, wn=0.42, wp=0.47, n_bottom=1.83, n_fingers=1, p_fingers=2,
                                                  split=True), x=x)
    top_cell.shapes(layout.layer(*tech.LAYERS["nwell"])).insert(db.DBox(x - 0.6, -0.35, x + 1.6, 0.82))  # P2's well
    placement, report = tmp_path / "placement.gds", tmp_path / "report.lyrdb"
    layout.write(str(placement))
    deck = Path(os.environ["PDK_ROOT"]) / flipped_rows.DECK
    flipped_rows.run_deck(placement, report, deck, 600, tmp_path / "klayout.log")
    assert flipped_rows.read_report(report) == []
