import pytest

from stcells import characterise, dc_runs, liberty, spice
from stcells.characterise import LOAD_LOW, Grid, Table
from stcells.circuits import Cell

TT = spice.CORNERS["tt_025C_0v50"]
INV = Cell("st_inv_1", "schmitt", "!A", ("A",), "Y")
BUFFER = Cell("st_buf_1", "schmitt", "A", ("A",), "Y")
SHIFTER = Cell("ls_lh_1", "shifter", "A", ("A", "A_N"), "X", None, (("A_N", "A"),), "vddh")


def flat_table(delay, slew):
    table = Table()
    for i in range(7):
        for j in range(7):
            table.delay[(i, j)], table.slew[(i, j)], table.energy[(i, j)] = delay, slew, 1e-15
    return table


def library(tmp_path, cell, rise, fall, capacitance=2e-15, shifter=2.25e-15):
    """A library of the ring's cell and the shifter on its tap, with flat tables and the given pin capacitances."""
    grid = Grid(characterise.geometric(10e-9, 3e-6), characterise.geometric(LOAD_LOW, 30e-15), [1e-6] * 7, [1e-9] * 7)
    results = []
    for each, pins, farads in ((cell, ("A",), capacitance), (SHIFTER, ("A", "A_N"), shifter)):
        tables = {("A", "rise"): flat_table(rise, 100e-9), ("A", "fall"): flat_table(fall, 100e-9)}
        results.append(characterise.CellResult(each, TT, grid, characterise.arcs(each), tables,
                                               {(pin, edge): farads for pin in pins for edge in ("rise", "fall")},
                                               {"!A": 1e-12, "A": 1e-12}))
    path = tmp_path / "stcells__tt_025C_0v50.lib"
    path.write_text(liberty.library(TT, results, {cell.name: 12.5, SHIFTER.name: 20.0}))
    return path


def test_period_of_flat_tables(tmp_path):
    # Three stages of 400 ns rise and 100 ns fall: 1500 ns, 666.7 kHz
    found = liberty.load(library(tmp_path, INV, 400e-9, 100e-9))
    assert liberty.ring_period(found, "st_inv_1", "A", [0.002] * 3, "case") == pytest.approx(1500.0, rel=1e-6)


def test_ring_loads_of_the_bench(tmp_path):
    found = liberty.load(library(tmp_path, INV, 400e-9, 100e-9, capacitance=2.5e-15))
    # r3 drives the next stage and the tap's first st_inv_1, and no longer the shifter's 2.25 fF
    assert dc_runs.ring_loads(found, "st_inv_1", "case") == pytest.approx([0.0025, 0.0025, 0.0025 + 0.0025])


def test_a_ring_needs_an_inverting_arc(tmp_path):
    found = liberty.load(library(tmp_path, BUFFER, 400e-9, 100e-9))
    with pytest.raises(liberty.LibertyError, match="negative_unate"):
        liberty.ring_period(found, "st_buf_1", "A", [0.002] * 3, "case")


def test_a_load_outside_the_tables_fails(tmp_path):
    found = liberty.load(library(tmp_path, INV, 400e-9, 100e-9))
    with pytest.raises(liberty.LibertyError, match="outside index_2"):
        liberty.ring_period(found, "st_inv_1", "A", [0.05] * 3, "case")


@pytest.mark.parametrize("bench_khz, misses", [(110.0 - 1e-6, 0), (110.0 + 1e-6, 1), (90.0 + 1e-6, 0),
                                               (90.0 - 1e-6, 1)])
def test_frequency_limit(bench_khz, misses):
    assert len(dc_runs.frequency_misses(bench_khz, 100.0)) == misses


@pytest.mark.parametrize("bench_khz, liberty_khz", [(0.0, 100.0), (100.0, 0.0), (float("nan"), 100.0)])
def test_frequency_cannot_compare(bench_khz, liberty_khz):
    assert "cannot compare" in dc_runs.frequency_misses(bench_khz, liberty_khz)[0]


def test_missing_ring_figure_or_liberty_fails(tmp_path):
    lines, misses = dc_runs.ring_frequency("st_inv_1", "tt_025C_0v50", {"hysteresis_mv": 117.0}, tmp_path)
    assert "printed no ring_khz" in misses[0]
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        dc_runs.ring_frequency("st_inv_1", "tt_025C_0v50", {"ring_khz": 284.2}, tmp_path)


def test_ring_frequency_against_a_written_library(tmp_path):
    path = library(tmp_path, INV, 400e-9, 100e-9)
    lines, misses = dc_runs.ring_frequency("st_inv_1", "tt_025C_0v50", {"ring_khz": 700.0}, path.parent)
    assert misses == [] and "666.7" in lines[-1]
    lines, misses = dc_runs.ring_frequency("st_inv_1", "tt_025C_0v50", {"ring_khz": 740.0}, path.parent)
    assert len(misses) == 1
