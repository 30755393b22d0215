import functools
import math
from pathlib import Path

import pytest

from stcells import bench, spice
from stcells.bench import BenchError, Trips
from stcells.studies import low_supply as study
from stcells.studies.low_supply import Reading, Search, StudyError
from sweeps import write_ramp as write_any_ramp

CASES = Path(__file__).parent / "cases"
VDD = 0.071
write_ramp = functools.partial(write_any_ramp, vdd=VDD)


@pytest.fixture
def simulator(tmp_path):
    with spice.Simulator(tmp_path / "runs", jobs=2) as simulator:
        yield simulator


def line(level, gain, vdd=VDD):
    """An inverting output through vdd/2 at input level with the given gain, held within the rails."""
    return lambda x: min(vdd, max(0.0, vdd / 2 - gain * (x - level)))


def stand_in(figure):
    """A measure that records the supplies it is asked for; figure takes a supply in V."""
    asked = []

    def measure(vdd):
        asked.append(vdd)
        return figure(vdd)

    return measure, asked


# HYSTERESIS FLOOR

@pytest.mark.parametrize("minus, holds", [(0.250, True), (0.25001, False)])
def test_hysteresis_floor_is_1_mv(minus, holds):
    assert study.has_hysteresis(Trips(0.251, minus)) is holds


def test_search_just_past_the_floor():
    # 1.0 mV of hysteresis from 150 mV up, 0.99 mV below
    def trips(vdd):
        return Trips(0.1, 0.099) if vdd >= 0.150 else Trips(0.1, 0.09901)

    measure, asked = stand_in(trips)
    found = study.lowest_supply(measure, study.has_hysteresis, *study.HYSTERESIS_BRACKET,
                                study.HYSTERESIS_RESOLUTION, "stand-in", study.show_trips)
    assert found.holds == pytest.approx(0.150) and found.fails == pytest.approx(0.145)
    assert set(found.figures) == set(asked) and len(asked) == len(set(asked))


# GAIN OF 1

@pytest.mark.parametrize("gain, holds", [(1.001, True), (0.999, False)])
def test_unity_gain_just_past_1(tmp_path, gain, holds):
    reading = study.read_gain(write_ramp(tmp_path / "ramp.dat", line(0.04, gain)), VDD, "stand-in")
    assert reading.gain == pytest.approx(gain, rel=1e-6)
    assert study.reaches_unity(reading) is holds


def test_search_just_past_unity_gain():
    def reading(vdd):
        return Reading(1.001 if vdd >= 0.071 else 0.999, vdd / 2, 100, Path("ramp.dat"))

    found = study.lowest_supply(reading, study.reaches_unity, *study.GAIN_BRACKET, study.GAIN_RESOLUTION, "stand-in")
    assert found.holds == pytest.approx(0.071) and found.fails == pytest.approx(0.070)


# BISECTION

@pytest.mark.parametrize("threshold", [0.0301, 0.0712, 0.1234, 0.2, 0.4999])
@pytest.mark.parametrize("resolution", [5e-3, 1e-3])
def test_bisection_ends_within_its_resolution(threshold, resolution):
    measure, asked = stand_in(lambda vdd: vdd)
    found = study.lowest_supply(measure, lambda vdd: vdd >= threshold, 0.03, 0.5, resolution, "stand-in")
    assert found.fails < threshold <= found.holds
    assert found.holds - found.fails <= resolution + 1e-12
    assert len(asked) <= 2 + math.ceil(math.log2(0.47 / resolution))


def test_supplies_lie_on_the_grid():
    measure, asked = stand_in(lambda vdd: vdd)
    study.lowest_supply(measure, lambda vdd: vdd >= 0.0712, 0.02, 0.5, 1e-3, "stand-in")
    assert all(vdd == round(vdd, 3) for vdd in asked)


