import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from stcells import sizing, spice
from stcells.circuits import devices, load_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NAND2 = load_cell("st_nand2_1", ROOT)
NOR2 = load_cell("st_nor2_1", ROOT)
INV = load_cell("st_inv_1", ROOT)


def candidate(*errors_and_hysteresis):
    """A two-input candidate from (centre error, hysteresis) pairs in mV, for inputs A and B in turn."""
    trips = []
    for pin, (error, hysteresis) in zip("AB", errors_and_hysteresis):
        centre = 0.25 + error / 1e3
        trips.append((pin, centre + hysteresis / 2e3, centre - hysteresis / 2e3))
    return sizing.Candidate((), tuple(trips), 0.25)


def option(error=0.0, hysteresis=120.0, ss=120.0, sample=100.0):
    found = sizing.Search(candidate((error, hysteresis)), 1, False)
    half = ss / 2e3
    samples = {1: {"A": (0.25 + 0.06, 0.25 - 0.06)}, 2: {"A": (0.25 + sample / 2e3, 0.25 - sample / 2e3)}}
    return sizing.Option({"N0_A": 1}, 5, found, {"A": (0.25 + half, 0.25 - half)}, samples)


# TARGETS

@pytest.mark.parametrize("error, centred", [(10.0, True), (-10.0, True), (10.01, False), (-10.01, False)])
def test_centre_limit(error, centred):
    assert candidate((error, 120)).centred is centred
    assert bool(option(error=error).misses()) is not centred


@pytest.mark.parametrize("hysteresis, met", [(80.0, True), (79.9, False)])
def test_hysteresis_limit_at_tt(hysteresis, met):
    misses = option(hysteresis=hysteresis).misses()
    assert bool(misses) is not met
    if not met:
        assert misses == ["the hysteresis at tt is 79.9 mV, 0.1 mV under 80 mV"]


@pytest.mark.parametrize("hysteresis, met", [(80.0, True), (79.9, False)])
def test_hysteresis_limit_at_ss(hysteresis, met):
    misses = option(ss=hysteresis).misses()
    assert bool(misses) is not met
    if not met:
        assert misses == ["the hysteresis at ss is 79.9 mV, 0.1 mV under 80 mV"]


@pytest.mark.parametrize("sample, met", [(60.0, True), (59.9, False)])
def test_sample_limit(sample, met):
    misses = option(sample=sample).misses()
    assert bool(misses) is not met
    if not met:
        assert misses == ["mismatch sample 2 keeps 59.9 mV on input A, 0.1 mV under 60 mV"]


@pytest.mark.parametrize("first, second, error", [
    ((3, 120), (-9, 120), -9),
    ((-9, 120), (3, 120), -9),
    ((3, 120), (11, 120), 11),
    ((11, 120), (3, 120), 11),
])
def test_worse_input_judges(first, second, error):
    found = candidate(first, second)
    assert found.error * 1e3 == pytest.approx(error)
    assert found.centred is (abs(error) <= 10)


@pytest.mark.parametrize("first, second", [((0, 120), (0, 85)), ((0, 85), (0, 120))])
def test_least_hysteresis_over_inputs(first, second):
    assert candidate(first, second).hysteresis * 1e3 == pytest.approx(85)


@pytest.mark.parametrize("samples, worst", [
    ({1: {"A": (0.30, 0.20), "B": (0.29, 0.20)}, 2: {"A": (0.31, 0.19), "B": (0.30, 0.19)}}, (1, "B")),
    ({1: {"A": (0.31, 0.19), "B": (0.30, 0.19)}, 2: {"A": (0.29, 0.20), "B": (0.30, 0.20)}}, (2, "A")),
])
def test_least_sample_in_either_order(samples, worst):
    seed, pin, least = sizing.least_sample(samples)
    assert (seed, pin) == worst and least == pytest.approx(0.09)


def test_no_samples_fail():
    with pytest.raises(sizing.SizingError, match="no mismatch samples"):
        sizing.least_sample({})


def test_pick_takes_the_best_option_that_meets_every_target():
    near, far, short = option(error=3.7), option(error=8.4), option(error=1.0, ss=79.9)
    assert sizing.pick([near, far]) is near
    assert sizing.pick([far, near]) is near
    assert sizing.pick([short, far]) is far  # the nearest misses the ss row
    assert sizing.pick([short]) is None


@pytest.mark.parametrize("better, worse", [
    (candidate((3, 120), (5, 120)), candidate((3, 120), (6, 120))),  # the nearer worse input
    (candidate((9, 101), (0, 120)), candidate((1, 99), (0, 120))),  # only one keeps the 100 mV aimed at
    (candidate((9, 81), (0, 120)), candidate((1, 79), (0, 120))),  # only one keeps 80 mV
    (candidate((10, 90), (0, 90)), candidate((0, 200), (10.01, 200))),  # only one is centred
])
def test_best_in_either_order(better, worse):
    assert sizing.best([better, worse]) is better
    assert sizing.best([worse, better]) is better


