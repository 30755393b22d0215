import re
import tomllib
from pathlib import Path

import pytest

from stcells import bench, circuits, dc_runs, spice
from stcells.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "ring_search.inc"
STEP = re.compile(r"^ring at (\S+) V: (starts|does not start|window refitted|undecided)", re.M)
VDD = 0.5
PERIOD = 10e-6  # the search's first guess at 0.5 V, so a stand-in of this period gets a window of 50 periods


def search(folder, *lines, vdd=VDD, readout=False):
    """Log of the ring search on a stand-in that drives r3, and with readout tap1, tap2 and x, from vring and time."""
    bare = [] if readout else [".control", "set ring_no_readout", ".endc"]
    text = "\n".join(["* ring search on a stand-in", f"vpwr vpwr 0 {vdd:g}", "vring vring 0 0", "vddh vddh 0 1.8",
                      *lines, *bare, f".include {SEARCH}", ".end"]) + "\n"
    spice.run(text, folder)
    return (Path(folder) / "deck.log").read_text()


def steps(log):
    return [(float(supply), verdict) for supply, verdict in STEP.findall(log)]


def pulses(count, high=VDD, low=0.0, short=None, short_level=None, period=PERIOD):
    """PWL points of count periods rising at the start of each, the period numbered short swinging to short_level."""
    points = [(0.0, low)]
    for number in range(count):
        start = number * period
        top = short_level if number == short and short_level is not None and short_level > VDD / 2 else high
        bottom = short_level if number == short and short_level is not None and short_level < VDD / 2 else low
        points += [(start + 0.1 * period, top), (start + 0.5 * period, top), (start + 0.6 * period, bottom),
                   (start + period, bottom)]
    return "vr3 r3 0 pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def first_verdict(log):
    decided = [verdict for supply, verdict in steps(log) if supply == VDD and verdict != "window refitted"]
    assert decided, log[-2000:]
    return decided[0]


# THE SEARCH ON STAND-INS

@pytest.mark.parametrize("high, low, starts", [(0.451, 0.0, True), (0.449, 0.0, False),
                                               (0.5, 0.049, True), (0.5, 0.051, False)])
