# ==============================================================================
# test_bands.py - switched-band figures from synthetic runs with known answers
# ==============================================================================

import os
import shutil

import numpy as np
import pytest

import band_table
import band_temp
import post
from test_decks import figures_of, two_pole, write_loop
from test_post import clock, figures
from waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

STEP     = 10e-12
VDD      = 1.8
DELAY    = 0.5e-9     # buffer delay of a band pin
EDGE     = 0.1e-9
SKEW     = 10e-12     # between adjacent pins
MID      = 0.9


def held(time, changes, ramp=0.0):
    """A level from (moment, value) pairs, each change a linear ramp of ramp seconds."""
    points, values = [time[0]], [changes[0][1]]
    for moment, value in changes[1:]:
        points += [moment, moment + ramp]
        values += [values[-1], value]
    points.append(time[-1])
    values.append(values[-1])
    return np.interp(time, points, values)


def pins(time, codes):
    """Band pin levels from (moment, code) pairs, each pin a buffer delay and a skew late."""
    levels = {}
    for index, pin in enumerate(post.BAND_PINS):
        shift = 3 - index
        changes = [(codes[0][0], VDD * ((codes[0][1] >> shift) & 1))]
        changes += [(moment + DELAY + index * SKEW, VDD * ((code >> shift) & 1)) for moment, code in codes[1:]]
        levels[pin] = held(time, changes, EDGE)
    return levels


def oscillator(time, ghz):
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(ghz[:-1] * 1e9 * STEP)
    return clock(phase, 0.5)


def write_run(path, names, time, columns):
    table = np.column_stack([time] + [columns[name] for name in names[1:]])
    np.savetxt(path, table, header=" ".join(names), comments="")


# ------------------------------------------------------------------------------
# bands
# ------------------------------------------------------------------------------
# A run writes four points, each from its own operating point: the code at
# mid control, its neighbour at mid control, then the code at 0.4 and 1.4 V.
# Each point starts off frequency, so a window that reaches into its first
# 15 ns reads low.

POINT = 40e-9
START = 15e-9


def band_point(path, control, code, ghz, mw, tail, stop=POINT, pin_level=None):
    time = np.arange(0, stop + STEP / 2, STEP)
    frequency = np.where(time < START, 0.8 * ghz, ghz)
    columns = {
        "v(drive)": np.full_like(time, control),
        "v(vdd)": np.full_like(time, VDD),
        "i(vvco)": np.full_like(time, -mw / 1e3 / VDD),
        "v(out)": oscillator(time, frequency),
        "i(vsense)": np.full_like(time, -tail * 1e-6),
        **pins(time, [(0, code)]),
    }
    if pin_level is not None:
        columns["v(band0)"] = np.full_like(time, pin_level)
    write_run(path, post.BAND_COLUMNS, time, columns)


def band_run(folder, code=5, above=None, ghz=(0.70, 0.756, 0.52, 0.90), mw=(1.5, 1.6, 1.2, 2.5),
             tails=(60, 65, 30, 95), controls=(MID, MID, 0.4, 1.4), codes=None, **options):
    """One run; above=None puts the code's upper neighbour in the second point."""
    above = code + 1 if above is None else above
    codes = codes or (code, above, code, code)
    for index in range(4):
        band_point(folder / f"bands_{index}.txt", controls[index], codes[index], ghz[index], mw[index],
                   tails[index], **(options if index == 2 else {}))


def test_bands_known_answers(tmp_path, capsys):
    band_run(tmp_path)
    post.bands(str(tmp_path))
    found = figures(capsys)
    assert found["f_mid_ghz"] == [pytest.approx(0.70, rel=1e-3)]
    assert found["f_low_ghz"] == [pytest.approx(0.52, rel=1e-3)]
    assert found["f_high_ghz"] == [pytest.approx(0.90, rel=1e-3)]
    assert found["below_ratio"] == [pytest.approx(0.52 / 0.70, rel=1e-3)]
    assert found["above_ratio"] == [pytest.approx(0.90 / 0.70, rel=1e-3)]
    assert found["kvco_per_v"] == [pytest.approx(0.38 / 0.70, rel=2e-3)]
    assert found["step_ratio"] == [pytest.approx(1.08, rel=1e-3)]
    assert found["power_mw"] == [pytest.approx(2.5, rel=1e-3)]


