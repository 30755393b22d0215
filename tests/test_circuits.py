from pathlib import Path

import pytest

from stcells.circuits import CircuitError, Size, devices, dual, load_cell, pins, sizes_of

ROOT = Path(__file__).resolve().parents[1]

# drain gate source of every device, from the 4m+2 construction
EXPECTED = {
    "st_inv_1": """
        N0_A mn A VGND
        N1_A Y A mn
        N2 VPWR Y mn
        P0_A mp A VPWR
        P1_A Y A mp
        P2 VGND Y mp""",
    "st_nand2_1": """
        N0_A mn A n0_1
        N0_B n0_1 B VGND
        N1_A Y A n1_1
        N1_B n1_1 B mn
        N2 VPWR Y mn
        P0_A mp A VPWR
        P0_B mp B VPWR
        P1_A Y A mp
        P1_B Y B mp
        P2 VGND Y mp""",
    "st_nor2_1": """
        N0_A mn A VGND
        N0_B mn B VGND
        N1_A Y A mn
        N1_B Y B mn
        N2 VPWR Y mn
        P0_A mp A p0_1
        P0_B p0_1 B VPWR
        P1_A Y A p1_1
        P1_B p1_1 B mp
        P2 VGND Y mp""",
}


@pytest.mark.parametrize("name", EXPECTED)
def test_topology(name):
    cell = load_cell(name, ROOT)
    found = devices(cell)
    assert len(found) == 4 * len(cell.inputs) + 2
    expected = [tuple(line.split()) for line in EXPECTED[name].strip().splitlines()]
    assert [(d.name, d.drain, d.gate, d.source) for d in found] == expected
    for copy in ("N0", "N1", "P0", "P1"):
        assert sorted(d.gate for d in found if d.name.startswith(copy + "_")) == sorted(cell.inputs)
    assert {d.body for d in found if d.name.startswith("N")} == {"VNB"}
    assert {d.body for d in found if d.name.startswith("P")} == {"VPB"}


@pytest.mark.parametrize("name, pulldown, pullup", [
    ("st_nand2_1", ("&", "A", "B"), ("|", "A", "B")),
    ("st_nor2_1", ("|", "A", "B"), ("&", "A", "B")),
])
def test_dual_networks(name, pulldown, pullup):
    cell = load_cell(name, ROOT)
    assert cell.pulldown == pulldown
    assert dual(cell.pulldown) == pullup
    assert dual(dual(cell.pulldown)) == pulldown
    found = devices(cell)
    for copy in ("N0", "N1", "P0", "P1"):
        assert sorted(d.gate for d in found if d.name.startswith(copy + "_")) == ["A", "B"], copy
    assert sorted(pins(pullup)) == sorted(cell.inputs)


def test_unlisted_pin_is_named(tmp_path):
    folder = tmp_path / "cells" / "st_nand2_1"
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / "st_nand2_1" / "cell.toml").read_text()
    (folder / "cell.toml").write_text(text.replace('pulldown = "A & B"', 'pulldown = "A & C"'))
    with pytest.raises(CircuitError, match=r"^st_nand2_1: pull-down network 'A & C': pin C is not among the inputs A, B$"):
        load_cell("st_nand2_1", tmp_path)


@pytest.mark.parametrize("pulldown, words", [
    ("", []),
    ("A & (B", []),
    ("A &", []),
    ("A & C", ["pin C"]),
])
def test_bad_network(tmp_path, pulldown, words):
    folder = tmp_path / "cells" / "st_bad_1"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(
        f'kind = "schmitt"\nfunction = "!(A & B)"\ninputs = ["A", "B"]\noutput = "Y"\npulldown = "{pulldown}"\n')
    with pytest.raises(CircuitError) as error:
        load_cell("st_bad_1", tmp_path)
    assert all(word in str(error.value) for word in ["st_bad_1", *words])


def inverter_sizes(**changes):
    table = {name: {"width": 0.42, "fingers": 1} for name in ("N0_A", "N1_A", "N2", "P0_A", "P1_A", "P2")}
    table.update(changes)
    return {"length": 0.18, "st_inv_1": table}


@pytest.mark.parametrize("entry, message", [
    ({"width": 0.41, "fingers": 1}, "device N2 is 0.41 um wide, under the 0.42 um minimum"),
    ({"width": 0.425, "fingers": 1}, "device N2 is 0.425 um wide, off the 0.01 um grid"),
    ({"width": 0.42, "fingers": 0}, "device N2 has 0 fingers"),
    ({"width": 0.42, "fingers": 1.5}, "device N2 has 1.5 fingers"),
    ({"width": 0.42, "fingers": True}, "device N2 has True fingers"),
    ({"width": "wide", "fingers": 1}, "device N2 has width 'wide'"),
    ({"width": 0.42}, "device N2 is .*, not { width = um, fingers = count }"),
    (0.42, "device N2 is 0.42, not { width = um, fingers = count }"),
])
def test_bad_size(entry, message):
    with pytest.raises(CircuitError, match="^st_inv_1: " + message):
        sizes_of(load_cell("st_inv_1", ROOT), inverter_sizes(N2=entry))


def test_fingers_are_read():
    cell = load_cell("st_inv_1", ROOT)
    sizes = inverter_sizes(P2={"width": 0.47, "fingers": 2})
    found = sizes_of(cell, sizes)
    assert found["P2"] == Size(0.47, 2)
    assert {name: size.fingers for name, size in found.items()} == {"N0_A": 1, "N1_A": 1, "N2": 1, "P0_A": 1, "P1_A": 1,
                                                                   "P2": 2}
