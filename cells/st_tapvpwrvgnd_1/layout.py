import sys
from pathlib import Path

from stcells import tech
from stcells.template import Frame, top

NAME = "st_tapvpwrvgnd_1"
ROOT = Path(__file__).resolve().parents[2]
P_TAP = (0.32, 0.845)  # substrate tap above each VGND rail, clear of a neighbour's n-diffusion
N_TAP = (1.525, top(1.525))  # one n-tap under the VPWR rail, in both halves of the well


def build():
    frame = Frame(NAME, 1, implants=False)
    frame.li_rails()
    x = tech.SITE_WIDTH / 2
    half = tech.LI_WIDTH / 2
    mid = tech.CELL_HEIGHT / 2

    # SUBSTRATE TIES
    bottom = dict(tap=P_TAP, implant=(0.19, 0.975), rail=0.0)
    upper = dict(tap=(top(P_TAP[1]), top(P_TAP[0])), implant=(top(0.975), top(0.19)), rail=tech.CELL_HEIGHT)
    for side in (bottom, upper):
        low, high = side["tap"]
        rail = side["rail"]
        frame.place("tap_strip", dict(height=round(high - low, 3), well="p"), x, low)
        frame.box("li1", x - 0.145, min(rail, low), x + 0.145, max(rail, high))
        frame.mcon(x, rail)
        frame.box("psdm", 0, side["implant"][0], tech.SITE_WIDTH, side["implant"][1])
        frame.box("nsdm", 0, rail - 0.19, tech.SITE_WIDTH, rail + 0.19)
    frame.substrate_pin(x, (P_TAP[0] + P_TAP[1]) / 2)

    # WELL TIE
    frame.place("tap_strip", dict(height=round(N_TAP[1] - N_TAP[0], 3), well="n"), x, N_TAP[0])
    frame.mcon(x, mid)
    frame.box("nsdm", 0, N_TAP[0] - tech.IMPLANT_ENC, tech.SITE_WIDTH, N_TAP[1] + tech.IMPLANT_ENC)
    return frame


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
