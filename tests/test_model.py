# ==============================================================================
# test_model.py - model equations and measurements against known answers
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import bench, decks
from model.equations import (ModelError, charge_delay, delay_sigma, error_pct, frequency, gain_db,
                             mean_delay, period, period_jitter, relative_gain, swing_error,
                             systematic_error)
from model.measure import (OutsideRange, between, cell_devices, check_log, delay_at, edge_slope,
                           integrated_noise, level_crossing, mean_current, offset_sigma, read_all_values,
                           read_values, settled_frequency, silent_devices, stage_delay, startup_curve)
from waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def sine(ghz, amplitude, delay=0.0, stop=10e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * ghz * 1e9 * (time - delay))


def trapezoid(time, start, length, rise_at, fall_at, edge=20e-12, swing=0.3):
    """Differential wave of period length that crosses zero upward at rise_at and
    downward at fall_at within each period, with straight edges."""
    phase = (time - start) % length
    value = np.full(len(time), -swing)
    up = (phase >= rise_at - edge / 2) & (phase < fall_at - edge / 2)
    value[up] = swing
    ramp = np.abs(phase - rise_at) < edge / 2
    value[ramp] = swing * 2 * (phase[ramp] - rise_at) / edge
    ramp = np.abs(phase - fall_at) < edge / 2
    value[ramp] = -swing * 2 * (phase[ramp] - fall_at) / edge
    return value


# ------------------------------------------------------------------------------
# Frequency equations
# ------------------------------------------------------------------------------

def test_frequency_of_four_stages():
    assert frequency(125e-12) == pytest.approx(1.0e9)


def test_frequency_scales_with_stages():
    assert frequency(125e-12, stages=2) == pytest.approx(2.0e9)


def test_period_is_two_n_delays():
    assert period(125e-12) == pytest.approx(1e-9)


def test_frequency_refuses_zero_delay():
    with pytest.raises(ModelError):
        frequency(0.0)


def test_mean_delay_weighs_the_loaded_stage_once():
    assert mean_delay(100e-12, 140e-12) == pytest.approx(110e-12)
    assert mean_delay(140e-12, 100e-12) == pytest.approx(130e-12)


def test_charge_delay():
    assert charge_delay(30e-15, 0.4, 20e-6) == pytest.approx(0.6e-9)


def test_error_sign_follows_the_model():
    assert error_pct(0.81e9, 0.80e9) == pytest.approx(1.25)
    assert error_pct(0.80e9, 0.81e9) == pytest.approx(-1.2346, abs=1e-4)


def test_error_refuses_missing_reference():
    with pytest.raises(ModelError):
        error_pct(0.8e9, 0.0)


def test_relative_gain_hand_worked():
    # 0.4 to 0.6 GHz over 1 V around 0.5 GHz is 0.4 per volt, and the
    # same rise over half a volt is twice that.
    assert relative_gain(0.4e9, 0.5e9, 0.6e9, 1.0) == pytest.approx(0.4)
    assert relative_gain(0.4e9, 0.5e9, 0.6e9, 0.5) == pytest.approx(0.8)
    assert relative_gain(0.6e9, 0.5e9, 0.4e9, 1.0) == pytest.approx(-0.4)


def test_relative_gain_refuses_zero_mid_or_span():
    with pytest.raises(ModelError):
        relative_gain(0.4e9, 0.0, 0.6e9, 1.0)
    with pytest.raises(ModelError):
        relative_gain(0.4e9, 0.5e9, 0.6e9, 0.0)


# ------------------------------------------------------------------------------
# Swing error equations
# ------------------------------------------------------------------------------

def test_gain_db():
    assert gain_db(100) == pytest.approx(40.0)
    assert gain_db(0.5) == pytest.approx(-6.0206, abs=1e-4)


def test_gain_db_refuses_zero():
    with pytest.raises(ModelError):
        gain_db(0.0)


