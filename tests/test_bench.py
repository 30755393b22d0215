import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stcells import bench, circuits, dc_runs, spice
from stcells.bench import BenchError, Sweep, Trips
from sweeps import write_ramp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 0.5


def curve(threshold, width=0.002):
    """Output of an inverting stage that switches at threshold."""
    return lambda x: VDD / 2 * (1 - math.tanh((x - threshold) / width))


def write_sweep(path, plus, minus, steps=1000, peak=VDD):
    """A ramp sweep as the deck's wrdata writes it: up through VT+ = plus, down through VT- = minus."""
    write_ramp(path, curve(plus), curve(minus), peak, steps)


def step_sweep(plus, minus, steps=2000):
    xs = [VDD * index / steps for index in range(steps + 1)]
    up = [(x, VDD if x < plus else 0.0) for x in xs]
    down = [(x, VDD if x < minus else 0.0) for x in reversed(xs)]
    return Sweep(up, down)


# CROSSINGS

def test_crossing_just_inside_the_end_is_found():
    points = [(0.0, 0.5), (0.1, 0.4), (0.2, 0.25 - 1e-6)]
    assert bench.crossing(points, 0.25, True, "case") == pytest.approx(0.2, abs=1e-5)


def test_crossing_just_past_the_end_is_missing():
    points = [(0.0, 0.5), (0.1, 0.4), (0.2, 0.25 + 1e-6)]
    with pytest.raises(BenchError, match="case: the output never falls through 0.25 V"):
        bench.crossing(points, 0.25, True, "case")


def test_rising_crossing_ignores_a_falling_one():
    points = [(0.5, 0.3), (0.4, 0.2), (0.3, 0.3), (0.2, 0.5)]
    assert bench.crossing(points, 0.25, False, "case") == pytest.approx(0.35)


def test_trips_of_a_sweep(tmp_path):
    write_sweep(tmp_path / "st_inv_1.A.dat", 0.32, 0.2)
    sweep = bench.read_sweep(tmp_path / "st_inv_1.A.dat", VDD, "st_inv_1, input A")
    found = bench.trips(sweep, VDD, "st_inv_1, input A")
    assert found.plus == pytest.approx(0.32, abs=1e-4) and found.minus == pytest.approx(0.2, abs=1e-4)


# PICKING OVER INPUTS

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_least_hysteresis_in_both_orders(order):
    trips = {"A": Trips(0.32, 0.21), "B": Trips(0.33, 0.20)}  # 110 mV and 130 mV
    found = {name: trips[name] for name in order}
    name, value = bench.least_hysteresis(found)
    assert name == "A" and value == pytest.approx(0.11)


def test_hysteresis_pairs_trip_points_within_an_input():
    # The lowest VT+ (B) less the highest VT- (A) would give 100 mV, which neither input has
    found = {"A": Trips(0.32, 0.20), "B": Trips(0.30, 0.17)}
    assert bench.least_hysteresis(found)[1] == pytest.approx(0.12)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_centre_in_both_orders(order):
    trips = {"A": Trips(0.31, 0.21), "B": Trips(0.27, 0.19)}  # centres 260 mV and 230 mV
    name, error = bench.worst_centre({name: trips[name] for name in order}, VDD)
    assert name == "B" and error == pytest.approx(0.02)


def test_centre_pairs_trip_points_within_an_input():
    # A is 30 mV off, and the lowest VT+ (B) with the highest VT- (A) would read only 10 mV
    found = {"A": Trips(0.34, 0.22), "B": Trips(0.30, 0.18)}
    assert bench.worst_centre(found, VDD) == ("A", pytest.approx(0.03))


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pattern_shift_keeps_the_larger_shift_and_its_sign(order):
    trips = {"A": Trips(0.31, 0.21), "B": Trips(0.33, 0.21)}  # centres 260 mV and 270 mV
    found = {name: trips[name] for name in order}
    assert bench.pattern_shift(Trips(0.35, 0.23), found) == pytest.approx(0.03)
    assert bench.pattern_shift(Trips(0.29, 0.20), found) == pytest.approx(-0.025)


