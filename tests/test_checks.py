import runpy
from pathlib import Path

import klayout.db as db
import pytest

from stcells import tech
from stcells.checks import CheckFailed, flipped_rows, library_cells, tap_ties
from stcells.pcells import box

ROOT = Path(__file__).resolve().parents[1]
TAP = tap_ties.CELL


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in library_cells(ROOT):
        build = runpy.run_path(str(ROOT / "cells" / name / "layout.py"))["build"]
        build().write(folder / f"{name}.gds")
    return folder


def frame_cell(folder, name, stub=False):
    """An empty one-site frame; the stub is poly 0.1 um below the top edge, so two flipped stubs are 0.2 um apart."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    box(layout, cell, "boundary", 0, 0, tech.SITE_WIDTH, tech.CELL_HEIGHT)
    if stub:
        box(layout, cell, "poly", 0.155, 4.9, 0.305, tech.CELL_HEIGHT - 0.1)
    layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def planted(tmp_path):
    frame_cell(tmp_path, "clear")
    frame_cell(tmp_path, "stub", stub=True)
    return tmp_path


def changed_tap(gds, folder, change):
    layout = db.Layout()
    layout.read(str(gds / f"{TAP}.gds"))
    cell = layout.cell(TAP)
    change(lambda name: cell.shapes(layout.layer(*tech.LAYERS[name])))
    path = folder / f"{TAP}.gds"
    layout.write(str(path))
    return path


# FLIPPED ROWS

def test_flipped_rows_pass(gds, tmp_path):
    names = library_cells(ROOT)
    result = flipped_rows.check(gds, names, tmp_path)
    assert result.startswith("flipped rows: ") and result.endswith(f"of {len(names)} cells, no DRC markers")


def test_flipped_rows_catch_spacing_across_top_edge(planted):
    with pytest.raises(CheckFailed) as failure:
        flipped_rows.check(planted, ["clear", "stub"], planted / "work")
    markers = str(failure.value).splitlines()[1:]
    assert markers == ["  poly.2: stub upright under stub flipped and moved +0.00 um, at (0.230, 5.440) in the pair's um"]


def test_flipped_rows_missing_gds(planted):
    with pytest.raises(CheckFailed, match="missing GDS .*absent.gds"):
        flipped_rows.check(planted, ["clear", "absent"], planted / "work")


@pytest.mark.parametrize("text", [None, "", "not a report"])
def test_flipped_rows_unreadable_report(tmp_path, text):
    report = tmp_path / "report.lyrdb"
    if text is not None:
        report.write_text(text)
    with pytest.raises(CheckFailed, match="cannot read the DRC report"):
        flipped_rows.read_report(report)


@pytest.mark.parametrize("script, timeout, message", [
    ('source($input, $top_cell)\nreport("no rules", $report)', 60, "lists no rule difftap.3"),
    ("sleep(30)", 1, "ran past 1 s"),
])
def test_flipped_rows_incomplete_deck_run(planted, script, timeout, message):
    deck = planted / "deck.drc"
    deck.write_text(script + "\n")
    with pytest.raises(CheckFailed, match=message):
        flipped_rows.check(planted, ["clear"], planted / "work", deck=deck, timeout=timeout)


def test_flipped_rows_missing_tools(planted, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckFailed, match="PDK_ROOT is not set"):
        flipped_rows.check(planted, ["clear"], planted / "work")

    monkeypatch.setenv("PATH", str(planted))
    with pytest.raises(CheckFailed, match="klayout is not on PATH"):
        flipped_rows.check(planted, ["clear"], planted / "work", deck=planted / "clear.gds")


# TAP TIES

def test_tap_ties_pass(gds):
    assert tap_ties.check(gds / f"{TAP}.gds") == f"tap ties: every rail of {TAP} reaches its own tap type"


def test_tap_ties_without_licon(gds, tmp_path):
    path = changed_tap(gds, tmp_path, lambda shapes: shapes("licon").clear())
    with pytest.raises(CheckFailed) as failure:
        tap_ties.check(path)
    problems = str(failure.value).splitlines()[1:]
    assert len(problems) == 3
    assert all("the connection stops above licon" in problem for problem in problems)


def test_tap_ties_p_type_well_tap(gds, tmp_path):
    def p_type(shapes):
        well_tie = db.Region(shapes("nsdm")).overlapping(db.Region(shapes("nwell")))
        rest = db.Region(shapes("nsdm")) - well_tie
        shapes("nsdm").clear()
        shapes("nsdm").insert(rest)
        shapes("psdm").insert(well_tie)

    with pytest.raises(CheckFailed) as failure:
        tap_ties.check(changed_tap(gds, tmp_path, p_type))
    problems = str(failure.value).splitlines()[1:]
    assert [problem.split(":")[0].strip() for problem in problems] == ["VPWR rail at y = 2.72"] * 2
    assert "reaches tap diffusion but no n-tap" in problems[0]


def test_tap_ties_missing_gds(tmp_path):
    with pytest.raises(CheckFailed, match="missing GDS"):
        tap_ties.check(tmp_path / f"{TAP}.gds")
