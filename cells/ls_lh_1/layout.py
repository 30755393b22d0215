import math
import sys
from pathlib import Path

from stcells import tech
from stcells.circuits import load_cell, load_sizes, sizes_of
from stcells.pcells.geometry import DrawError, stack
from stcells.template import INPUT_Y, Frame, pad_span, top

NAME = "ls_lh_1"
ROOT = Path(__file__).resolve().parents[2]

# The input pairs sit on the left, N1 in the lower half and N2 in the upper one. On the right, the lower p-channel
# row holds D1, P1 and PO on one diffusion and the upper one P2 and D2, with D1 under P2 and P1 under D2 on two
# gates that cross the middle rail, so the cross-coupling is drawn in poly. NO sits under PO on their own gate.
CLEAR = 0.21  # poly space between the input bars and the left gate contact of the right part
LEFT = 0.37  # first column: the pairs' lvtn then clears a kit neighbour's hvtp band by 0.38 um


def build(sizes=None):
    sizes = load_sizes(ROOT) if sizes is None else sizes
    length, found = sizes["length"], sizes_of(load_cell(NAME, ROOT), sizes)
    size = {device: entry.width for device, entry in found.items()}
    fingers = {device: entry.fingers for device, entry in found.items()}
    for device in ("P1", "D1", "P2", "D2", "NO", "PO"):
        if fingers[device] != 1:
            raise DrawError(f"{NAME}: the floorplan draws {device} as one finger, not {fingers[device]}")
    for pair in (("N1", "N2"), ("P1", "D1", "P2", "D2", "PO")):
        if len({size[device] for device in pair}) != 1:
            raise DrawError(f"{NAME}: {', '.join(pair)} share diffusions or gates, so they must be equally wide")
    if fingers["N1"] != fingers["N2"]:
        raise DrawError(f"{NAME}: N1 and N2 are drawn alike, so they need as many fingers")
    pairs = stack(length, [size["N1"]], [], [fingers["N1"]])  # source, drain, source, ...
    lower = stack(length, [size["D1"], size["P1"], size["PO"]], [False, True])  # n1, d1, VPWR, X
    upper = stack(length, [size["P2"], size["D2"]], [False])  # VPWR, d2, n2
    half = tech.LI_WIDTH / 2
    contact = tech.LICON / 2
    pad = contact + tech.LICON_POLY_ENC  # half width of an upright poly contact's pad
    bar = contact + tech.LICON_POLY_ENC_END  # as tall as an upright pad, so no notch is left beside a gate
    reach = contact + tech.LI_LICON_ENC_END  # li1 past an upright contact, and so the height of a link beside one

    # COLUMNS
    left = LEFT
    pair_cols = [round(left + x, 3) for x in pairs.nodes]
    pair_gates = [(round(left + a, 3), round(left + b, 3)) for a, b in pairs.gates]
    x0 = round(pair_gates[-1][1] + CLEAR + pad - lower.gates[0][0] - length / 2, 3)
    x0 = math.ceil(round(x0 / 0.005, 6)) * 0.005
    cols = [round(x0 + x, 3) for x in lower.nodes]  # n1, d1 (no contact), VPWR, X
    gates = [(round(x0 + a, 3), round(x0 + b, 3)) for a, b in lower.gates]  # n1 (D1, P2), n2 (P1, D2), n1 (PO, NO)
    if any(abs(x0 + a - g[0]) > 1e-6 for (a, _), g in zip(upper.gates, gates)):
        raise DrawError(f"{NAME}: the upper p-channel gates do not line up with the lower ones")
    right = cols[3] + contact + tech.LICON_DIFF_ENC + tech.DIFF_EDGE
    frame = Frame(NAME, math.ceil(round(right / tech.SITE_WIDTH, 6)))
    frame.li_rails(middle=False)
    mid = tech.CELL_HEIGHT / 2

    # DEVICES
    n_bottom, p_top = tech.NDIFF_BOTTOM, tech.PDIFF_TOP
    w_n, w_p, w_o = size["N1"], size["D1"], size["NO"]
    for base, align in ((n_bottom, "bottom"), (top(n_bottom), "top")):
        frame.place("stacked_fet", dict(device="nfet", length=length, widths=[w_n], contacts=[],
                                        fingers=[fingers["N1"]], align=align), left, base)
    frame.place("stacked_fet", dict(device="pfet", length=length, widths=[w_p] * 3, contacts=[False, True],
                                    fingers=[1, 1, 1], align="top"), x0, p_top)
    frame.place("stacked_fet", dict(device="pfet", length=length, widths=[w_p] * 2, contacts=[False],
                                    fingers=[1, 1], align="bottom"), x0, top(p_top))
    frame.place("stacked_fet", dict(device="nfet", length=length, widths=[w_o], contacts=[], fingers=[1],
                                    align="bottom"), cols[2], n_bottom)
    n_pad = pad_span(n_bottom, w_n)
    p_pad = pad_span(p_top, w_p, -1)
    o_pad = pad_span(n_bottom, w_o)
    up_pad = pad_span(top(p_top), w_p)
    n_high, p_low = n_bottom + w_n, p_top - w_p

    # A AND A_N: a bar across each pair's gates in the npc band, contacted over the drain between them
    for pin, y, edge in (("A", INPUT_Y, n_high), ("A_N", top(INPUT_Y), top(n_high))):
        frame.box("poly", pair_gates[0][0], y - bar, pair_gates[-1][1], y + bar)
        for a, b in pair_gates:
            frame.box("poly", a, edge, b, y)
        frame.poly_contact(pair_cols[1], y, upright=True)
        frame.pin(pin, "li1", pair_cols[1] - half, y - reach, pair_cols[1] + half, y + reach)

    # SUPPLIES OF THE PAIRS
    for x in pair_cols[::2]:
        frame.wire(x, -half, n_pad[1])
        frame.rail_mcon(x, 0)
        frame.wire(x, top(n_pad[1]), tech.CELL_HEIGHT + half)
        frame.rail_mcon(x, tech.CELL_HEIGHT)
    frame.substrate_pin(cols[1], (n_pad[0] + n_pad[1]) / 2)

    # CROSSING GATES: D1 and P2 on n1, P1 and D2 on n2, each joined across the middle rail
    for a, b in gates[:2]:
        frame.box("poly", a, p_top, b, top(p_top))
    n1_gate = (gates[0][0] + gates[0][1]) / 2
    n2_gate = (gates[1][0] + gates[1][1]) / 2
    frame.box("poly", gates[0][0], INPUT_Y, gates[0][1], p_low)
    frame.poly_contact(n1_gate, INPUT_Y, upright=True)
    frame.box("poly", gates[1][0], top(p_low), gates[1][1], top(INPUT_Y))
    frame.poly_contact(n2_gate, top(INPUT_Y), upright=True)

    # PO AND NO: one gate, contacted left of it over the VPWR and VGND column
    frame.box("poly", gates[2][0], n_bottom + w_o, gates[2][1], p_low)
    frame.box("poly", cols[2] - pad, INPUT_Y - bar, gates[2][1], INPUT_Y + bar)
    frame.poly_contact(cols[2], INPUT_Y, upright=True)

    # n1: D1's drain down to the band, across the two gate contacts, and over to N1's drain on met1
    frame.wire(cols[0], INPUT_Y - half, p_pad[1])
    frame.li(cols[0] - half, INPUT_Y - reach, cols[2] + half, INPUT_Y + reach)
    strap_y = round((n_pad[0] + n_pad[1]) / 2, 3)
    for x in pair_cols[1::2]:
        frame.mcon(x, strap_y, upright=False)
    frame.mcon(cols[0], INPUT_Y)
    met1_half = tech.MCON / 2 + tech.MET1_MCON_ENC
    frame.box("met1", pair_cols[1], strap_y - met1_half, cols[0] + met1_half, strap_y + met1_half)
    frame.met1(cols[0], strap_y, INPUT_Y)

    # n2: D2's drain up past the band to a met1 strap over N2's drain
    n2_col = round(x0 + upper.nodes[-1], 3)
    frame.wire(n2_col, up_pad[0], top(strap_y) + tech.MCON / 2)
    frame.li(n2_gate - half, top(INPUT_Y) - reach, n2_col + half, top(INPUT_Y) + reach)
    for x in pair_cols[1::2]:
        frame.mcon(x, top(strap_y), upright=False)
    frame.mcon(n2_col, top(strap_y), upright=False)
    frame.box("met1", pair_cols[1], top(strap_y) - met1_half, n2_col, top(strap_y) + met1_half)

    # VPWR: P1 and PO's source up, P2's down, on met1
    centre = round((p_pad[0] + p_pad[1]) / 2, 3)
    frame.mcon(cols[2], centre)
    frame.met1(cols[2], centre, mid)
    up_source = round(x0 + upper.nodes[0], 3)
    frame.mcon(up_source, top(centre))
    frame.met1(up_source, mid, top(centre))

    # VGND of NO
    frame.wire(cols[2], -half, o_pad[1])
    frame.rail_mcon(cols[2], 0)

    # X: NO's drain up to PO's
    frame.pin("X", "li1", cols[3] - half, o_pad[0], cols[3] + half, p_pad[1])
    return frame


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
