"""The benches' DC decks run outside signoff: their second methods at one point, and the kit's cells beside ours."""

import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from stcells import bench, liberty, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "dc_runs"

KIT = {"st_inv_1": "sky130_fd_sc_hd__inv_1", "st_nand2_1": "sky130_fd_sc_hd__nand2_1",
       "st_nor2_1": "sky130_fd_sc_hd__nor2_1"}
LOW_CORNERS = ("tt_025C_0v50", "ss_025C_0v50")
POINT = ("st_inv_1", "tt_025C_0v50")  # where the second methods are run

TRIP_LIMIT = 5.0  # mV, hysteresis and centre of the bench against each second method
KEEP_LIMIT = 0.15  # keep margins against the ideal-step hand value, as a fraction of it
SLOWER = 10  # the second ramp is this many times slower than the bench's
DC_STEPS = 1000  # points of the DC sweep from 0 to VDD
RING_SIDE = 0.010  # V, the ring's plain transients lie this far above and below the found start
RING_PERIODS = 100  # the plain transients last this many periods of the ring at the found start
TAP_LOADS = ("st_inv_1", "ls_lh_1")  # the cells of each ring's tap, which stay ours when a kit cell forms the ring

WITHOUT_HSA = tuple(line for line in spice.INIT if "ngbehavior" not in line)


@dataclass(frozen=True)
class Method:
    name: str
    trips: bench.Trips


# DECKS

def netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise spice.SpiceError(f"no extracted netlist {path} (make extract writes ours, make kit-figures the kit's)")
    return path


def bench_deck(cell, corner, instead=None, netlists=EXTRACTED, sweeps=True, search=True, tap=True, seed=None):
    """benches/CELL.sp with the corner's models and the extracted cell, which may be another cell of the same ports.

    Without sweeps the deck drops its own .control block, and without search the ring search. Without tap the ring
    has nothing on r3: the buffer, the shifter and its load go, and the search reads no X. A deck with its tap
    must read the ring as the block does.
    """
    path = ROOT / "benches" / f"{cell}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"no bench deck {path}")
    title, _, body = path.read_text().partition("\n")
    body = re.sub(r"(?mi)^\.end\s*$", "", body).replace("$ROOT", str(ROOT))
    if not sweeps:
        body = re.sub(r"(?ms)^\.control$.*?^\.endc$\n?", "", body)
    if not search:
        body = re.sub(r"(?m)^\.include \S*ring_search\.inc\n?", "", body)
    if tap:
        if misses := bench.ring_tap_misses(body) if re.search(r"(?m)^xr\d ", body) else []:
            raise spice.SpiceError(f"{path}: " + "; ".join(misses))
    else:
        body = re.sub(r"(?m)^(xtap\d|xls|cx) .*\n", "", body)
        body = re.sub(r"(?m)^(\.include \S*ring_search\.inc)$", r".control\nset ring_no_readout\n.endc\n\1", body)
    used = instead or cell
    if instead:
        # The ring's tap is the block's, our own buffer and shifter, whichever cell forms the ring
        body = "\n".join(line if line.startswith("xtap") else re.sub(rf"\b{re.escape(cell)}\b", instead, line)
                         for line in body.splitlines())
    includes = "".join(f".include {netlist(name, netlists)}\n" for name in dict.fromkeys((used, *TAP_LOADS)))
    return spice.deck(title.lstrip("* "), corner, includes + body, seed)


def run_bench(cell, corner, folder, instead=None, netlists=EXTRACTED, search=True, tap=True):
    """The bench's figures, as its post script and its ring search print them under signoff, and the run's log.

    Without tap only the ring search runs, on the ring with nothing on r3.
    """
    used = instead or cell
    spice.run(bench_deck(cell, corner, instead, netlists, sweeps=tap, search=search, tap=tap), folder)
    log = (Path(folder) / "deck.log").read_text()
    figures = bench.figures(folder, used, bench.cell_inputs(cell, ROOT), corner.vdd) if tap else {}
    if search:
        figures |= bench.ring_figures(log, f"{used} at {corner.name}")
    return figures, log