# WIDTH SEARCH

LIMITS = sizing.limits(NAND2)


def two_inputs(centre_a, centre_b, hysteresis=0.12):
    asked = []

    def measure(batch):
        asked.extend(dict(widths) for widths in batch)
        return [{"A": (centre_a(w) + hysteresis / 2, centre_a(w) - hysteresis / 2),
                 "B": (centre_b(w) + hysteresis / 2, centre_b(w) - hysteresis / 2)} for w in batch]

    return measure, asked


def within_limits(widths):
    return all(0.42 <= width <= (0.51 if name.startswith("N") else 1.0) and width == round(width, 2)
               for name, width in widths.items())


def test_search_centres_the_worse_input():
    # A sits 8 mV above B everywhere, so the best size puts their middle on 250 mV
    measure, asked = two_inputs(lambda w: 0.30 - 0.1 * w["P2"] + 0.004, lambda w: 0.30 - 0.1 * w["P2"] - 0.004)
    found = sizing.search(measure, LIMITS, 0.25)
    assert dict(found.best.widths)["P2"] == 0.5
    assert found.best.error == pytest.approx(0.004)
    assert all(map(within_limits, asked))


def test_refused_sizes_are_never_simulated():
    # The centre needs P2 at 0.58 um, but the floorplan stops P2 at 0.47 um
    measure, asked = two_inputs(lambda w: 0.25 + 0.1 * (0.58 - w["P2"]), lambda w: 0.25 + 0.1 * (0.58 - w["P2"]))
    found = sizing.search(measure, LIMITS, 0.25, drawable=lambda widths: widths["P2"] <= 0.47)
    assert max(widths["P2"] for widths in asked) == 0.47
    assert dict(found.best.widths)["P2"] == 0.47
    assert found.best.error == pytest.approx(0.011)
    assert not found.best.centred
    assert all(map(within_limits, asked))


def test_undrawable_start_fails():
    measure, _ = two_inputs(lambda w: 0.25, lambda w: 0.25)
    with pytest.raises(sizing.SizingError, match="narrowest sizes .* cannot be drawn"):
        sizing.search(measure, LIMITS, 0.25, drawable=lambda widths: False)


def test_search_on_a_rough_model_stays_in_the_limits():
    def centre(widths):
        ripples = sum(0.004 * math.sin(90 * width + index) for index, width in enumerate(widths.values()))
        return 0.25 + 0.1 * (0.75 - widths["P2"]) + ripples

    measure, asked = two_inputs(centre, lambda w: centre(w) + 0.003)
    found = sizing.search(measure, LIMITS, 0.25)
    assert len(asked) == found.tried > 30
    assert all(map(within_limits, asked))
    assert len(asked) == len({tuple(widths.values()) for widths in asked})


def test_lost_results_fail():
    with pytest.raises(sizing.SizingError, match="1 sizes were simulated but 0 came back"):
        sizing.search(lambda batch: [], LIMITS, 0.25)


# FINGERS AND FLOORPLANS

def test_finger_counts():
    counts = sizing.finger_counts(NAND2)
    assert len(counts) == 1 + 10 + 45
    assert all(max(each.values()) <= sizing.MOST_FINGERS for each in counts)
    assert all(sum(each.values()) - len(each) <= sizing.EXTRA_FINGERS for each in counts)
    assert len({tuple(sorted(each.items())) for each in counts}) == len(counts)


def test_limits_are_the_template_fingers():
    for device in devices(NAND2):
        assert LIMITS[device.name] == (42, 51 if device.name.startswith("N") else 100)


def nand2(p2_width, p2_fingers=1, **changes):
    entries = {device.name: (0.42, 1) for device in devices(NAND2)}
    entries["P2"] = (p2_width, p2_fingers)
    entries.update(changes)
    return entries


@pytest.mark.parametrize("entries, sites", [
    (nand2(0.47), 7),
    (nand2(0.48), None),  # P2's contact would reach the split of the gate
    (nand2(0.42, 2), 7),  # the second finger joins the upper p-channel row
    (nand2(0.47, 2), None),  # as wide as that row, or a width step
    (nand2(0.47, 2, P1_A=(0.47, 1), P1_B=(0.47, 1)), 7),
    (nand2(0.42, 3), None),
    (nand2(0.42, N1_A=(0.43, 1)), None),  # a width step in the upper n-channel row
])
def test_floorplan_decides_what_can_be_drawn(entries, sites):
    found = sizing.Floorplan(ROOT, NAND2).sites(entries)
    if sites is None:
        assert isinstance(found, str) and found.startswith("st_nand2_1: ")
    else:
        assert found == sites