def test_swing_just_past_10_and_90_percent(tmp_path, high, low, starts):
    log = search(tmp_path / "run", f"vr3 r3 0 pulse({low} {high} 0 1u 1u 4u {PERIOD:g})")
    assert first_verdict(log) == ("starts" if starts else "does not start")
    found = bench.ring_figures(log, "stand-in")
    if starts:
        assert found["ring_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-3)
    else:
        assert found == {} and "ring: no start at the corner's VDD" in log


@pytest.mark.parametrize("short", [46, 47, 48])
@pytest.mark.parametrize("level, starts", [(0.451, True), (0.449, False), (0.049, True), (0.051, False)])
def test_each_of_the_last_three_periods_must_swing(tmp_path, short, level, starts):
    # A window of 50 periods ends on the rise of period 49, so periods 46 to 48 are the last three
    log = search(tmp_path / "run", pulses(50, short=short, short_level=level))
    assert steps(log)[0][1] != "window refitted" and re.search(r"(?m)^ring at 0\.5 V: .* of 0\.0005 s$", log)
    assert first_verdict(log) == ("starts" if starts else "does not start")


def test_a_short_swing_before_the_last_three_periods_starts(tmp_path):
    log = search(tmp_path / "run", pulses(50, short=45, short_level=0.3))
    assert first_verdict(log) == "starts"


def test_a_ring_that_stops_before_the_window_ends_does_not_start(tmp_path):
    log = search(tmp_path / "run", pulses(30))
    assert first_verdict(log) == "does not start"
    assert bench.ring_figures(log, "stand-in") == {}


def test_a_missing_period_leaves_no_figure(tmp_path):
    log = search(tmp_path / "run", pulses(3))
    assert "fewer than four rising crossings" in log
    assert bench.ring_figures(log, "stand-in") == {}


@pytest.mark.parametrize("period", [2e-6, 200e-6, 600e-6])
def test_the_window_is_refitted_to_a_ring_far_from_the_guess(tmp_path, period):
    # At 600 us the first window of 500 us holds one rise, in its first half, and one fall, in its second
    log = search(tmp_path / "run", f"vr3 r3 0 pulse(0 0.5 0 {period / 10:g} {period / 10:g} {period * 0.4:g} {period:g})")
    assert steps(log)[0] == (VDD, "window refitted")
    assert first_verdict(log) == "starts"
    assert bench.ring_figures(log, "stand-in")["ring_khz"] == pytest.approx(1e-3 / period, rel=1e-3)


def test_ring_khz_is_read_at_vdd_and_the_slope_is_measured_before_the_long_step(tmp_path):
    # The period grows e-fold every 20 mV, far steeper than the search's 50 mV before it has measured a slope,
    # and the ring swings rail to rail above 0.3 V only
    lines = ["bcycles 0 cycles i = 1e5 * exp((v(vring) - 0.5) / 0.02)", "ccycles cycles 0 1", ".ic v(cycles)=0",
             "bring r3 0 v = v(vring) * (v(vring) > 0.3 ? 0.5 + 0.5 * sin(2 * pi * v(cycles)) : 0.1)"]
    log = search(tmp_path / "run", *lines)
    found = bench.ring_figures(log, "stand-in")
    assert found["ring_khz"] == pytest.approx(100.0, rel=2e-3)
    assert 300.0 <= found["ring_start_mv"] <= 310.0
    assert [supply for supply, verdict in steps(log) if verdict != "window refitted"][:2] == [0.5, 0.45]


def test_the_first_window_follows_a_supply_of_1v8(tmp_path):
    # A first window sized for 0.5 V would hold some 10^5 periods of a 1.8 V ring
    lines = ["bring r3 0 v = v(vring) > 1.7 ? 0.9 + 0.9 * sin(2 * pi * 5e8 * time) : 0"]
    log = search(tmp_path / "run", *lines, vdd=1.8)
    found = bench.ring_figures(log, "stand-in")
    assert found["ring_khz"] == pytest.approx(5e5, rel=2e-3)
    assert 1700.0 <= found["ring_start_mv"] <= 1710.0


def test_a_period_that_never_fits_the_window_is_undecided(tmp_path):
    # The period grows with time, so the last periods of any window are a tenth of it
    lines = ["bsweep x 0 v = 0.25 + 0.25 * sin(62.83 * ln(1 + time / 1u))", "rsweep x r3 1k", "csweep r3 0 1p"]
    log = search(tmp_path / "run", *lines)
    assert [verdict for _, verdict in steps(log)] == ["window refitted", "window refitted", "undecided"]
    assert bench.ring_figures(log, "stand-in") == {}


def test_bisection_ends_within_10_mV_of_a_sharp_start(tmp_path):
    start = 0.2373
    lines = ["vclock clock 0 pulse(0 1 0 1u 1u 4u 10u)",
             f"bring r3 0 v = v(vring) > {start} ? v(vring) * v(clock) : 0.3 * v(vring)"]
    log = search(tmp_path / "run", *lines)
    found = bench.ring_figures(log, "stand-in")
    assert 1e3 * start <= found["ring_start_mv"] <= 1e3 * start + 10

    # Never below a supply that did not start
    failed = []
    for supply, verdict in steps(log):
        assert all(supply > failure for failure in failed)
        if verdict == "does not start":
            failed.append(supply)
    assert failed


def test_may_fail_holds_exactly_the_crossing_measures():
    # A failed measure that signoff does not expect voids the whole run, DC figures included
    crossings = set(re.findall(r"meas tran (\w+) when", SEARCH.read_text()))
    with open(ROOT / "signoff" / "stcells_0v50.toml", "rb") as file:
        benches = tomllib.load(file)["bench"]
    searched = [entry for entry in benches if ".include $ROOT/benches/ring_search.inc" in
                (ROOT / entry["deck"]).read_text()]
    assert {entry["name"] for entry in searched} == {"st_inv_1", "st_nand2_1", "st_nor2_1"}
    for entry in searched:
        assert set(entry.get("may_fail", [])) == crossings, entry["name"]


# THE BENCH DECK WITH A STAND-IN RING

@pytest.mark.parametrize("stand_in", ["missing period", "no swing"])
def test_a_failed_ring_leaves_the_dc_figures(tmp_path, stand_in):
    for name in ("st_inv_1", "ls_lh_1"):
        cell = circuits.load_cell(name, ROOT)
        (tmp_path / f"{name}.spice").write_text(spice.subcircuit(cell, circuits.load_sizes(ROOT)))
    text = dc_runs.bench_deck("st_inv_1", spice.CORNERS["tt_025C_0v50"], netlists=tmp_path)
    # A source that ticks through the 10 s DC sweeps would take minutes, so the stand-in waits for vring
    swinging = "bring r3 0 v = v(vring) > 0.25 ? 0.22 * (1 + sin(2 * pi * 1e5 * time)) : 0"
    ring = pulses(3) if stand_in == "missing period" else swinging
    text, count = re.subn(r"(?m)^xr1 .*\nxr2 .*\nxr3 .*$", ring + "\nrfirst r1 0 1meg", text)
    assert count == 1
    folder = tmp_path / "run"
    spice.run(text, folder)
    log = (folder / "deck.log").read_text()

    figures = bench.figures(folder, "st_inv_1", ["A"], 0.5)
    assert figures["hysteresis_mv"] == pytest.approx(117.2, abs=1.0)
    assert bench.ring_figures(log, "st_inv_1") == {}
    failed = set(re.findall(r"(?mi)^\s*error: measure\s+(\w+)", log))
    assert failed <= {"ring_t1", "ring_t2", "ring_t3", "ring_t4"} and bool(failed) == (stand_in == "missing period")


# READING THE SEARCH'S LOG

LOG = """ring at 0.5 V: starts, period 3.51723E-06 s in a window of 0.000175 s
ring at 0.25 V: starts, period 0.00024094 s in a window of 0.0120343 s
ring at 0.125 V: does not start, swing 0.025 to 0.116 V then 0.025 to 0.116 V then 0.025 to 0.116 V
ring_khz = 2.8431437588e+02
ring_start_mv = 1.5625000000e+02
readout_start_mv = 2.5000000000e+02
"""


def test_figures_and_starts_of_a_log():
    assert bench.ring_figures(LOG, "st_inv_1") == {"ring_khz": pytest.approx(284.31437588), "ring_start_mv": 156.25,
                                                   "readout_start_mv": 250.0}
    assert bench.ring_steps(LOG) == {0.5: 3.51723e-06, 0.25: 0.00024094}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("1.5625000000e+02", "1.56.25"), "st_inv_1 at tt: ring_start_mv is not a number"),
    (LOG + "ring_khz = 2.8e+02\n", "st_inv_1 at tt: ring_khz is printed twice"),
    (LOG.replace("ring_start_mv = 1.5625000000e+02\n", ""), "st_inv_1 at tt: the ring search printed neither"),
    (LOG.replace("readout_start_mv = 2.5000000000e+02\n", ""), "printed neither readout_start_mv nor a reason"),
    (LOG.replace("readout_start_mv = 2.5000000000e+02", "readout_start_mv = 2.5e+02x"),
     "st_inv_1 at tt: readout_start_mv is not a number"),
    ("", "st_inv_1 at tt: the ring search printed neither"),
])
def test_garbled_or_silent_log_fails_with_the_cell_named(log, message):
    with pytest.raises(BenchError, match=message):
        bench.ring_figures(log, "st_inv_1 at tt")