def dut(cell):
    return f".include {netlist(cell)}\nxdut a 0 0 vpwr vpwr y {cell}\n"


def slow_ramp(cell, corner, folder):
    text = spice.deck(f"{cell}, ramp {SLOWER} times slower than the bench's", corner,
                      spice.ramp_body(dut(cell), SLOWER * spice.RAMP))
    found = spice.run(text, folder, needs=("vt_up", "vt_down"))
    return bench.Trips(found["vt_up"], found["vt_down"])


def dc_sweep(cell, corner, folder):
    """Trip points from a DC sweep up and one down, under ngspice's own start-up, where a sweep keeps its branch."""
    step = corner.vdd / DC_STEPS
    body = dut(cell) + "\n".join([
        "vpwr vpwr 0 {vdd}", "va a 0 0", ".control",
        f"dc va 0 {corner.vdd:g} {step:g}", f"meas dc vt_up when v(y)={corner.vdd / 2:g} fall=1",
        f"dc va {corner.vdd:g} 0 {-step:g}", f"meas dc vt_down when v(y)={corner.vdd / 2:g} rise=1", ".endc"])
    found = spice.run(spice.deck(f"{cell}, DC sweeps", corner, body), folder, needs=("vt_up", "vt_down"),
                      init=WITHOUT_HSA)
    return bench.Trips(found["vt_up"], found["vt_down"])


# COMPARISONS

def share_misses(value, reference, limit, beyond, undecided):
    """[beyond(share)] when value lies more than limit, as a share of reference, from it; [undecided] when either
    is not a positive finite number."""
    if not (math.isfinite(value) and math.isfinite(reference) and value > 0 and reference > 0):
        return [undecided]
    share = value / reference - 1
    return [beyond(share)] if abs(share) > limit else []


def trip_misses(figures, method, limit=TRIP_LIMIT):
    """Lines naming each of hysteresis and centre on which a method differs from the bench by more than limit mV."""
    plus, minus = figures["vt_plus_a_mv"], figures["vt_minus_a_mv"]
    misses = []
    for name, ours, theirs in (("hysteresis", plus - minus, 1e3 * method.trips.hysteresis),
                               ("centre", (plus + minus) / 2, 1e3 * method.trips.centre)):
        if abs(ours - theirs) > limit:
            misses.append(f"{name}: the bench reads {ours:.2f} mV and the {method.name} {theirs:.2f} mV, "
                          f"{abs(ours - theirs):.2f} mV apart (limit {limit:g} mV)")
    return misses


def hand_keep(figures, vdd):
    """min(VT+, VDD - VT-) in mV: the keep margin of a loop of two cells with ideal steps at the trip points."""
    return min(figures["vt_plus_a_mv"], 1e3 * vdd - figures["vt_minus_a_mv"])


def keep_misses(figures, vdd, limit=KEEP_LIMIT):
    hand = hand_keep(figures, vdd)
    misses = []
    for name in ("snm_keep0_mv", "snm_keep1_mv"):
        if abs(figures[name] - hand) > limit * hand:
            misses.append(f"{name}: the bench reads {figures[name]:.2f} mV against {hand:.2f} mV by hand, "
                          f"{abs(figures[name] - hand) / hand:.1%} apart (limit {limit:.0%})")
    return misses


def plain_ring(cell, corner, supply, period, folder, netlists=EXTRACTED):
    """(started, period, X follows) of the bench's ring in one plain transient at supply, judged by bench.ring_runs
    and bench.readout_runs."""
    window, step = RING_PERIODS * period, period / 100
    control = "\n".join([".control", "set wr_singlescale", f"alter vring dc = {supply:.6g}",
                          f"tran {step:.6g} {window:.6g} 0 {step:.6g}", "wrdata ring.dat v(r3)", "wrdata x.dat v(x)",
                          ".endc"])
    text = bench_deck(cell, corner, netlists=netlists, sweeps=False, search=False)
    text = text.replace("\n.end\n", f"\n{control}\n.end\n")
    spice.run(text, folder)
    where = f"{cell} at {supply:g} V"
    started, found = bench.ring_runs(bench.read_wave(Path(folder) / "ring.dat", where), supply)
    follows = started and bench.readout_runs(bench.read_wave(Path(folder) / "x.dat", where), found,
                                             corner.param("vddh"))
    return started, found, follows


