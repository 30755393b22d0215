"""ls_lh_1's delays at VDDL = 0.5 V, tt, from its bench against plain transients of one edge each."""

import argparse
import re
import shutil
import sys
from pathlib import Path

from stcells import spice
from stcells.dc_runs import EXTRACTED, ROOT, bench_deck, netlist

WORK = ROOT / "build" / "shifter_methods"
CELL = "ls_lh_1"
CORNER = "tt_025C_0v50"
LIMIT = 0.10  # each delay of the plain transient against the bench's, as a share of the bench's
LOAD = "5f"  # as on the bench's X
EDGE_SHARE = 0.05  # the bench's input edges take this share of its square wave's period
SETTLE = 20  # the plain transient holds the input this many bench delays before and after its edge
FIGURES = ("period_ns", "rise_ns", "fall_ns")


def first_trial(text):
    """The bench deck cut to its first trial, at the corner's VDD, where it prints the delays."""
    cut, count = re.subn(r"(?m)^while trials < \d+$", "while trials < 1", text)
    if count != 1:
        raise spice.SpiceError(f"the bench deck has {count} search loops, not one, so it cannot be cut to one trial")
    return cut


def bench_figures(corner, folder, netlists=EXTRACTED):
    """period_ns, rise_ns and fall_ns that the bench prints at the corner's VDD."""
    found = spice.run(first_trial(bench_deck(CELL, corner, netlists=netlists)), folder, needs=FIGURES)
    return {name: found[name] for name in FIGURES}


def edge_body(cell_path, edge, ramp, hold):
    """One input edge of a sense (A rising or falling, A_N the other way) after hold seconds at the first level."""
    low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    points = f"0 {low} {hold:.6g} {low} {hold + ramp:.6g} {high}"
    opposite = f"0 {high} {hold:.6g} {high} {hold + ramp:.6g} {low}"
    stop = 2 * hold + ramp
    return "\n".join([
        f".include {cell_path}", f"xdut a a_n 0 0 vpwr vpwr x {CELL}", "vpwr vpwr 0 {vddh}", f"cx x 0 {LOAD}",
        f"va a 0 pwl({points})", f"va_n a_n 0 pwl({opposite})", f".tran {ramp / 50:.6g} {stop:.6g} 0 {ramp / 50:.6g}",
        f".meas tran t_in when v(a)={{vdd/2}} {edge}=1",
        f".meas tran t_out when v(x)={{vddh/2}} {edge}=1",
        ".meas tran delay param='t_out-t_in'"]) + "\n"


def edge_delay(corner, folder, edge, ramp, hold, netlists=EXTRACTED):
    """ns from the input's 50% to X's 50% for one edge of the given sense."""
    text = spice.deck(f"{CELL}, one {edge} of A", corner, edge_body(netlist(CELL, netlists), edge, ramp, hold))
    return 1e9 * spice.run(text, folder, needs=("delay",))["delay"]


def misses(bench, plain, limit=LIMIT):
    """Lines naming each edge whose plain delay lies more than limit from the bench's."""
    found = []
    for key in ("rise_ns", "fall_ns"):
        ours, theirs = bench[key], plain[key]
        if not (ours > 0 and theirs > 0):
            found.append(f"{key}: cannot compare the bench's {ours} ns with the plain transient's {theirs} ns")
        elif abs(theirs / ours - 1) > limit:
            found.append(f"{key}: the bench reads {ours:.2f} ns and the plain transient {theirs:.2f} ns, "
                         f"{theirs / ours - 1:+.1%} apart (limit {limit:.0%})")
    return found


def compare(work=WORK, netlists=EXTRACTED):
    corner = spice.CORNERS[CORNER]
    if Path(work).exists():
        shutil.rmtree(work)
    bench = bench_figures(corner, Path(work) / "bench", netlists)
    ramp = EDGE_SHARE * bench["period_ns"] * 1e-9
    hold = SETTLE * max(bench["rise_ns"], bench["fall_ns"]) * 1e-9
    plain = {f"{edge}_ns": edge_delay(corner, Path(work) / edge, edge, ramp, hold, netlists) for edge in ("rise", "fall")}
    lines = [f"| {CELL} at {CORNER}, VDDL = VDD | rise (ns) | fall (ns) |", "|---|---|---|",
             f"| bench, square wave of {bench['period_ns']:.1f} ns | {bench['rise_ns']:.2f} | {bench['fall_ns']:.2f} |",
             f"| plain transient, one edge of {1e9 * ramp:.1f} ns | {plain['rise_ns']:.2f} | {plain['fall_ns']:.2f} |"]
    return lines, misses(bench, plain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.shifter_methods", description=__doc__)
    parser.parse_args(argv)
    try:
        lines, found = compare()
    except spice.SpiceError as error:
        sys.exit(f"stcells.shifter_methods: {error}")
    print("\n".join(lines))
    if found:
        sys.exit("stcells.shifter_methods: the plain transient disagrees with the bench:\n  " + "\n  ".join(found))
    print(f"\nsecond method: both delays within {LIMIT:.0%} of the bench's")


if __name__ == "__main__":
    main()