def test_bands_lines_name_codes_and_tails(tmp_path, capsys):
    band_run(tmp_path, code=7)
    post.bands(str(tmp_path))
    output = capsys.readouterr().out
    assert "code 7 at 0.90 V: 0.7000 GHz" in output
    assert "code 8 at 0.90 V: 0.7560 GHz" in output
    assert "code 7 at 0.40 V: 0.5200 GHz, 1.200 mW, tail 30.0 uA" in output
    assert "code 7 at 1.40 V: 0.9000 GHz, 2.500 mW, tail 95.0 uA" in output


def test_bands_gain_scales_with_the_control_span(tmp_path, capsys):
    band_run(tmp_path, controls=(MID, MID, 0.6, 1.2))
    post.bands(str(tmp_path))
    assert figures(capsys)["kvco_per_v"] == [pytest.approx(0.38 / 0.6 / 0.70, rel=2e-3)]


def test_bands_top_code_has_no_step(tmp_path, capsys):
    band_run(tmp_path, code=15, above=15, ghz=(1.1, 1.1, 0.8, 1.4))
    post.bands(str(tmp_path))
    output = capsys.readouterr().out
    assert "code 15 has no upper neighbour" in output
    found = figures_of(output)
    assert "step_ratio" not in found
    assert found["f_mid_ghz"] == [pytest.approx(1.1, rel=1e-3)]
    assert found["below_ratio"] == [pytest.approx(0.8 / 1.1, rel=1e-3)]


@pytest.mark.parametrize("codes", [(5, 7, 5, 5), (5, 4, 5, 5), (0, 1, 0, 0), (14, 14, 14, 14),
                                   (5, 6, 6, 5), (5, 6, 5, 4), (15, 0, 15, 15)])
def test_bands_wrong_codes_fail(tmp_path, capsys, codes):
    band_run(tmp_path, codes=codes)
    with pytest.raises(MeasureError):
        post.bands(str(tmp_path))
    assert "f_mid_ghz" not in figures(capsys)


@pytest.mark.parametrize("controls", [(MID, MID, 1.4, 0.4), (MID, 1.0, 0.4, 1.4), (0.3, 0.3, 0.4, 1.4)])
def test_bands_controls_out_of_place_fail(tmp_path, capsys, controls):
    band_run(tmp_path, controls=controls)
    with pytest.raises(MeasureError):
        post.bands(str(tmp_path))
    assert "kvco_per_v" not in figures(capsys)


def test_bands_pin_between_levels_fails(tmp_path):
    band_run(tmp_path, pin_level=VDD / 2)
    with pytest.raises(MeasureError, match="between levels"):
        post.bands(str(tmp_path))


@pytest.mark.parametrize("point", range(4))
def test_bands_dead_bias_gives_no_figure(tmp_path, capsys, point):
    tails = [60, 65, 30, 95]
    tails[point] = 2
    band_run(tmp_path, tails=tails)
    with pytest.raises(MeasureError, match="bias dead"):
        post.bands(str(tmp_path))
    assert figures(capsys) == {}


def test_bands_stopped_ring_fails(tmp_path, capsys):
    band_run(tmp_path, ghz=(0.70, 0.756, 0.0, 0.90))
    with pytest.raises(MeasureError):
        post.bands(str(tmp_path))
    assert "f_low_ghz" not in figures(capsys)


def test_bands_short_point_fails(tmp_path):
    band_run(tmp_path, stop=30e-9)
    with pytest.raises(MeasureError, match="short of 40 ns"):
        post.bands(str(tmp_path))