def test_ties_follow_the_fingers():
    floorplan = sizing.Floorplan(ROOT, NAND2)
    one = dict.fromkeys((device.name for device in devices(NAND2)), 1)
    assert ("P1_B", "P1_A") in floorplan.ties(one) and ("P2",) in floorplan.ties(one)
    assert ("P1_B", "P1_A", "P2") in floorplan.ties(dict(one, P2=2))
    assert sizing.limits(NAND2, floorplan.ties(dict(one, P2=2)))["P1_B=P1_A=P2"] == (42, 100)
    assert sizing.expand({"P1_B=P1_A=P2": 0.45, "N2": 0.42}) == {"P1_B": 0.45, "P1_A": 0.45, "P2": 0.45, "N2": 0.42}


def test_inverter_floorplan_refuses_fingers():
    entries = {device.name: (0.42, 1) for device in devices(INV)}
    floorplan = sizing.Floorplan(ROOT, INV)
    assert floorplan.sites(entries) == 5
    assert "one finger" in floorplan.sites(dict(entries, N0_A=(0.42, 2)))


@pytest.mark.parametrize("cell, pin, levels", [
    (NAND2, "A", {"B": 1}), (NAND2, "B", {"A": 1}), (NOR2, "A", {"B": 0}), (NOR2, "B", {"A": 0}), (INV, "A", {}),
])
def test_other_inputs_let_one_switch(cell, pin, levels):
    assert sizing.side_levels(cell, pin) == levels


# FAILED RUNS

class LogSimulator:
    """Hands a stored ngspice log to the parser, as a session would."""
    jobs = 1

    def __init__(self, log):
        self.log = log

    def run(self, name, text, needs=()):
        return spice.measures(self.log, needs, "deck.sp")


@pytest.mark.parametrize("case, message", [
    ("sizing_no_crossing.txt", r"st_nand2_1, input B of size 0 at tt_025C_0v50: deck.sp: measure vt_up_0_b failed"),
    ("sizing_garbled.txt", r"st_nand2_1, input A of size 0 at tt_025C_0v50: deck.sp: measure vt_down_0_a is not a number"),
    (None, r"st_nand2_1, input A of size 0 at tt_025C_0v50: deck.sp: no measure vt_up_0_a in the log"),
])
def test_bad_output_names_the_cell_and_input(case, message):
    log = (CASES / case).read_text() if case else ""
    with pytest.raises(sizing.SizingError, match=message):
        sizing.simulate(LogSimulator(log), NAND2, [nand2(0.42)], sizing.TT, "bad")


# SECOND METHOD

@pytest.fixture
def simulator(tmp_path):
    with spice.Simulator(tmp_path / "runs", jobs=2) as simulator:
        yield simulator


def test_batch_agrees_with_a_session_a_size(simulator):
    # Three sizes in one session, against input A of the middle one alone with B tied high
    batch = [nand2(0.42), nand2(0.47), nand2(0.47, 2)]
    together = sizing.simulate(simulator, NAND2, batch, sizing.TT, "batch")
    alone = spice.trip_points(simulator, "alone", sizing.TT,
                              sizing.subcircuit(NAND2, batch[1], "st_nand2_1") + "xdut a vpwr 0 0 vpwr vpwr y st_nand2_1\n")
    assert together[1]["A"] == pytest.approx(alone, abs=1e-3)
    # A wider P2 lowers VT- at this length, and the sizes in one session do not share a result
    downs = [trips["A"][1] for trips in together]
    assert downs[0] > downs[1] + 0.002 > downs[2] + 0.004


# ONE REDUCED RUN

def test_reduced_run_gives_the_committed_inverter(tmp_path):
    sizes, out = tmp_path / "sizes.toml", tmp_path / "sizing.md"
    done = subprocess.run([sys.executable, "-m", "stcells.sizing", "--cells", "st_inv_1", "--samples", "2", "--jobs", "2",
                           "--sizes", str(sizes), "--out", str(out), "--work", str(tmp_path / "work")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sizes.read_text().startswith("# Generated by `python -m stcells.sizing` (make studies) on commit ")
    assert out.read_text().startswith("Generated by `python -m stcells.sizing`")
    with open(sizes, "rb") as file:
        found = tomllib.load(file)
    with open(ROOT / "cells" / "sizes.toml", "rb") as file:
        committed = tomllib.load(file)
    assert found["length"] == committed["length"]
    assert found["st_inv_1"] == committed["st_inv_1"]
