"""How far one edge of ls_lh_1's n1 pushes the ring's r3 back, with A on r3 and with A buffered off the tap."""

import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from stcells import spice
from stcells.dc_runs import ROOT, fresh, netlist, share_misses

WORK = ROOT / "build" / "tap_kick"
CORNER = "tt_025C_0v50"
CELLS = ("st_nand2_1", "st_inv_1", "ls_lh_1")
VARIANTS = ("A on r3", "buffered")
LOAD = "5f"  # on X, as on the shifter's bench
VDDL = 0.25  # V

# At 0.25 V and tt a stage takes about 65 us, and n1 settles some 300 us after the source's edge
LEAD = 20e-6  # s, before the source rises
EDGE = 10e-6  # s, the source's rise and fall
HALF = 500e-6  # s, from the source's rise to its fall, and from its fall to the end
STEP = 100e-9  # s, largest time step
SETTLED = 0.05  # r3 ends each half this close to its rail, as a share of VDDL
LIMIT = 0.25  # the injected charge's push-back against n1's own, as a share of n1's
COLUMNS = ("time", "v(r3)", "v(a)", "i(va)")


@dataclass(frozen=True)
class Edge:
    variant: str
    edge: str  # of n1, "rise" or "fall"
    start: float  # s, n1's first crossing of 10% or 90% of VDDH
    end: float  # s, its second
    r3_back: float  # mV, the greatest move of r3 against its own edge between start and end
    back_from: float  # s, where that move starts
    back_to: float  # s, where it ends
    a_back: float

    @property
    def rising(self):
        """Whether r3 and A rise on this edge. Both are the inverse of n1."""
        return self.edge == "fall"


# DECKS

def taps(variant):
    """Lines of the cells that the variant hangs on r3 beside the next ring stage. A always sits behind va."""
    if variant == "A on r3":
        lines, a, a_n = ["xtap r3 0 0 vddl vddl tap st_inv_1"], "r3", "tap"
    elif variant == "buffered":
        lines = ["xtap r3 0 0 vddl vddl tap1 st_inv_1", "xtap2 tap1 0 0 vddl vddl tap2 st_inv_1"]
        a, a_n = "tap2", "tap1"
    elif variant == "A on a copy of r3":
        lines, a, a_n = ["xtap r3 0 0 vddl vddl tap st_inv_1", "ecopy copy 0 r3 0 1"], "copy", "tap"
    else:
        raise spice.SpiceError(f"no tap variant {variant!r}")
    return lines + [f"va {a} a 0", f"xls a {a_n} 0 0 vddh vddh x ls_lh_1", f"cx x 0 {LOAD}"]


def measures(vddh):
    """n1's crossings of 10% and 90% of VDDH on each edge, and r3 at the end of each half."""
    halves = {"fall": (0, LEAD + HALF), "rise": (LEAD + HALF, LEAD + 2 * HALF)}
    lines = []
    for edge, (start, end) in halves.items():
        for level, share in (("lo", 0.1), ("hi", 0.9)):
            when = f"when v(xls.n1)={share * vddh:g} {edge}=1 from={start:g} to={end:g}"
            lines.append(f".meas tran t_{level}_{edge} {when}")
        lines.append(f".meas tran r3_end_{edge} find v(r3) at={end:g}")
    return lines


NEEDS = tuple(f"t_{level}_{edge}" for edge in ("fall", "rise") for level in ("lo", "hi")) + ("r3_end_fall", "r3_end_rise")


def body(variant, vddh, inject=None):
    """The two ring stages before r3 from an ideal edge, the next stage and the variant's taps on r3.

    inject is (start, end, current in A): a square pulse drawn out of r3.
    """
    rise, fall = LEAD, LEAD + HALF
    lines = [f".include {netlist(cell)}" for cell in CELLS]
    lines += ["vvddl vddl 0 {vdd}", "ven en 0 {vdd}", "vvddh vddh 0 {vddh}",
              f"vr1 r1 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {{vdd}} {fall:g} {{vdd}} {fall + EDGE:g} 0)",
              "xr2 r1 en 0 0 vddl vddl r2 st_nand2_1", "xr3 r2 en 0 0 vddl vddl r3 st_nand2_1",
              "xr1 r3 en 0 0 vddl vddl next st_nand2_1", *taps(variant)]
    if inject:
        start, end, current = inject
        lines.append(f"iinject r3 0 pwl(0 0 {start:.9g} 0 {start + STEP:.9g} {current:.6g} "
                     f"{end - STEP:.9g} {current:.6g} {end:.9g} 0)")
    lines += [f".tran {STEP:g} {LEAD + 2 * HALF:g}", *measures(vddh),
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata wave.dat {' '.join(COLUMNS[1:])}",
              ".endc"]
    return "\n".join(lines) + "\n"