@pytest.mark.parametrize("case", ["bands_garbled.txt", "bands_missing_column.txt"])
def test_bands_bad_point_fails(tmp_path, case):
    band_run(tmp_path)
    shutil.copy(os.path.join(CASES, case), tmp_path / "bands_2.txt")
    with pytest.raises(MeasureError):
        post.bands(str(tmp_path))


def test_bands_missing_point_fails(tmp_path, monkeypatch, capsys):
    band_run(tmp_path)
    os.remove(tmp_path / "bands_3.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "bands"]) == 1
    assert "no figure" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# band_switch
# ------------------------------------------------------------------------------
# Each step holds its frequency off the final one by a share until it lands,
# so the error 200 ns after the step is that share or nothing.

UP, DOWN, END = 20e-9, 290e-9, 560e-9


def switch_run(folder, codes=((0, 7), (UP, 8), (DOWN, 7)), final=(0.79, 0.85, 0.79),
               off=(0.0, 0.0, 0.0), lands=(0.0, 100e-9, 100e-9), stop=END, tail=60.0):
    time = np.arange(0, stop, STEP)
    changes = []
    for (moment, _), frequency, share, after in zip(codes, final, off, lands):
        changes += [(moment, frequency * (1 + share)), (moment + after, frequency)]
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(out)": oscillator(time, held(time, sorted(changes))),
        "i(vsense)": np.full_like(time, -tail * 1e-6),
        **pins(time, list(codes)),
    }
    write_run(folder / "band_switch.txt", post.SWITCH_COLUMNS, time, columns)


def test_switch_settled_steps_read_nothing(tmp_path, capsys):
    switch_run(tmp_path)
    post.band_switch(str(tmp_path))
    output = capsys.readouterr().out
    assert figures_of(output)["settle_pct"] == [pytest.approx(0.0, abs=0.01)]
    assert "code 7 to 8 at 20." in output
    assert "final 0.8500 GHz" in output
    assert "code 8 to 7 at 290." in output


@pytest.mark.parametrize("slow, share", [(1, -0.008), (2, 0.015)])
def test_switch_worst_step_either_order(tmp_path, capsys, slow, share):
    off, lands = [0.0, 0.0, 0.0], [0.0, 100e-9, 100e-9]
    off[slow], lands[slow] = share, 225e-9
    off[3 - slow] = share / 3
    switch_run(tmp_path, off=off, lands=lands)
    post.band_switch(str(tmp_path))
    assert figures(capsys)["settle_pct"] == [pytest.approx(100 * abs(share), abs=0.01)]


def test_switch_entry_from_the_wide_mode_is_judged(tmp_path, capsys):
    switch_run(tmp_path, codes=((0, 0), (UP, 8), (DOWN, 0)), off=(0.0, -0.02, 0.004),
               lands=(0.0, 225e-9, 225e-9))
    post.band_switch(str(tmp_path))
    output = capsys.readouterr().out
    # the final window ends at the pins' step back, half a nanosecond into
    # code 0's frequency, which reads it 0.06 % low
    assert "code 0 to 8 at 20.6 ns: error -1.9" in output
    assert "code 8 to 0 at 290.5 ns: error 0.4" in output
    assert figures_of(output)["settle_pct"] == [pytest.approx(2.0, abs=0.1)]


def test_switch_final_is_each_steps_own(tmp_path, capsys):
    switch_run(tmp_path, final=(0.79, 0.95, 0.70))
    post.band_switch(str(tmp_path))
    output = capsys.readouterr().out
    assert "final 0.9500 GHz" in output
    assert "final 0.7000 GHz" in output
    assert figures_of(output)["settle_pct"] == [pytest.approx(0.0, abs=0.01)]


