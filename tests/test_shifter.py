import re
import shutil
from pathlib import Path

import pytest

from stcells import characterise, circuits, liberty, shifter_methods, spice
from stcells.characterise import LOAD_LOW, CharacteriseError, Grid, Response, Table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOW = spice.CORNERS["tt_025C_0v50"]
SHIFTER = circuits.load_cell("ls_lh_1", ROOT)


# CELL.TOML

def shifter_copy(tmp_path, old, new):
    shutil.copytree(ROOT / "cells" / "ls_lh_1", tmp_path / "cells" / "ls_lh_1")
    path = tmp_path / "cells" / "ls_lh_1" / "cell.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


def test_shifter_devices_and_sizes():
    names = [device.name for device in circuits.devices(SHIFTER)]
    assert names == ["N1", "N2", "P1", "D1", "P2", "D2", "NO", "PO"]
    sizes = circuits.sizes_of(SHIFTER, circuits.load_sizes(ROOT))
    assert sizes["N1"] == circuits.Size(0.51, 3)
    assert SHIFTER.free_inputs == ("A",)
    assert SHIFTER.vpwr == "vddh"


@pytest.mark.parametrize("old, new, message", [
    ('vpwr = "vddh"', 'supply = "vddh"', "no vpwr"),
    ('complement = { A_N = "A" }', 'complement = { A_N = "B" }', "must pair two different inputs"),
    ('function = "A"', 'function = "A_N"', "not a complement"),
    ('gate = "A_N"', 'gate = "A_M"', "no port of the cell"),
    ('drain = "X"', 'drain = "x1"', "port X meets no device"),
    ('type = "pfet", drain = "X"', 'type = "pmos", drain = "X"', "not nfet or pfet"),
    ('vpwr = "vddh"', 'vpwr = 1.8', "does not name a corner parameter"),
    ('gate = "A_N"', 'gate = 3', "not a net name"),
])
def test_bad_shifter_descriptions_fail(tmp_path, old, new, message):
    root = shifter_copy(tmp_path, old, new)
    with pytest.raises(circuits.CircuitError, match=message):
        circuits.load_cell("ls_lh_1", root)


# CHARACTERISER

def test_shifter_has_one_arc_and_two_states():
    assert characterise.arcs(SHIFTER) == [characterise.Arc("A", (), "positive_unate")]
    assert characterise.input_states(SHIFTER) == [(("A", False),), (("A", True),)]


def test_outputs_swing_to_the_shifters_own_supply():
    assert characterise.swing(SHIFTER, LOW) == 1.8
    assert characterise.swing(circuits.load_cell("st_inv_1", ROOT), LOW) == 0.5


def test_corner_without_the_shifters_supply_fails():
    bare = spice.Corner("bare", "tt", 0.5, 25)
    with pytest.raises(spice.SpiceError, match="corner bare has no parameter vddh"):
        characterise.swing(SHIFTER, bare)


@pytest.mark.parametrize("levels, inputs, a, a_n", [({"A": True}, {}, "hi", "0"), ({"A": False}, {}, "0", "hi"),
                                                    ({}, {"A": "a7"}, "a7", "ba7")])
def test_complement_takes_the_other_level_or_the_opposite_ramp(levels, inputs, a, a_n):
    ports = ["A", "A_N", "VGND", "VNB", "VPB", "VPWR", "X"]
    nodes = characterise.connect(ports, SHIFTER, levels, "p7", "y7", inputs).split()
    assert nodes == [a, a_n, "0", "0", "p7", "p7", "y7"]


def test_shifter_circuit_drives_the_complement_the_other_way():
    instance = characterise.Instance("3", characterise.arcs(SHIFTER)[0], "rise", 1e-9, LOAD_LOW, 2e-9)
    netlist = ".subckt ls_lh_1 A A_N VGND VNB VPB VPWR X\n.ends ls_lh_1"
    text = characterise.circuit(SHIFTER, LOW, netlist, [instance], characterise.input_states(SHIFTER))
    assert re.search(r"(?m)^va3 a3 0 pwl\(0 0 2e-09 0 \S+ \{vdd\}\)$", text)
    assert re.search(r"(?m)^vba3 ba3 0 pwl\(0 \{vdd\} 2e-09 \{vdd\} \S+ 0\)$", text)
    assert re.search(r"(?m)^vp3 p3 0 \{vddh\}$", text)
    assert re.search(r"(?m)^vl0 l0 0 \{vddh\}$", text)
    assert ".param vddh=1.8" in text
    assert "x3 a3 ba3 0 0 p3 p3 y3 ls_lh_1" in text