def ring_misses(start_mv, above, below, side=RING_SIDE, what="ring start"):
    """Lines naming each plain transient that disagrees with the search's start, given each one's verdict: True
    where the ring starts, or X follows it."""
    misses = []
    if not above:
        misses.append(f"{what}: the plain transient {1e3 * side:g} mV above the search's {start_mv:.2f} mV fails")
    if below:
        misses.append(f"{what}: the plain transient {1e3 * side:g} mV below the search's {start_mv:.2f} mV passes")
    return misses


def ring_check(cell, corner, figures, log, work, netlists=EXTRACTED, figure="ring_start_mv"):
    """(table lines, misses) of plain transients just above and just below the start that the search found, of the
    ring (ring_start_mv) or of X following it (readout_start_mv)."""
    what = "ring start" if figure == "ring_start_mv" else "read-out start"
    if figure not in figures:
        return [], [f"{what}: the search found no {figure} of the {cell} ring at {corner.name}"]
    start = figures[figure] / 1e3
    starts = bench.ring_steps(log)
    if not starts:
        raise bench.BenchError(f"{cell} at {corner.name}: the ring search printed {figure} but no start step")
    period = starts[min(starts, key=lambda supply: abs(supply - start))]
    verdicts = {}
    for side, supply in (("above", start + RING_SIDE), ("below", start - RING_SIDE)):
        started, found, follows = plain_ring(cell, corner, supply, period, work / f"{figure}_{side}", netlists)
        verdicts[supply] = (started if figure == "ring_start_mv" else follows, started, follows, found)

    lines = [f"{figure} found by the search: {1e3 * start:.2f} mV", "",
             "| plain transient (mV) | ring starts | X follows | period (us) |", "|---|---|---|---|"]
    for supply, (_, started, follows, found) in verdicts.items():
        lines.append(f"| {1e3 * supply:.2f} | {'yes' if started else 'no'} | {'yes' if follows else 'no'} | "
                     f"{'' if found is None else f'{1e6 * found:.1f}'} |")
    above, below = (verdict[0] for verdict in verdicts.values())
    return lines, ring_misses(figures[figure], above, below, what=what)


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def second_methods(work=WORK / "methods"):
    """(table lines, misses) of the bench's DC figures of st_inv_1 at tt, 0.5 V against the second methods."""
    cell, name = POINT
    corner = spice.CORNERS[name]
    work = fresh(work)
    figures, log = run_bench(cell, corner, work / "bench")
    methods = [Method(f"ramp {SLOWER} times slower", slow_ramp(cell, corner, work / "slow_ramp")),
               Method("DC sweep without hsa", dc_sweep(cell, corner, work / "dc_sweep"))]

    plus, minus = figures["vt_plus_a_mv"], figures["vt_minus_a_mv"]
    lines = [f"{cell} at {name}", "", "| method | VT+ (mV) | VT- (mV) | hysteresis (mV) | centre (mV) |",
             "|---|---|---|---|---|", f"| bench | {plus:.2f} | {minus:.2f} | {plus - minus:.2f} | {(plus + minus) / 2:.2f} |"]
    for method in methods:
        trips = method.trips
        lines.append(f"| {method.name} | {1e3 * trips.plus:.2f} | {1e3 * trips.minus:.2f} | "
                     f"{1e3 * trips.hysteresis:.2f} | {1e3 * trips.centre:.2f} |")
    hand = hand_keep(figures, corner.vdd)
    lines += ["", "| keep margin | bench (mV) | ideal steps by hand (mV) |", "|---|---|---|"]
    lines += [f"| {label} | {figures[key]:.2f} | {hand:.2f} |" for label, key in (("keep 0", "snm_keep0_mv"),
                                                                                 ("keep 1", "snm_keep1_mv"))]
    loop = loop_keeps(cell, corner, work / "keep_transient")
    lines += loop_lines(figures, loop)
    ring_lines, ring_found = ring_check(cell, corner, figures, log, work)
    lines += [""] + ring_lines
    readout_lines, readout_found = ring_check(cell, corner, figures, log, work, figure="readout_start_mv")
    lines += [""] + readout_lines
    ring_found += readout_found
    frequency_lines, frequency_found = ring_frequency(cell, name, figures)
    lines += [""] + frequency_lines
    misses = [miss for method in methods for miss in trip_misses(figures, method)]
    return lines, (misses + keep_misses(figures, corner.vdd) + loop_misses(figures, loop) + ring_found
                   + frequency_found)


