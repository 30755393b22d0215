import sys
from pathlib import Path

from stcells.template import two_input_gate, two_input_ties

NAME = "st_nand2_1"
ROOT = Path(__file__).resolve().parents[2]

# Gates B and A, left to right, in all four rows. The series stacks run VGND-B-A-mn and mn-B-A-Y, the
# parallel pairs share mp in the lower row and Y in the upper one.
INPUTS = ("B", "A")
NETS = {
    "bottom_n": ("VGND", "n0_1", "mn"),
    "bottom_p": ("VPWR", "mp", "VPWR"),
    "top_p": ("mp", "Y", "mp"),
    "top_n": ("mn", "n1_1", "Y"),
}


def build(sizes=None):
    return two_input_gate(NAME, ROOT, INPUTS, NETS, sizes)


def ties(fingers):
    return two_input_ties(INPUTS, fingers)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
