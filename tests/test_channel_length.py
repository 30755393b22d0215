import math
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from stcells import sizing, spice, tech
from stcells.circuits import devices, load_cell
from stcells.studies import channel_length as study

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = load_cell("st_inv_1", ROOT)
NAMES = [device.name for device in devices(CELL)]
PLANNING = study.single_fingers(0.18, dict.fromkeys(NAMES, 0.42))  # the architecture's planning point
TT = study.TT
LIMITS = study.bounds(CELL)


@pytest.fixture
def simulator(tmp_path):
    with spice.Simulator(tmp_path / "runs", jobs=2) as simulator:
        yield simulator


def synthetic(centre, hysteresis=lambda widths: 0.12):
    """A measure that records every size it is asked for. centre and hysteresis take {device: um}."""
    asked = []

    def measure(widths):
        asked.append(dict(widths))
        half = hysteresis(widths) / 2
        return centre(widths) + half, centre(widths) - half

    return measure, asked


def drawable(widths):
    """One finger on the 0.01 um grid, from 0.42 um to the template's 0.51 um (nfet) or 1.00 um (pfet)."""
    for name, width in widths.items():
        widest = 0.51 if name.startswith("N") else 1.00
        if not (0.42 <= width <= widest and width == round(width, 2)):
            return False
    return True


def candidate(error_mv, hysteresis_mv):
    centre = 0.25 + error_mv / 1e3
    half = hysteresis_mv / 2e3
    return sizing.Candidate((), (("A", centre + half, centre - half),), 0.25)


# CENTRING SEARCH

def test_limits_are_the_template_fingers():
    for name, (low, high) in LIMITS.items():
        assert low == 42
        assert high == (51 if name.startswith("N") else 100)


def test_centre_error_of_10_mv_is_centred():
    # Nothing but P2 moves the centre, which reaches 260 mV only at the pfet finger limit
    measure, asked = synthetic(lambda widths: 0.26 + 0.05 * (1.0 - widths["P2"]))
    found = study.centre(measure, LIMITS, 0.25)
    assert dict(found.best.widths)["P2"] == 1.0
    assert found.best.error == pytest.approx(0.010)
    assert found.best.centred
    assert all(map(drawable, asked))


def test_centre_error_just_over_10_mv_misses():
    measure, asked = synthetic(lambda widths: 0.26001 + 0.05 * (1.0 - widths["P2"]))
    found = study.centre(measure, LIMITS, 0.25)
    assert dict(found.best.widths)["P2"] == 1.0
    assert not found.best.centred
    assert all(map(drawable, asked))


def test_search_stops_at_every_finger_limit():
    # Every device pulls the centre down as it widens and the target is out of reach, so each goes to its limit
    measure, asked = synthetic(lambda widths: 0.40 - 0.01 * sum(widths.values()))
    found = study.centre(measure, LIMITS, 0.25)
    assert dict(found.best.widths) == {name: high / 100 for name, (_, high) in LIMITS.items()}
    assert all(map(drawable, asked))
    proposed = {width for widths in asked for width in widths.values()}
    assert {0.42, 0.51, 1.0} <= proposed
    assert not proposed & {0.41, 0.52, 1.01}


def test_search_on_a_rough_model_proposes_only_drawable_sizes():
    # P2 centres near 0.75 um under ripples from every width, so the search moves widths both ways
    def centre(widths):
        ripples = sum(0.004 * math.sin(90 * width + index) for index, width in enumerate(widths.values()))
        return 0.25 + 0.1 * (0.75 - widths["P2"]) + ripples

    measure, asked = synthetic(centre)
    found = study.centre(measure, LIMITS, 0.25)
    assert len(asked) == found.tried > 30
    assert all(map(drawable, asked))
    assert len(asked) == len({tuple(widths.values()) for widths in asked})
    chosen = dict(found.best.widths)["P2"]
    assert min(widths["P2"] for widths in asked) < chosen < max(widths["P2"] for widths in asked)


