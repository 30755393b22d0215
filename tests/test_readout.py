import math

import pytest

from stcells import readout
from stcells.readout import Figures, ReadoutError


def square(period, cycles, high, start=0.0, points=40, delay=0.0):
    """A square wave with linear edges of a tenth of a period, low first."""
    samples = []
    for index in range(int(cycles * points) + 1):
        t = start + index * period / points
        phase = ((t - start - delay) / period) % 1 if t >= start + delay else 0.0
        if phase < 0.45:
            level = 0.0
        elif phase < 0.5:
            level = (phase - 0.45) / 0.05
        elif phase < 0.95:
            level = 1.0
        else:
            level = 1 - (phase - 0.95) / 0.05
        samples.append((t, high * level))
    return samples


# FREQUENCY READING

def test_frequency_of_a_stand_in_ring():
    points = square(3e-6, 40, 0.5)
    assert readout.plain_frequency(points, 0.5) == pytest.approx(1 / 3e-6, rel=1e-6)


def test_frequency_of_a_sine():
    points = [(index * 1e-8, 0.9 + 0.9 * math.sin(2 * math.pi * 1e6 * index * 1e-8)) for index in range(2001)]
    found = readout.rises(points, 0.9)
    assert readout.frequency(found) == pytest.approx(1e6, rel=1e-3)


def test_divider_against_ring():
    ring = square(1e-6, 200, 0.5, points=50)
    divider = square(16e-6, 12, 1.8, points=800, delay=5e-6)
    figures = readout.readout_figures(ring, divider, 0.5, 1.8)
    assert figures.ratio == pytest.approx(1, abs=1e-4)
    assert figures.edges == (16,) * readout.MEASURED


def test_divider_by_eight_is_a_miss():
    ring = square(1e-6, 200, 0.5, points=50)
    divider = square(8e-6, 24, 1.8, points=400)
    figures = readout.readout_figures(ring, divider, 0.5, 1.8)
    assert figures.ratio == pytest.approx(2, rel=1e-3)
    assert readout.ratio_miss(figures)


# 1% LIMIT

@pytest.mark.parametrize("ratio, misses", [(1.0099, False), (0.9901, False), (1.0101, True), (0.9899, True)])
def test_limit_in_both_directions(ratio, misses):
    figures = Figures(ring_hz=1.6e6, div_hz=1e5 * ratio)
    assert bool(readout.ratio_miss(figures)) is misses


def test_limit_fails_on_not_a_number():
    assert readout.ratio_miss(Figures(ring_hz=1.6e6, div_hz=float("nan")))


# WORST ROW

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [("near", Figures(1.6e6, 1.001e5)), ("far", Figures(1.6e6, 0.995e5))][::order]
    assert readout.worst(rows)[0] == "far"


def test_worst_of_nothing():
    with pytest.raises(ReadoutError):
        readout.worst([])


# MISSING OR GARBLED INPUT

def test_too_few_divider_periods():
    ring = square(1e-6, 60, 0.5)
    divider = square(16e-6, 3, 1.8, points=800)
    with pytest.raises(ReadoutError, match="div_out rises"):
        readout.readout_figures(ring, divider, 0.5, 1.8)


def test_divider_that_does_not_swing():
    ring = square(1e-6, 200, 0.5, points=50)
    divider = [(t, 0.8 + 0.3 * v / 1.8) for t, v in square(16e-6, 12, 1.8, points=800)]
    with pytest.raises(ReadoutError):
        readout.readout_figures(ring, divider, 0.5, 1.8)


def test_ring_that_stops():
    with pytest.raises(ReadoutError, match="rises"):
        readout.plain_frequency([(index * 1e-7, 0.25) for index in range(100)], 0.5)


def test_time_that_runs_back():
    with pytest.raises(ReadoutError, match="time does not increase"):
        readout.rises([(0.0, 0.0), (2e-6, 0.5), (1e-6, 0.0)], 0.25)


def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "readout.dat"
    path.write_text("0 0 0\n1e-9 0.1 nan\n")
    with pytest.raises(Exception, match="not three numbers"):
        readout.read_columns(path, "stand-in")


def test_missing_waveform_file(tmp_path):
    with pytest.raises(Exception, match="no waveform"):
        readout.read_columns(tmp_path / "absent.dat", "stand-in")


def test_second_method_wants_both_spans():
    figures = Figures(1.6e6, 1e5, (16, 16, 16, 16))
    assert readout.second_misses(figures, {"ring_span": 64 / 1.6e6}) == ["second method: no div_out span"]
    assert readout.second_misses(figures, {"ring_span": 64 / 1.6e6, "div_span": 4 / 1e5}) == []
    assert readout.second_misses(Figures(1.6e6, 1e5, (16, 8, 16, 16)),
                                 {"ring_span": 64 / 1.6e6, "div_span": 4 / 1e5})