@pytest.mark.parametrize("verdict", ["ring: no start at the corner's VDD",
                                     "ring at 0.5 V: undecided, the window still does not fit the period"])
def test_a_stated_absence_gives_no_figure(verdict):
    log = f"ring at 0.5 V: window refitted to a period of 1E-05 s\n{verdict}\nread-out: undecided, as the ring's search is\n"
    assert bench.ring_figures(log, "case") == {}


@pytest.mark.parametrize("verdict", ["read-out: X does not follow at the corner's VDD", "read-out: undecided",
                                     "read-out: none, nothing reads r3"])
def test_a_stated_absence_of_the_read_out_gives_no_figure(verdict):
    assert bench.ring_figures(f"ring_start_mv = 1.5625000000e+02\n{verdict}\n", "case") == {"ring_start_mv": 156.25}


# THE PLAIN TRANSIENT'S JUDGE

def wave(count, high=VDD, low=0.0, short=None, level=None, tail=0.0, period=1.0, points=40):
    """(time, voltage) of count square-ish periods, each rising at its start, then tail periods held low."""
    found = []
    for number in range(count):
        top = level if number == short and level is not None and level > VDD / 2 else high
        bottom = level if number == short and level is not None and level < VDD / 2 else low
        for index in range(points):
            phase = index / points
            found.append(((number + phase) * period, top if 0.05 <= phase < 0.55 else bottom))
    end = count * period
    found.append((end, low))
    if tail:
        found.append((end + tail * period, low))
    return found