def test_systematic_error_sign_follows_vbp():
    assert systematic_error(1.07, 0.63, 100) == pytest.approx(4.4e-3)
    assert systematic_error(0.47, 0.66, 100) == pytest.approx(-1.9e-3)


def test_systematic_error_falls_with_gain():
    assert systematic_error(1.07, 0.63, 200) == pytest.approx(2.2e-3)


def test_swing_error_takes_the_worse_sign():
    assert swing_error(4e-3, 2e-3) == pytest.approx(10e-3)
    assert swing_error(-4e-3, 2e-3) == pytest.approx(-10e-3)
    assert swing_error(1e-3, 2e-3) == pytest.approx(7e-3)
    assert swing_error(-1e-3, 2e-3) == pytest.approx(-7e-3)


def test_swing_error_refuses_negative_sigma():
    with pytest.raises(ModelError):
        swing_error(1e-3, -1e-3)


# ------------------------------------------------------------------------------
# Jitter equations
# ------------------------------------------------------------------------------

def test_jitter_hand_worked():
    # 1 mV of noise on a 2 mV/ps edge is 0.5 ps per crossing, and eight
    # crossings a period give sqrt(8) times that.
    sigma = delay_sigma(1e-3, 2e9)
    assert sigma == pytest.approx(0.5e-12)
    assert period_jitter(sigma) == pytest.approx(1.4142e-12, rel=1e-4)


def test_delay_sigma_takes_slope_magnitude():
    assert delay_sigma(1e-3, -2e9) == pytest.approx(0.5e-12)


def test_delay_sigma_refuses_flat_edge():
    with pytest.raises(ModelError):
        delay_sigma(1e-3, 0.0)


def test_jitter_refuses_negative_sigma():
    with pytest.raises(ModelError):
        period_jitter(-1e-12)


# ------------------------------------------------------------------------------
# Stage delay and edges
# ------------------------------------------------------------------------------

def test_stage_delay_of_shifted_sine():
    time, before = sine(1.0, 0.3)
    _, after = sine(1.0, 0.3, delay=100e-12)
    assert stage_delay(time, before, after, 2e-9) == pytest.approx(100e-12, abs=1e-13)


def test_stage_delay_averages_unequal_edges():
    time = np.arange(0, 10e-9, 1e-12)
    before = trapezoid(time, 0, 1e-9, 0.2e-9, 0.7e-9)
    after = trapezoid(time, 0, 1e-9, 0.28e-9, 0.82e-9)
    assert stage_delay(time, before, after, 2e-9) == pytest.approx(100e-12, abs=1e-12)


def test_stage_delay_pairs_like_edges():
    # Rise to rise is 300 ps and fall to fall 250 ps; pairing an input edge
    # with the next output edge of the other kind would give 750 and 800 ps.
    time = np.arange(0, 10e-9, 1e-12)
    before = trapezoid(time, 0, 1e-9, 0.2e-9, 0.7e-9)
    after = trapezoid(time, 0, 1e-9, 0.5e-9, 0.95e-9)
    assert stage_delay(time, before, after, 2e-9) == pytest.approx(275e-12, abs=1e-12)


def test_inverted_stage_fails():
    time, before = sine(1.0, 0.3)
    _, after = sine(1.0, 0.3, delay=100e-12)
    with pytest.raises(MeasureError):
        stage_delay(time, before, -after, 2e-9)


def test_stage_delay_needs_edges_after_start():
    time, before = sine(1.0, 0.3)
    with pytest.raises(MeasureError):
        stage_delay(time, before, before, 9.5e-9)


def test_edge_slope_of_sine():
    time, value = sine(1.0, 0.3)
    assert edge_slope(time, value, 2e-9) == pytest.approx(2 * math.pi * 1e9 * 0.3, rel=1e-3)


