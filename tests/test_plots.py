# ==============================================================================
# test_plots.py - datasheet plot inputs
# ==============================================================================

import os
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots                                                     # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_values_by_row_corner_and_sample_in_file_order():
    table = plots.read_values(case("plots_values.csv"))
    assert table[("band_low", "tt")] == [(0, 0.332)]
    assert table[("swing_error", "tt")] == [(1, 4.5), (1, -1.5), (2, -2.0), (2, 3.0)]
    assert plots.values_of(table, "swing_error", "tt") == [4.5, -1.5, -2.0, 3.0]


def test_values_with_row_parameters_stay_apart_from_the_corner():
    table = plots.read_values(case("plots_values.csv"))
    assert table[("band_settle", "tt code=0")] == [(0, 0.017)]
    assert table[("band_settle", "tt code=7")] == [(0, 0.018)]
    assert ("band_settle", "tt") not in table


def test_wrong_count_of_values_fails():
    table = plots.read_values(case("plots_values.csv"))
    with pytest.raises(plots.PlotError):
        plots.values_of(table, "band_low", "tt", count=2)
    with pytest.raises(plots.PlotError):
        plots.values_of(table, "band_high", "tt")


@pytest.mark.parametrize("name", ["plots_values_garbled.csv", "plots_values_columns.csv", "plots_values_place.csv",
                                  "no_such_file.csv"])
def test_bad_values_table_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_values(case(name))


def test_curve_without_its_column_fails():
    with pytest.raises(plots.PlotError):
        plots.read_csv(case("plots_values.csv"), ["row", "frequency_ghz"])


def test_band_sweeps_by_code_at_one_corner(tmp_path):
    folder = tmp_path / "bands"
    (folder / "code_2").mkdir(parents=True)
    (folder / "code_1").mkdir()
    with open(case("plots_band_sweep.csv")) as handle:
        text = handle.read()
    (folder / "code_1" / "band_sweep.csv").write_text(text)
    (folder / "code_2" / "band_sweep.csv").write_text(text.replace("tt,1,", "tt,2,").replace("ss_cold,1,", "ss_cold,2,"))
    curves = plots.read_sweeps(str(folder), "tt")
    assert sorted(curves) == [1, 2]
    assert curves[1] == [(0.4, 0.30), (0.9, 0.39), (1.4, 0.47)]
    assert plots.read_sweeps(str(folder), "ss_cold")[2] == [(0.4, 0.28), (0.9, 0.36)]


@pytest.mark.parametrize("name", ["plots_band_sweep_garbled.csv", "plots_values.csv"])
def test_bad_band_sweep_fails(tmp_path, name):
    folder = tmp_path / "bands"
    folder.mkdir()
    with open(case(name)) as handle:
        (folder / "band_sweep.csv").write_text(handle.read())
    with pytest.raises(plots.PlotError):
        plots.read_sweeps(str(folder), "tt")


def test_missing_band_sweeps_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no band_sweep.csv"):
        plots.read_sweeps(str(tmp_path), "tt")
    with open(case("plots_band_sweep.csv")) as handle:
        (tmp_path / "band_sweep.csv").write_text(handle.read())
    with pytest.raises(plots.PlotError, match="no band sweep at ff_hot"):
        plots.read_sweeps(str(tmp_path), "ff_hot")