@pytest.mark.parametrize("codes", [((0, 7), (UP, 8)), ((0, 7), (UP, 9), (DOWN, 7)),
                                   ((0, 8), (UP, 7), (DOWN, 8)), ((0, 7), (UP, 8), (DOWN, 6)),
                                   ((0, 15), (UP, 0), (DOWN, 15)), ((0, 0), (UP, 8), (DOWN, 1))])
def test_switch_wrong_steps_fail(tmp_path, capsys, codes):
    switch_run(tmp_path, codes=codes)
    with pytest.raises(MeasureError):
        post.band_switch(str(tmp_path))
    assert "settle_pct" not in figures(capsys)


def test_switch_short_hold_fails(tmp_path):
    switch_run(tmp_path, stop=DOWN + 250e-9)
    with pytest.raises(MeasureError, match="too short"):
        post.band_switch(str(tmp_path))


def test_switch_dead_bias_gives_no_figure(tmp_path, capsys):
    switch_run(tmp_path, tail=2.0)
    with pytest.raises(MeasureError, match="bias dead"):
        post.band_switch(str(tmp_path))
    assert "settle_pct" not in figures(capsys)


@pytest.mark.parametrize("case", ["band_switch_garbled.txt", "band_switch_missing_column.txt"])
def test_switch_bad_run_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "band_switch.txt")
    with pytest.raises(MeasureError):
        post.band_switch(str(tmp_path))


def test_switch_exit_code_on_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "band_switch"]) == 1


# ------------------------------------------------------------------------------
# band_start
# ------------------------------------------------------------------------------
# Enable rises at 5 ns with the code held from the start. The ring runs at
# its opening frequency until it lands on its final one.

ENABLE     = 5e-9
START_STOP = 510e-9


def start_run(folder, code=1, opening=0.0, lands=100e-9, final=0.5, tail=20.0, pin_level=None,
              rises=None):
    """rises = (moment, period) puts the opening's rising edges at moment plus whole periods."""
    time = np.arange(0, START_STOP, STEP)
    ghz = np.where(time < ENABLE + lands, opening, final)
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(ghz[:-1] * 1e9 * STEP)
    if rises is not None:
        moment, period = rises
        ghz = np.where(time < ENABLE + lands, 1e-9 / period, final)
        phase[1:] = np.cumsum(ghz[:-1] * 1e9 * STEP)
        # clock() rises where the phase is a quarter short of a whole number
        at = np.interp(moment, time, phase)
        phase += np.ceil(at) - 0.25 - at
    columns = {
        "v(drive)": np.where(time > ENABLE, VDD, 0.0),
        "v(vdd)": np.full_like(time, VDD),
        "v(out)": clock(phase, 0.5),
        "i(vsense)": np.full_like(time, -tail * 1e-6),
        **pins(time, [(0, code)]),
    }
    if pin_level is not None:
        columns["v(band1)"] = np.full_like(time, pin_level)
    write_run(folder / "band_start.txt", post.START_COLUMNS, time, columns)


def test_start_landed_ring_reads_nothing(tmp_path, capsys):
    start_run(tmp_path, opening=0.45, code=15)
    post.band_start(str(tmp_path))
    output = capsys.readouterr().out
    assert "code 15: error" in output
    assert figures_of(output)["settle_pct"] == [pytest.approx(0.0, abs=0.01)]


@pytest.mark.parametrize("opening, error", [(0.48, 4.0), (0.53, 6.0)])
def test_start_late_landing_reads_its_error_either_side(tmp_path, capsys, opening, error):
    start_run(tmp_path, opening=opening, lands=300e-9)
    post.band_start(str(tmp_path))
    assert figures(capsys)["settle_pct"] == [pytest.approx(error, abs=0.01)]


def test_start_silent_ring_reads_the_whole_frequency(tmp_path, capsys):
    start_run(tmp_path, opening=0.0, lands=300e-9)
    post.band_start(str(tmp_path))
    assert figures(capsys)["settle_pct"] == [pytest.approx(100.0)]


