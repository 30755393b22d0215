import re
from pathlib import Path

import pytest

from stcells.checks import CheckFailed, ports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CLEAN = CASES / "ports_clean.v"
LIBRARY = ROOT / ports.LIBRARY
RINGS = 3

# tgate_1 for the array's ports, until the library has the cell
SWITCH = """
  cell ("tgate_1") {
    area : 5.0;
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pin ("A") { direction : input; capacitance : 0.001; }
    pin ("S") { direction : input; capacitance : 0.001; }
    pin ("S_B") { direction : input; capacitance : 0.001; }
    pin ("Z") { direction : output; function : "A"; three_state : "!S"; }
  }
"""
ARRAY_PORTS = [("module st_block (div_out,", "module st_block (div_out, in_a, sense, addr,"),
               (" input [2:0] en;", " input [2:0] en;\n input in_a;\n output sense;\n input [3:0] addr;\n"
                " wire [1:0] dut;\n wire [1:0] select;\n wire [1:0] select_n;")]
ARRAY = """
 st_inv_1 \\array.dut0  (.A(in_a), .Y(dut[0]));
 st_nand2_1 \\array.dut1  (.A(in_a), .B(in_a), .Y(dut[1]));
 tgate_1 \\array.switch0  (.A(dut[0]), .S(select[0]), .S_B(select_n[0]), .Z(sense));
 tgate_1 \\array.switch1  (.A(dut[1]), .S(select[1]), .S_B(select_n[1]), .Z(sense));
 sky130_fd_sc_hd__nor2_1 \\decoder.row0  (.A(addr[0]), .B(addr[1]), .Y(select[0]));
 sky130_fd_sc_hd__or2_1 \\decoder.row0_n  (.A(addr[0]), .B(addr[1]), .X(select_n[0]));
 sky130_fd_sc_hd__and2_1 \\decoder.row1  (.A(addr[0]), .B(addr[2]), .X(select[1]));
 sky130_fd_sc_hd__nand2_1 \\decoder.row1_n  (.A(addr[0]), .B(addr[3]), .Y(select_n[1]));
endmodule
"""


def variant(folder, edits, name="block.v", source=CLEAN):
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def failure(path, **options):
    options.setdefault("library", LIBRARY)
    options.setdefault("enables", RINGS)
    with pytest.raises(CheckFailed) as raised:
        ports.check(path, **options)
    return str(raised.value)


@pytest.fixture
def array_library(tmp_path):
    text = LIBRARY.read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / "stcells_with_switch.lib"
    path.write_text(text[:-1] + SWITCH + "}\n")
    return path


# CLEAN BLOCK

def test_clean_block_passes():
    result = ports.check(CLEAN, LIBRARY, enables=RINGS)
    assert result == "ports: 19 VDDL and 6 kit instances, 3 ls_lh_1 at the crossing, ports div_out, en meet their cells"


def test_command_line(tmp_path, capsys):
    assert ports.main([str(CLEAN), "--lib", str(LIBRARY), "--enables", str(RINGS)]) == 0
    assert ports.main([str(tmp_path / "absent.v"), "--lib", str(LIBRARY)]) == 1
    assert "FAIL missing netlist" in capsys.readouterr().err


# BROKEN RULES

BUFFERED_EN = [(".B(en[1])", ".B(en1_buffered)"),
               (" wire _0_;", " wire _0_;\n wire en1_buffered;\n"
                " sky130_fd_sc_hd__buf_1 input1 (.A(en[1]), .X(en1_buffered));")]
TIED_B = [(".B(en[1]),\n    .Y(\\ring1.r1 )", ".B(one),\n    .Y(\\ring1.r1 )"),
          (" wire _0_;", " wire _0_;\n wire one;\n sky130_fd_sc_hd__conb_1 tie (.HI(one));")]


