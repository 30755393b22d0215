from pathlib import Path

import pytest

from stcells import circuits, dc_runs, spice

ROOT = Path(__file__).resolve().parents[1]
TT = spice.CORNERS["tt_025C_0v50"]
FIGURES = {"snm_keep0_mv": 290.0, "snm_keep1_mv": 290.0}

# ngspice's lines for a flip measure that found no crossing
NEVER_FLIPS = """Error: measure  flip  when(WHEN) : out of interval
 .meas tran flip when v(y0)=    2.500000000000000e-01     rise=1 failed!
start               =  0.000000e+00
"""


# LIMIT

@pytest.mark.parametrize("key", sorted(dc_runs.KEEPS))
@pytest.mark.parametrize("shift, misses", [(9.99, 0), (-9.99, 0), (10.01, 1), (-10.01, 1)])
def test_loop_limit_on_each_keep_margin(key, shift, misses):
    loop = dict(FIGURES, **{key: FIGURES[key] + shift})
    found = dc_runs.loop_misses(FIGURES, loop)
    assert len(found) == misses and all(line.startswith(key) for line in found)


# READING THE FLIP

@pytest.mark.parametrize("offset, held", [(-1e-6, 289), (1e-6, 290)])
def test_level_held_either_side_of_a_step(offset, held):
    # 291 mV is reached on the step at 291 holds, so a flip just after it leaves 290 mV as the last level held
    boundary, level = dc_runs.staircase(291)[-2]
    assert level == pytest.approx(0.290)
    flip = boundary + offset
    assert 1e3 * dc_runs.held_level(flip, "case") == pytest.approx(held)


def test_flip_before_the_first_step_fails():
    with pytest.raises(spice.SpiceError, match="case: the loop flips .* before the noise first steps up"):
        dc_runs.held_level(0.5 * dc_runs.NOISE_HOLD, "case")


def test_loop_that_never_flips_names_the_cell_and_the_held_state():
    with pytest.raises(spice.SpiceError, match="st_inv_1 holding 0: the loop never flips, .* up to 500 mV"):
        dc_runs.read_flip(NEVER_FLIPS, "st_inv_1 holding 0", 0.5)


@pytest.mark.parametrize("log, message", [("start = 0\n", "no measure flip"),
                                          ("flip = 5.8x-01\n", "measure flip is not a number"),
                                          ("flip = nan\n", "no measure flip")])
def test_missing_or_garbled_flip_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        dc_runs.read_flip(log, "st_inv_1 holding 1", 0.5)


def test_flip_read_from_the_log():
    assert dc_runs.read_flip("flip                =   5.82476e-01\n", "case", 0.5) == pytest.approx(0.582476)


# THE LOOP'S DECK

@pytest.mark.parametrize("held, holder, other", [(0, "-1", "1"), (1, "1", "-1")])
def test_noise_moves_each_input_towards_its_switch(held, holder, other):
    # With the other stage's sense wrong the schematic still reads keep 0 at 300 mV, inside the limit, so the
    # senses are held here and not by the bench alone
    body = dc_runs.loop_body("st_inv_1", "st_inv_1.spice", held, -1 if held == 0 else 1, levels=3)
    assert f"e0 a0 y1 s 0 {holder}\n" in body and f"e1 a1 y0 s 0 {other}\n" in body


# THE LOOP ON THE SCHEMATIC

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    for name in ("st_inv_1", "ls_lh_1"):
        cell = circuits.load_cell(name, ROOT)
        (folder / f"{name}.spice").write_text(spice.subcircuit(cell, circuits.load_sizes(ROOT)))
    return folder


def test_loop_keeps_0_as_the_bench_reads_it(schematic):
    figures, _ = dc_runs.run_bench("st_inv_1", TT, schematic / "bench", netlists=schematic, search=False)
    keep = dc_runs.loop_keep("st_inv_1", TT, schematic / "keep0", 0, netlists=schematic)
    assert keep == pytest.approx(figures["snm_keep0_mv"], abs=dc_runs.LOOP_LIMIT)


def test_loop_with_the_noise_senses_swapped_never_flips(schematic):
    # Each input is pushed away from its switching point, so the loop holds to the top of the staircase
    with pytest.raises(spice.SpiceError, match="st_inv_1 holding 0: the loop never flips"):
        dc_runs.loop_keep("st_inv_1", TT, schematic / "swapped", 0, noise=1, netlists=schematic)