# RING FREQUENCY FROM THE LIBERTY DELAYS

LIBERTY = ROOT / "build" / "lib"
FREQUENCY_LIMIT = 0.10  # the bench's ring_khz against the Liberty's, as a share of the Liberty's
RING_STAGES = 3


def ring_loads(library_group, cell, where):
    """pF on each stage: the next stage's input A, and on r3 also the input of the tap's first st_inv_1."""
    following = liberty.pin_capacitance(library_group, cell, "A", where)
    tap = liberty.pin_capacitance(library_group, bench.BUFFER, "A", where)
    return [following] * (RING_STAGES - 1) + [following + tap]


def frequency_misses(bench_khz, liberty_khz, limit=FREQUENCY_LIMIT):
    return share_misses(bench_khz, liberty_khz, limit,
                        lambda share: f"ring frequency: the bench's {bench_khz:.1f} kHz lies {share:+.1%} from the "
                                      f"Liberty's {liberty_khz:.1f} kHz (limit {limit:.0%})",
                        f"ring frequency: cannot compare {bench_khz} kHz with {liberty_khz} kHz")


def ring_frequency(cell, corner_name, figures, folder=LIBERTY):
    """(lines, misses) of the bench's ring_khz at VDD against 1/(6 t) from the Liberty delays at the ring's loads."""
    path = Path(folder) / f"{liberty.LIBRARY}__{corner_name}.lib"
    if "ring_khz" not in figures:
        return [], [f"ring frequency: the bench of {cell} at {corner_name} printed no ring_khz"]
    library_group = liberty.load(path)
    loads = ring_loads(library_group, cell, str(path))
    period = liberty.ring_period(library_group, cell, "A", loads, str(path))
    liberty_khz = 1e6 / period
    lines = ["| ring frequency at VDD | kHz |", "|---|---|", f"| bench | {figures['ring_khz']:.1f} |",
             f"| 1/(6 t) from {path.name}, loads {', '.join(f'{1e3 * load:.3g}' for load in loads)} fF | "
             f"{liberty_khz:.1f} |"]
    return lines, frequency_misses(figures["ring_khz"], liberty_khz)


# KEEP MARGINS BY A TRANSIENT

LOOP_LIMIT = 10.0  # mV, each keep margin of the loop's transient against the bench's
NOISE_STEP = 1e-3  # V, one level of the noise staircase
NOISE_EDGE = 0.01  # rise of a step, as a fraction of a level's hold
KEEPS = {"snm_keep0_mv": 0, "snm_keep1_mv": 1}  # the bench's figure and the level y0 holds

# Just past its margin the loop lingers about 0.5 ms before it flips, so each level is held 2 ms.
# With levels of 20 us the extracted st_inv_1 read 296 mV at tt, against the 290 mV it reads from 0.5 ms up.
NOISE_HOLD = 2e-3  # s


def staircase(levels, step=NOISE_STEP, hold=NOISE_HOLD):
    """(time, value) points of a source at 0 for one hold, then rising by step at each hold, levels times."""
    edge = NOISE_EDGE * hold
    points = [(0.0, 0.0)]
    for level in range(1, levels + 1):
        points += [(level * hold, (level - 1) * step), (level * hold + edge, level * step)]
    return points


