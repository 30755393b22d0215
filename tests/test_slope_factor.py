import math
import re
from pathlib import Path

import numpy as np
import pytest

from stcells import tech
from stcells.studies import slope_factor as study

CASES = Path(__file__).parent / "cases"
TEMPERATURE = 27.0
UT = study.thermal_voltage(TEMPERATURE)
SWEEP = np.round(np.arange(601) * 1e-3, 3)  # 0 to 0.6 V in 1 mV steps


def straights(vgs, runs, outside=1.6):
    """|ID| whose local n is n at every point from low to high of each (low, high, n) in runs, outside elsewhere.

    ln ID stays straight one step past each end, because a central difference at a kink mixes both slopes.
    """
    step = vgs[1] - vgs[0]
    middles = (vgs[1:] + vgs[:-1]) / 2
    slopes = np.full(middles.shape, outside)
    for low, high, n in runs:
        slopes[(middles > low - step) & (middles < high + step)] = n
    rises = np.diff(vgs) / (UT * slopes)
    return 1e-12 * np.exp(np.concatenate([[0.0], np.cumsum(rises)]))


def write(path, vgs, current):
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(vgs, current)))
    return path


# FIT

def test_thermal_voltage_at_27_c():
    assert UT == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19)
    assert UT == pytest.approx(0.025865, abs=1e-6)


def test_fit_finds_the_window_between_a_leakage_floor_and_strong_inversion():
    # An EKV-like curve of n = 1.3, threshold 0.6 V, over a 1 fA floor
    n, threshold, specific = 1.3, 0.6, 1e-6
    current = specific * np.log1p(np.exp((SWEEP - threshold) / (2 * n * UT))) ** 2 + 1e-15
    found = study.fit(SWEEP, current, TEMPERATURE)

    assert found.n == pytest.approx(n, rel=0.005)
    assert 0.0 < found.low < 0.1 and 0.3 < found.high < 0.5
    assert found.points == round((found.high - found.low) / 1e-3) + 1
    assert found.residual < 0.01
    assert found.current == pytest.approx(specific * math.exp(-threshold / (n * UT)), rel=0.05)


def test_fit_of_an_exact_straight_run():
    current = straights(SWEEP, [(0.200, 0.350, 1.3)])
    found = study.fit(SWEEP, current, TEMPERATURE)
    assert found.n == pytest.approx(1.3, rel=1e-9)
    assert (found.low, found.high, found.points) == (pytest.approx(0.200), pytest.approx(0.350), 151)
    assert found.residual < 1e-9


@pytest.mark.parametrize("first, second", [(1.30, 1.31), (1.31, 1.30)])
def test_the_lesser_of_two_minima_in_either_order(first, second):
    current = straights(SWEEP, [(0.100, 0.200, first), (0.350, 0.450, second)])
    found = study.fit(SWEEP, current, TEMPERATURE)
    assert found.n == pytest.approx(1.30, rel=1e-9)
    expected = (0.100, 0.200) if first < second else (0.350, 0.450)
    assert (found.low, found.high) == pytest.approx(expected)


def test_falling_leakage_is_not_the_least_n():
    # Where ln ID falls the slope is negative, and so would n be; the fit must look past it
    current = straights(SWEEP, [(0.200, 0.350, 1.3)]) + 1e-9 * np.exp(-SWEEP / 0.02)
    assert np.any(np.diff(current[:50]) < 0)
    found = study.fit(SWEEP, current, TEMPERATURE)
    assert found.n == pytest.approx(1.3, rel=1e-3)
    assert found.low > 0.1


@pytest.mark.parametrize("high, passes", [(0.149, False), (0.150, True), (0.151, True)])
def test_minimum_span(high, passes):
    current = straights(SWEEP, [(0.100, high, 1.3)])
    if passes:
        found = study.fit(SWEEP, current, TEMPERATURE, where="span case")
        assert found.high - found.low == pytest.approx(high - 0.100)
        assert found.n == pytest.approx(1.3, rel=1e-9)
    else:
        with pytest.raises(study.SlopeError, match=r"span case: ln ID is never straight .* \(49 mV, 50 points\)"):
            study.fit(SWEEP, current, TEMPERATURE, where="span case")


@pytest.mark.parametrize("high, passes", [(0.156, False), (0.162, True)])
def test_minimum_point_count(high, passes):
    # At 6 mV steps a window of 10 points already spans 54 mV, so only its count can fail it
    coarse = np.round(np.arange(101) * 0.006, 3)
    current = straights(coarse, [(0.102, high, 1.3)])
    if passes:
        assert study.fit(coarse, current, TEMPERATURE).points == study.MIN_POINTS
    else:
        with pytest.raises(study.SlopeError, match=r"never straight .* \(54 mV, 10 points\)"):
            study.fit(coarse, current, TEMPERATURE, where="coarse")


def test_never_straight_sweep_fails_with_its_name(tmp_path):
    middles = (SWEEP[1:] + SWEEP[:-1]) / 2
    rises = np.diff(SWEEP) / (UT * (1.3 + 2.0 * middles))  # n drifts 2 per volt
    path = write(tmp_path / "drifting.dat", SWEEP, 1e-12 * np.exp(np.concatenate([[0.0], np.cumsum(rises)])))
    with pytest.raises(study.SlopeError, match=re.escape(str(path)) + ": ln ID is never straight"):
        study.fit_sweep(path, TEMPERATURE)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.inf, math.nan])
def test_current_that_is_not_positive_and_finite_fails(value):
    current = straights(SWEEP, [(0.200, 0.350, 1.3)])
    current[300] = value
    with pytest.raises(study.SlopeError, match=r"bad case: \|ID\| is .* at 0.3 V"):
        study.fit(SWEEP, current, TEMPERATURE, where="bad case")