# KEEP MARGINS

@pytest.mark.parametrize("plus, minus", [(0.32, 0.20), (0.28, 0.17)])
def test_keep_margins_of_ideal_steps(plus, minus):
    keep0, keep1 = bench.keep_margins(step_sweep(plus, minus))
    hand = min(plus, VDD - minus)  # 300 mV from VDD - VT- in the first case, 280 mV from VT+ in the second
    assert keep0 == pytest.approx(hand, abs=1e-3) and keep1 == pytest.approx(hand, abs=1e-3)


def test_keep_margins_with_the_branches_swapped_read_less():
    # A butterfly of the wrong branches gives min(VDD - VT+, VT-), under VDD/2, which the hand value must not match
    sweep = step_sweep(0.32, 0.20)
    swapped = Sweep(list(reversed(sweep.down)), list(reversed(sweep.up)))
    keep0, keep1 = bench.keep_margins(swapped)
    assert keep0 == pytest.approx(0.18, abs=1e-3) and keep1 == pytest.approx(0.18, abs=1e-3)


def test_keep_margin_of_a_plain_inverter_stays_under_half_the_supply(tmp_path):
    write_sweep(tmp_path / "inv.A.dat", 0.24, 0.24)
    keep0, keep1 = bench.keep_margins(bench.read_sweep(tmp_path / "inv.A.dat", VDD, "inv"))
    assert 0.2 < keep0 < VDD / 2 and keep1 == pytest.approx(keep0, abs=1e-4)


# FIGURES AND FAILURES

def test_figures_of_a_two_input_cell(tmp_path):
    write_sweep(tmp_path / "st_nand2_1.A.dat", 0.32, 0.20)
    write_sweep(tmp_path / "st_nand2_1.B.dat", 0.33, 0.19)
    write_sweep(tmp_path / "st_nand2_1.all.dat", 0.35, 0.23)
    found = bench.figures(tmp_path, "st_nand2_1", ["A", "B"], VDD)
    assert found["hysteresis_mv"] == pytest.approx(120, abs=0.2)
    assert found["centre_error_mv"] == pytest.approx(10, abs=0.2)
    assert found["pattern_shift_mv"] == pytest.approx(30, abs=0.2)
    assert found["vt_plus_b_mv"] == pytest.approx(330, abs=0.2)
    assert found["snm_keep0_mv"] < 300


def test_missing_sweep_names_the_cell_and_input(tmp_path):
    write_sweep(tmp_path / "st_nand2_1.A.dat", 0.32, 0.20)
    with pytest.raises(BenchError, match="st_nand2_1, input B: no sweep file"):
        bench.figures(tmp_path, "st_nand2_1", ["A", "B"], VDD)


def test_sweep_without_a_crossing_names_the_cell_and_input(tmp_path):
    write_sweep(tmp_path / "st_inv_1.A.dat", 0.32, 0.20, peak=0.3)
    with pytest.raises(BenchError, match="st_inv_1, input A: the input runs .* not from 0 up to VDD"):
        bench.figures(tmp_path, "st_inv_1", ["A"], VDD)
    write_sweep(tmp_path / "st_inv_1.A.dat", 0.6, 0.20)
    with pytest.raises(BenchError, match="st_inv_1, input A, rising input: the output never falls"):
        bench.figures(tmp_path, "st_inv_1", ["A"], VDD)


@pytest.mark.parametrize("case, message", [("bench_garbled.dat", "line 3 of .* is not three numbers"),
                                           ("bench_two_columns.dat", "line 2 of .* is not three numbers"),
                                           (None, ".* holds 0 points")])