@pytest.mark.parametrize("high, low, started", [(0.451, 0.0, True), (0.449, 0.0, False),
                                                (0.5, 0.049, True), (0.5, 0.051, False)])
def test_judge_at_10_and_90_percent(high, low, started):
    found, period = bench.ring_runs(wave(10, high, low), VDD)
    assert found == started and period == pytest.approx(1.0)


@pytest.mark.parametrize("short, started", [(5, True), (6, False), (7, False), (8, False)])
def test_judge_reads_the_last_three_periods(short, started):
    # Ten periods rise at 0.05 to 9.05, so the last four rises bound periods 6, 7 and 8
    assert bench.ring_runs(wave(10, short=short, level=0.44), VDD)[0] == started


@pytest.mark.parametrize("tail, started", [(1.0, True), (1.1, False)])
def test_judge_holds_the_last_rise_within_two_periods_of_the_end(tail, started):
    # The last rise is at 9.05 and the wave ends at 10 + tail, so 1.0 leaves 1.95 periods and 1.1 leaves 2.05
    assert bench.ring_runs(wave(10, tail=tail), VDD)[0] == started


def test_judge_of_three_rises_has_no_period():
    assert bench.ring_runs(wave(3), VDD) == (False, None)


def test_waveform_garbled_or_missing_fails(tmp_path):
    (tmp_path / "ring.dat").write_text(" time v(r3)\n 0 0\n 1e-6 0.2x\n")
    with pytest.raises(BenchError, match="st_inv_1 at 0.16 V: line 3 of .* is not two numbers"):
        bench.read_wave(tmp_path / "ring.dat", "st_inv_1 at 0.16 V")
    with pytest.raises(BenchError, match="st_inv_1 at 0.16 V: no waveform"):
        bench.read_wave(tmp_path / "none.dat", "st_inv_1 at 0.16 V")


# SECOND METHOD OF THE RING START

@pytest.mark.parametrize("above, below, misses", [(True, False, 0), (False, False, 1), (True, True, 1),
                                                  (False, True, 2)])
def test_plain_transients_around_the_start(above, below, misses):
    assert len(dc_runs.ring_misses(156.25, above, below)) == misses


@pytest.mark.parametrize("figure, what", [("ring_start_mv", "ring start"), ("readout_start_mv", "read-out start")])
def test_no_start_found_is_a_miss(figure, what):
    lines, misses = dc_runs.ring_check("st_inv_1", spice.CORNERS["tt_025C_0v50"], {}, "", Path("unused"), figure=figure)
    assert lines == [] and misses == [f"{what}: the search found no {figure} of the st_inv_1 ring at tt_025C_0v50"]