def test_start_slow_ring_reads_the_period_that_holds_the_moment(tmp_path, capsys):
    # edges at 190 and 230 ns, none in the 20 ns judged from 205 ns
    start_run(tmp_path, rises=(190e-9, 40e-9), lands=300e-9)
    wave = post.read_table(str(tmp_path / "band_start.txt"), post.START_COLUMNS)
    edges = post.crossings(wave["time"], wave["v(out)"], VDD / 2, "rise")
    assert not np.any((edges > 205e-9) & (edges < 225e-9))
    assert np.any(np.abs(edges - 190e-9) < 0.1e-9) and np.any(np.abs(edges - 230e-9) < 0.1e-9)
    post.band_start(str(tmp_path))
    assert figures(capsys)["settle_pct"] == [pytest.approx(95.0, abs=0.01)]


def test_start_stopped_ring_reads_the_whole_frequency(tmp_path):
    start_run(tmp_path, opening=0.5)
    wave = post.read_table(str(tmp_path / "band_start.txt"), post.START_COLUMNS)
    wave["v(out)"] = np.where(wave["time"] < 150e-9, wave["v(out)"], VDD)
    assert post.settle_error(wave, ENABLE, 100e-9, 140e-9)[0] == -100.0


def test_start_wide_code_fails(tmp_path, capsys):
    start_run(tmp_path, code=0)
    with pytest.raises(MeasureError, match="not a narrow band"):
        post.band_start(str(tmp_path))
    assert "settle_pct" not in figures(capsys)


def test_start_pin_between_levels_fails(tmp_path):
    start_run(tmp_path, pin_level=VDD / 2)
    with pytest.raises(MeasureError, match="between levels"):
        post.band_start(str(tmp_path))


def test_start_dead_bias_gives_no_figure(tmp_path, capsys):
    start_run(tmp_path, tail=2.0)
    with pytest.raises(MeasureError, match="bias dead"):
        post.band_start(str(tmp_path))
    assert "settle_pct" not in figures(capsys)


@pytest.mark.parametrize("case", ["band_start_garbled.txt", "band_start_missing_column.txt"])
def test_start_bad_run_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "band_start.txt")
    with pytest.raises(MeasureError):
        post.band_start(str(tmp_path))


def test_start_exit_code_on_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "band_start"]) == 1


# ------------------------------------------------------------------------------
# loop_narrow
# ------------------------------------------------------------------------------

def narrow_loop(folder, codes=(1, 15), level=None):
    for end, code in zip(post.LEVEL_ENDS, codes):
        write_loop(folder, end, two_pole(20e6, 1.0), tail_ua=40.0)
        names = post.LOOP_POINT + ["v(vdd)"] + post.BAND_PINS
        pins = [VDD * ((code >> shift) & 1) for shift in (3, 2, 1, 0)]
        if level is not None:
            pins[0] = level
        values = [1.0, 1.4, 1.4, -40e-6, VDD] + pins
        (folder / f"loop_{end}_op.txt").write_text(
            " ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")


def test_loop_narrow_checks_the_codes_then_measures(tmp_path, capsys):
    narrow_loop(tmp_path)
    post.loop_narrow(str(tmp_path))
    output = capsys.readouterr().out
    assert "low control end: code 1" in output
    assert "high control end: code 15" in output
    assert figures_of(output)["pm_deg"] == pytest.approx([45.057, 45.057], abs=0.05)


@pytest.mark.parametrize("codes", [(0, 15), (1, 0), (15, 1), (1, 14)])
def test_loop_narrow_wrong_code_fails(tmp_path, capsys, codes):
    narrow_loop(tmp_path, codes=codes)
    with pytest.raises(MeasureError):
        post.loop_narrow(str(tmp_path))
    assert "pm_deg" not in figures(capsys)


def test_loop_narrow_pin_between_levels_fails(tmp_path):
    narrow_loop(tmp_path, level=VDD / 2)
    with pytest.raises(MeasureError, match="between levels"):
        post.loop_narrow(str(tmp_path))