def test_settling_of_a_shifter_is_judged_at_its_own_supply():
    instance = characterise.Instance("3", characterise.arcs(SHIFTER)[0], "rise", 1e-9, LOAD_LOW, 2e-9)
    lines = characterise.transient(0, characterise.Group([instance], 1e-6), 1.8, 4, 2, complements=True)
    assert "  let settled = settled & (v(y3)[last] >= 1.764)" in lines
    # the input charges end with the input's ramp, 1 ns / 0.6 after its start
    ramp_end = f"{2e-9 + 1e-9 / characterise.RAMP_SHARE:.6g}"
    assert f"meas tran qa3 integ i(va3) from=2e-09 to={ramp_end}" in lines
    assert f"meas tran qb3 integ i(vba3) from=2e-09 to={ramp_end}" in lines
    assert "meas tran qp3 integ i(vp3) from=2e-09 to=$&window" in lines


def grid(slews):
    return Grid(slews, [1e-15] * 7, [1e-6] * 7, [1e-9] * 7)


@pytest.mark.parametrize("reverse", [False, True])
def test_driver_slews_span_the_fastest_and_slowest_driver(reverse):
    grids = {("st_inv_1", "c"): grid([2e-9, 9e-9]), ("st_nor2_1", "c"): grid([1e-9, 5e-9]),
             ("st_nand2_1", "other"): grid([1e-12, 1.0])}
    drivers = ["st_inv_1", "st_nor2_1", "st_nand2_1"]
    found = characterise.driver_slews(grids, "c", drivers[::-1] if reverse else drivers, "ls_lh_1")
    assert found == (1e-9, 9e-9)


def test_no_driver_at_the_corner_fails():
    with pytest.raises(CharacteriseError, match="no cell on VDDL"):
        characterise.driver_slews({("st_inv_1", "other"): grid([1e-9, 2e-9])}, "c", ["st_inv_1"], "ls_lh_1")


def test_grid_takes_the_drivers_slews():
    responses = [Response(1e-9, 0.5e-9, 1e4, 2e4)]
    found = characterise.span_grid(responses, 40e-15, (30e-9, 3e-6))
    assert found.slews[0] == pytest.approx(30e-9, rel=1e-3) and found.slews[-1] == pytest.approx(3e-6, rel=1e-3)
    assert len(found.slews) == characterise.SHIFTER_SLEWS and len(found.loads) == characterise.POINTS
    assert found.windows[0] > 3e-6 / characterise.RAMP_SHARE


# LIBERTY

def shifter_result():
    tables = {}
    for edge, base in (("rise", 3e-8), ("fall", 2e-8)):
        table = Table()
        for i in range(11):
            for j in range(7):
                table.delay[(i, j)], table.slew[(i, j)], table.energy[(i, j)] = base, base / 10, 1e-13
        tables[("A", edge)] = table
    capacitance = {(pin, edge): 2e-15 for pin in ("A", "A_N") for edge in ("rise", "fall")}
    grid_ = Grid(characterise.geometric(30e-9, 3e-6, 11), characterise.geometric(LOAD_LOW, 50e-15), [1e-6] * 7,
                 [1e-9] * 7)
    return characterise.CellResult(SHIFTER, LOW, grid_, characterise.arcs(SHIFTER), tables, capacitance,
                                   {"!A": 1e-10, "A": 2e-10})


def test_shifter_liberty_names_both_supplies(tmp_path):
    path = tmp_path / "stcells__tt_025C_0v50.lib"
    path.write_text(liberty.library(LOW, [shifter_result()], {"ls_lh_1": 20.0}))
    text = path.read_text()
    assert 'voltage_map ("VDDL", 0.5);' in text and 'voltage_map ("VDDH", 1.8);' in text
    assert 'lu_table_template ("del_1_11_7")' in text and 'cell_rise (del_1_11_7)' in text
    assert 'lu_table_template ("del_1_7_7")' in text
    cell = liberty.find_cell(liberty.load(path), "ls_lh_1", "case")
    names = {str(pin.args[0]).strip('"'): str(pin["voltage_name"]).strip('"') for pin in cell.get_groups("pg_pin")}
    assert names == {"VGND": "VGND", "VNB": "VNB", "VPB": "VDDH", "VPWR": "VDDH"}
    for pin in ("A", "A_N"):
        found = cell.get_groups("pin", pin)[0]
        assert str(found["input_signal_level"]).strip('"') == "VDDL"
        assert found["related_power_pin"] is None
    assert [str(t["related_pin"]).strip('"') for t in cell.get_groups("pin", "X")[0].get_groups("timing")] == ["A"]