def test_kit_ring_keeps_our_tap_load(tmp_path):
    for name in ("st_inv_1", "sky130_fd_sc_hd__inv_1", "ls_lh_1"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} A VGND VNB VPB VPWR Y\n.ends\n")
    text = dc_runs.bench_deck("st_inv_1", spice.CORNERS["tt_025C_0v50"], instead="sky130_fd_sc_hd__inv_1",
                              netlists=tmp_path)
    assert re.findall(r"(?m)^xr\d .* (\S+)$", text) == ["sky130_fd_sc_hd__inv_1"] * 3
    assert re.findall(r"(?m)^xtap\d .* (\S+)$", text) == ["st_inv_1"] * 2
    assert re.search(r"(?m)^xdut .* sky130_fd_sc_hd__inv_1$", text) and re.search(r"(?m)^xls tap2 tap1 .* ls_lh_1$", text)
    assert f".include {ROOT}/benches/ring_search.inc" in text and "$ROOT" not in text


@pytest.mark.parametrize("log, label", [("ring: no start at the corner's VDD\n", "no start"),
                                        ("ring at 0.5 V: undecided, the search ran 30 transients\n", "undecided")])
def test_ring_row_shows_why_a_ring_has_no_figure(log, label):
    tapped = {"ring_start_mv": 480.0, "readout_start_mv": 490.0, "ring_khz": 150.0}
    row = dc_runs.ring_row("ss_025C_0v50", "sky130_fd_sc_hd__inv_1", tapped, "", {}, log)
    assert row == f"| ss_025C_0v50 | sky130_fd_sc_hd__inv_1 | 480.0 | {label} | 490.0 | 150.0 | {label} |"


@pytest.mark.parametrize("log, label", [("read-out: X does not follow at the corner's VDD\n", "no start"),
                                        ("read-out: undecided\n", "undecided")])
def test_ring_row_shows_why_a_read_out_has_no_figure(log, label):
    figures = {"ring_start_mv": 150.0, "ring_khz": 300.0}
    row = dc_runs.ring_row("tt_025C_0v50", "st_inv_1", figures, log, figures, "")
    assert row == f"| tt_025C_0v50 | st_inv_1 | 150.0 | 150.0 | {label} | 300.0 | 300.0 |"


def test_kit_row_of_dc_figures():
    figures = {"hysteresis_mv": 0.0, "centre_error_mv": 41.2, "snm_keep0_mv": 186.3, "snm_keep1_mv": 186.3}
    row = dc_runs.kit_row("ss_025C_0v50", "st_inv_1", "sky130_fd_sc_hd__inv_1", figures)
    assert row == "| ss_025C_0v50 | sky130_fd_sc_hd__inv_1 | 0.0 | 41.2 |  | 186.3 | 186.3 |"
    with pytest.raises(BenchError, match="no pattern shift"):
        dc_runs.kit_row("ss_025C_0v50", "st_nand2_1", "sky130_fd_sc_hd__nand2_1", figures)


# THE READ-OUT'S SEARCH ON STAND-INS

X_STEP = re.compile(r"^read-out at (\S+) V: (X follows|undecided|X\b)", re.M)
RING_FROM = 0.3  # V, the stand-in ring runs above this supply


def readout(folder, high=1.8, low=0.0, x_from=0.0, x_period=PERIOD, x_until=None, band=None, drop=None):
    """Log of the search on a ring of PERIOD above RING_FROM, with X swinging from low to high at x_period above
    x_from until x_until, and staying low in every period numbered a multiple of drop. In band, a pair of
    supplies, r3 never settles to a period."""
    runs = f"v(vring) > {RING_FROM}"
    ring = f"{runs} ? v(vring) * v(clock) : 0"
    if band:
        ring = f"v(vring) > {band[0]} && v(vring) < {band[1]} ? 0.25 + 0.25 * sin(62.83 * ln(1 + time / 1u)) : {ring}"
    pulse = "v(xclock)"
    if drop:
        # Counted from 5 us, while xclock is low, so that a dropped pulse is dropped whole
        count = f"floor((time + 5u) / {x_period:g})"
        pulse = f"({count} - {drop} * floor({count} / {drop}) > 0 ? v(xclock) : 0)"
    x = f"{runs} && v(vring) > {x_from} ? {low} + {high - low} * {pulse} : {low}"
    if x_until is not None:
        x = f"time < {x_until} ? ({x}) : {low}"
    lines = ["vclock clock 0 pulse(0 1 0 1u 1u 4u 10u)", f"br3 r3 0 v = {ring}",
             f"vxclock xclock 0 pulse(0 1 7u {x_period / 10:g} {x_period / 10:g} {x_period * 0.4:g} {x_period:g})",
             f"bx x 0 v = {x}"]
    return search(folder, *lines, readout=True)