def test_off_grid_optimum_is_never_proposed():
    measure, asked = synthetic(lambda widths: 0.25 + 0.5 * (0.655 - widths["P2"]),
                               lambda widths: 0.1 + 0.01 * widths["P2"])
    found = study.centre(measure, LIMITS, 0.25)
    assert all(map(drawable, asked))
    assert 0.655 not in {widths["P2"] for widths in asked}
    assert dict(found.best.widths)["P2"] == 0.66  # 0.65 is as near, with less hysteresis


def test_neighbours_are_clamped_to_the_limits():
    limits = list(LIMITS.values())
    for point in (tuple(low for low, _ in limits), tuple(high for _, high in limits), (43, 50, 42, 99, 43, 58)):
        for step in study.STEPS:
            for move in sizing.neighbours(point, step, limits):
                assert all(low <= units <= high for units, (low, high) in zip(move, limits))


def test_search_stops_at_its_count():
    measure, asked = synthetic(lambda widths: 0.25 + sum(0.01 * math.sin(60 * width) for width in widths.values()))
    found = study.centre(measure, LIMITS, 0.25, budget=20)
    assert found.stopped and found.tried == len(asked) <= 20


@pytest.mark.parametrize("better, worse", [
    (candidate(3, 100), candidate(5, 100)),  # the nearer centre
    (candidate(-3, 100), candidate(5, 100)),
    (candidate(2, 120), candidate(2, 100)),  # as near, wider hysteresis
    (candidate(9, 90), candidate(1, 70)),  # only one keeps 80 mV of hysteresis
    (candidate(10, 90), candidate(10.01, 200)),  # only one is centred
    (candidate(15, 90), candidate(12, 70)),  # neither centred: the one with hysteresis to spare
])
def test_best_candidate_in_either_order(better, worse):
    assert study.best([better, worse]) is better
    assert study.best([worse, better]) is better


def test_least_hysteresis_in_either_order():
    wide, narrow = (0.33, 0.20), (0.31, 0.22)
    assert study.least_hysteresis({1: wide, 2: narrow}) == (2, pytest.approx(0.09))
    assert study.least_hysteresis({2: narrow, 1: wide}) == (2, pytest.approx(0.09))
    assert study.least_hysteresis({1: narrow, 2: wide}) == (1, pytest.approx(0.09))


# FAILURES

def test_missing_measure_line_fails():
    log = (CASES / "channel_length_missing_measure.txt").read_text()
    with pytest.raises(spice.SpiceError, match="deck.sp: no measure vt_down"):
        spice.measures(log, ("vt_up", "vt_down"), "deck.sp")


def test_garbled_number_fails():
    log = (CASES / "channel_length_garbled.txt").read_text()
    with pytest.raises(spice.SpiceError, match="measure vt_down is not a number"):
        spice.measures(log, ("vt_up", "vt_down"), "deck.sp")


def test_failed_measure_fails():
    log = (CASES / "channel_length_failed_measure.txt").read_text()
    assert spice.measures(log, ("vt_up",), "deck.sp")["vt_up"] == pytest.approx(0.3134453)
    with pytest.raises(spice.SpiceError, match="measure vt_down failed"):
        spice.measures(log, ("vt_up", "vt_down"), "deck.sp")


def test_corners_come_from_the_specification():
    assert spice.CORNERS["ss_025C_0v50"] == spice.Corner("ss_025C_0v50", "ss", 0.5, 25, (("vddh", 1.8),))
    assert set(spice.CORNERS) == {"tt_025C_1v80", "ss_100C_1v60", "tt_025C_0v50", "ss_025C_0v50"}


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the corners"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "lacks a name, process, vdd or temp"),
    ('[[corner]\nname = "tt"\n', "cannot read the corners"),
    ('kind = "cells"\n', "holds no \\[\\[corner\\]\\]"),
])
def test_missing_or_garbled_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.load_corners(path)