def test_garbled_or_empty_sweep_fails(tmp_path, case, message):
    path = tmp_path / "st_inv_1.A.dat"
    if case:
        shutil.copy(CASES / case, path)
    else:
        path.write_text("")
    with pytest.raises(BenchError, match=f"st_inv_1, input A: {message}"):
        bench.figures(tmp_path, "st_inv_1", ["A"], VDD)


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "st_inv_1.A.dat", 0.32, 0.20)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    bench.main(["st_inv_1"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"vt_plus_a_mv", "vt_minus_a_mv", "hysteresis_mv", "centre_error_mv", "snm_keep0_mv",
                            "snm_keep1_mv"}
    assert float(printed["hysteresis_mv"]) == pytest.approx(120, abs=0.2)


def test_post_prints_each_cells_hysteresis_for_the_mismatch_bench(tmp_path, monkeypatch, capsys):
    for cell, inputs in (("st_inv_1", "A"), ("st_nor2_1", "AB")):
        for pin in inputs:
            write_sweep(tmp_path / f"{cell}.{pin}.dat", 0.32, 0.20 if pin == "A" else 0.22)
    monkeypatch.chdir(ROOT)
    bench.main(["--hysteresis", "--folder", str(tmp_path), "--vdd", "0.5", "st_inv_1", "st_nor2_1"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["st_inv_1_hysteresis_mv"]) == pytest.approx(120, abs=0.2)
    assert float(printed["st_nor2_1_hysteresis_mv"]) == pytest.approx(100, abs=0.2)


def test_post_without_its_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        bench.main(["st_inv_1", "--vdd", "0.5"])


def test_post_of_an_unknown_cell_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="nokit_inv_1: no cells/nokit_inv_1/cell.toml"):
        bench.main(["nokit_inv_1", "--folder", str(tmp_path), "--vdd", "0.5"])


# THE DECK ON THE SCHEMATIC

def test_bench_deck_on_the_schematic_matches_the_sizing(tmp_path):
    # doc/sizing.md gives st_inv_1 117.2 mV of hysteresis centred at 257.6 mV on its schematic (tt, 0.5 V)
    for name in ("st_inv_1", "ls_lh_1"):
        cell = circuits.load_cell(name, ROOT)
        (tmp_path / f"{name}.spice").write_text(spice.subcircuit(cell, circuits.load_sizes(ROOT)))
    found, _ = dc_runs.run_bench("st_inv_1", spice.CORNERS["tt_025C_0v50"], tmp_path / "run", netlists=tmp_path,
                                 search=False)
    assert found["hysteresis_mv"] == pytest.approx(117.2, abs=0.5)
    assert found["centre_error_mv"] == pytest.approx(7.6, abs=0.5)


# SECOND METHODS' COMPARISONS

FIGURES = {"vt_plus_a_mv": 316.0, "vt_minus_a_mv": 199.0, "snm_keep0_mv": 290.0, "snm_keep1_mv": 290.0}


@pytest.mark.parametrize("shift, misses", [(4.99, 0), (5.01, 1), (-5.01, 1)])
def test_hysteresis_limit_of_a_second_method(shift, misses):
    # VT+ moved alone shifts the hysteresis by shift and the centre by half of it
    method = dc_runs.Method("case", Trips(0.316 + shift / 1e3, 0.199))
    found = dc_runs.trip_misses(FIGURES, method)
    assert len(found) == misses and all(line.startswith("hysteresis") for line in found)


@pytest.mark.parametrize("shift, misses", [(4.99, 0), (5.01, 1), (-5.01, 1)])
def test_centre_limit_of_a_second_method(shift, misses):
    method = dc_runs.Method("case", Trips(0.316 + shift / 1e3, 0.199 + shift / 1e3))
    found = dc_runs.trip_misses(FIGURES, method)
    assert len(found) == misses and all(line.startswith("centre") for line in found)


@pytest.mark.parametrize("plus, minus, hand", [(316.0, 199.0, 301.0), (290.0, 199.0, 290.0)])
def test_hand_keep_takes_the_lesser_side(plus, minus, hand):
    assert dc_runs.hand_keep({"vt_plus_a_mv": plus, "vt_minus_a_mv": minus}, VDD) == pytest.approx(hand)


@pytest.mark.parametrize("keep, misses", [(301.0 * 0.851, 0), (301.0 * 0.849, 2), (301.0 * 1.151, 2)])
def test_keep_limit_against_the_hand_value(keep, misses):
    figures = dict(FIGURES, snm_keep0_mv=keep, snm_keep1_mv=keep)
    assert len(dc_runs.keep_misses(figures, VDD)) == misses


def test_second_methods_without_an_extracted_netlist_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        dc_runs.bench_deck("st_inv_1", spice.CORNERS["tt_025C_0v50"], netlists=tmp_path)


# The shifter's bench has no DC ramp: it drives square waves
@pytest.mark.parametrize("deck", sorted(path for path in (ROOT / "benches").glob("*.sp") if path.name != "ls_lh_1.sp"),
                         ids=lambda path: path.name)
def test_decks_ramp_as_the_sizing_and_the_second_methods_assume(deck):
    # The second methods' slower ramp and the sizing take the bench's ramp to be spice.RAMP in RAMP_STEPS steps
    text = deck.read_text()
    ramps = re.findall(r"pwl\(0 0 (\S+) 1 (\S+) 0\)|\[ 0 0 (\S+) 1 (\S+) 0 \]", text)
    steps = re.findall(r"(?m)^tran (\S+) (\S+)$", text)
    assert ramps and steps
    for pair in ramps:
        up, end = [float(value) for value in pair if value]
        assert (up, end) == (spice.RAMP, 2 * spice.RAMP)
    for step, end in steps:
        assert float(step.removesuffix("m")) / 1e3 == pytest.approx(spice.RAMP / spice.RAMP_STEPS)
        assert float(end) == 2 * spice.RAMP


def test_post_runs_on_the_standard_library_alone():
    # signoff calls the post script with the python3 on PATH, which need not hold the package's dependencies
    done = subprocess.run([sys.executable, "-S", "-m", "stcells.bench", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_keep_margin_of_a_low_gain_curve_stays_in_its_lobe():
    # As the kit's inv_1 at 200 mV: a gain near 1 and an output short of the rails. Taken over the whole curve,
    # the holder's far end would read the other state's solutions, 6.6 mV for keep 0 and 33.6 mV for keep 1 there.
    points = [(x / 1000, 0.085 - 0.08 * math.tanh((x / 1000 - 0.09) / 0.065)) for x in range(201)]
    keep0, keep1 = bench.keep_margins(Sweep(points, list(reversed(points))))
    assert keep0 == pytest.approx(keep1, abs=1e-4)
    assert 0 < keep0 < 0.01


def snapping_branch(threshold, rising, snap, steps=2000):
    """A hysteretic branch that bends by 50 mV towards its snap at threshold, the snap's outputs all at one input."""
    points = []
    for index in range(steps + 1):
        x = VDD * (index if rising else steps - index) / steps
        bend = 0.05 * math.exp(-abs(x - threshold) / 0.03)
        if abs(x - threshold) < 1e-9:
            points += [(x, y) for y in snap]
        else:
            points.append((x, VDD - bend if x < threshold else bend))
    return points


@pytest.mark.xfail(strict=True, reason="listed miss: an output ringing past a rail at the snap raises keep 1 (D72)")
def test_keep_margins_ignore_an_output_that_rings_past_a_rail():
    # As st_nand2_1's input A at tt, 0.5 V, whose output dips to -44 mV as the falling input snaps it high
    up = snapping_branch(0.31, True, [0.45, 0.3, 0.1])
    clean = snapping_branch(0.2, False, [0.05, 0.14, 0.3, 0.45])
    ringing = snapping_branch(0.2, False, [0.05, 0.14, 0.48, -0.044, 0.45])
    assert bench.keep_margins(Sweep(up, ringing)) == pytest.approx(bench.keep_margins(Sweep(up, clean)), abs=1e-3)