def test_loop_narrow_missing_pins_fail(tmp_path):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0))
    with pytest.raises(MeasureError):
        post.loop_narrow(str(tmp_path))


# ------------------------------------------------------------------------------
# band_temp
# ------------------------------------------------------------------------------

def test_drift_known_answer_in_any_order():
    assert post.drift_pct([0.9, 1.0, 1.1]) == pytest.approx(20.0, rel=1e-9)
    assert post.drift_pct([1.1, 0.9, 1.0]) == pytest.approx(20.0, rel=1e-9)
    assert post.drift_pct([0.5, 0.5, 0.5]) == 0.0


@pytest.mark.parametrize("values", [[1.0], [], [1.0, 0.0, 1.1], [1.0, -0.1]])
def test_drift_bad_values_fail(values):
    with pytest.raises(MeasureError):
        post.drift_pct(values)


def temp_run(path, code, ghz=0.8, tail=60.0, stop=band_temp.STOP, late_ghz=None):
    time = np.arange(0, stop + STEP / 2, STEP)
    frequency = np.full_like(time, ghz)
    if late_ghz is not None:
        frequency[time > stop - band_temp.WINDOW / 2] = late_ghz
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(out)": oscillator(time, frequency),
        "i(esense)": np.full_like(time, -tail * 1e-6),
        **pins(time, [(0, code)]),
    }
    write_run(path, band_temp.COLUMNS, time, columns)


def test_temp_measure_known_answer(tmp_path):
    temp_run(tmp_path / "run.txt", 8, ghz=0.8123, tail=55.0)
    point = band_temp.measure(tmp_path / "run.txt", 8)
    assert point["ghz"] == pytest.approx(0.8123, rel=1e-3)
    assert point["tail_ua"] == pytest.approx(55.0, rel=1e-6)


def test_temp_measure_dead_bias_has_no_frequency(tmp_path):
    temp_run(tmp_path / "run.txt", 8, tail=2.0)
    assert band_temp.measure(tmp_path / "run.txt", 8)["ghz"] is None


@pytest.mark.parametrize("options", [{"stop": 45e-9}, {"late_ghz": 0.82}])
def test_temp_measure_short_or_moving_run_fails(tmp_path, options):
    temp_run(tmp_path / "run.txt", 8, **options)
    with pytest.raises(MeasureError):
        band_temp.measure(tmp_path / "run.txt", 8)


def test_temp_measure_wrong_code_fails(tmp_path):
    temp_run(tmp_path / "run.txt", 7)
    with pytest.raises(MeasureError, match="code 7"):
        band_temp.measure(tmp_path / "run.txt", 8)


@pytest.mark.parametrize("case", ["band_temp_garbled.txt", "band_temp_missing_column.txt"])
def test_temp_bad_run_fails(case):
    with pytest.raises(MeasureError):
        band_temp.measure(os.path.join(CASES, case), 1)


def corner(tmp_path, header_lines=(".include models.spice", ".temp 27", ".param vdd=1.8")):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_VSWING": "0.4", "SIGNOFF_VCTRL_MIN": "0.4",
            "SIGNOFF_VCTRL_MAX": "1.4"}


def test_temp_header_sets_each_temperature(tmp_path):
    setup = band_temp.Setup(corner(tmp_path))
    runner = band_temp.Runner(str(tmp_path))
    path = band_temp.temperature_header(setup, runner, -40)
    lines = open(path).read().splitlines()
    assert lines == [".include models.spice", ".temp -40", ".param vdd=1.8"]


@pytest.mark.parametrize("lines", [(".include models.spice",), (".temp 27", ".temp 100")])
def test_temp_header_needs_one_temp_line(tmp_path, lines):
    setup = band_temp.Setup(corner(tmp_path, lines))
    with pytest.raises(MeasureError):
        band_temp.temperature_header(setup, band_temp.Runner(str(tmp_path)), 100)