def test_synthetic_output_that_never_crosses_fails(simulator):
    dut = f"vy y 0 pwl(0 0.5 {spice.RAMP} 0.26 {2 * spice.RAMP} 0.45)\n"  # dips towards VDD/2 without reaching it
    with pytest.raises(spice.SpiceError, match=r"deck.sp: measure vt_up failed"):
        spice.trip_points(simulator, "no_crossing", TT, dut)


def test_real_output_that_never_crosses_fails(simulator):
    # A 10 kOhm pull-up holds Y far above VDD/2, so st_inv_1 cannot pull it down
    dut = study.dut(CELL, PLANNING) + "rpull y vpwr 10k\n"
    with pytest.raises(spice.SpiceError, match=r"deck.sp: measure vt_up failed"):
        spice.trip_points(simulator, "held_high", TT, dut)


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="parameters_fet_tt.spice is missing"):
        spice.header(TT)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.header(TT)


def test_missing_include_fails(simulator, tmp_path):
    body = spice.ramp_body(f".include {tmp_path / 'absent.spice'}\n" + study.instance("xdut", "a", "y"))
    with pytest.raises(spice.SpiceError, match=r"deck.sp: ngspice reported .*absent.spice"):
        simulator.run("missing_include", spice.deck("missing include", TT, body), needs=("vt_up",))


def test_ngspice_error_line_fails(simulator):
    body = spice.ramp_body(study.dut(CELL, PLANNING)).replace("{vdd/2}", "{vdd_half}")
    with pytest.raises(spice.SpiceError, match="(?i)undefined parameter"):
        simulator.run("undefined", spice.deck("undefined parameter", TT, body), needs=("vt_up",))


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "stdbuf").symlink_to(shutil.which("stdbuf"))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(spice.deck("any", TT, "vx x 0 1\n.op\n"), tmp_path / "run")


def test_time_out_fails(tmp_path):
    body = spice.ramp_body(study.dut(CELL, PLANNING), ramp=1.0).replace(".tran 0.001", ".tran 1e-09")
    with pytest.raises(spice.SpiceError, match="deck.sp: ngspice timed out after 1 s"):
        spice.run(spice.deck("slow", TT, body), tmp_path / "run", ("vt_up",), timeout=1)


def test_unknown_subcircuit_fails(simulator):
    with pytest.raises(spice.SpiceError, match="deck.sp: ngspice reported"):
        simulator.run("bad_card", spice.deck("bad card", TT, "x1 a b no_such_subcircuit\n.op\n"))


# MISMATCH

def test_mismatch_spread_of_one_device(tmp_path):
    # A diode-connected nfet at a constant weak-inversion current moves its VGS by its threshold shift.
    # Each session carries eight of them, and the spread of one position over the sessions is what a sample
    # sees; pooled over 8 x 29 degrees of freedom its relative sampling error is about 5 %.
    width, length, count = 0.42, 0.18, 8
    models = spice.model_folder() / "models_global.spice"
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03" in models.read_text()
    expected = 5.456e-3 / math.sqrt(width * length)

    lines = [f"i{k} 0 g{k} 1n\nxm{k} g{k} g{k} 0 0 {tech.NFET} w={width} l={length}" for k in range(count)]
    lines += [".tran 1n 10n"] + [f".meas tran g{k} find v(g{k}) at=5n" for k in range(count)]
    body, names = "\n".join(lines) + "\n", [f"g{k}" for k in range(count)]
    with spice.Simulator(tmp_path / "runs", jobs=2) as sim:
        nominal = sim.run("nominal", spice.deck("diodes", TT, body), names)
        drawn = sim.map(lambda seed: sim.run(f"sample{seed}", spice.deck("diodes", TT, body, seed), names),
                        study.seeds(study.SAMPLES))

    assert len({nominal[name] for name in names}) == 1
    spread = math.sqrt(statistics.mean(statistics.variance([sample[name] for sample in drawn]) for name in names))
    assert spread == pytest.approx(expected, rel=0.2)
    shifts = [sample[name] - nominal[name] for sample in drawn for name in names]
    assert abs(statistics.mean(shifts)) < 3 * expected / math.sqrt(len(shifts))