def test_edge_slope_doubles_with_swing():
    time, value = sine(1.0, 0.6)
    assert edge_slope(time, value, 2e-9) == pytest.approx(2 * math.pi * 1e9 * 0.6, rel=1e-3)


def test_mean_current_is_a_magnitude():
    time = np.linspace(0, 1e-9, 11)
    assert mean_current(time, np.full(11, -55e-6), 0, 1e-9) == pytest.approx(55e-6)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_delay_at_follows_a_power_law():
    currents = [10e-6, 20e-6, 40e-6]
    delays = [1e-15 / current for current in currents]
    assert delay_at(30e-6, currents, delays) == pytest.approx(1e-15 / 30e-6, rel=1e-9)


def test_delay_at_extends_a_little():
    currents = [10e-6, 20e-6, 40e-6]
    delays = [1e-15 / current for current in currents]
    assert delay_at(41e-6, currents, delays) == pytest.approx(1e-15 / 41e-6, rel=1e-9)
    assert delay_at(9.8e-6, currents, delays) == pytest.approx(1e-15 / 9.8e-6, rel=1e-9)


def test_delay_at_refuses_far_currents():
    currents = [10e-6, 20e-6, 40e-6]
    delays = [1e-15 / current for current in currents]
    with pytest.raises(MeasureError):
        delay_at(80e-6, currents, delays)
    with pytest.raises(MeasureError):
        delay_at(5e-6, currents, delays)


def test_model_curve_refuses_only_far_points():
    chains = [{"tail": current, "delay": 1e-15 / current} for current in (10e-6, 20e-6, 40e-6)]
    sweep = {"tail": np.array([10e-6, 25e-6, 80e-6])}
    curve = bench.model_curve(sweep, chains)
    assert curve[0] == pytest.approx(1 / (8 * 1e-10))
    assert curve[1] == pytest.approx(1 / (8 * 0.4e-10))
    assert curve[2] is None
    with pytest.raises(OutsideRange):
        bench.model_frequency(80e-6, chains)


def test_model_curve_fails_on_unordered_chains():
    chains = [{"tail": current, "delay": 1e-10} for current in (10e-6, 40e-6, 20e-6)]
    with pytest.raises(MeasureError):
        bench.model_curve({"tail": np.array([15e-6])}, chains)


def test_delay_at_refuses_unordered_currents():
    with pytest.raises(MeasureError):
        delay_at(15e-6, [10e-6, 30e-6, 20e-6], [1e-10, 0.5e-10, 0.7e-10])


def test_between():
    assert between(0.9, [0.4, 0.9, 1.4], [1.0, 2.0, 4.0]) == pytest.approx(2.0)
    assert between(1.15, [0.4, 0.9, 1.4], [1.0, 2.0, 4.0]) == pytest.approx(3.0)


def test_between_refuses_outside():
    with pytest.raises(MeasureError):
        between(1.5, [0.4, 0.9, 1.4], [1.0, 2.0, 4.0])


def test_level_crossing():
    assert level_crossing(1.0e9, [0.9, 1.0, 1.1], [0.8e9, 0.95e9, 1.15e9]) == pytest.approx(1.025)


def test_level_crossing_outside_is_its_own_failure():
    with pytest.raises(OutsideRange):
        level_crossing(1.2e9, [0.9, 1.0, 1.1], [0.8e9, 0.95e9, 1.15e9])


def test_level_crossing_refuses_falling_curve():
    with pytest.raises(MeasureError):
        level_crossing(1.0e9, [0.9, 1.0, 1.1], [1.15e9, 0.95e9, 0.8e9])


def test_secant_step_then_root():
    # 2 N td(T) - T = 0.3 (1.2 ns - T): the root is 1.2 ns.
    def miss(length):
        return 0.3 * (1.2e-9 - length)
    first = (2.0e-9, miss(2.0e-9))
    assert bench.secant([first]) == pytest.approx(2.0e-9 + miss(2.0e-9))
    second = (1.76e-9, miss(1.76e-9))
    assert bench.secant([first, second]) == pytest.approx(1.2e-9)


