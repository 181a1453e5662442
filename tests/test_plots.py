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


def test_wrong_count_of_values_fails():
    table = plots.read_values(case("plots_values.csv"))
    with pytest.raises(plots.PlotError):
        plots.values_of(table, "band_low", "tt", count=2)
    with pytest.raises(plots.PlotError):
        plots.values_of(table, "band_high", "tt")


@pytest.mark.parametrize("name", ["plots_values_garbled.csv", "plots_values_columns.csv", "no_such_file.csv"])
def test_bad_values_table_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_values(case(name))


def test_curve_without_its_column_fails():
    with pytest.raises(plots.PlotError):
        plots.read_csv(case("plots_values.csv"), ["row", "frequency_ghz"])