def test_mismatch_seed_is_required_to_be_a_sample():
    for seed in (0, -1, 1.5):
        with pytest.raises(spice.SpiceError, match="mismatch seed"):
            spice.header(TT, seed)
    assert ".param MC_MM_SWITCH=1" in spice.header(TT, 7) and ".option seed=7" in spice.header(TT, 7)
    assert ".param MC_MM_SWITCH=0" in spice.header(TT)


# SECOND METHODS

def dc_sweeps(simulator, name, dut, init, step=0.0001):
    half = TT.vdd / 2
    body = f"""{dut}vpwr vpwr 0 {TT.vdd}
.control
dc va 0 {TT.vdd} {step}
meas dc dc_up find v(a) when v(y)={half} fall=1
dc va {TT.vdd} 0 -{step}
meas dc dc_down find v(a) when v(y)={half} rise=1
.endc
va a 0 0
"""
    found = simulator.run(name, spice.deck(name, TT, body), ("dc_up", "dc_down"), init=init)
    return found["dc_up"], found["dc_down"]


def test_trip_points_against_slower_ramp_and_plain_dc_sweep(simulator):
    dut = study.dut(CELL, PLANNING)
    up, down = spice.trip_points(simulator, "ramp", TT, dut)
    slow_up, slow_down = spice.trip_points(simulator, "slow_ramp", TT, dut, ramp=10 * spice.RAMP)
    plain = tuple(line for line in spice.INIT if "ngbehavior" not in line)
    dc_up, dc_down = dc_sweeps(simulator, "dc", dut, plain)

    assert up - down > 0.08
    for value, check in ((up, slow_up), (down, slow_down), (up, dc_up), (down, dc_down)):
        assert value == pytest.approx(check, abs=1e-3)


def test_dc_sweep_under_hsa_loses_the_branch(simulator):
    # Why the trip points come from a ramp: the up sweep switches where the down sweep does.
    # Under hsa the sweep keeps restarting with gmin stepping, so it is coarse to stay short.
    dut = study.dut(CELL, PLANNING)
    dc_up, dc_down = dc_sweeps(simulator, "dc_hsa", dut, spice.INIT, step=0.002)
    up, down = spice.trip_points(simulator, "ramp", TT, dut)
    assert dc_up == pytest.approx(down, abs=3e-3) and dc_down == pytest.approx(down, abs=3e-3)


def test_fo1_delays_against_a_ring(simulator):
    subcircuit = spice.subcircuit(CELL, PLANNING)
    rise, fall = study.fo1_delays(simulator, "fo1", TT, subcircuit)

    # Three stages, started from inconsistent initial levels
    count = range(3, 9)
    lines = [study.instance(f"x{k}", f"n{(k + 1) % 3 + 1}", f"n{k}") for k in (1, 2, 3)]
    lines += [f"vpwr vpwr 0 {TT.vdd}", ".ic v(n1)=0.5 v(n2)=0", ".tran 1n 20u"]
    for node in ("n1", "n2"):
        for edge in ("rise", "fall"):
            lines += [f".meas tran {node}_{edge}_{k} when v({node})={TT.vdd / 2} {edge}={k}" for k in count]
    found = simulator.run("ring", spice.deck("ring", TT, subcircuit + "\n".join(lines) + "\n"),
                          [f"{node}_{edge}_{k}" for node in ("n1", "n2") for edge in ("rise", "fall") for k in count])

    def times(node, edge):
        return [found[f"{node}_{edge}_{k}"] for k in count]

    def after(start, ends):
        return min(end for end in ends if end > start) - start

    ring_rise = statistics.mean(after(start, times("n2", "rise")) for start in times("n1", "fall")[:-1])
    ring_fall = statistics.mean(after(start, times("n2", "fall")) for start in times("n1", "rise")[:-1])
    periods = times("n1", "rise")
    period = (periods[-1] - periods[0]) / (len(periods) - 1)

    assert rise == pytest.approx(ring_rise, rel=0.05)
    assert fall == pytest.approx(ring_fall, rel=0.05)
    assert (rise + fall) / 2 == pytest.approx(period / 6, rel=0.05)