# ------------------------------------------------------------------------------
# Offset and noise
# ------------------------------------------------------------------------------

def test_offset_sigma_known_sample():
    # Ten levels of mean 1 mV and sample sigma 3.0277 mV (hand-worked).
    levels = 1.4 + 1e-3 * np.arange(-3.5, 6.5)
    sigma, mean = offset_sigma(levels, 1.4)
    assert mean == pytest.approx(1e-3)
    assert sigma == pytest.approx(3.0277e-3, rel=1e-4)


def test_offset_sigma_refuses_shared_draws():
    with pytest.raises(MeasureError):
        offset_sigma([1.401] * 12, 1.4)


def test_offset_sigma_refuses_few_copies():
    with pytest.raises(MeasureError):
        offset_sigma([1.401, 1.402, 1.403], 1.4)


def test_integrated_noise_of_flat_density():
    frequency_hz = np.linspace(0, 1e10, 101)
    assert integrated_noise(frequency_hz, np.full(101, 1e-8)) == pytest.approx(1e-3)
    assert integrated_noise(frequency_hz, np.full(101, 2e-8)) == pytest.approx(2e-3)


def test_integrated_noise_refuses_negative_density():
    frequency_hz = np.linspace(0, 1e10, 101)
    density = np.full(101, 1e-8)
    density[5] = -1e-8
    with pytest.raises(MeasureError):
        integrated_noise(frequency_hz, density)


def test_silent_devices_found():
    values = read_all_values(case("model_noise_devices.txt"))
    devices = cell_devices(case("model_cells.spice"), "delay_cell")
    assert silent_devices(values, "x1", devices) == ["xm7"]


def test_device_without_entry_is_silent():
    values = {"onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8": 1e-4}
    assert silent_devices(values, "x1", ["xm1", "xm2"]) == ["xm2"]


def test_cell_devices_lists_kit_devices_only():
    assert cell_devices(case("model_cells.spice"), "delay_cell") == [
        "xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7"]


def test_cell_devices_refuses_missing_cell():
    with pytest.raises(MeasureError):
        cell_devices(case("model_cells.spice"), "ring")


def test_cell_devices_refuses_missing_file():
    with pytest.raises(MeasureError):
        cell_devices(case("model_no_such_file.spice"), "delay_cell")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_read_values():
    values = read_values(case("model_loop_ac.txt"), ["a0", "replica"])
    assert values["a0"] == pytest.approx(106.22644344)
    assert values["replica"] == pytest.approx(5.2101414314)


def test_read_values_garbled_fails():
    with pytest.raises(MeasureError):
        read_values(case("model_loop_ac_garbled.txt"), ["a0", "replica"])


def test_read_values_missing_fails():
    with pytest.raises(MeasureError):
        read_values(case("model_loop_ac_missing.txt"), ["a0", "replica"])


def test_read_values_missing_file_fails():
    with pytest.raises(MeasureError):
        read_values(case("model_no_such_file.txt"), ["a0"])


def test_chain_missing_column_fails():
    with pytest.raises(MeasureError):
        bench.measure_chain(case("model_chain_missing_column.txt"), 0.025e-9)


def test_chain_garbled_fails():
    with pytest.raises(MeasureError):
        bench.measure_chain(case("model_chain_garbled.txt"), 0.025e-9)


def test_log_with_transient_fallback_fails():
    with pytest.raises(MeasureError):
        check_log(case("model_log_fallback.txt"))


def test_log_with_error_fails():
    with pytest.raises(MeasureError):
        check_log(case("model_log_error.txt"))


def test_log_with_klu_fails_for_noise():
    check_log(case("model_log_klu.txt"))
    with pytest.raises(MeasureError):
        check_log(case("model_log_klu.txt"), solver="SPARSE")