def loop_body(cell, path, held, noise, levels, hold=NOISE_HOLD):
    """Two cells in a loop, y0 starting at held (0 or 1), with a0 = y1 + noise * s and a1 = y0 - noise * s.

    s is the noise staircase, so noise is -1 when the holding stage's input a0 is to be lowered.
    """
    pairs = [f"{time:.9g} {value:.9g}" for time, value in staircase(levels, hold=hold)]
    pwl = "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
    low, high = ("0", "{vdd}") if held == 0 else ("{vdd}", "0")
    return "\n".join([
        f".include {path}", f"x0 a0 0 0 vpwr vpwr y0 {cell}", f"x1 a1 0 0 vpwr vpwr y1 {cell}",
        "vpwr vpwr 0 {vdd}", f"vs s 0 pwl({pwl})", f"e0 a0 y1 s 0 {noise}", f"e1 a1 y0 s 0 {-noise}",
        f".ic v(y0)={low} v(y1)={high}", f".tran {hold / 20:g} {(levels + 1) * hold:g}",
        ".meas tran start find v(y0) at=0",
        f".meas tran flip when v(y0)={{vdd/2}} {'rise' if held == 0 else 'fall'}=1"]) + "\n"


def read_flip(log, where, top):
    """Time in s where y0 crossed VDD/2. The flip measure fails when the loop held up to the last level, top in V."""
    for line in log.splitlines():
        if (match := spice.FAILED_MEASURE.match(line)) and match[1].lower() == "flip":
            raise spice.SpiceError(f"{where}: the loop never flips, with the noise stepped up to {1e3 * top:g} mV")
    return spice.measures(log, ("flip",), where)["flip"]


def held_level(flip, where, step=NOISE_STEP, hold=NOISE_HOLD):
    """Noise in V of the last level the loop held, from the flip time. A flip on a step's edge counts to the new level."""
    level = math.floor(flip / hold)
    if level < 1:
        raise spice.SpiceError(f"{where}: the loop flips at {flip:g} s, before the noise first steps up")
    return (level - 1) * step


def loop_keep(cell, corner, folder, held, noise=None, netlists=EXTRACTED):
    """Keep margin in mV of a loop of two cells holding y0 at held, the noise moving each input towards its switch."""
    where = f"{cell} holding {held}"
    if noise is None:
        noise = -1 if held == 0 else 1
    levels = round(corner.vdd / NOISE_STEP)
    text = spice.deck(f"{cell}, two in a loop holding {held} under stepped noise", corner,
                      loop_body(cell, netlist(cell, netlists), held, noise, levels))
    found = spice.run(text, folder, needs=("start",))
    if (found["start"] > corner.vdd / 2) != (held == 1):
        raise spice.SpiceError(f"{where}: y0 starts at {found['start']:.3f} V, so the loop does not hold {held}")
    flip = read_flip((Path(folder) / "deck.log").read_text(), where, levels * NOISE_STEP)
    return 1e3 * held_level(flip, where)


def loop_keeps(cell, corner, work, netlists=EXTRACTED):
    return {key: loop_keep(cell, corner, work / f"keep{held}", held, netlists=netlists) for key, held in KEEPS.items()}


def loop_misses(figures, loop, limit=LOOP_LIMIT):
    misses = []
    for key in KEEPS:
        if abs(loop[key] - figures[key]) > limit:
            misses.append(f"{key}: the bench reads {figures[key]:.2f} mV and the loop's transient {loop[key]:.0f} mV, "
                          f"{abs(loop[key] - figures[key]):.2f} mV apart (limit {limit:g} mV)")
    return misses


def loop_lines(figures, loop):
    lines = ["", "| method | keep 0 (mV) | keep 1 (mV) |", "|---|---|---|"]
    lines.append("| bench | " + " | ".join(f"{figures[key]:.2f}" for key in KEEPS) + " |")
    lines.append(f"| two cells in a loop, noise in {1e3 * NOISE_STEP:g} mV steps | "
                 + " | ".join(f"{loop[key]:.0f}" for key in KEEPS) + " |")
    return lines


# KIT CELLS

KIT_FIGURES = {"hysteresis_mv": "hysteresis (mV)", "centre_error_mv": "centre error (mV)",
               "pattern_shift_mv": "pattern shift (mV)", "snm_keep0_mv": "keep 0 (mV)", "snm_keep1_mv": "keep 1 (mV)"}