def readout_steps(log):
    """(supply, verdict) of each read-out verdict, any reason why X does not follow read as "X fails"."""
    return [(float(supply), verdict if verdict != "X" else "X fails") for supply, verdict in X_STEP.findall(log)]


@pytest.mark.parametrize("high, low, follows", [(1.621, 0.0, True), (1.619, 0.0, False),
                                                (1.8, 0.179, True), (1.8, 0.181, False)])
def test_x_just_inside_and_outside_each_rail(tmp_path, high, low, follows):
    log = readout(tmp_path / "run", high=high, low=low)
    found = bench.ring_figures(log, "stand-in")
    assert readout_steps(log)[0] == (VDD, "X follows" if follows else "X fails")
    assert 300.0 <= found["ring_start_mv"] <= 310.0
    if follows:
        assert found["readout_start_mv"] == found["ring_start_mv"]
    else:
        assert "readout_start_mv" not in found and "read-out: X does not follow at the corner's VDD" in log


@pytest.mark.parametrize("x_period, follows", [(10.9e-6, True), (11.1e-6, False), (5e-6, False)])
def test_x_must_run_at_the_ring_rate(tmp_path, x_period, follows):
    log = readout(tmp_path / "run", x_period=x_period)
    assert readout_steps(log)[0] == (VDD, "X follows" if follows else "X fails")


@pytest.mark.parametrize("x_until, follows", [(490e-6, True), (487e-6, False)])
def test_x_must_still_run_at_the_window_end(tmp_path, x_until, follows):
    # X rises at 7.5 us and every 10 us after, so stopping at 487 us leaves its last rise 22.5 us from the end
    log = readout(tmp_path / "run", x_until=x_until)
    assert readout_steps(log)[0] == (VDD, "X follows" if follows else "X fails")


@pytest.mark.parametrize("drop", [5, 9])
def test_x_that_drops_a_pulse_in_the_second_half_fails(tmp_path, drop):
    # Every fifth or ninth period of X stays low, so some X period lasts two of the ring's, but the last four
    # rises at 0.5 V are consecutive either way
    log = readout(tmp_path / "run", drop=drop)
    assert readout_steps(log)[0] == (VDD, "X fails")
    assert re.search(r"(?m)^read-out at 0\.5 V: X's period ending at \S+ s lasts 2(\.\d+)?E-05 s", log)


def test_x_that_stops_while_r3_runs_sets_the_read_out_start(tmp_path):
    log = readout(tmp_path / "run", x_from=0.4)
    found = bench.ring_figures(log, "stand-in")
    assert 300.0 <= found["ring_start_mv"] <= 310.0
    assert 400.0 <= found["readout_start_mv"] <= 410.0
    failed = [supply for supply, verdict in readout_steps(log) if verdict != "X follows"]
    followed = [supply for supply, verdict in readout_steps(log) if verdict == "X follows"]
    assert min(followed) == pytest.approx(found["readout_start_mv"] / 1e3, abs=1e-6) and max(failed) < min(followed)
    assert any(0.3 < supply < 0.4 for supply in failed)


def test_an_undecided_read_out_search_prints_no_figure(tmp_path):
    # The ring's search never tries 390 to 400 mV here, and the read-out's tries 393.75 mV first
    log = readout(tmp_path / "run", x_from=0.4, band=(0.39, 0.40))
    found = bench.ring_figures(log, "stand-in")
    assert 300.0 <= found["ring_start_mv"] <= 310.0
    assert "readout_start_mv" not in found
    assert re.search(r"(?m)^read-out at 0\.39375 V: undecided", log) and "read-out: undecided" in log