def test_clean_log_passes():
    check_log(case("model_log_clean.txt"), solver="SPARSE")


def corner_setup(folder, header):
    return bench.Setup({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": case(header),
                        "SIGNOFF_NETLIST": case("model_cells.spice"), "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_VSWING": "0.4", "SIGNOFF_VCTRL_MIN": "0.4", "SIGNOFF_VCTRL_MAX": "1.4"})


def test_mismatch_header(tmp_path):
    setup = corner_setup(tmp_path, "model_header.spice")
    assert setup.points == 21
    assert setup.mid == pytest.approx(0.9)
    with open(setup.mismatch_header(bench.Runner(str(tmp_path)), 23)) as handle:
        text = handle.read()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=23" in text
    assert "MC_MM_SWITCH=0" not in text


def test_header_without_switch_fails(tmp_path):
    setup = corner_setup(tmp_path, "model_header_no_switch.spice")
    with pytest.raises(MeasureError):
        setup.mismatch_header(bench.Runner(str(tmp_path)), 23)


def test_missing_environment_fails():
    with pytest.raises(MeasureError):
        bench.Setup({"SIGNOFF_DIR": "/tmp"})


def test_main_without_environment_gives_no_figure(capsys):
    assert bench.main({}) == 1
    output = capsys.readouterr().out
    assert "no figure" in output
    assert " = " not in output


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

def clock(changes, stop, step=2e-12):
    """Square wave 0 to 1.8 V whose frequency steps at each (time, Hz) of changes."""
    time = np.arange(0, stop, step)
    hz = np.zeros(len(time))
    for begin, value in changes:
        hz[time >= begin] = value
    phase = np.cumsum(hz) * step
    return time, np.where(phase % 1 < 0.5, 1.8, 0.0)


def test_settled_frequency_steady():
    time, value = clock([(0, 1.0e9)], 250e-9)
    last, change = settled_frequency(time, value, 0.9, 50e-9)
    assert last == pytest.approx(1.0e9, rel=1e-3)
    assert change == pytest.approx(0.0, abs=0.1)


def test_settled_frequency_change_has_sign():
    time, value = clock([(0, 1.0e9), (225e-9, 1.1e9)], 250e-9)
    last, change = settled_frequency(time, value, 0.9, 50e-9)
    assert last == pytest.approx(1.05e9, rel=1e-2)
    assert change == pytest.approx(10.0, abs=0.5)
    time, value = clock([(0, 1.1e9), (225e-9, 1.0e9)], 250e-9)
    last, change = settled_frequency(time, value, 0.9, 50e-9)
    assert change == pytest.approx(-9.09, abs=0.5)


def test_settled_frequency_ignores_the_window_before():
    time, value = clock([(0, 1.0e9), (190e-9, 1.1e9)], 250e-9)
    last, change = settled_frequency(time, value, 0.9, 50e-9)
    assert last == pytest.approx(1.1e9, rel=2e-3)
    assert change == pytest.approx(0.0, abs=0.2)


def test_startup_curve_from_enable():
    time, value = clock([(0, 0.5e9)], 40e-9)
    curve = startup_curve(time, value, 0.9, 9e-9)
    assert curve[0][0] == pytest.approx(1e-9, abs=5e-12)
    assert all(hz == pytest.approx(0.5e9, rel=1e-3) for _, hz in curve)


# ------------------------------------------------------------------------------
# Band codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0]), (1, [0, 0, 0, 1]), (8, [1, 0, 0, 0]),
                                        (13, [1, 1, 0, 1]), (15, [1, 1, 1, 1])])
def test_band_bits_msb_first(code, bits):
    assert decks.band_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 16, 1.0, "8"])
def test_band_bits_refuse_other_codes(code):
    with pytest.raises(ValueError):
        decks.band_bits(code)


