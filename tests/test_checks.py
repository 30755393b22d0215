import runpy
from pathlib import Path

import pytest

from stcells.checks import CheckFailed, flipped_rows, tap_ties
from stcells.circuits import cell_names

ROOT = Path(__file__).resolve().parents[1]
TAP = tap_ties.CELL
PLANTED = runpy.run_path(str(ROOT / "tests" / "cases" / "planted.py"))
frame_cell, changed_tap = PLANTED["frame_cell"], PLANTED["changed_tap"]
without_licon, p_type_well_tap = PLANTED["without_licon"], PLANTED["p_type_well_tap"]


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in cell_names(ROOT):
        build = runpy.run_path(str(ROOT / "cells" / name / "layout.py"))["build"]
        build().write(folder / f"{name}.gds")
    return folder


@pytest.fixture
def planted(tmp_path):
    frame_cell(tmp_path, "clear")
    frame_cell(tmp_path, "stub", stub=True)
    return tmp_path


# FLIPPED ROWS

def test_flipped_rows_pass(gds, tmp_path):
    names = cell_names(ROOT)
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
    path = changed_tap(gds, tmp_path, without_licon)
    with pytest.raises(CheckFailed) as failure:
        tap_ties.check(path)
    problems = str(failure.value).splitlines()[1:]
    assert len(problems) == 3
    assert all("the connection stops above licon" in problem for problem in problems)


def test_tap_ties_p_type_well_tap(gds, tmp_path):
    with pytest.raises(CheckFailed) as failure:
        tap_ties.check(changed_tap(gds, tmp_path, p_type_well_tap))
    problems = str(failure.value).splitlines()[1:]
    assert [problem.split(":")[0].strip() for problem in problems] == ["VPWR rail at y = 2.72"] * 2
    assert "reaches tap diffusion but no n-tap" in problems[0]


def test_tap_ties_missing_gds(tmp_path):
    with pytest.raises(CheckFailed, match="missing GDS"):
        tap_ties.check(tmp_path / f"{TAP}.gds")
