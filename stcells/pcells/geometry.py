from dataclasses import dataclass

from stcells import tech


class DrawError(ValueError):
    pass


def snap(value):
    return round(value / 0.005) * 0.005


@dataclass
class Stack:
    """Where a stack's contact columns and gates fall, with node 0 centred on x = 0."""
    nodes: list  # x of every node, contacted or not
    contacted: list  # one flag per node
    gates: list  # (left, right) of every gate
    widths: list  # width of every gate's device


def check_width(width, kind, what="width"):
    if width is None:
        raise DrawError(f"{what} is missing")
    if width < tech.MIN_WIDTH - 1e-9:
        raise DrawError(f"{what} {width:.3f} um is under the {tech.MIN_WIDTH} um minimum of the models")
    if width > tech.FINGER_LIMIT[kind] + 1e-9:
        raise DrawError(f"{what} {width:.3f} um is wider than a {kind} finger may be ({tech.FINGER_LIMIT[kind]} um)")


def check_length(length):
    if length is None:
        raise DrawError("length is missing")
    if length < tech.MIN_LENGTH - 1e-9:
        raise DrawError(f"length {length:.3f} um is under {tech.MIN_LENGTH} um")


def stack(length, widths, contacts, fingers=1):
    """Series devices on one diffusion; fingers repeat the stack mirrored, sharing the end contacts.

    contacts flags the inner nodes of one finger that get a contact; the ends always do.
    """
    if not widths:
        raise DrawError("a stack needs at least one device")
    if len(contacts) != len(widths) - 1:
        raise DrawError(f"{len(widths)} devices have {len(widths) - 1} inner nodes, not {len(contacts)}")
    if fingers < 1:
        raise DrawError("fingers must be at least 1")
    order_widths, order_contacts = [], [True]
    for finger in range(fingers):
        forward = finger % 2 == 0
        ws = list(widths) if forward else list(reversed(widths))
        cs = list(contacts) if forward else list(reversed(contacts))
        order_widths += ws
        order_contacts += cs + [True]

    half = tech.LICON / 2
    nodes, gates = [0.0], []
    for index, width in enumerate(order_widths):
        if order_contacts[index]:
            left = nodes[-1] + half + tech.LICON_GATE_SPACE
        else:
            left = gates[-1][1] + tech.POLY_SPACE
        right = left + length
        gates.append((snap(left), snap(right)))
        if order_contacts[index + 1]:
            nodes.append(snap(right + tech.LICON_GATE_SPACE + half))
        else:
            nodes.append(snap(right + tech.POLY_SPACE / 2))
    return Stack(nodes, order_contacts, gates, order_widths)


def contact_rows(width, end=tech.LICON_DIFF_ENC_END, pitch=tech.LICON + tech.LICON_SPACE):
    """Centres (from the diffusion's lower edge) of the contacts that fit across a width."""
    count = max(1, int((width - 2 * end - tech.LICON) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    return [snap(width / 2 - span / 2 + k * pitch) for k in range(count)]