def test_a_bracket_that_does_not_hold_at_the_top_fails():
    measure, asked = stand_in(lambda vdd: Trips(0.2, 0.1995))
    with pytest.raises(StudyError, match=r"stand-in: the bracket 30 to 500 mV does not hold: it does not hold at the "
                                         r"top, 500 mV \(.*hysteresis 0.500 mV\)$"):
        study.lowest_supply(measure, study.has_hysteresis, 0.03, 0.5, 5e-3, "stand-in", study.show_trips)
    assert asked == [0.5, 0.03]


def test_a_bracket_that_holds_at_the_bottom_fails():
    def reading(vdd):
        return Reading(2.0, vdd / 2, 100, Path("ramp.dat"))

    with pytest.raises(StudyError, match=r"does not hold: it holds at the bottom, 20 mV \(gain 2.0000\)"):
        study.lowest_supply(reading, study.reaches_unity, 0.02, 0.5, 1e-3, "stand-in", study.show_reading)


def test_a_bracket_upside_down_fails():
    with pytest.raises(StudyError, match="cannot be searched"):
        study.lowest_supply(lambda vdd: vdd, bool, 0.5, 0.03, 5e-3, "stand-in")


# SLOPE READING

def test_slope_of_a_curved_transfer_is_read_at_the_crossing(tmp_path):
    # tanh through VDD/2 at 40 mV, its slope there VDD / (2 width)
    width = 0.02

    def curve(x):
        return VDD / 2 * (1 - math.tanh((x - 0.04) / width))

    reading = study.read_gain(write_ramp(tmp_path / "ramp.dat", curve), VDD, "stand-in")
    assert reading.gain == pytest.approx(VDD / (2 * width), rel=0.01)
    assert reading.level == pytest.approx(0.04, abs=1e-6)
    assert not reading.snap


@pytest.mark.parametrize("up_level, up_gain, down_level, down_gain", [(0.045, 2.0, 0.030, 5.0),
                                                                      (0.030, 5.0, 0.045, 2.0)])
def test_the_up_ramp_is_read(tmp_path, up_level, up_gain, down_level, down_gain):
    path = write_ramp(tmp_path / "ramp.dat", line(up_level, up_gain), line(down_level, down_gain))
    reading = study.read_gain(path, VDD, "stand-in")
    assert reading.gain == pytest.approx(up_gain, rel=1e-6) and reading.level == pytest.approx(up_level, abs=1e-6)


def test_a_rise_through_vdd_2_is_not_the_crossing(tmp_path):
    # The output rises through VDD/2 at 10 mV and falls through it at 50 mV
    def curve(x):
        return min(VDD, 0.2 * VDD + 3 * x) if x < 0.03 else line(0.05, 1.5)(x)

    reading = study.read_gain(write_ramp(tmp_path / "ramp.dat", curve), VDD, "stand-in")
    assert reading.level == pytest.approx(0.05, abs=1e-6) and reading.gain == pytest.approx(1.5, rel=1e-6)


def test_the_first_fall_is_the_crossing(tmp_path):
    def curve(x):
        return line(0.02, 3.0)(x) if x < 0.035 else line(0.055, 0.8)(x)

    reading = study.read_gain(write_ramp(tmp_path / "ramp.dat", curve), VDD, "stand-in")
    assert reading.level == pytest.approx(0.02, abs=1e-6) and reading.gain == pytest.approx(3.0, rel=1e-6)


def test_the_window_is_5_percent_of_vdd(tmp_path):
    # Gain 1 within 5% of VDD of VDD/2, and 10 beyond, on both sides
    band = study.GAIN_WINDOW * VDD

    def curve(x):
        offset = x - 0.04
        if abs(offset) <= band:
            return VDD / 2 - offset
        return max(0.0, min(VDD, VDD / 2 - math.copysign(band + 10 * (abs(offset) - band), offset)))

    reading = study.read_gain(write_ramp(tmp_path / "ramp.dat", curve), VDD, "stand-in")
    assert reading.gain == pytest.approx(1.0, rel=0.01)
    assert reading.samples == pytest.approx(2 * band / (VDD / 1000), abs=2)


