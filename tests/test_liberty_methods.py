from pathlib import Path

import numpy as np
import pytest

from stcells import circuits, liberty, liberty_methods, spice
from stcells.liberty_methods import Figure, MethodError, ShortRun

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.5

TABLE = """        {kind} ("power_outputs_1") {{
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("0.001, 0.002, 0.003");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }}
"""

LIBRARY = """library ("stcells__tt_025C_0v50") {{
  nom_voltage : 0.5;
  cell ("st_inv_1") {{
    leakage_power () {{
      value : 1.5;
      when : "!A";
    }}
    leakage_power () {{
      value : 1.75;
      when : "A";
    }}
    pin ("Y") {{
      internal_power () {{
        related_pin : "A";
{tables}      }}
    }}
  }}
}}
"""


def write_library(path, kinds=("fall_power", "rise_power")):
    path.write_text(LIBRARY.format(tables="".join(TABLE.format(kind=kind) for kind in kinds)))
    return path


def write_wave(path, rows, head="time v(y) i(vpwr)"):
    path.write_text(f" {head}\n" + "\n".join(" " + " ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# COMPARISON

@pytest.mark.parametrize("ours, missed", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_difference_against_the_limit(ours, missed):
    lines, misses = liberty_methods.report([Figure("rise_power", "pJ", ours, 1.0)])
    assert bool(misses) == missed
    assert f"{ours - 1:+.2%}" in lines[2]


def test_a_liberty_value_of_zero_fails():
    with pytest.raises(MethodError, match="cannot compare"):
        liberty_methods.report([Figure("leakage_power when !A", "nW", 1.0, 0.0)])


# INTEGRATION

def test_charge_of_a_triangular_pulse():
    times = np.linspace(0, 10e-9, 1001)
    current = -2e-6 * np.clip(1 - np.abs(times - 5e-9) / 1e-9, 0, None)
    assert liberty_methods.charge(times, current, 0, 10e-9) == pytest.approx(-2e-15, rel=1e-9)


def test_charge_interpolates_the_window_ends():
    times = np.arange(11) * 1e-9
    current = np.full(11, -1e-9)
    assert liberty_methods.charge(times, current, 0.25e-9, 7.75e-9) == pytest.approx(-7.5e-18, rel=1e-9)


def test_charge_outside_the_samples_fails():
    times = np.arange(11) * 1e-9
    with pytest.raises(MethodError, match="outside the samples"):
        liberty_methods.charge(times, np.zeros(11), 0, 12e-9)


def test_energy_of_a_pulse_is_its_charge_times_vdd():
    times = np.linspace(0, 10e-9, 1001)
    current = -2e-6 * np.clip(1 - np.abs(times - 5e-9) / 1e-9, 0, None)
    energy = liberty_methods.internal_energy(times, current, VDD, 0, 10e-9, 5e-9, 0, 0, 1e-15, "fall")
    assert energy == pytest.approx(1e-15, rel=1e-9)


# LEAKAGE AND LOAD

def test_leakage_is_subtracted_before_and_after_the_crossing():
    times = np.linspace(0, 4e-6, 401)
    energy = liberty_methods.internal_energy(times, np.zeros(401), VDD, 0, 4e-6, 1e-6, 2e-9, 6e-9, 0, "fall")
    assert energy == pytest.approx(-(2e-9 * 1e-6 + 6e-9 * 3e-6), rel=1e-9)
    swapped = liberty_methods.internal_energy(times, np.zeros(401), VDD, 0, 4e-6, 1e-6, 6e-9, 2e-9, 0, "fall")
    assert swapped == pytest.approx(-(6e-9 * 1e-6 + 2e-9 * 3e-6), rel=1e-9)


def test_a_supply_drawing_only_leakage_has_no_internal_energy():
    times = np.linspace(0, 10e-6, 10001)
    before, after = 2e-9, 6e-9
    current = np.where(times < 1.1e-6, -before / VDD, -after / VDD)
    output = np.interp(times, [0, 1e-6, 1.2e-6, 10e-6], [VDD, VDD, 0, 0])
    window = liberty_methods.window_energy(times, output, current, VDD, "fall", 0.5e-6, 1.2e-6, before, after, 0)
    assert window.half == pytest.approx(1.1e-6)
    # The trapezoid averages the two levels over the one sample step that holds the crossing
    assert window.energy == pytest.approx(0, abs=(after - before) * 1e-9)


def test_load_cv2_is_subtracted_only_for_a_rising_output():
    times = np.linspace(0, 10e-9, 1001)
    current = -2e-6 * np.clip(1 - np.abs(times - 5e-9) / 1e-9, 0, None)
    load = 2e-15
    rise, fall = (liberty_methods.internal_energy(times, current, VDD, 0, 10e-9, 5e-9, 0, 0, load, edge)
                  for edge in ("rise", "fall"))
    assert fall == pytest.approx(1e-15, rel=1e-9)
    assert rise == pytest.approx(1e-15 - load * VDD ** 2, rel=1e-9)


def test_window_runs_past_the_settling_while_the_energy_moves():
    times = np.linspace(0, 200e-6, 200001)
    output = np.interp(times, [0, 1e-6, 1.2e-6, 200e-6], [VDD, VDD, 0, 0])
    pulse = -2e-6 * np.clip(1 - np.abs(times - 1.1e-6) / 1e-9, 0, None)
    tail = np.where(times > 1.2e-6, -20e-12 * np.exp(-(times - 1.2e-6) / 10e-6), 0.0)
    window = liberty_methods.window_energy(times, output, pulse + tail, VDD, "fall", 0.5e-6, 1.2e-6, 0, 0, 0)
    assert window.settled == pytest.approx(1.2e-6, abs=1e-8)
    assert window.settled_energy == pytest.approx(1e-15, rel=1e-3)
    assert window.stop > 10 * window.settled
    assert window.energy == pytest.approx(1e-15 + VDD * 20e-12 * 10e-6, rel=0.02)


# OUTPUTS THAT DO NOT FINISH

def test_an_output_that_never_crosses_fails():
    times = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ShortRun, match="never crosses"):
        liberty_methods.window_energy(times, np.full(1001, VDD), np.zeros(1001), VDD, "fall", 0, 1e-6, 0, 0, 0)


def test_an_output_that_never_settles_fails():
    times = np.linspace(0, 10e-6, 1001)
    output = np.interp(times, [0, 1e-6, 10e-6], [VDD, VDD, 0.1])
    with pytest.raises(ShortRun, match="never settles"):
        liberty_methods.window_energy(times, output, np.zeros(1001), VDD, "fall", 0, 1e-6, 0, 0, 0)


def test_an_output_that_starts_at_the_wrong_rail_fails():
    times = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MethodError, match="should rise but starts at 0.5 V"):
        liberty_methods.window_energy(times, np.full(1001, VDD), np.zeros(1001), VDD, "rise", 0, 1e-6, 0, 0, 0)


# FILES

def test_wave_is_read_by_column(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [(0, 0.5, -1e-12), (1e-9, 0.4, -2e-12)], head="time v(y) I(vpwr)")
    times, waves = liberty_methods.read_wave(path)
    assert list(times) == [0, 1e-9]
    assert list(waves["v(y)"]) == [0.5, 0.4] and list(waves["i(vpwr)"]) == [-1e-12, -2e-12]


def test_garbled_wrdata_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [(0, 0.5, -1e-12), (1e-9, "0.4x", -1e-12)])
    with pytest.raises(MethodError, match="a row is not numbers"):
        liberty_methods.read_wave(path)


