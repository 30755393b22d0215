from dataclasses import dataclass

from stcells import tech


class DrawError(ValueError):
    pass


def snap(value):
    return round(value / 0.005) * 0.005


@dataclass
class Stack:
    """Where a stack's contact columns and gates fall, with the first column centred on x = 0."""
    nodes: list  # x of every column, contacted or not
    contacted: list  # one flag per column
    gates: list  # (left, right) of every gate
    widths: list  # width of every gate's device
    chain: list  # which node of the series chain each column is, 0 at the first device's outer end
    devices: list  # which device of the stack each gate belongs to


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


def trail(fingers):
    """Nodes met along one diffusion that crosses device k of a series chain fingers[k] times.

    Device k joins chain nodes k and k + 1, so this is an Euler trail of the chain with each device counted once
    a finger. It exists only while at most two nodes have an odd number of fingers ending on them.
    """
    count = len(fingers)
    degree = [(fingers[k - 1] if k > 0 else 0) + (fingers[k] if k < count else 0) for k in range(count + 1)]
    odd = [k for k, value in enumerate(degree) if value % 2]
    if len(odd) > 2:
        raise DrawError(f"fingers {list(fingers)} cannot be drawn on one diffusion: nodes {odd} end an odd number")
    left = list(fingers)
    path, todo = [], [odd[0] if odd else 0]
    while todo:
        node = todo[-1]
        if node < count and left[node]:
            left[node] -= 1
            todo.append(node + 1)
        elif node > 0 and left[node - 1]:
            left[node - 1] -= 1
            todo.append(node - 1)
        else:
            path.append(todo.pop())
    return path[::-1]


def stack(length, widths, contacts, fingers=None):
    """Series devices on one diffusion, device k drawn as fingers[k] parallel fingers (default one each).

    contacts flags the inner nodes of the chain that get a contact. The ends of the diffusion, the chain's two
    outer nodes and every node met more than once always do, since the cell must join repeated nodes.
    """
    if not widths:
        raise DrawError("a stack needs at least one device")
    if len(contacts) != len(widths) - 1:
        raise DrawError(f"{len(widths)} devices have {len(widths) - 1} inner nodes, not {len(contacts)}")
    fingers = [1] * len(widths) if fingers is None else list(fingers)
    if len(fingers) != len(widths):
        raise DrawError(f"{len(widths)} devices need a finger count each, not {len(fingers)}")
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in fingers):
        raise DrawError(f"fingers {fingers}: every device needs a whole number of at least 1")
    chain = trail(fingers)
    flagged = [True] + list(contacts) + [True]
    seen = {node: chain.count(node) for node in chain}
    contacted = [index in (0, len(chain) - 1) or flagged[node] or seen[node] > 1 for index, node in enumerate(chain)]
    devices = [min(a, b) for a, b in zip(chain, chain[1:])]
    gate_widths = [widths[device] for device in devices]

    half = tech.LICON / 2
    nodes, gates = [0.0], []
    for index in range(len(devices)):
        if contacted[index]:
            left = nodes[-1] + half + tech.LICON_GATE_SPACE
        else:
            left = gates[-1][1] + tech.POLY_SPACE
        right = left + length
        gates.append((snap(left), snap(right)))
        if contacted[index + 1]:
            nodes.append(snap(right + tech.LICON_GATE_SPACE + half))
        else:
            nodes.append(snap(right + tech.POLY_SPACE / 2))
    # A width step beside a gate needs the wider diffusion to run DIFF_EXT past its own gate and stay
    # POLY_DIFF_SPACE from the next, which the stack's pitch does not leave room for
    for index in range(len(gates) - 1):
        if abs(gate_widths[index] - gate_widths[index + 1]) > 1e-9:
            apart = gates[index + 1][0] - gates[index][1]
            if apart < tech.DIFF_EXT + tech.POLY_DIFF_SPACE - 1e-9:
                raise DrawError(f"devices {devices[index]} and {devices[index + 1]} of the stack are "
                                f"{gate_widths[index]:.2f} and {gate_widths[index + 1]:.2f} um wide, but a width step "
                                f"needs {tech.DIFF_EXT + tech.POLY_DIFF_SPACE:.3f} um between their gates, not "
                                f"{apart:.3f} um")
    return Stack(nodes, contacted, gates, gate_widths, chain, devices)


def contact_rows(width, end=tech.LICON_DIFF_ENC_END, pitch=tech.LICON + tech.LICON_SPACE):
    """Centres (from the diffusion's lower edge) of the contacts that fit across a width."""
    count = max(1, int((width - 2 * end - tech.LICON) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    return [snap(width / 2 - span / 2 + k * pitch) for k in range(count)]