def test_a_snap_is_a_lower_bound(tmp_path):
    def curve(x):
        return VDD if x < 0.04 else 0.0

    reading = study.read_gain(write_ramp(tmp_path / "ramp.dat", curve), VDD, "stand-in")
    assert reading.snap and reading.gain == pytest.approx(VDD / (VDD / 1000)) and study.reaches_unity(reading)
    assert study.gain_text(reading) == "at least 1000, a snap"


def test_too_few_samples_without_a_snap_fails(tmp_path):
    # 7.1 mV input steps at a gain of 0.5 leave two samples in the window, and no jump across it
    path = write_ramp(tmp_path / "ramp.dat", line(0.04, 0.5), steps=10)
    with pytest.raises(StudyError, match=rf"stand-in: {path} holds 2 samples .* too few to fit a slope, and the "
                                         r"output does not snap"):
        study.read_gain(path, VDD, "stand-in")


def test_a_ramp_without_a_crossing_reads_no_crossing(tmp_path):
    # As the kit's inverter at 50 mV and tt: the output starts below VDD/2 and sinks
    path = write_ramp(tmp_path / "ramp.dat", lambda x: 0.0233 - 0.1 * x, vdd=0.05)
    reading = study.read_gain(path, 0.05, "stand-in")
    assert reading == Reading(None, None, 0, path)
    assert not study.reaches_unity(reading) and study.show_reading(reading) == "no crossing"


def test_a_missing_ramp_fails(tmp_path):
    with pytest.raises(BenchError, match=f"stand-in: no sweep file {tmp_path / 'absent.dat'}"):
        study.read_gain(tmp_path / "absent.dat", VDD, "stand-in")


def test_a_garbled_ramp_fails():
    path = CASES / "low_supply_garbled.dat"
    with pytest.raises(BenchError, match=rf"stand-in: line 4 of {path} is not three numbers"):
        study.read_gain(path, VDD, "stand-in")


def test_a_ramp_cut_short_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", line(0.04, 2.0))
    path.write_text("\n".join(path.read_text().splitlines()[:800]) + "\n")
    with pytest.raises(BenchError, match=f"stand-in: the input runs .* not from 0 up to VDD"):
        study.read_gain(path, VDD, "stand-in")


# SECOND METHOD

@pytest.mark.parametrize("ramp_gain, misses", [(1.0999, 0), (1.1001, 1), (0.9001, 0), (0.8999, 1)])
def test_gain_limit_of_10_percent(ramp_gain, misses):
    assert len(study.gain_misses(ramp_gain, 1.0)) == misses


@pytest.mark.parametrize("ramp_gain, small_signal_gain", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, -1.0)])
def test_gains_that_cannot_be_compared_miss(ramp_gain, small_signal_gain):
    assert "cannot compare" in study.gain_misses(ramp_gain, small_signal_gain)[0]


@pytest.mark.parametrize("output, misses", [(0.0355 + 0.00354, 0), (0.0355 + 0.00356, 1), (0.0355 - 0.00356, 1)])
def test_operating_point_outside_the_window_misses(output, misses):
    point = study.SecondMethod("st_inv_1", "tt_025C_0v50", 0.071, 0.0405, output, 1.01, 1.02)
    assert len(study.second_misses(point)) == misses


# REPORT

def test_corner_at_a_supply():
    corner = study.at_supply("ss_025C_0v50", 0.071)
    assert corner == spice.Corner("ss_025C_71mV", "ss", 0.071, 25, (("vddh", 1.8),))


