import re
from pathlib import Path

import pytest

from stcells import bench, dc_runs, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RING_BENCHES = sorted(path for path in (ROOT / "benches").glob("*.sp") if re.search(r"(?m)^xr\d ", path.read_text()))
CORNER = spice.CORNERS["tt_025C_0v50"]


def stand_ins(folder, cells):
    """Empty subcircuits of the right ports, enough for a deck to be written."""
    for name in cells:
        pins = "A A_N VGND VNB VPB VPWR X" if name == "ls_lh_1" else \
            ("A B VGND VNB VPB VPWR Y" if "2" in name else "A VGND VNB VPB VPWR Y")
        (Path(folder) / f"{name}.spice").write_text(f".subckt {name} {pins}\n.ends\n")


# EVERY RING DECK

def test_the_ring_benches_are_the_four_known_decks():
    assert [path.name for path in RING_BENCHES] == ["ls_lh_1.sp", "st_inv_1.sp", "st_nand2_1.sp", "st_nor2_1.sp"]


@pytest.mark.parametrize("path", RING_BENCHES, ids=lambda path: path.name)
def test_every_ring_bench_reads_r3_through_the_buffer(path):
    assert bench.ring_tap_misses(path.read_text()) == []


@pytest.mark.parametrize("cell, kit", list(dc_runs.KIT.items()))
def test_every_kit_ring_reads_r3_through_our_buffer(tmp_path, cell, kit):
    stand_ins(tmp_path, (kit, "st_inv_1", "ls_lh_1"))
    text = dc_runs.bench_deck(cell, CORNER, instead=kit, netlists=tmp_path)
    assert bench.ring_tap_misses(text) == []
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("xr")] == [kit] * 3


# DECKS THAT BREAK THE RULES

@pytest.mark.parametrize("case, miss", [
    ("ring_tap_a_on_r3.sp", "xls takes A on ring node r3"),
    ("ring_tap_a_n_on_ring.sp", "xls takes A_N on ring node r2"),
    ("ring_tap_no_shifter.sp", "no ls_lh_1 reads r3 through two st_inv_1"),
    ("ring_tap_swapped_pair.sp", "no ls_lh_1 reads r3 through two st_inv_1"),
    ("ring_tap_tied_b.sp", "side inputs are on vring, not on one enable net"),
])
def test_a_deck_that_breaks_the_tap_fails(case, miss):
    misses = bench.ring_tap_misses((CASES / case).read_text())
    assert any(miss in line for line in misses), misses


def test_a_deck_without_a_ring_fails():
    assert bench.ring_tap_misses("* no ring\nxdut a vgnd vgnd vpwr vpwr y st_inv_1\n.end\n") == [
        "no ring stages xr1, xr2, ... in the deck"]


def test_the_deck_writer_refuses_a_broken_tap(tmp_path, monkeypatch):
    stand_ins(tmp_path, ("st_nand2_1", "st_inv_1", "ls_lh_1"))
    benches = tmp_path / "benches"
    benches.mkdir()
    good = (ROOT / "benches" / "st_nand2_1.sp").read_text()
    (benches / "st_nand2_1.sp").write_text(good.replace("xls tap2 tap1", "xls r3 tap1"))
    monkeypatch.setattr(dc_runs, "ROOT", tmp_path)
    with pytest.raises(spice.SpiceError, match="xls takes A on ring node r3"):
        dc_runs.bench_deck("st_nand2_1", CORNER, netlists=tmp_path)


def test_the_bare_ring_has_nothing_on_r3_and_reads_no_x(tmp_path):
    stand_ins(tmp_path, ("st_nand2_1", "st_inv_1", "ls_lh_1"))
    text = dc_runs.bench_deck("st_nand2_1", CORNER, netlists=tmp_path, sweeps=False, tap=False)
    placed = bench.instances(text)
    assert [name for name, _, _ in placed] == ["xdut", "xr1", "xr2", "xr3"]
    assert sum("r3" in nodes for _, nodes, _ in placed) == 2  # xr1's input and xr3's output
    assert re.search(r"(?m)^\.control\nset ring_no_readout\n\.endc\n\.include \S*ring_search\.inc$", text)
    assert not re.search(r"(?m)^cx ", text)


# THE PLAIN TRANSIENT'S JUDGE OF X

def square(count, high=1.8, low=0.0, period=1.0, points=40, lag=0.3, tail=0.0):
    """(time, X) of count periods, each high from lag to lag + 0.5 of the period, then tail periods held low."""
    found = []
    for number in range(count):
        for index in range(points):
            phase = index / points
            found.append(((number + phase) * period, high if lag <= phase < lag + 0.5 else low))
    end = count * period
    found.append((end, low))
    if tail:
        found.append((end + tail * period, low))
    return found


@pytest.mark.parametrize("high, low, follows", [(1.621, 0.0, True), (1.619, 0.0, False),
                                                (1.8, 0.179, True), (1.8, 0.181, False)])
def test_x_judge_at_10_and_90_percent_of_vddh(high, low, follows):
    assert bench.readout_runs(square(10, high, low), 1.0, 1.8) == follows


@pytest.mark.parametrize("ring_period, follows", [(1.0 / 1.099, True), (1.0 / 1.101, False),
                                                  (1.0 / 0.901, True), (1.0 / 0.899, False)])
def test_x_judge_holds_x_at_the_ring_rate_both_ways(ring_period, follows):
    # X's period is 1, so it may lie 10% either side of the ring's
    assert bench.readout_runs(square(10), ring_period, 1.8) == follows


@pytest.mark.parametrize("tail, follows", [(1.35, True), (1.45, False)])
def test_x_judge_holds_the_last_rise_within_two_ring_periods_of_the_end(tail, follows):
    # The last rise is at 9.2875 and the wave ends at 10 + tail, 2.0625 or 2.1625 after it, against 2.1
    assert bench.readout_runs(square(10, tail=tail), 1.05, 1.8) == follows


@pytest.mark.parametrize("period, follows", [(4, True), (5, False), (8, False)])
def test_x_judge_reads_every_period_of_the_second_half(period, follows):
    # The rises at 5.29 to 9.29 bound the periods of the second half. A runt between 4 and 5 lies before them,
    # one between 5 and 6 before the last three, and one between 8 and 9 in the last.
    runt = square(10)
    runt = [(time, 1.5 if period <= time < period + 1 and value > 1 else value) for time, value in runt]
    assert bench.readout_runs(runt, 1.0, 1.8) == follows


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_x_judge_fails_uneven_periods_whose_mean_is_the_ring_s(first, second):
    rises = [0.0]
    for number in range(20):
        rises.append(rises[-1] + (first if number % 2 else second))
    points = [point for rise in rises for point in ((rise, 0.0), (rise + 0.01, 1.8), (rise + 0.2, 1.8), (rise + 0.21, 0.0))]
    assert bench.readout_runs(points, 1.0, 1.8) is False


def test_x_judge_fails_a_dropped_pulse():
    dropped = [(time, 0.0 if 7 <= time < 8 else value) for time, value in square(10)]
    assert bench.readout_runs(dropped, 1.0, 1.8) is False
    assert bench.readout_runs(square(10), 1.0, 1.8) is True


def test_x_judge_without_a_ring_period_or_three_rises():
    assert bench.readout_runs(square(10), None, 1.8) is False
    assert bench.readout_runs(square(3), 1.0, 1.8) is False