def test_two_vddh_levels_in_one_library_fail():
    corner = spice.Corner(LOW.name, "tt", 0.5, 25, (("vddh", 1.8), ("vddio", 3.3)))
    other = shifter_result()
    other.cell = circuits.Cell("ls_lh_2", "shifter", "A", ("A", "A_N"), "X", None, (("A_N", "A"),), "vddio")
    with pytest.raises(liberty.LibertyError, match="not one VDDH"):
        liberty.library(corner, [shifter_result(), other], {"ls_lh_1": 20.0, "ls_lh_2": 20.0})


# SECOND METHOD

@pytest.mark.parametrize("rise, fall, count", [(10.99, 8.0, 0), (11.01, 8.0, 1), (9.01, 8.0, 0), (8.99, 8.0, 1),
                                               (10.0, 8.81, 1), (8.0, 10.0, 2), (0.0, 8.0, 1)])
def test_plain_delays_just_past_the_limit(rise, fall, count):
    bench = {"rise_ns": 10.0, "fall_ns": 8.0}
    assert len(shifter_methods.misses(bench, {"rise_ns": rise, "fall_ns": fall})) == count


def test_bench_cut_to_its_first_trial():
    text = (ROOT / "benches" / "ls_lh_1.sp").read_text()
    assert "while trials < 1\n" in shifter_methods.first_trial(text)
    with pytest.raises(spice.SpiceError, match="0 search loops"):
        shifter_methods.first_trial(text.replace("while trials <", "while tries <"))


# THE BENCH'S SEARCH, ON STAND-INS

def search(tmp_path, **params):
    """The bench's log, run on the stand-in ring and shifter with their parameters changed."""
    title, _, body = (ROOT / "benches" / "ls_lh_1.sp").read_text().partition("\n")
    body = re.sub(r"(?mi)^\.end\s*$", "", body)
    cells = (CASES / "ls_lh_1_standins.sp").read_text().split("\n", 1)[1]
    changed = "".join(f".param {name}={value}\n" for name, value in params.items())
    spice.run(spice.deck(title, LOW, cells + changed + body), tmp_path / "run")
    return (tmp_path / "run" / "deck.log").read_text()


def figure(log, name):
    return spice.measures(log, (name,), "stand-in bench")[name]


def test_search_finds_the_stand_ins_limit(tmp_path):
    log = search(tmp_path, ls_min=0.2)
    assert 200 < figure(log, "lowest_vddl_mv") <= 210
    assert figure(log, "ring_limited") == 0
    assert figure(log, "rise_ns") == pytest.approx(figure(log, "fall_ns"), rel=0.05)


def test_search_names_a_ring_that_stops_first(tmp_path):
    log = search(tmp_path, ls_min=0.1, ring_min=0.3)
    assert 300 < figure(log, "lowest_vddl_mv") <= 310
    assert figure(log, "ring_limited") == 1


@pytest.mark.parametrize("high, follows", [(0.89, False), (0.91, True)])
def test_output_just_past_the_rail_limit(tmp_path, high, follows):
    log = search(tmp_path, ls_min=0.45, x_high=high)
    assert ("lowest_vddl_mv" in log) == follows


@pytest.mark.parametrize("high, runs", [(0.89, False), (0.91, True)])
def test_ring_just_past_its_swing_limit(tmp_path, high, runs):
    log = search(tmp_path, ls_min=0.45, ring_high=high)
    assert ("lowest_vddl_mv" in log) == runs


@pytest.mark.parametrize("change", [{"ring_min": 1}, {"x_sense": -1}, {"x_mid": 1}])
def test_missing_or_garbled_output_gives_no_figure(tmp_path, change):
    log = search(tmp_path, **change)
    with pytest.raises(spice.SpiceError, match="no measure lowest_vddl_mv"):
        figure(log, "lowest_vddl_mv")