@pytest.mark.parametrize("edits, messages", [
    pytest.param(BUFFERED_EN, [
        r"port en\[1\]: meets input1 \(sky130_fd_sc_hd__buf_1 A\), where it meets our VDDL cells only, with no kit "
        "buffer",
        r"en\[1\]: VDDL net driven by port en\[1\] reaches input1 \(sky130_fd_sc_hd__buf_1 A\) on VDDH without "
        "passing ls_lh_1",
        r"en1_buffered: VDDH net driven by input1 \(sky130_fd_sc_hd__buf_1 X\) reaches VDDL inputs ring1.stage1 "
        r"\(st_nand2_1 B\), ring1.stage2 \(st_nand2_1 B\), ring1.stage3 \(st_nand2_1 B\), where only tgate_1's S "
        "and S_B may take VDDH"], id="kit buffer on en"),
    pytest.param([("module st_block (div_out,", "module st_block ("), (" output div_out;\n", ""),
                  (" assign div_out = _0_;\n", "")],
                 ["port div_out: missing from module st_block"], id="missing div_out"),
    pytest.param([(" input [2:0] en;", " input [1:0] en;\n wire enable2;"), ("en[2]", "enable2")],
                 [r"port en\[2\]: missing from module st_block",
                  r"enable2: no driver, so ring2.stage1 \(st_nor2_1 B\), ring2.stage2 \(st_nor2_1 B\), ring2.stage3 "
                  r"\(st_nor2_1 B\) float"], id="missing en bit"),
    pytest.param([(".C(shifted[2])", ".C(\\ring2.r3 )")],
                 [r"ring2.r3: VDDL net driven by ring2.stage3 \(st_nor2_1 Y\) reaches readout.merge "
                  r"\(sky130_fd_sc_hd__xor3_1 C\) on VDDH without passing ls_lh_1",
                  r"read-out of div_out: ring2.r3 is driven by ring2.stage3 \(st_nor2_1 Y\)"],
                 id="ring output into the merge"),
    pytest.param(TIED_B, [r"one: VDDH net driven by tie \(sky130_fd_sc_hd__conb_1 HI\) reaches VDDL inputs "
                          r"ring1.stage1 \(st_nand2_1 B\), where only tgate_1's S and S_B may take VDDH"],
                 id="kit tie on a ring's B"),
    pytest.param([(".B(en[2])", ".B(1'b0)")],
                 [r"ring2.stage1 \(st_nor2_1 B\), line \d+: tied to 1'b0, and no constant is tied in the VDDL region"],
                 id="constant on a ring's B"),
    pytest.param([(".X(_0_)", ".X(\\divider.q0 )"), ("assign div_out = _0_;", "assign div_out = \\ring0.tap ;")],
                 [r"div_out: VDDL net driven by ring0.buffer2 \(st_inv_1 Y\) reaches port div_out on VDDH",
                  r"port div_out: driven by ring0.buffer2 \(st_inv_1 Y\), where one kit buffer drives it",
                  r"divider.q0: 2 drivers"], id="div_out from a VDDL net"),
    pytest.param([("assign div_out = _0_;", "assign div_out = shifted[0];")],
                 [r"port div_out: driven by ring0.shifter \(ls_lh_1 X\), where one kit buffer drives it"],
                 id="div_out straight from the shifter"),
    pytest.param([(".A(\\ring0.tap ),", ".A(merged),")],
                 [r"merged: VDDH net driven by readout.merge \(sky130_fd_sc_hd__xor3_1 X\) reaches ring0.shifter "
                  r"\(ls_lh_1 A\), and ls_lh_1 takes A and A_N from VDDL"], id="shifter input from VDDH"),
    pytest.param([("    .Y(\\divider.q1_n ));", "    .Y());")],
                 [r"divider.q1_n: no driver, so divider.stage1 \(sky130_fd_sc_hd__dfxtp_1 D\) float"],
                 id="floating divider input"),
    pytest.param([("module st_block (div_out,", "module st_block (div_out, spare,"),
                  (" output div_out;", " output div_out;\n input spare;")],
                 ["port spare: not one of the block's ports, so its level is unknown"], id="unknown port"),
])
def test_broken_rule_fails_with_its_net_cells_and_rule(tmp_path, edits, messages):
    message = failure(variant(tmp_path, edits))
    for expected in messages:
        assert re.search(expected, message), f"{expected!r} not in:\n{message}"


def test_en_bits_short_of_the_ring_count():
    message = failure(CLEAN, enables=4)
    assert message.splitlines()[1:] == ["  port en[3]: missing from module st_block"]


# ARRAY, SENSE AND DECODER

def test_array_ports_pass(tmp_path, array_library):
    path = variant(tmp_path, ARRAY_PORTS + [("endmodule\n", ARRAY)])
    result = ports.check(path, array_library, enables=RINGS)
    assert result.endswith("ports addr, div_out, en, in_a, sense meet their cells")