def test_wrdata_of_other_columns_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [(0, 0.5, -1e-12), (1e-9, 0.4, -1e-12)], head="time v(y) i(vdd)")
    with pytest.raises(MethodError, match="columns"):
        liberty_methods.read_wave(path)


def test_short_wrdata_row_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [(0, 0.5, -1e-12), (1e-9, 0.4)])
    with pytest.raises(MethodError, match="rows that do not fill"):
        liberty_methods.read_wave(path)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(SystemExit) as exit:
        liberty_methods.main(["--lib", str(tmp_path / "absent.lib"), "--work", str(tmp_path / "runs")])
    assert "cannot read" in str(exit.value.code)
    assert not (tmp_path / "runs").exists()


def test_missing_table_fails(tmp_path):
    path = write_library(tmp_path / "cells.lib", kinds=("fall_power",))
    with pytest.raises(SystemExit) as exit:
        liberty_methods.main(["--lib", str(path), "--work", str(tmp_path / "runs")])
    assert "table rise_power cannot be read" in str(exit.value.code)


def test_missing_table_point_fails(tmp_path):
    path = write_library(tmp_path / "cells.lib")
    with pytest.raises(SystemExit) as exit:
        liberty_methods.main(["--lib", str(path), "--point", "3", "3", "--work", str(tmp_path / "runs")])
    assert "no point [3][3]" in str(exit.value.code)


def test_missing_netlist_fails(tmp_path):
    path = write_library(tmp_path / "cells.lib")
    with pytest.raises(MethodError, match="no extracted netlist"):
        liberty_methods.check(path, netlists=tmp_path, work=tmp_path / "runs")


def test_library_of_another_voltage_fails(tmp_path):
    path = write_library(tmp_path / "cells.lib")
    path.write_text(path.read_text().replace("nom_voltage : 0.5;", "nom_voltage : 1.8;"))
    with pytest.raises(liberty.LibertyError, match="not the 0.5 V"):
        liberty_methods.check(path, work=tmp_path / "runs")


def test_liberty_figures_are_read_in_si_units(tmp_path):
    cell = liberty.find_cell(liberty.load(write_library(tmp_path / "cells.lib")), "st_inv_1", "case")
    assert liberty_methods.read_leakage(cell, "A", "case") == pytest.approx(1.75e-9)
    point = liberty_methods.read_energy(cell, "rise_power", None, "case")
    assert (point.slew, point.load, point.energy) == pytest.approx((0.2e-9, 0.002e-12, 5e-12))
    assert point.index == (1, 1)


# ONE REAL RUN

def test_a_real_transient_writes_the_columns_read(tmp_path):
    # The schematic stands in for the extracted netlist, which make test does not build
    corner = spice.CORNERS["tt_025C_1v80"]
    netlist = tmp_path / "st_inv_1.spice"
    netlist.write_text(spice.subcircuit(circuits.load_cell("st_inv_1", ROOT), circuits.load_sizes(ROOT)))
    text = liberty_methods.transient_deck(corner, netlist, "fall", 30e-12, 2e-15, 2e-9)
    spice.run(text, tmp_path / "run")
    times, waves = liberty_methods.read_wave(tmp_path / "run" / "wave.txt")
    assert waves["v(y)"][0] < 0.1 and waves["v(y)"][-1] > 1.7
    drawn = -liberty_methods.charge(times, waves["i(vpwr)"], times[0], times[-1])
    assert drawn > 2e-15 * corner.vdd