def finished(second=None, failures=None):
    searches = {}
    for cell in study.CELLS:
        for name in study.CORNERS:
            low = Reading(0.98, 0.04, 100, Path("ramp.dat"))
            searches[cell, name, "gain"] = Search(0.071, 0.070, {0.071: Reading(1.01, 0.04, 99, Path("ramp.dat")),
                                                                 0.070: low})
            if cell in study.HYSTERETIC:
                searches[cell, name, "hysteresis"] = Search(0.15, 0.145, {0.15: Trips(0.0855, 0.0842),
                                                                          0.145: Trips(0.0826, 0.0819)})
                searches[cell, name, "slower"] = Search(0.155, 0.15, {0.155: Trips(0.0885, 0.0874),
                                                                      0.15: Trips(0.0853, 0.0846)})
    for task in failures or {}:
        searches.pop(task, None)
    return study.Study(searches, failures or {}, second, 9.0, 2)


POINT = study.SecondMethod("st_inv_1", "tt_025C_0v50", 0.071, 0.0405, 0.0355, 1.0148, 1.0194)


def test_table_of_a_clean_study():
    found = finished(POINT)
    lines = study.table(found)
    assert lines[2] == "| st_inv_1 | tt_025C_0v50 | 150 | 1.30 | 0.700 at 145 mV | 155 | 71 | 1.0100 | 0.9800 at 70 mV |"
    assert lines[4].startswith("| sky130_fd_sc_hd__inv_1 | tt_025C_0v50 | not searched |")
    assert study.problems(found) == []


def test_failures_and_misses_are_problems():
    failures = {("sky130_fd_sc_hd__inv_1", "ss_025C_0v50", "gain"): "the bracket 20 to 500 mV does not hold"}
    found = finished(study.SecondMethod("st_inv_1", "tt_025C_0v50", 0.071, 0.0405, 0.0355, 1.2, 1.0), failures)
    assert study.table(found)[5].endswith("| failed | failed | failed |")
    assert study.problems(found) == [
        "sky130_fd_sc_hd__inv_1 at ss_025C_0v50, gain: the bracket 20 to 500 mV does not hold",
        "gain: the ramp's 1.2000 lies +20.0% from the small-signal 1.0000 (limit 10%)"]


def test_a_second_method_that_did_not_run_is_a_problem():
    assert study.problems(finished()) == ["st_inv_1 at tt_025C_0v50: the second method did not run"]
    failures = {("st_inv_1", "tt_025C_0v50", "second method"): "no crossing"}
    assert study.problems(finished(failures=failures)) == ["st_inv_1 at tt_025C_0v50, second method: no crossing"]


def test_main_exits_with_the_problems(monkeypatch, capsys, tmp_path):
    failures = {("st_inv_1", "ss_025C_0v50", "hysteresis"): "ngspice is not on PATH"}
    monkeypatch.setattr(study, "measure", lambda work, jobs: finished(POINT, failures))
    with pytest.raises(SystemExit, match="st_inv_1 at ss_025C_0v50, hysteresis: ngspice is not on PATH"):
        study.main(["--work", str(tmp_path), "--jobs", "2"])
    assert "| st_inv_1 | ss_025C_0v50 | failed | failed | failed | 155 | 71 |" in capsys.readouterr().out


def test_main_passes_a_clean_study(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(study, "measure", lambda work, jobs: finished(POINT))
    study.main(["--work", str(tmp_path)])
    out = capsys.readouterr().out
    assert "| slope of the up ramp, output within VDD/2 +- 5% of VDD | 1.0148 |" in out
    assert "| .op then .ac at 1 Hz, output at 35.500 mV | 1.0194 |" in out


# NGSPICE AT ONE POINT

def test_extracted_st_inv_1_at_tt(simulator):
    dut = study.dc_runs.dut("st_inv_1")
    above, below = (bench.Trips(*spice.trip_points(simulator, f"tt_{vdd}", study.at_supply("tt_025C_0v50", vdd), dut))
                    for vdd in (0.3, 0.05))
    assert study.has_hysteresis(above) and above.hysteresis > 0.01
    assert not study.has_hysteresis(below)

    reading = study.gain_ramp(simulator, "st_inv_1", study.at_supply("tt_025C_0v50", 0.05))
    assert 0.3 < reading.gain < 0.7 and not study.reaches_unity(reading)
    assert reading.level == pytest.approx(below.plus, abs=1e-4)
