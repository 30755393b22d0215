import math
import shutil
from pathlib import Path

import pytest

from stcells import dc_runs
from stcells.studies import noise_margin as study
from stcells.studies.noise_margin import NoCurve, Point, StudyError
from sweeps import write_ramp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT, SS = study.CORNERS
KIT_INV = dc_runs.KIT["st_inv_1"]


def write_sweep(path, vdd, plus, minus, crosses=True):
    """A ramp sweep as the bench's wrdata writes it; without crosses the output never leaves the top half."""
    def output(threshold):
        def level(x):
            swing = vdd / 2 * (1 - math.tanh((x - threshold) / 0.004))
            return swing if crosses else vdd / 2 + swing / 2 + 0.01
        return level

    write_ramp(path, output(plus), output(minus), vdd, 400)


def margins(keep0, keep1=None):
    return {"hysteresis_mv": 30.0, "centre_error_mv": 5.0, "snm_keep0_mv": keep0,
            "snm_keep1_mv": keep0 if keep1 is None else keep1}


# PICKS

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0]])
def test_least_and_median_in_both_orders(values):
    assert study.least(values) == 1.0 and study.least(values[::-1]) == 1.0
    assert study.median(values) == 2.0 and study.median(values[::-1]) == 2.0


def test_median_of_an_even_count():
    assert study.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    assert study.median([1.0, 2.0, 3.0, 4.0]) == 2.5


def test_a_sample_without_a_curve_ranks_lowest():
    assert study.least([5.0, None, 7.0]) is None
    assert study.median([3.0, None, 2.0, 1.0]) == 1.5
    assert study.median([None, 2.0, None, 1.0]) is None


def test_no_samples_fail():
    with pytest.raises(StudyError, match="no samples"):
        study.least([])
    with pytest.raises(StudyError, match="no samples"):
        study.median([])


# READING A RUN

def test_missing_sample_fails_with_its_cell_supply_and_seed(tmp_path):
    with pytest.raises(StudyError, match=r"st_inv_1 at tt_025C_0v50, 250 mV, seed 7: .*no sweep file"):
        study.figures_of(tmp_path, Point("st_inv_1", "st_inv_1", TT, 0.25, 7))


def test_garbled_sample_fails_with_its_cell_supply_and_seed(tmp_path):
    shutil.copy(CASES / "bench_garbled.dat", tmp_path / f"{KIT_INV}.A.dat")
    with pytest.raises(StudyError, match=rf"{KIT_INV} at ss_025C_0v50, 400 mV, seed 12: .*line 3"):
        study.figures_of(tmp_path, Point("st_inv_1", KIT_INV, SS, 0.4, 12))


def test_output_that_never_crosses_is_no_curve(tmp_path):
    write_sweep(tmp_path / "st_inv_1.A.dat", 0.2, 0.11, 0.09, crosses=False)
    found = study.figures_of(tmp_path, Point("st_inv_1", "st_inv_1", TT, 0.2, 3))
    assert isinstance(found, NoCurve) and "never falls through" in found.reason


def test_crossing_sweep_gives_figures(tmp_path):
    write_sweep(tmp_path / "st_inv_1.A.dat", 0.2, 0.11, 0.09)
    found = study.figures_of(tmp_path, Point("st_inv_1", "st_inv_1", TT, 0.2, None))
    assert found["hysteresis_mv"] == pytest.approx(20.0, abs=0.5)


# SUMMARIES, TABLE AND ANSWER

def results_at(supply, ours, kit, nominal=40.0):
    """Nominal and three samples of st_inv_1 and its kit cell at one supply; None is a sample without a curve."""
    found = {}
    for used, values in (("st_inv_1", ours), (KIT_INV, kit)):
        found[Point("st_inv_1", used, TT, supply)] = margins(nominal)
        for seed, value in enumerate(values, 1):
            found[Point("st_inv_1", used, TT, supply, seed)] = NoCurve("never") if value is None else margins(value)
    return found


def summaries(*supplies):
    found = {}
    for supply, ours, kit in supplies:
        found |= results_at(supply, ours, kit)
    return study.summaries_of(found, cells=("st_inv_1",), corners=(TT,), supplies=[row[0] for row in supplies])


def test_cell_without_a_curve_at_one_supply_is_reported_as_such():
    found = summaries((0.3, [30.0, 20.0, 25.0], [10.0, 12.0, 11.0]), (0.2, [15.0, None, 14.0], [5.0, 6.0, 7.0]))
    row = [line for line in study.table(found, cells=("st_inv_1",), corners=(TT,), supplies=(0.3, 0.2))
           if line.startswith("| st_inv_1 | tt_025C_0v50 | 200 |")]
    assert row == ["| st_inv_1 | tt_025C_0v50 | 200 | 30.0 | 5.0 | 40.0 | 40.0 | no curve | 14.0 | no curve | 14.0 "
                   "| 1 of 3 |"]
    assert found["st_inv_1", TT, 0.3].without == 0