def test_temp_deck_runs_each_code_from_its_header(tmp_path):
    text = band_temp.deck("header_m40.spice", "cells.spice", 0.9, (1, 8, 15), "band_temp_m40")
    assert ".include header_m40.spice" in text
    assert [line for line in text.splitlines() if line.startswith("alterparam")] == [
        "alterparam code = 1", "alterparam code = 8", "alterparam code = 15"]
    assert text.count("tran 1e-11 6e-08") == 3
    assert "wrdata band_temp_m40_2.txt" in text
    assert "vdrive   drive    0  0.9" in text
    assert "set num_threads=1" in text


def fake_runs(frequencies, tails=None):
    """A stand-in for ngspice that writes each code's run at each temperature."""
    def run(runner, name, text):
        temperature = band_temp.TEMPERATURES[[f"band_temp_{band_temp.temperature_name(value)}"
                                              for value in band_temp.TEMPERATURES].index(name)]
        for index, code in enumerate(band_temp.CODES):
            tail = 60.0 if tails is None else tails[code][temperature]
            temp_run(runner.path(f"{name}_{index}.txt"), code, frequencies[code][temperature], tail)
        runner.count += 1
    return run


FLAT  = {-40: 0.80, 27: 0.80, 100: 0.80}
SWING = {-40: 0.90, 27: 1.00, 100: 1.10}


@pytest.mark.parametrize("worst", band_temp.CODES)
def test_temp_main_takes_the_worst_code(tmp_path, monkeypatch, capsys, worst):
    frequencies = {code: SWING if code == worst else FLAT for code in band_temp.CODES}
    monkeypatch.setattr(band_temp.Runner, "run", fake_runs(frequencies))
    assert band_temp.main(corner(tmp_path)) == 0
    output = capsys.readouterr().out
    assert figures_of(output)["drift_pct"] == [pytest.approx(20.0, rel=2e-3)]
    assert f"code {worst} at 100 C: 1.1000 GHz, tail 60.0 uA" in output


def test_temp_main_dead_bias_gives_no_figure(tmp_path, monkeypatch, capsys):
    tails = {code: {-40: 60.0, 27: 60.0, 100: 60.0} for code in band_temp.CODES}
    tails[15][-40] = 2.0
    monkeypatch.setattr(band_temp.Runner, "run", fake_runs({code: FLAT for code in band_temp.CODES}, tails))
    assert band_temp.main(corner(tmp_path)) == 1
    output = capsys.readouterr().out
    assert "drift_pct" not in output
    assert "code 15 at -40 C: no frequency, tail 2.0 uA" in output


def test_temp_main_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    def broken(runner, name, text):
        raise MeasureError(f"ngspice exited with 1 on {name}.sp")
    monkeypatch.setattr(band_temp.Runner, "run", broken)
    assert band_temp.main(corner(tmp_path)) == 1
    assert "no figure: ngspice exited" in capsys.readouterr().out


def test_temp_main_needs_the_corner(tmp_path, capsys):
    environment = corner(tmp_path)
    del environment["SIGNOFF_HEADER"]
    assert band_temp.main(environment) == 1


# ------------------------------------------------------------------------------
# band_sweep and its table
# ------------------------------------------------------------------------------

SWEEP = [0.4 + 0.1 * k for k in range(11)]


def sweep_run(folder, code=3, ghz=None, codes=None, controls=SWEEP):
    ghz = ghz or [0.40 + 0.02 * k for k in range(11)]
    codes = codes or [code] * 11
    for index in range(11):
        band_point(folder / f"band_sweep_{index}.txt", controls[index], codes[index], ghz[index],
                   1.0 + 0.1 * index, 50.0)