def simulate(variant, corner, folder, inject=None):
    """(measures, rows of COLUMNS) of one run."""
    where = f"ls_lh_1 with {variant}"
    text = spice.deck(f"ls_lh_1 on a ring tap, {variant}, VDDL = {corner.vdd:g} V",
                      corner, body(variant, corner.param("vddh"), inject))
    try:
        found = spice.run(text, folder, needs=NEEDS)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{where}: {error}") from None
    path = folder / "wave.dat"
    if not path.is_file():
        raise spice.SpiceError(f"{where}: ngspice wrote no {path}")
    return found, read_wave(path.read_text(), where)


# READING

def read_wave(text, where):
    """Rows of COLUMNS from wrdata's text, whose first line must name them."""
    lines = text.splitlines()
    if not lines or [name.lower() for name in lines[0].split()] != list(COLUMNS):
        raise spice.SpiceError(f"{where}: the waveform's header is {lines[:1]!r}, not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(map(math.isfinite, row)):
            raise spice.SpiceError(f"{where}: line {number} of the waveform is garbled: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise spice.SpiceError(f"{where}: time runs back at line {number} of the waveform")

        # Steps shorter than the printed digits, as around a breakpoint, repeat a time. The last such row is kept.
        if rows and row[0] == rows[-1][0]:
            rows[-1] = row
        else:
            rows.append(row)
    if len(rows) < 2:
        raise spice.SpiceError(f"{where}: the waveform holds {len(rows)} rows")
    return rows


def window(rows, column, start, end):
    """(time, value) points of one column from start to end, with both ends interpolated."""
    def at(time):
        for earlier, later in zip(rows, rows[1:]):
            if earlier[0] <= time <= later[0]:
                share = (time - earlier[0]) / (later[0] - earlier[0])
                return earlier[column] + share * (later[column] - earlier[column])
        raise spice.SpiceError(f"{time:g} s lies outside the waveform")

    if not start < end:
        raise spice.SpiceError(f"the window from {start:g} s to {end:g} s is empty")
    inside = [(row[0], row[column]) for row in rows if start < row[0] < end]
    return [(start, at(start)), *inside, (end, at(end))]


def against(before, after, rising):
    """mV that a node moved against its own edge, rising or falling, from before to after (V)."""
    return 1e3 * (before - after if rising else after - before)


def pushed_back(points, rising):
    """(mV, from, to) of the greatest move against the node's own edge among (time, V) points.

    That is the largest fall after a high point of a rising node, or the largest rise after a low point of a
    falling one. A node that never turns back reads 0.
    """
    best = (0.0, points[0][0], points[0][0])
    extreme = points[0]
    for time, value in points:
        if against(value, extreme[1], rising) > 0:
            extreme = (time, value)
        move = against(extreme[1], value, rising)
        if move > best[0]:
            best = (move, extreme[0], time)
    return best


def charge(points):
    """Trapezoidal integral in C of (time, current) points."""
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def edges(variant, found, rows, vddl):
    """Both edges of n1 in one run. A run whose r3 has not settled at the end of a half fails."""
    where = f"ls_lh_1 with {variant}"
    for edge, rail in (("fall", vddl), ("rise", 0.0)):
        if abs(found[f"r3_end_{edge}"] - rail) > SETTLED * vddl:
            raise spice.SpiceError(f"{where}: r3 ends the {edge} of n1 at {1e3 * found[f'r3_end_{edge}']:.1f} mV, "
                                   f"not within {SETTLED:.0%} of VDDL of {1e3 * rail:g} mV")
    result = []
    for edge in ("fall", "rise"):
        first, second = ("hi", "lo") if edge == "fall" else ("lo", "hi")
        start, end = found[f"t_{first}_{edge}"], found[f"t_{second}_{edge}"]
        if not start < end:
            raise spice.SpiceError(f"{where}: n1's {edge} crosses 10% and 90% of VDDH out of order "
                                   f"({start:g} s, {end:g} s)")
        rising = edge == "fall"
        back, back_from, back_to = pushed_back(window(rows, 1, start, end), rising)
        a_back = pushed_back(window(rows, 2, start, end), rising)[0]
        result.append(Edge(variant, edge, start, end, back, back_from, back_to, a_back))
    return result


# SECOND METHOD

def injection(edge, rows):
    """(start, end, current in A) of a square pulse carrying the charge into pin A while r3 is pushed back."""
    if not edge.back_from < edge.back_to:
        raise spice.SpiceError(f"ls_lh_1 with {edge.variant}: r3 is never pushed back on n1's {edge.edge}, "
                               "so there is no charge to inject")
    taken = charge(window(rows, 3, edge.back_from, edge.back_to))
    return edge.back_from, edge.back_to, taken / (edge.back_to - edge.back_from)


def second_misses(ours, injected, limit=LIMIT):
    """Lines naming a push-back by the injected charge that lies more than limit from n1's own."""
    return share_misses(injected, ours, limit,
                        lambda share: f"second method: the injected charge pushes r3 back {injected:.2f} mV against "
                                      f"n1's {ours:.2f} mV, {share:+.1%} apart (limit {limit:.0%})",
                        f"second method: cannot compare n1's push-back of {ours} mV with the injected charge's "
                        f"{injected} mV")


# TABLE

def table(found):
    lines = ["| variant | edge of n1 | r3 pushed back (mV) | A pushed back (mV) |", "|---|---|---|---|"]
    for edge in found:
        a = "" if edge.variant == "A on r3" else f"{edge.a_back:.2f}"
        lines.append(f"| {edge.variant} | {edge.edge} | {edge.r3_back:.2f} | {a} |")
    return lines


def compare(work=WORK):
    """(lines, misses) of both variants and the second method."""
    # The header's vdd is VDDL here, so each low cell and the source run from 0.25 V
    corner = dataclasses.replace(spice.CORNERS[CORNER], vdd=VDDL)
    work = fresh(work)
    folders = {variant: work / variant.replace(" ", "_").lower() for variant in VARIANTS}
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(VARIANTS, pool.map(lambda variant: simulate(variant, corner, folders[variant]), VARIANTS)))
    found = [edge for variant in VARIANTS for edge in edges(variant, *runs[variant], VDDL)]

    # r3 has settled high before n1's fall pushes it back, so that push-back is due to the charge through pin A.
    # That charge, drawn out of r3 as a square pulse over the same time while the shifter's A follows a copy of
    # r3, must move r3 as far and the same way. r3's own stage pulls it back within about 10 us, so the step
    # follows the current more than the charge, and the pulse spans r3's push-back only, not n1's whole edge.
    ours = next(edge for edge in found if edge.variant == "A on r3" and edge.edge == "fall")
    pulse = injection(ours, runs["A on r3"][1])
    _, rows = simulate("A on a copy of r3", corner, work / "injected", pulse)
    points = window(rows, 1, pulse[0], pulse[1])
    injected = against(points[0][1], points[-1][1], ours.rising)

    lines = [f"ls_lh_1 on the ring's r3 at {CORNER}, VDDL = {VDDL:g} V, VDDH = {corner.param('vddh'):g} V", "",
             *table(found), "",
             f"second method, A on r3, n1's fall: {1e15 * pulse[2] * (pulse[1] - pulse[0]):.3f} fC into pin A over "
             f"{1e6 * (pulse[1] - pulse[0]):.1f} us, drawn from r3 with A on a copy of r3, pushes r3 back "
             f"{injected:.2f} mV against n1's {ours.r3_back:.2f} mV"]
    return lines, second_misses(ours.r3_back, injected)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.tap_kick", description=__doc__)
    parser.parse_args(argv)
    try:
        lines, misses = compare()
    except spice.SpiceError as error:
        sys.exit(f"stcells.tap_kick: {error}")
    print("\n".join(lines))
    if misses:
        sys.exit("stcells.tap_kick: " + "\n  ".join(misses))
    print(f"\nsecond method: within {LIMIT:.0%} of n1's push-back")


if __name__ == "__main__":
    main()
