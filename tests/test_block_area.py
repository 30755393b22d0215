import pytest

from stcells import block_area
from stcells.block_area import AreaError

LEFS = {"st_dbl": (0.46, 5.44), "unithd": (0.46, 2.72), "st_inv_1": (2.3, 5.44), "ls_lh_1": (3.68, 5.44),
        "sky130_fd_sc_hd__buf_8": (5.52, 2.72), "sky130_fd_sc_hd__fill_1": (0.46, 2.72)}


def design(width_sites=40, components=None, units=1000, declared=None):
    """A DEF of one st_dbl row and two unithd rows, width_sites wide, so its core is 10.88 um high."""
    components = components if components is not None else [
        ("vddl_st_inv_1_r1", "st_inv_1"), ("vddl_st_inv_1_b1", "st_inv_1"), ("ls_st_inv_1", "ls_lh_1"),
        ("out_buffer", "sky130_fd_sc_hd__buf_8"), ("FILLER_0_1", "sky130_fd_sc_hd__fill_1")]
    lines = ["VERSION 5.8 ;", f"UNITS DISTANCE MICRONS {units} ;" if units else "",
             f"ROW ROW_0 st_dbl 0 0 N DO {width_sites} BY 1 STEP 460 0 ;",
             f"ROW ROW_1 unithd 0 5440 FS DO {width_sites} BY 1 STEP 460 0 ;",
             f"ROW ROW_2 unithd 0 8160 N DO {width_sites} BY 1 STEP 460 0 ;",
             f"COMPONENTS {declared if declared is not None else len(components)} ;"]
    lines += [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in components]
    lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "block.def"
    path.write_text(text)
    return path


def test_core_and_structures(tmp_path):
    core, instances = block_area.read_def(write(tmp_path, design()), LEFS)
    assert core == pytest.approx(40 * 0.46 * 10.88)
    found = block_area.by_structure(instances)
    assert found["rings"] == (1, pytest.approx(2.3 * 5.44)) and found["tap buffers"] == (1, pytest.approx(2.3 * 5.44))
    assert found["shifters"][0] == 1 and found["kit read-out"][0] == 1 and found["fill"][0] == 1


@pytest.mark.parametrize("core, over", [(899.9, False), (900.1, True)])
def test_core_just_inside_and_past_the_goal(core, over):
    structures = {name: (0, 0.0) for name, _ in block_area.STRUCTURES}
    found = block_area.misses(core, structures, 0.0)
    assert any("over the goal" in line for line in found) == over


@pytest.mark.parametrize("yosys, off", [(100.0, False), (100.09, False), (99.91, False), (100.11, True),
                                        (99.89, True)])
def test_synthesised_area_against_yosys_both_ways(yosys, off):
    structures = {name: (0, 0.0) for name, _ in block_area.STRUCTURES}
    structures["rings"] = (1, 60.0)
    structures["kit read-out"] = (1, 40.0)
    structures["fill"] = (9, 500.0)  # not synthesised
    found = block_area.misses(800.0, structures, yosys)
    assert any("Yosys" in line for line in found) == off


def test_an_instance_of_no_structure_fails(tmp_path):
    text = design(components=[("mystery", "st_inv_1")])
    _, instances = block_area.read_def(write(tmp_path, text), LEFS)
    with pytest.raises(AreaError, match="mystery .st_inv_1. belongs to no structure"):
        block_area.by_structure(instances)


@pytest.mark.parametrize("text, message", [
    (design(units=0), "no UNITS"),
    (design(declared=9), "COMPONENTS says 9 and lists 5"),
    (design(components=[("u1", "sky130_fd_sc_hd__nand4_4")]), "no LEF gives the size of sky130_fd_sc_hd__nand4_4"),
    (design().replace("ROW ROW_0 st_dbl", "ROW ROW_0 st_other"), "site st_other"),
    ("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\n", "no rows"),
])
def test_garbled_def_fails(tmp_path, text, message):
    with pytest.raises(AreaError, match=message):
        block_area.read_def(write(tmp_path, text), LEFS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(AreaError, match="missing DEF"):
        block_area.read_def(tmp_path / "none.def", LEFS)
    with pytest.raises(AreaError, match="missing Yosys stat"):
        block_area.yosys_area(tmp_path / "none.txt")
    (tmp_path / "stat.txt").write_text("Chip area for module '\\rings': 1.0\nChip area for module '\\top': 2.0\n")
    with pytest.raises(AreaError, match="2 chip-area lines"):
        block_area.yosys_area(tmp_path / "stat.txt")