def test_width_in_sites_at_the_planning_point():
    widths = dict.fromkeys(NAMES, 0.42)
    assert study.sites(ROOT, 0.18, widths) == 5
    with pytest.raises(study.StudyError, match="at L = 0.18 um: st_inv_1: .* a width step needs"):
        study.sites(ROOT, 0.18, dict(widths, N1_A=0.51))


# ONE REDUCED POINT OF THE STUDY

def test_study_at_one_length(tmp_path):
    out = tmp_path / "channel_length.md"
    done = subprocess.run([sys.executable, "-m", "stcells.studies.channel_length", "--lengths", "0.18", "--samples", "3",
                           "--jobs", "2", "--out", str(out), "--work", str(tmp_path / "work")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith("Generated by `python -m stcells.studies.channel_length`")

    rows = [line for line in text.splitlines() if line.startswith("| 0.18 |")]
    assert len(rows) == 1
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    widths = [float(width) for width in (cells[1] + ", " + cells[2]).split(", ")]
    assert drawable(dict(zip(NAMES, widths)))
    centre, error = float(cells[3]), float(cells[4])
    up, down, hysteresis = map(float, cells[6:9])
    assert cells[5] == "yes" and abs(error) <= 10
    assert centre == pytest.approx((up + down) / 2, abs=0.1) and error == pytest.approx(centre - 250, abs=0.1)
    assert hysteresis == pytest.approx(up - down, abs=0.1) and hysteresis >= 80
    ss_up, ss_down, ss_hysteresis = map(float, cells[9:12])
    assert ss_hysteresis == pytest.approx(ss_up - ss_down, abs=0.1)
    assert 0 < float(cells[13]) < 50 and 0 < float(cells[14]) < 50
    assert cells[15].endswith(")") and float(cells[15].split()[0]) > 0
    assert cells[16] == "5"
    assert float(cells[17]) > 0 and float(cells[18]) > 0
    assert "| ngspice | ngspice-" in text and "| commit | " in text and "--samples 3" in text

    # The committed table's row at this length, but for its mismatch columns, comes out again
    committed = [line for line in (ROOT / "doc" / "channel_length.md").read_text().splitlines()
                 if line.startswith("| 0.18 |")]
    assert len(committed) == 1
    table = [cell.strip() for cell in committed[0].strip("|").split("|")]
    assert cells[:3] + cells[5:6] + cells[16:17] == table[:3] + table[5:6] + table[16:17]
    for index in (3, 6, 7, 9, 10):
        assert float(cells[index]) == pytest.approx(float(table[index]), abs=0.5), header_of(text, index)
    for index in (17, 18):
        assert float(cells[index]) == pytest.approx(float(table[index]), rel=0.01), header_of(text, index)


def header_of(text, index):
    line = next(line for line in text.splitlines() if line.startswith("| L (um) |"))
    return [cell.strip() for cell in line.strip("|").split("|")][index]


def test_wider_p2_raises_the_down_going_trip_point_at_long_channels(simulator):
    # The sizing cannot assume that a wider P2 lowers VT-: at L = 0.25 um it raises it
    widths = dict.fromkeys(NAMES, 0.42)
    _, narrow = spice.trip_points(simulator, "p2_narrow", TT, study.dut(CELL, study.single_fingers(0.25, widths)))
    sizes = study.single_fingers(0.25, dict(widths, P2=1.0))
    _, wide = spice.trip_points(simulator, "p2_wide", TT, study.dut(CELL, sizes))
    assert wide > narrow + 0.010