def test_nominal_without_a_curve_is_reported_as_such():
    found = results_at(0.2, [15.0, 16.0, 14.0], [5.0, 6.0, 7.0])
    found[Point("st_inv_1", "st_inv_1", TT, 0.2)] = NoCurve("never")
    table = study.table(study.summaries_of(found, ("st_inv_1",), (TT,), (0.2,)), ("st_inv_1",), (TT,), (0.2,))
    assert table[2].startswith("| st_inv_1 | tt_025C_0v50 | 200 | no curve | no curve | no curve | no curve | 14.0 |")


@pytest.mark.parametrize("ours, kit, holds", [
    (13.0, 10.0, True), (12.99, 10.0, False), (5.0, None, True), (None, 10.0, False), (None, None, False),
    (1.0, 0.0, True), (0.0, -2.0, False)])
def test_ratio_just_either_side(ours, kit, holds):
    assert study.keeps_ratio(ours, kit) is holds


def test_answer_stops_at_the_first_miss():
    found = summaries((0.5, [30.0, 31.0, 32.0], [10.0, 11.0, 12.0]), (0.4, [12.0, 20.0, 21.0], [10.0, 11.0, 12.0]),
                      (0.3, [30.0, 31.0, 32.0], [10.0, 11.0, 12.0]))
    line, = study.answer(found, cells=("st_inv_1",), corners=(TT,), supplies=(0.3, 0.5, 0.4))
    assert line.endswith("least margin down to 500 mV, and not at 400 mV, though it does again at 300 mV.")


def test_answer_when_the_top_supply_misses():
    found = summaries((0.5, [None, 31.0, 32.0], [10.0, 11.0, 12.0]), (0.4, [30.0, 31.0, 32.0], [10.0, 11.0, 12.0]))
    line, = study.answer(found, cells=("st_inv_1",), corners=(TT,), supplies=(0.5, 0.4))
    assert line.endswith("least margin not at 500 mV. It does at 400 mV.")


def test_answer_when_every_supply_holds_or_none_does():
    found = summaries((0.5, [30.0, 31.0, 32.0], [10.0, 11.0, 12.0]), (0.4, [13.0, 31.0, 32.0], [10.0, 11.0, 12.0]))
    line, = study.answer(found, cells=("st_inv_1",), corners=(TT,), supplies=(0.5, 0.4))
    assert line.endswith("least margin at every supply studied, down to 400 mV.")
    found = summaries((0.5, [12.9, 31.0, 32.0], [10.0, 11.0, 12.0]), (0.4, [None, 31.0, 32.0], [10.0, 11.0, 12.0]))
    line, = study.answer(found, cells=("st_inv_1",), corners=(TT,), supplies=(0.5, 0.4))
    assert line.endswith("least margin not at 500, 400 mV, nor at any other supply studied.")


def test_missing_nominal_run_fails():
    found = results_at(0.2, [15.0], [5.0])
    del found[Point("st_inv_1", KIT_INV, TT, 0.2)]
    with pytest.raises(StudyError, match="no nominal run"):
        study.summaries_of(found, ("st_inv_1",), (TT,), (0.2,))


# THE COMMITTED SAMPLES

def test_samples_file_round_trip(tmp_path):
    found = results_at(0.2, [15.0, None], [5.0, 6.0])
    path = tmp_path / "samples.csv"
    path.write_text(study.samples_text(found, "a run"))
    read = study.read_samples(path)
    assert read["st_inv_1", TT, 200.0, 2]["snm_keep0_mv"] is None
    assert read[KIT_INV, TT, 200.0, "nominal"]["snm_keep1_mv"] == 40.0


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("cell,corner\nst_inv_1,tt\n", "not a samples file"),
    ("cell,corner,supply_mv,seed,hysteresis_mv,centre_error_mv,snm_keep0_mv,snm_keep1_mv\n"
     "st_inv_1,tt_025C_0v50,200,4,1.0,2.0,three,4.0\n", "row 2 is garbled")])
def test_bad_samples_file_fails(tmp_path, text, message):
    path = tmp_path / "samples.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=message):
        study.read_samples(path)


# REDUCED POINT

def test_reduced_point_holds_to_the_committed_figures(tmp_path):
    """One supply, three samples, every cell, against the committed samples of the whole study's run."""
    supply, seeds = 0.25, (1, 2, 3)
    committed = study.read_samples(study.SAMPLES_FILE)
    results, _ = study.run(tmp_path, 2, corners=(TT,), supplies=(supply,), seeds=seeds)
    assert len(results) == 6 * (1 + len(seeds))
    for point, figures in results.items():
        seed = "nominal" if point.seed is None else point.seed
        expected = committed[point.used, point.corner, supply * 1e3, seed]
        if isinstance(figures, NoCurve):
            assert all(value is None for value in expected.values()), point.where()
            continue
        for key in study.FIGURES:
            assert figures[key] == pytest.approx(expected[key], abs=0.002), (point.where(), key)
