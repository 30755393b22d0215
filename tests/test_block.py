import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from stcells.checks import CheckFailed, block_rails
from stcells.circuits import CircuitError, load_cell

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("generate", ROOT / "block" / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def instances(text):
    """(master, name, {pin: net}) of every instance in the Verilog."""
    found = []
    for master, name, body in re.findall(r"^    (\w+) (\w+) \((.*?)\);", text, re.M | re.S):
        body = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", body, flags=re.S)
        found.append((master, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))))
    return found


def test_committed_rings_are_current():
    assert (ROOT / "block" / "rings.v").read_text() == generate.module(ROOT)


def test_enable_levels():
    assert generate.enable_level(load_cell("st_inv_1", ROOT)) is None
    assert generate.enable_level(load_cell("st_nand2_1", ROOT)) == 1
    assert generate.enable_level(load_cell("st_nor2_1", ROOT)) == 0


def test_rings_are_wired_as_the_benches():
    found = {name: (master, pins) for master, name, pins in instances(generate.module(ROOT))}
    assert found["vddl_st_inv_1_r1"] == ("st_nand2_1", {"A": "st_inv_1_r3", "B": "en[0]", "Y": "st_inv_1_r1"})
    assert found["vddl_st_inv_1_r3"] == ("st_inv_1", {"A": "st_inv_1_r2", "Y": "st_inv_1_r3"})
    for stage in (1, 2, 3):
        assert found[f"vddl_st_nor2_1_r{stage}"][1]["B"] == "en[2]"
    assert found["vddl_st_nand2_1_b1"][1] == {"A": "st_nand2_1_r3", "Y": "st_nand2_1_b1"}
    assert found["ls_st_nand2_1"] == ("ls_lh_1", {"A": "st_nand2_1_b2", "A_N": "st_nand2_1_b1", "X": "st_nand2_1_x"})


def test_no_shifter_gate_or_constant_on_a_ring():
    text = generate.module(ROOT)
    assert not re.search(r"\d+'[bhd]", text)
    for master, _, pins in instances(text):
        if master == "ls_lh_1":
            assert not any(re.fullmatch(r"\w+_r\d", net) for net in pins.values())


def test_only_low_instances_on_vddl():
    for master, name, _ in instances(generate.module(ROOT)):
        assert name.startswith(generate.LOW_PREFIX) == (master in ("st_inv_1", "st_nand2_1", "st_nor2_1"))


def test_mixed_enable_levels_are_refused(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells", ignore=shutil.ignore_patterns("*.cdl", "*.v", "*.lef"))
    folder = tmp_path / "cells" / "st_aoi21_1"
    folder.mkdir()
    (folder / "cell.toml").write_text('kind = "schmitt"\nfunction = "!((A1 & A2) | B1)"\ninputs = ["A1", "A2", "B1"]\n'
                                      'output = "Y"\npulldown = "(A1 & A2) | B1"\n')
    with pytest.raises(CircuitError, match="st_aoi21_1: no one level of A2, B1"):
        generate.module(tmp_path)


# ROUTED RAILS

DEF = """VERSION 5.8 ;
DESIGN rings ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 st_dbl 0 0 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 st_dbl 0 5440 FS DO 10 BY 1 STEP 460 0 ;
REGIONS 1 ;
    - VDDL ( 0 0 ) ( 4600 5440 ) ;
END REGIONS
COMPONENTS 2 ;
    - vddl_a st_inv_1 + PLACED ( 0 0 ) N ;
    - ls_a ls_lh_1 + PLACED ( 0 5440 ) FS ;
END COMPONENTS
SPECIALNETS 3 ;
    - VDDH ( PIN VDDH ) ( ls_a VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 8160 ) ( 4600 8160 ) ;
    - VDDL ( PIN VDDL ) ( vddl_a VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 2720 ) ( 4600 2720 ) ;
    - VGND ( PIN VGND ) ( vddl_a VGND ) ( ls_a VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 4600 0 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 5440 ) ( 4600 5440 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 10880 ) ( 4600 10880 ) ;
END SPECIALNETS
END DESIGN
"""


def test_block_rails_pass(tmp_path):
    (tmp_path / "block.def").write_text(DEF)
    assert block_rails.check(tmp_path / "block.def").startswith("block rails: 1 VDDH, 1 VDDL, 3 VGND rails")


def test_flipped_row_rail_fails(tmp_path):
    # pdngen's VPWR on the bottom edge of a flipped row, where a double-height cell has VGND
    text = DEF.replace("( 0 8160 ) ( 4600 8160 ) ;", "( 0 8160 ) ( 4600 8160 )\n      NEW met1 480 + SHAPE FOLLOWPIN "
                       "( 0 10880 ) ( 4600 10880 ) ;").replace(
        "( 0 5440 ) ( 4600 5440 )\n      NEW met1 480 + SHAPE FOLLOWPIN ( 0 10880 ) ( 4600 10880 ) ;", "( 0 5440 ) ( 4600 5440 ) ;")
    (tmp_path / "block.def").write_text(text)
    with pytest.raises(CheckFailed, match="VDDH rail at y = 10.88 across the st_dbl row at y = 5.44"):
        block_rails.check(tmp_path / "block.def")


def test_low_cell_on_vddh_fails(tmp_path):
    text = DEF.replace("( vddl_a VPWR ) + USE POWER", "+ USE POWER").replace("( ls_a VPWR )", "( ls_a VPWR ) ( vddl_a VPWR )")
    (tmp_path / "block.def").write_text(text)
    with pytest.raises(CheckFailed, match=re.escape("vddl_a (st_inv_1) has VPWR on VDDH in VDDL's part")):
        block_rails.check(tmp_path / "block.def")
