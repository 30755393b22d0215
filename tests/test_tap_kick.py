import pytest

from stcells import spice, tap_kick
from stcells.tap_kick import Edge

HEADER = " time              v(r3)             v(a)              i(va)\n"


def wave(*rows):
    return HEADER + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)


def found(**changes):
    """Measures of one run whose n1 falls from 100 to 200 us and rises from 600 to 700 us."""
    values = {"t_hi_fall": 100e-6, "t_lo_fall": 200e-6, "t_lo_rise": 600e-6, "t_hi_rise": 700e-6,
              "r3_end_fall": 0.249, "r3_end_rise": 0.001}
    return values | changes


ROWS = [[1e-6 * time, volts, volts, 0.0] for time, volts in
        ((0, 0.0), (100, 0.20), (150, 0.25), (200, 0.24), (500, 0.25), (600, 0.05), (650, 0.02), (700, 0.03),
         (1000, 0.0))]


# SIGN OF A STEP

@pytest.mark.parametrize("before, after, rising, step", [
    (0.240, 0.230, True, 10.0),  # a rising node pulled down
    (0.230, 0.240, True, -10.0),  # a rising node still rising
    (0.030, 0.040, False, 10.0),  # a falling node pushed up
    (0.040, 0.030, False, -10.0),
])
def test_step_is_positive_against_the_nodes_own_edge(before, after, rising, step):
    assert tap_kick.against(before, after, rising) == pytest.approx(step)


# PUSH-BACK

@pytest.mark.parametrize("points, rising, move, start, end", [
    # the larger turn comes second, then first
    ([(0, 0.0), (1, 0.10), (2, 0.09), (3, 0.20), (4, 0.15), (5, 0.25)], True, 50.0, 3, 4),
    ([(0, 0.0), (1, 0.20), (2, 0.15), (3, 0.22), (4, 0.21), (5, 0.25)], True, 50.0, 1, 2),
    # a falling node: the lowest point before the turn, not the last one
    ([(0, 0.25), (1, 0.05), (2, 0.08), (3, 0.06), (4, 0.07), (5, 0.0)], False, 30.0, 1, 2),
    ([(0, 0.25), (1, 0.05), (2, 0.06), (3, 0.02), (4, 0.06), (5, 0.0)], False, 40.0, 3, 4),
])
def test_greatest_turn_against_the_edge(points, rising, move, start, end):
    assert tap_kick.pushed_back(points, rising) == (pytest.approx(move), start, end)


@pytest.mark.parametrize("rising, points", [(True, [(0, 0.0), (1, 0.1), (2, 0.2)]),
                                            (False, [(0, 0.2), (1, 0.1), (2, 0.0)])])
def test_a_node_that_never_turns_back_reads_zero(rising, points):
    assert tap_kick.pushed_back(points, rising)[0] == 0


# READING A RUN

def test_edges_of_a_run():
    fall, rise = tap_kick.edges("A on r3", found(), tap_kick.read_wave(wave(*ROWS), "case"), 0.25)
    assert (fall.edge, fall.rising, rise.edge, rise.rising) == ("fall", True, "rise", False)
    assert fall.r3_back == pytest.approx(10.0) and (fall.back_from, fall.back_to) == pytest.approx((150e-6, 200e-6))
    assert rise.r3_back == pytest.approx(10.0) and (rise.back_from, rise.back_to) == pytest.approx((650e-6, 700e-6))


@pytest.mark.parametrize("name", ["t_hi_fall", "t_lo_rise"])
def test_edge_crossings_out_of_order_fail(name):
    changes = {"t_hi_fall": 300e-6} if name == "t_hi_fall" else {"t_lo_rise": 800e-6}
    with pytest.raises(spice.SpiceError, match="A on r3: n1's .* out of order"):
        tap_kick.edges("A on r3", found(**changes), tap_kick.read_wave(wave(*ROWS), "case"), 0.25)