@pytest.mark.parametrize("edits, expected", [
    ([("endmodule\n", " st_inv_1 \\array.probe  (.A(sense), .Y());\nendmodule\n")],
     r"port sense: meets array.probe \(st_inv_1 A\), where it meets tgate_1 outputs only"),
    ([(".S(select[1])", ".S(in_a)")], r"port in_a: meets array.switch1 \(tgate_1 S\), where it meets our VDDL "
                                      "cells only"),
    ([(".S(select[1])", ".S(in_a)")], r"in_a: tgate_1 select pins array.switch1 \(tgate_1 S\) are driven from VDDL "
                                      r"by port in_a, where the VDDH decoder drives them"),
    ([(".A(in_a), .Y(dut[0])", ".A(select_n[1]), .Y(dut[0])")],
     r"select_n\[1\]: a decoder output meets array.dut0 \(st_inv_1 A\), where it meets tgate_1 select pins only"),
    ([(".A(addr[0]), .B(addr[3])", ".A(addr[0]), .B(shifted[0])")],
     r"decoder of select_n\[1\]: shifted\[0\] is driven by ring0.shifter \(ls_lh_1 X\)"),
    ([(".A(shifted[0]),", ".A(addr[3]),")],
     r"port addr\[3\]: meets readout.merge \(sky130_fd_sc_hd__xor3_1 A\), where it meets the kit cells of the "
     "decoder only"),
])
def test_array_port_rules(tmp_path, array_library, edits, expected):
    base = variant(tmp_path, ARRAY_PORTS + [("endmodule\n", ARRAY)], "array.v")
    message = failure(variant(tmp_path, edits, source=base), library=array_library)
    assert re.search(expected, message), f"{expected!r} not in:\n{message}"


# UNREADABLE INPUTS

def test_garbled_netlist():
    assert re.match(r".*ports_garbled.v:11: expected ',' or '\)', found ';'", failure(CASES / "ports_garbled.v"))


@pytest.mark.parametrize("edits, expected", [
    ([(".B(en[0]),", "en[0],")], r"block.v:30: instance ring0.stage1 connects by position"),
    ([(".B(en[0]),", ".B(enable),")], r"block.v:30: enable is not declared"),
    ([(".B(en[0]),", ".B(en[3]),")], r"block.v:30: en\[3\] is outside the declared range of en"),
    ([(".B(en[0]),", ".B(en),")], r"block.v:30: instance ring0.stage1 puts 3 bits on pin B"),
    ([("module st_block", "`ifdef ROUTED\nmodule st_block")], r"block.v:1: compiler directive `ifdef is not read"),
    ([(" assign div_out = _0_;", " initial begin end")], r"'initial' is not read in a structural netlist"),
    ([("endmodule\n", "")], r"module st_block has no endmodule"),
    ([("endmodule\n", "endmodule\nmodule other ();\nendmodule\n")], r"2 modules \(st_block, other\)"),
    ([("module st_block (div_out,", "module st_block (div_out, spare,")],
     r"the port list names spare without a direction"),
    ([(" assign div_out = _0_;", " assign div_out = {_0_, merged};")], r"assign of 2 bits to 1 bits"),
    ([(" wire merged;", " wire merged;\n wire merged;\n wire [1:0] merged;")],
     r"merged is declared twice with different ranges"),
])
def test_netlist_that_cannot_be_read(tmp_path, edits, expected):
    assert re.search(expected, failure(variant(tmp_path, edits)))


@pytest.mark.parametrize("edits, expected", [
    ([("st_inv_1 \\ring0.stage2", "st_inv_9 \\ring0.stage2")],
     r"ring0.stage2: cell st_inv_9 is in neither .* nor the kit's Liberty \(line 32\)"),
    ([("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_99")],
     r"readout.driver: cell sky130_fd_sc_hd__buf_99 is in neither"),
    ([(".A_N(\\ring0.tap_n )", ".AN(\\ring0.tap_n )")], r"ring0.shifter: ls_lh_1 has no pin AN \(line 40\)"),
])
def test_unknown_cell_or_pin(tmp_path, edits, expected):
    assert re.search(expected, failure(variant(tmp_path, edits)))


def test_missing_files(tmp_path, monkeypatch):
    assert "missing netlist" in failure(tmp_path / "absent.v")
    assert "missing Liberty" in failure(CLEAN, library=tmp_path / "absent.lib")
    assert "missing kit Liberty" in failure(CLEAN, kit_library=tmp_path / "absent.lib")
    monkeypatch.delenv("PDK_ROOT")
    assert "PDK_ROOT is not set" in failure(CLEAN)
