import sys
from pathlib import Path

from stcells.template import two_input_gate, two_input_ties

NAME = "st_nor2_1"
ROOT = Path(__file__).resolve().parents[2]

# Gates B and A, left to right, in all four rows. The parallel pairs share mn in the lower row and Y in the
# upper one, the series stacks run VPWR-B-A-mp and mp-B-A-Y.
INPUTS = ("B", "A")
NETS = {
    "bottom_n": ("VGND", "mn", "VGND"),
    "bottom_p": ("VPWR", "p0_1", "mp"),
    "top_p": ("mp", "p1_1", "Y"),
    "top_n": ("mn", "Y", "mn"),
}


def build(sizes=None):
    return two_input_gate(NAME, ROOT, INPUTS, NETS, sizes)


def ties(fingers):
    return two_input_ties(INPUTS, fingers)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
