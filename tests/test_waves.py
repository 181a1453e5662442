# ==============================================================================
# test_waves.py - timing measurements against known answers
# ==============================================================================

import os

import numpy as np
import pytest

from waves import (MeasureError, at_crossing, average, crossings, cycles, duty, frequency,
                   periods, read_table, rising_steps, schmitt_rises, step_ends, worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(ghz, share, stop, step=1e-12, rise=20e-12, low=0.0, high=1.8):
    """Trapezoidal clock of known frequency and duty."""
    time = np.arange(0, stop, step)
    phase = (time * ghz * 1e9) % 1
    edge = rise * ghz * 1e9
    value = np.where(phase < share, high, low).astype(float)
    ramp = phase < edge
    value[ramp] = low + (high - low) * phase[ramp] / edge
    fall = (phase >= share) & (phase < share + edge)
    value[fall] = high - (high - low) * (phase[fall] - share) / edge
    return time, value


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_frequency_known():
    time, value = square(1.0, 0.5, 40e-9)
    assert frequency(time, value, 0.9, 5e-9, 35e-9) == pytest.approx(1e9, rel=1e-3)


def test_frequency_half():
    time, value = square(0.5, 0.5, 40e-9)
    assert frequency(time, value, 0.9, 5e-9, 35e-9) == pytest.approx(0.5e9, rel=1e-3)


def test_duty_is_high_share_not_low():
    time, value = square(1.0, 0.4, 40e-9)
    assert duty(time, value, 0.9, 5e-9, 35e-9) == pytest.approx(0.40, abs=2e-3)


def test_inverted_clock_has_complement_duty():
    time, value = square(1.0, 0.4, 40e-9)
    assert duty(time, 1.8 - value, 0.9, 5e-9, 35e-9) == pytest.approx(0.60, abs=2e-3)


def test_rising_and_falling_edges_differ():
    time, value = square(1.0, 0.25, 10e-9)
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.25e-9, abs=2e-12)


def test_unknown_edge_fails():
    time, value = square(1.0, 0.5, 10e-9)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.9, "both")


def test_too_few_edges_fail():
    time, value = square(0.1, 0.5, 40e-9)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9, 5e-9, 25e-9)


def test_flat_signal_fails():
    time = np.linspace(0, 40e-9, 1000)
    with pytest.raises(MeasureError):
        duty(time, np.full_like(time, 1.8), 0.9, 0, 40e-9)


def test_periods_begin_in_span():
    time, value = square(1.0, 0.5, 20e-9)
    found = periods(time, value, 0.9, 10e-9, 12.5e-9)
    assert len(found) == 3
    assert all(length == pytest.approx(1e-9, rel=1e-3) for _, length in found)


def test_schmitt_rises_on_rising_ramps_only():
    time, value = square(1.0, 0.25, 10e-9)
    rises = schmitt_rises(time, value, 0.54, 1.26)
    assert len(rises) == 10
    # 70 % of the 20 ps ramp past each cycle start, not on the falling ramp at 0.25 ns
    assert rises[3] == pytest.approx(3e-9 + 14e-12, abs=1e-12)


def test_schmitt_rises_ignore_a_wiggle():
    time, value = square(1.0, 0.5, 20e-9)
    small = 0.05 + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    value = np.where((time > 5e-9) & (time < 15e-9), small, value)
    assert len(schmitt_rises(time, value, 0.54, 1.26)) == 10
    assert len(crossings(time, value, 0.05, "rise")) > 10


def test_schmitt_rises_need_a_band():
    time, value = square(1.0, 0.5, 10e-9)
    with pytest.raises(MeasureError):
        schmitt_rises(time, value, 0.9, 0.9)


@pytest.mark.parametrize("start", [2.0e-9, 2.3e-9, 2.9e-9])
def test_cycles_whatever_the_phase(start):
    time, value = square(2.0, 0.5, 60e-9)
    rises = schmitt_rises(time, value, 0.54, 1.26)
    assert cycles(rises, start, start + 40.25e-9) == pytest.approx(80.5, abs=1e-3)


def test_cycles_of_a_stopped_wave_end_at_its_last_edge():
    rises = np.array([1e-9, 2e-9, 3e-9])
    assert cycles(rises, 0.5e-9, 10e-9) == pytest.approx(2.5)
    assert cycles(rises[:1], 0.5e-9, 10e-9) == 1.0
    assert cycles(np.array([]), 0, 10e-9) == 0.0


@pytest.mark.parametrize("stop", [40.1e-9, 40.5e-9, 40.9e-9])
def test_cycles_with_no_edge_after_the_window(stop):
    # a divider at 8.2 ns whose next edge falls after the run
    rises = 1.3e-9 + 8.2e-9 * np.arange(5)
    expected = (stop - 1.0e-9) / 8.2e-9
    assert cycles(rises, 1.0e-9, stop) == pytest.approx(expected, abs=1e-6)


def test_cycles_with_no_edge_before_the_window():
    rises = 2.0e-9 + 8.2e-9 * np.arange(5)
    assert cycles(rises, 0.0, 34.8e-9) == pytest.approx(34.8 / 8.2, abs=1e-6)


def test_cycles_count_short_when_a_wave_stops():
    # four edges, then nothing for three periods
    rises = 1e-9 * np.array([1.0, 2.0, 3.0, 4.0])
    running = cycles(1e-9 * np.arange(1.0, 9.0), 0.5e-9, 7.5e-9)
    stopped = cycles(rises, 0.5e-9, 7.5e-9)
    assert running == pytest.approx(7.0)
    assert stopped == pytest.approx(3.5)
    assert running - stopped >= 3


# ------------------------------------------------------------------------------
# Levels, steps and worst values
# ------------------------------------------------------------------------------

def test_average_of_ramp():
    time = np.linspace(0, 1, 101)
    assert average(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert average(time, -2 * time, 0, 0.5) == pytest.approx(-0.5)


def test_step_ends():
    time = np.linspace(0, 100e-9, 10001)
    drive = np.where(time < 30e-9, 0.4, np.where(time < 60e-9, 0.5, 0.6))
    ends = step_ends(time, drive)
    assert len(ends) == 3
    assert ends[0] == pytest.approx(30e-9, abs=0.02e-9)
    assert ends[1] == pytest.approx(60e-9, abs=0.02e-9)
    assert ends[2] == pytest.approx(100e-9)


def test_rising_steps():
    assert rising_steps([1, 2, 3, 3, 2, 4]) == 3
    assert rising_steps([3, 2, 1]) == 0


def test_at_crossing_both_orders():
    assert at_crossing(0.5, [0.2, 0.4, 0.6], [10, 20, 40]) == pytest.approx(30)
    assert at_crossing(0.5, [0.6, 0.4, 0.2], [40, 20, 10]) == pytest.approx(30)


def test_at_crossing_outside_fails():
    with pytest.raises(MeasureError):
        at_crossing(1.5, [0.2, 0.4, 0.6], [10, 20, 40])


def test_worst_both_orders():
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0
    assert worst([2.0, -0.5]) == 2.0
    assert worst([-0.5, 2.0]) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), ["time"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "garbled.txt"), ["time", "v(out)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "missing_column.txt"), ["time", "v(xdut.vlow)"])