@pytest.mark.parametrize("name, value", [("r3_end_fall", 0.237), ("r3_end_rise", 0.013)])
def test_r3_that_has_not_settled_fails(name, value):
    with pytest.raises(spice.SpiceError, match="buffered: r3 ends the"):
        tap_kick.edges("buffered", found(**{name: value}), tap_kick.read_wave(wave(*ROWS), "case"), 0.25)


@pytest.mark.parametrize("name, value", [("r3_end_fall", 0.238), ("r3_end_rise", 0.012)])
def test_r3_just_within_its_rail_passes(name, value):
    assert len(tap_kick.edges("buffered", found(**{name: value}), tap_kick.read_wave(wave(*ROWS), "case"), 0.25)) == 2


def test_missing_measure_fails():
    log = "\n".join(f"{name} = 1e-6" for name in tap_kick.NEEDS if name != "t_lo_rise")
    with pytest.raises(spice.SpiceError, match="no measure t_lo_rise"):
        spice.measures(log, tap_kick.NEEDS, "case")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" time v(r3) v(a)\n 0 0 0\n 1 0 0\n", "header"),
    (HEADER + " 0 0 0 0\n 1e-6 0.1 0.1\n", "line 3 .* garbled"),
    (HEADER + " 0 0 0 0\n 1e-6 0.1 nan 0\n", "line 3 .* garbled"),
    (HEADER + " 0 0 0 0\n 1e-6 0.1-0.2 0 0\n", "line 3 .* garbled"),
    (HEADER + " 0 0 0 0\n", "1 rows"),
    (HEADER + " 0 0 0 0\n 0 0.1 0 0\n", "1 rows"),
    (HEADER + " 1e-6 0 0 0\n 0 0 0 0\n", "time runs back at line 3"),
])
def test_garbled_waveform_fails(text, message):
    with pytest.raises(spice.SpiceError, match=f"case: .*{message}"):
        tap_kick.read_wave(text, "case")


def test_a_repeated_time_keeps_its_last_row():
    rows = tap_kick.read_wave(HEADER + " 0 0 0 0\n 1e-6 0.1 0 0\n 1e-6 0.2 0 0\n 2e-6 0.3 0 0\n", "case")
    assert [row[:2] for row in rows] == [[0, 0], [1e-6, 0.2], [2e-6, 0.3]]


# SECOND METHOD

def test_charge_of_a_trapezoid():
    assert tap_kick.charge([(0, 0.0), (1e-6, 2e-12), (3e-6, 2e-12)]) == pytest.approx(5e-18)


def test_injection_carries_the_charge_while_r3_is_pushed_back():
    rows = [[1e-6 * time, 0.2, 0.2, current] for time, current in ((0, 0.0), (10, 20e-12), (30, 20e-12), (40, 0.0))]
    edge = Edge("A on r3", "fall", 0, 40e-6, 3.0, 10e-6, 30e-6, 3.0)
    start, end, current = tap_kick.injection(edge, rows)
    assert (start, end, current) == pytest.approx((10e-6, 30e-6, 20e-12))


def test_no_push_back_leaves_nothing_to_inject():
    edge = Edge("A on r3", "fall", 0, 40e-6, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(spice.SpiceError, match="never pushed back"):
        tap_kick.injection(edge, [[0, 0, 0, 0], [1e-6, 0, 0, 0]])


@pytest.mark.parametrize("injected, misses", [(12.49, 0), (12.51, 1), (7.51, 0), (7.49, 1), (-10.0, 1)])
def test_second_method_limit(injected, misses):
    assert len(tap_kick.second_misses(10.0, injected)) == misses


@pytest.mark.parametrize("ours, injected", [(0.0, 1.0), (float("nan"), 1.0), (10.0, float("inf"))])
def test_second_method_that_cannot_compare_fails(ours, injected):
    assert tap_kick.second_misses(ours, injected) == [
        f"second method: cannot compare n1's push-back of {ours} mV with the injected charge's {injected} mV"]
