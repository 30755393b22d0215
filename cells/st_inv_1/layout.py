import math
import sys
from pathlib import Path

from stcells import tech
from stcells.circuits import load_cell, load_sizes, sizes_of
from stcells.pcells.geometry import DrawError, stack
from stcells.template import ABOVE_VPWR, INPUT_Y, Frame, pad_span, top

NAME = "st_inv_1"
ROOT = Path(__file__).resolve().parents[2]
PITCH = tech.LI_WIDTH + tech.LI_SPACE  # li1 wire to wire


def build(sizes=None):
    sizes = load_sizes(ROOT) if sizes is None else sizes
    length, found = sizes["length"], sizes_of(load_cell(NAME, ROOT), sizes)
    for device, entry in found.items():
        if entry.fingers != 1:
            raise DrawError(f"{NAME}: the floorplan draws every device as one finger, not {device} as {entry.fingers}")
    size = {device: entry.width for device, entry in found.items()}
    stack_n = stack(length, [size["N0_A"], size["N1_A"]], [True])  # the p-channel stack shares its columns
    pair = stack(length, [size["P2"]], [])

    # COLUMNS
    crossing_mn = tech.LI_WIDTH / 2 + 0.26  # li1 under the middle rail keeps clear of a neighbour's li1 rail
    x0 = crossing_mn + PITCH + 0.005
    rail_col, mid_col, out_col = (x0 + x for x in stack_n.nodes)
    crossing_y = out_col + PITCH + 0.005
    frame = Frame(NAME, math.ceil(round((crossing_y + crossing_mn) / tech.SITE_WIDTH, 6)))
    frame.li_rails(middle=False)
    half = tech.LI_WIDTH / 2

    # BOTTOM HALF: N0, N1 and P0, P1 on the input's two gates
    n_bottom = tech.NDIFF_BOTTOM
    p_top = tech.PDIFF_TOP
    frame.place("stacked_fet", dict(device="nfet", length=length, widths=[size["N0_A"], size["N1_A"]],
                                    contacts=[True], fingers=[1, 1], align="bottom"), x0, n_bottom)
    frame.place("stacked_fet", dict(device="pfet", length=length, widths=[size["P0_A"], size["P1_A"]],
                                    contacts=[True], fingers=[1, 1], align="top"), x0, p_top)
    n_high = n_bottom + max(size["N0_A"], size["N1_A"])
    p_low = p_top - max(size["P0_A"], size["P1_A"])
    for left, right in stack_n.gates:
        frame.box("poly", x0 + left, n_high, x0 + right, p_low)

    n_pad = pad_span(n_bottom, min(size["N0_A"], size["N1_A"]))
    p_pad = pad_span(p_top, min(size["P0_A"], size["P1_A"]), -1)

    # A: one contact on a poly bar across both gates, in the gap between the implants
    a_y = INPUT_Y
    if a_y - tech.LICON / 2 - tech.POLY_LICON_DIFF_SPACE < n_high or a_y - tech.LICON / 2 - tech.LI_SPACE < n_pad[1]:
        raise DrawError(f"{NAME}: no room for the input contact above the n-channel devices")
    bar = tech.LICON / 2 + tech.LICON_POLY_ENC
    frame.box("poly", x0 + stack_n.gates[0][0], a_y - bar, x0 + stack_n.gates[-1][1], a_y + bar)
    frame.poly_contact(mid_col, a_y)
    reach = tech.LICON / 2 + tech.LI_LICON_ENC_END
    frame.pin("A", "li1", mid_col - reach, a_y - tech.LICON / 2, mid_col + reach, a_y + tech.LICON / 2)

    # SUPPLIES OF THE BOTTOM HALF
    frame.wire(rail_col, -half, n_pad[1])
    frame.mcon(rail_col, 0)
    frame.wire(rail_col, p_pad[0], tech.CELL_HEIGHT / 2 + half)
    frame.mcon(rail_col, tech.CELL_HEIGHT / 2)
    frame.substrate_pin(crossing_mn, (n_pad[0] + n_pad[1]) / 2)

    # Y: n-channel to p-channel drain, then right and up to the feedback gate
    frame.pin("Y", "li1", out_col - half, n_pad[0], out_col + half, p_pad[1])
    frame.li(out_col - half, p_pad[0], crossing_y + half, p_pad[1])

    # TOP HALF: P2 under N2 on one gate driven by Y, mp on the left contact
    p2_bottom = top(tech.PDIFF_TOP)
    n2_bottom = top(tech.NDIFF_BOTTOM) - size["N2"]
    frame.place("feedback_pair", dict(length=length, wn=size["N2"], wp=size["P2"], n_bottom=round(n2_bottom - p2_bottom, 3),
                                      n_fingers=1, p_fingers=1, split=False), mid_col, p2_bottom)
    gate_left = mid_col + pair.gates[0][0]
    left_col, right_col = (mid_col + x for x in pair.nodes)
    p2_pad = pad_span(p2_bottom, size["P2"])
    n2_pad = pad_span(n2_bottom, size["N2"])

    y_gate = top(a_y)
    if y_gate - tech.LICON / 2 - tech.POLY_LICON_DIFF_SPACE < p2_bottom + size["P2"] or y_gate + tech.LICON / 2 + tech.POLY_LICON_DIFF_SPACE > n2_bottom:
        raise DrawError(f"{NAME}: no room for the feedback gate's contact")
    frame.box("poly", gate_left, y_gate - bar, crossing_y + tech.LICON / 2 + tech.LICON_POLY_ENC, y_gate + bar)
    frame.poly_contact(crossing_y, y_gate, upright=True)
    frame.wire(crossing_y, p_pad[0], y_gate)

    # mp: straight across the middle rail
    frame.wire(mid_col, p_pad[0], p2_pad[1])

    # P2 source to the top VGND rail on met1, clear of the VPWR rail
    ground_y = ABOVE_VPWR
    ground_top = max(p2_pad[1], ground_y + tech.MCON / 2)
    frame.wire(right_col, p2_pad[0], ground_top)
    frame.mcon(right_col, ground_y)
    frame.met1(right_col, ground_y, tech.CELL_HEIGHT)
    frame.mcon(right_col, tech.CELL_HEIGHT)

    # N2 source down to the VPWR rail on met1
    power_y = round(y_gate + tech.LICON / 2 + tech.LI_LICON_ENC_END + tech.LI_SPACE + tech.MCON / 2, 3)
    frame.wire(left_col, power_y - tech.MCON / 2, n2_pad[1])
    frame.mcon(left_col, power_y)
    frame.met1(left_col, tech.CELL_HEIGHT / 2, power_y)

    # mn: over VGND's contact on met1, up the left side, across the middle rail, over to N2's drain
    jog_y = round(n_pad[1] - tech.MCON / 2, 3)
    frame.mcon(mid_col, jog_y, upright=False)
    frame.mcon(crossing_mn, jog_y, upright=False)
    frame.box("met1", crossing_mn, jog_y - tech.MCON / 2 - tech.MET1_MCON_ENC, mid_col, jog_y + tech.MCON / 2 + tech.MET1_MCON_ENC)
    top_jog_low = ground_top + tech.LI_SPACE
    top_jog_high = top_jog_low + tech.LI_WIDTH
    frame.wire(crossing_mn, jog_y - tech.MCON / 2, top_jog_high)
    frame.li(crossing_mn - half, top_jog_low, right_col + half, top_jog_high)
    frame.wire(right_col, top_jog_low, n2_pad[1])
    return frame


def ties(fingers):
    """Devices drawn on one diffusion, which must share a width."""
    return [["N0_A", "N1_A"], ["P0_A", "P1_A"], ["N2"], ["P2"]]


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