def test_band_levels_move_the_buffer_inputs():
    assert decks.band_levels(13, 1.71) == ["alter vband3 = 1.71", "alter vband2 = 1.71", "alter vband1 = 0",
                                           "alter vband0 = 1.71"]


def test_band_drive_through_kit_buffers():
    lines = decks.band_drive(5)
    assert lines[0].split() == ["vband3", "band3_in", "0", "0"]
    assert lines[2].split() == ["vband2", "band2_in", "0", "{vdd}"]
    assert lines[7].split() == ["xband0", "band0_in", "0", "0", "aux", "aux", "band0", "sky130_fd_sc_hd__buf_2"]


def test_bias_deck_takes_each_code_and_control_in_turn():
    text = decks.bias("header.spice", "cells.spice", 1.8, [(0, [0.4, 0.45], "bias_00.txt"),
                                                         (9, [0.4, 0.5, 0.6], "bias_09.txt")])
    lines = text.splitlines()
    assert "xdut     vdd 0 vctrl vref en band3 band2 band1 band0 out  mamvco" in lines
    ninth = lines.index("alter vband3 = 1.8")
    assert lines[ninth:ninth + 5] == ["alter vband3 = 1.8", "alter vband2 = 0", "alter vband1 = 0",
                                      "alter vband0 = 1.8", 'echo "v-sweep ' + " ".join(decks.BIAS_NODES)
                                      + '" > bias_09.txt']
    assert lines.count("op") == 5
    assert lines[ninth + 5:ninth + 7] == ["alter vctrl = 0.4", "op"]
    assert "let level2 = v(xdut.vbp)" in lines
    assert 'echo "0.5 $&level0 $&level1 $&level2 $&level3 $&level4 $&level5" >> bias_09.txt' in lines
    assert lines.index('echo "0.45 $&level0 $&level1 $&level2 $&level3 $&level4 $&level5" >> bias_00.txt') < ninth


def test_whole_band_deck_starts_the_ring_apart():
    text = decks.whole_band("header.spice", "cells.spice", 8, 0.9, (1.6, 1.3), 100e-9, 10e-12, "whole_08.txt")
    assert ".ic v(xdut.outp)=1.6 v(xdut.outn)=1.3" in text
    assert "vband3   band3_in 0  {vdd}" in text
    assert "vband0   band0_in 0  0" in text
    assert "tran 1e-11 1e-07" in text


# ------------------------------------------------------------------------------
# Band curves
# ------------------------------------------------------------------------------
# Chains with td = Q / I and Q = 12.5 fC give f = I / (8 Q), 10 MHz per uA,
# so the model's frequency in MHz is ten times the current in uA.

CHARGE = 12.5e-15


def power_chains(currents_ua):
    return [{"tail": current * 1e-6, "delay": CHARGE / (current * 1e-6)} for current in currents_ua]


def band_sweep(controls, tails_ua):
    tails = np.array(tails_ua) * 1e-6
    return {"control": np.array(controls), "tail": tails, "vbn": 0.6 + 1000 * tails,
            "vbp": 1.1 - 1000 * tails, "vlow": np.full(len(tails), 1.4), "balanced": np.full(len(tails), 1.6)}


CONTROLS = [0.4 + 0.1 * k for k in range(11)]


def test_read_sweep_of_a_band():
    sweep = bench.read_sweep(case("model_bias.txt"), 11)
    assert sweep["control"][5] == pytest.approx(0.9)
    assert sweep["tail"][5] == pytest.approx(44.2156e-6)
    assert sweep["vbp"][0] == pytest.approx(0.957559)
    assert sweep["balanced"][-1] == pytest.approx(1.62702)


@pytest.mark.parametrize("name", ["model_bias_garbled.txt", "model_bias_missing_column.txt",
                                  "model_bias_short.txt", "model_no_such_file.txt"])
def test_read_sweep_refuses_bad_output(name):
    with pytest.raises(MeasureError):
        bench.read_sweep(case(name), 11)