def test_non_positive_current_in_a_file_fails_with_its_name(tmp_path):
    current = straights(SWEEP, [(0.200, 0.350, 1.3)])
    current[10] = -current[10]
    path = write(tmp_path / "negative.dat", SWEEP, current)
    with pytest.raises(study.SlopeError, match=re.escape(str(path)) + r": \|ID\| is -"):
        study.fit_sweep(path, TEMPERATURE)


# READING

def test_sweep_file_reads_back(tmp_path):
    current = straights(SWEEP, [(0.200, 0.350, 1.3)])
    vgs, read = study.read_sweep(write(tmp_path / "sweep.dat", SWEEP, current))
    assert np.allclose(vgs, SWEEP) and np.allclose(read, current, rtol=1e-9)
    falling, read = study.read_sweep(write(tmp_path / "down.dat", SWEEP[::-1], current[::-1]))
    assert np.allclose(falling, SWEEP) and np.allclose(read, current, rtol=1e-9)


def test_missing_sweep_file_fails(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(study.SlopeError, match="no sweep file " + re.escape(str(path))):
        study.read_sweep(path)


def test_garbled_sweep_file_fails():
    path = CASES / "slope_factor_garbled.dat"
    with pytest.raises(study.SlopeError, match=r"line 4 of " + re.escape(str(path)) + " is not two numbers"):
        study.read_sweep(path)


@pytest.mark.parametrize("text, message", [
    ("", "holds no points"),
    ("\n\n", "holds no points"),
    (" 0.0  1e-12  0.0  1e-12\n 0.001  1.1e-12  0.001  1.1e-12\n", "line 1 of .* is not two numbers"),
    (" 0.0  1e-12\n 0.001\n", "line 2 of .* is not two numbers"),
    (" 0.0  1e-12\n 0.001  nan\n", "line 2 of .* is not two numbers"),
    (" 0.0  1e-12\n 0.002  1.1e-12\n 0.001  1.2e-12\n", r"not monotonic in VGS \(0.002 V is followed by 0.001 V\)"),
    (" 0.0  1e-12\n 0.001  1.1e-12\n 0.001  1.2e-12\n", r"not monotonic in VGS \(0.001 V is followed by 0.001 V\)"),
])
def test_bad_sweep_file_fails_with_its_name(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(study.SlopeError, match=message) as caught:
        study.read_sweep(path)
    assert str(path) in str(caught.value)


# SECOND METHOD

@pytest.mark.parametrize("ratio, misses", [(1.0299, 0), (0.9701, 0), (1.0301, 1), (0.9699, 1)])
def test_second_method_limit_both_ways(ratio, misses):
    found = study.second_method_misses(1.5, 1.5 * ratio)
    assert len(found) == misses
    if misses:
        assert "beyond 3%" in found[0]


@pytest.mark.parametrize("op_n", [math.nan, math.inf, 0.0, -1.5])
def test_undecided_second_method_is_a_miss(op_n):
    assert study.second_method_misses(1.5, op_n)[0].startswith("undecided")


def test_misses_make_the_study_fail(monkeypatch, capsys):
    fitted = study.Fit(1.5, 0.1, 0.3, 201, 1e-3, 1e-12)
    results = {device.model: study.Result(device, fitted, 0.2, n)
               for device, n in zip(study.DEVICES, (1.51, 1.60))}
    monkeypatch.setattr(study, "measure", lambda work: results)
    with pytest.raises(SystemExit) as caught:
        study.main(["--work", "unused"])
    assert f"{tech.PFET}: gm/ID gives n = 1.6000" in str(caught.value)
    assert tech.NFET not in str(caught.value)
    assert f"| {tech.NFET} (N0_A) | 0.51/0.18 | 1.5000 | 100 to 300 | 201 |" in capsys.readouterr().out

    results[tech.PFET] = study.Result(study.DEVICES[1], fitted, 0.2, 1.52)
    study.main(["--work", "unused"])


def test_failed_fit_makes_the_study_fail(monkeypatch):
    def measure(work):
        raise study.SlopeError("sweep.dat: ln ID is never straight in VGS")

    monkeypatch.setattr(study, "measure", measure)
    with pytest.raises(SystemExit, match="never straight"):
        study.main(["--work", "unused"])


# NGSPICE

@pytest.mark.parametrize("device, expected", [(study.DEVICES[0], 1.463), (study.DEVICES[1], 1.406)])
def test_sweep_and_operating_point(tmp_path, device, expected):
    result = study.measure_device(tmp_path, device)
    vgs, current = study.read_sweep(tmp_path / f"{device.name}_sweep" / study.SWEEP_FILE)
    assert len(vgs) == 901 and vgs[0] == pytest.approx(study.BOTTOM) and vgs[-1] == pytest.approx(study.TOP)
    assert np.all(current > 0)

    found = result.fit
    assert found.n == pytest.approx(expected, abs=0.01)  # first measured 1.4632 and 1.4062
    assert found.high - found.low >= study.MIN_SPAN
    assert found.residual < 0.01
    assert found.low < result.op_vgs < found.high
    assert study.second_method_misses(found.n, result.op_n) == []


def test_local_n_at_levels():
    ut = study.thermal_voltage(27.0)
    vgs = np.linspace(-0.1, 0.3, 401)
    current = 1e-12 * np.exp(vgs / (1.25 * ut))
    found = study.local_at(vgs, current, 27.0, levels=(0.0, 0.2))
    assert [level for level, _ in found] == [0.0, 0.2]
    assert all(value == pytest.approx(1.25, rel=1e-3) for _, value in found)
    with pytest.raises(study.SlopeError, match="outside the sweep"):
        study.local_at(vgs, current, 27.0, levels=(0.35,))
