import shutil
from pathlib import Path

import pytest

from stcells import schematic, verilog
from stcells.circuits import load_cell, sizes_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_cdl_writes_a_device_a_finger():
    entries = {"N0_A": (0.51, 1), "N1_A": (0.5, 1), "N2": (0.42, 1), "P0_A": (0.43, 1), "P1_A": (0.42, 1), "P2": (0.47, 2)}
    sizes = {"length": 0.18, "st_inv_1": sizes_table(entries)}
    assert schematic.netlist(load_cell("st_inv_1", ROOT), sizes) == (CASES / "st_inv_1.cdl").read_text()


def test_missing_size_writes_nothing(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells, ignore=shutil.ignore_patterns("*.cdl", "*.v"))
    sizes = (cells / "sizes.toml").read_text()
    head, nand2 = sizes.split("[st_nand2_1]")
    (cells / "sizes.toml").write_text(head + "[st_nand2_1]" + "".join(line for line in nand2.splitlines(True)
                                                                           if not line.startswith("P1_B = ")))

    with pytest.raises(SystemExit, match="st_nand2_1: sizes.toml has no width for device P1_B"):
        schematic.main(["--root", str(tmp_path)])
    assert not list(cells.rglob("*.cdl"))


def test_verilog_function():
    for name, function in (("st_nand2_1", "~(A & B)"), ("st_nor2_1", "~(A | B)")):
        assert f"    assign Y = {function};" in verilog.model(load_cell(name, ROOT)).splitlines()