def test_at_steps_picks_the_table_controls():
    controls = [0.4 + 0.05 * k + 1e-12 for k in range(21)]
    sweep = band_sweep(controls, range(10, 31))
    picked = bench.at_steps(sweep, CONTROLS)
    assert list(picked["tail"] * 1e6) == pytest.approx(list(range(10, 31, 2)))
    assert picked["vbn"][5] == pytest.approx(0.6 + 0.020)


def test_at_steps_refuses_a_missing_control():
    sweep = band_sweep(CONTROLS[:-1], range(10, 20))
    with pytest.raises(MeasureError):
        bench.at_steps(sweep, CONTROLS)


def test_band_curves_hand_worked():
    chains = power_chains([15, 30, 60, 120, 160])
    sweeps = {
        0: band_sweep(CONTROLS, [20, 25, 30, 40, 50, 60, 70, 80, 90, 100, 110]),
        3: band_sweep(CONTROLS, [30, 33, 36, 39, 42, 45, 48, 51, 54, 57, 60]),
        15: band_sweep(CONTROLS, [5, 8, 14.5, 50, 90, 120, 140, 160, 167, 169, 300]),
    }
    curves = bench.band_curves(sweeps, CONTROLS, chains)
    mhz = {code: [None if value is None else round(value / 1e6, 6) for value in values]
           for code, (_, values) in curves.items()}
    assert mhz[0] == [200, 250, 300, 400, 500, 600, 700, 800, 900, 1000, 1100]
    assert mhz[3] == [300, 330, 360, 390, 420, 450, 480, 510, 540, 570, 600]
    # 5 and 8 uA are dead, 169 and 300 uA are beyond 160 uA by more than 5 %
    assert mhz[15] == [None, None, 145, 500, 900, 1200, 1400, 1600, 1670, None, None]
    assert list(curves[3][0]["tail"] * 1e6) == pytest.approx([30, 33, 36, 39, 42, 45, 48, 51, 54, 57, 60])


def test_model_frequency_refuses_a_current_beyond_the_chains():
    chains = power_chains([15, 30, 60, 120])
    with pytest.raises(OutsideRange):
        bench.model_frequency(127e-6, chains)
    with pytest.raises(OutsideRange):
        bench.model_frequency(14e-6, chains)


def corner(tmp_path):
    return corner_setup(tmp_path, "model_header.spice")


def test_mid_frequency_hand_worked(tmp_path):
    chains = power_chains([15, 30, 60, 120])
    tail, value = bench.mid_frequency(corner(tmp_path), band_sweep(CONTROLS, range(20, 75, 5)), chains)
    assert tail == pytest.approx(45e-6)
    assert value == pytest.approx(450e6)


@pytest.mark.parametrize("tails", [range(1, 12), range(100, 650, 50)])
def test_mid_frequency_refuses_dead_or_far_currents(tmp_path, tails):
    chains = power_chains([15, 30, 60, 120])
    with pytest.raises(OutsideRange):
        bench.mid_frequency(corner(tmp_path), band_sweep(CONTROLS, tails), chains)


def test_band_points_extend_the_chains_at_both_ends():
    # 14 uA is more than twice below the wide chains' 30 uA and 201 uA more
    # than twice above their 100 uA, so 16 and 130 uA are the ends chosen.
    points = [{"tail": tail * 1e-6} for tail in (30, 40, 60, 80, 100)]
    sweeps = {
        0: band_sweep(CONTROLS, [30, 35, 40, 45, 50, 60, 70, 80, 90, 100, 100]),
        1: band_sweep(CONTROLS, [16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26]),
        2: band_sweep(CONTROLS, [5, 14, 29.8, 30, 40, 50, 60, 70, 80, 90, 101]),
        9: band_sweep(CONTROLS, [40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 201]),
    }
    extra = bench.band_points(sweeps, points)
    assert [(point["code"], round(point["tail"] * 1e6, 6)) for point in extra] == [(1, 16), (9, 130)]
    assert extra[0]["control"] == pytest.approx(0.4)
    assert extra[1]["nbias"] == pytest.approx(0.73)
    assert extra[1]["pbias"] == pytest.approx(0.97)