RING_COLUMNS = ("ring start (mV)", "ring start, nothing on r3 (mV)", "read-out start (mV)", "ring at VDD (kHz)",
                "ring at VDD, nothing on r3 (kHz)")


def kit_row(corner, cell, used, figures):
    """A table line of one cell's DC figures."""
    values = []
    for key in KIT_FIGURES:
        if key in figures:
            values.append(f"{figures[key]:.1f}")
        elif key == "pattern_shift_mv" and len(bench.cell_inputs(cell, ROOT)) > 1:
            raise bench.BenchError(f"{used} at {corner}: no pattern shift from a cell of several inputs")
        else:
            values.append("")
    return f"| {corner} | {used} | " + " | ".join(values) + " |"


def absence(key, log):
    """Why the search printed no figure of this key: the search was undecided, or nothing started or followed."""
    if key == "readout_start_mv":
        undecided = re.search(r"(?m)^read-out: undecided", log)
    else:
        undecided = bench.RING_UNDECIDED.search(log)
    return "undecided" if undecided else "no start"


def ring_row(corner, used, tapped, tapped_log, bare, bare_log):
    """A table line of one ring with its tap and with nothing on r3. A missing figure shows why, not a blank."""
    cells = [(tapped, tapped_log, "ring_start_mv"), (bare, bare_log, "ring_start_mv"),
             (tapped, tapped_log, "readout_start_mv"), (tapped, tapped_log, "ring_khz"), (bare, bare_log, "ring_khz")]
    values = [f"{figures[key]:.1f}" if key in figures else absence(key, log) for figures, log, key in cells]
    return f"| {corner} | {used} | " + " | ".join(values) + " |"


def kit_tables(work=WORK / "kit", jobs=None):
    """(DC table, ring table) lines of our central cells and the nearest kit cells, measured by the same decks at
    the 0.5 V corners, each ring also with nothing on r3."""
    work = fresh(work)
    runs = [(name, cell, used, tap) for name in LOW_CORNERS for cell, kit in KIT.items() for used in (cell, kit)
            for tap in (True, False)]

    def one(run):
        name, cell, used, tap = run
        folder = work / f"{name}_{used}{'' if tap else '_bare'}"
        return run_bench(cell, spice.CORNERS[name], folder, instead=None if used == cell else used, tap=tap)

    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:
        found = dict(zip(runs, pool.map(one, runs)))
    dc_rows, ring_rows = [], []
    for name, cell, used, tap in runs:
        if tap:
            (figures, log), (bare, bare_log) = found[name, cell, used, True], found[name, cell, used, False]
            dc_rows.append(kit_row(name, cell, used, figures))
            ring_rows.append(ring_row(name, used, figures, log, bare, bare_log))
    dc = ["| corner | cell | " + " | ".join(KIT_FIGURES.values()) + " |", "|---|---|" + "---|" * len(KIT_FIGURES)]
    ring = ["| corner | cell | " + " | ".join(RING_COLUMNS) + " |", "|---|---|" + "---|" * len(RING_COLUMNS)]
    return dc + dc_rows, ring + ring_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.dc_runs", description=__doc__)
    parser.add_argument("what", choices=("methods", "kit"),
                        help="methods: the second methods, failing beyond their limits; kit: the kit cells' table")
    args = parser.parse_args(argv)
    try:
        if args.what == "methods":
            lines, misses = second_methods()
        else:
            dc, ring = kit_tables()
            lines, misses = dc + [""] + ring, []
    except (spice.SpiceError, bench.BenchError, liberty.LibertyError) as error:
        sys.exit(f"stcells.dc_runs: {error}")
    print("\n".join(lines))
    if misses:
        sys.exit("stcells.dc_runs: second methods disagree with the bench:\n  " + "\n  ".join(misses))
    if args.what == "methods":
        print(f"\nsecond methods: within {TRIP_LIMIT:g} mV of the bench, keep margins within {KEEP_LIMIT:.0%} of the hand value "
              f"and {LOOP_LIMIT:g} mV of the loop's transient, ring frequency within {FREQUENCY_LIMIT:.0%} of the Liberty's")


if __name__ == "__main__":
    main()