@pytest.fixture
def tt(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_sweep_known_table(tmp_path, capsys, tt):
    sweep_run(tmp_path)
    post.band_sweep(str(tmp_path))
    output = capsys.readouterr().out
    assert figures_of(output)["rising_steps"] == [10]
    assert "code 3 at 1.40 V: 0.6000 GHz, 2.000 mW, tail 50.0 uA" in output
    rows = (tmp_path / post.SWEEP_TABLE).read_text().splitlines()
    assert rows[0] == ",".join(post.SWEEP_HEADER)
    assert len(rows) == 12
    corner, code, control, ghz, power, tail = rows[5].split(",")
    assert (corner, int(code)) == ("tt", 3)
    assert float(control) == pytest.approx(0.8, abs=1e-4)
    assert float(ghz) == pytest.approx(0.48, rel=1e-3)
    assert float(power) == pytest.approx(1.4, rel=1e-3)


def test_sweep_counts_falling_steps(tmp_path, capsys, tt):
    ghz = [0.40 + 0.02 * k for k in range(11)]
    ghz[4], ghz[7] = 0.30, 0.30
    sweep_run(tmp_path, ghz=ghz)
    post.band_sweep(str(tmp_path))
    assert figures(capsys)["rising_steps"] == [8]


@pytest.mark.parametrize("codes", [[3] * 10 + [4], [0] * 11])
def test_sweep_one_narrow_code_only(tmp_path, tt, codes):
    sweep_run(tmp_path, codes=codes)
    with pytest.raises(MeasureError):
        post.band_sweep(str(tmp_path))
    assert not (tmp_path / post.SWEEP_TABLE).exists()


def test_sweep_control_must_rise(tmp_path, tt):
    sweep_run(tmp_path, controls=SWEEP[:5] + [SWEEP[6], SWEEP[5]] + SWEEP[7:])
    with pytest.raises(MeasureError, match="does not rise"):
        post.band_sweep(str(tmp_path))


def test_sweep_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    sweep_run(tmp_path)
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER"):
        post.band_sweep(str(tmp_path))


def test_sweep_missing_point_fails(tmp_path, tt):
    sweep_run(tmp_path)
    os.remove(tmp_path / "band_sweep_10.txt")
    with pytest.raises(MeasureError):
        post.band_sweep(str(tmp_path))


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([",".join(post.SWEEP_HEADER)] + rows) + "\n")


def test_table_by_corner_code_and_control(tmp_path, capsys):
    write_table(tmp_path / "tt_code_2" / post.SWEEP_TABLE,
                ["tt,2,0.4000,0.41,1.1,20", "tt,2,1.4000,0.62,1.3,30"])
    write_table(tmp_path / "tt_code_1" / post.SWEEP_TABLE, ["tt,1,0.4000,0.38,1.0,18"])
    write_table(tmp_path / "sf_code_1" / post.SWEEP_TABLE, ["sf,1,1.4000,0.55,1.2,25"])
    assert band_table.main(["band_table.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    start = lines.index("tt: frequency in GHz against control in V")
    assert lines[start + 1].split() == ["code", "0.40", "1.40"]
    assert lines[start + 2].split() == ["1", "0.3800", "-"]
    assert lines[start + 3].split() == ["2", "0.4100", "0.6200"]
    start = lines.index("sf: frequency in GHz against control in V")
    assert lines[start + 2].split() == ["1", "0.5500"]


@pytest.mark.parametrize("rows", [[], ["tt,1,0.4000,fast,1.0,18"], ["tt,1,0.4000,0.38"],
                                  ["tt,1,0.4000,0.38,1.0,18", "tt,1,0.4000,0.39,1.0,18"]])
def test_table_bad_sweep_fails(tmp_path, capsys, rows):
    write_table(tmp_path / "tt_code_1" / post.SWEEP_TABLE, rows)
    assert band_table.main(["band_table.py", str(tmp_path)]) == 1
    assert "no table" in capsys.readouterr().out


def test_table_without_sweeps_fails(tmp_path, capsys):
    assert band_table.main(["band_table.py", str(tmp_path)]) == 1