def test_band_points_none_inside_the_chains():
    points = [{"tail": tail * 1e-6} for tail in (20, 60, 100)]
    sweeps = {0: band_sweep(CONTROLS, range(10, 120, 10)),
              4: band_sweep(CONTROLS, [19.8, 20, 30, 40, 50, 60, 70, 80, 90, 100, 101.5])}
    assert bench.band_points(sweeps, points) == []


def test_band_csv_leaves_refused_figures_empty(tmp_path):
    path = tmp_path / "model_bands.csv"
    bench.write_csv(path, ["code", "vctrl_v", "frequency_ghz"], [(8, 0.9, 0.7892), (15, 1.4, None)])
    assert path.read_text().splitlines() == ["code,vctrl_v,frequency_ghz", "8,0.9,0.7892", "15,1.4,"]


def test_band_run_settled_known_answer(tmp_path):
    time, value = clock([(0, 0.8e9)], 100.01e-9)
    path = tmp_path / "whole_08.txt"
    np.savetxt(path, np.column_stack([time, value]), header="time v(out)", comments="")
    _, last, change = bench.settled_run(str(path), 100e-9, 0.9)
    assert last == pytest.approx(0.8e9, rel=1e-3)
    assert change == pytest.approx(0.0, abs=0.1)


def test_band_run_still_moving_fails(tmp_path):
    time, value = clock([(0, 0.8e9), (80e-9, 0.82e9)], 100.01e-9)
    path = tmp_path / "whole_08.txt"
    np.savetxt(path, np.column_stack([time, value]), header="time v(out)", comments="")
    with pytest.raises(MeasureError):
        bench.settled_run(str(path), 100e-9, 0.9)


def test_band_run_cut_short_fails(tmp_path):
    time, value = clock([(0, 0.8e9)], 90e-9)
    path = tmp_path / "whole_08.txt"
    np.savetxt(path, np.column_stack([time, value]), header="time v(out)", comments="")
    with pytest.raises(MeasureError):
        bench.settled_run(str(path), 100e-9, 0.9)


@pytest.mark.parametrize("name", ["model_whole_band_garbled.txt", "model_no_such_file.txt"])
def test_band_run_bad_output_fails(name):
    with pytest.raises(MeasureError):
        bench.settled_run(case(name), 1.1e-10, 0.9)


def test_report_bands_hand_worked(capsys):
    # Code 1 runs 200, 250 and 300 MHz at 0.4, 0.9 and 1.4 V: 0.8 and 1.2 of
    # mid control and (300 - 200) / 250 = 0.4 per volt. Code 2 is 1.08 times
    # code 1, and code 3 reaches 400 uA at 1.4 V, beyond the chains.
    chains = power_chains([15, 30, 60, 120])
    tails = np.linspace(20, 30, 11)
    sweeps = {1: band_sweep(CONTROLS, tails), 2: band_sweep(CONTROLS, 1.08 * tails),
              3: band_sweep(CONTROLS, list(tails[:-1]) + [400])}
    bench.report_bands(bench.band_curves(sweeps, CONTROLS, chains), CONTROLS, 0.9, chains)
    output = capsys.readouterr().out
    assert ("code 1: tail 20.00 to 30.00 uA, f(low)/f(mid) 0.800, f(high)/f(mid) 1.200, relative Kvco "
            "0.400 /V, step to code 2 1.0800") in output
    assert "code 3: refused at 1.40 V (400.00 uA), the chains hold 15.00 to 120.00 uA" in output
    assert "code  3" in output and output.splitlines()[3].split()[-1] == "-"
