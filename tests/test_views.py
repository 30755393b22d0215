import shutil
from pathlib import Path

import pytest

from stcells import schematic, verilog
from stcells.circuits import load_cell, load_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_cdl():
    cell = load_cell("st_inv_1", ROOT)
    assert schematic.netlist(cell, load_sizes(ROOT)) == (CASES / "st_inv_1.cdl").read_text()


def test_missing_size_writes_nothing(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells, ignore=shutil.ignore_patterns("*.cdl", "*.v"))
    shutil.copytree(CASES / "cells" / "st_nand2_1", cells / "st_nand2_1")
    with open(cells / "sizes.toml", "a") as file:
        file.write("\n[st_nand2_1]\n" + "".join(f"{name} = 0.42\n" for name in
                   ["N0_A", "N0_B", "N1_A", "N1_B", "N2", "P0_A", "P0_B", "P1_A", "P2"]))

    with pytest.raises(SystemExit, match="st_nand2_1: sizes.toml has no width for device P1_B"):
        schematic.main(["--root", str(tmp_path)])
    assert not list(cells.rglob("*.cdl"))


def test_verilog_function():
    cell = load_cell("st_nand2_1", CASES)
    assert "    assign Y = ~(A & B);" in verilog.model(cell).splitlines()
