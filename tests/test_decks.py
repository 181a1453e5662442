# ==============================================================================
# test_decks.py - loop, swing and V-to-I figures against known answers
# ==============================================================================

import math
import os
import shutil

import numpy as np
import pytest

import post
from waves import MeasureError, read_spectrum, tian_gain, unity_crossing

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD   = 1.8
VREF  = 1.4


def figures_of(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def figures(capsys):
    return figures_of(capsys.readouterr().out)


def write_columns(path, names, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, header=" ".join(names), comments="")


def write_point(path, names, values):
    path.write_text(" ".join(["vdd"] + names) + "\n"
                    + " ".join(f"{value:.10e}" for value in [VDD] + values) + "\n")


# ------------------------------------------------------------------------------
# Loop gain by hand
# ------------------------------------------------------------------------------
# A two-pole loop with its second pole at the crossover and the first three
# decades below: |T| = 1 there when A0 = sqrt(2) sqrt(1 + 1000^2), and the
# margin is 180 - atan(1000) - 45 = 45.057 degrees. With the second pole at
# three times the crossover, A0 = sqrt(1 + 1000^2) sqrt(1 + 1/9) and the
# margin is 180 - atan(1000) - atan(1/3) = 71.622 degrees.

FREQUENCY = np.logspace(2, 10, 321)
MARGIN    = {1.0: 45.057, 3.0: 71.622}


def two_pole(crossover, ratio, frequency=FREQUENCY):
    gain = math.sqrt(1 + 1000 ** 2) * math.sqrt(1 + 1 / ratio ** 2)
    return gain / ((1 + 1j * frequency / (crossover / 1000)) * (1 + 1j * frequency / (ratio * crossover)))


def injections(loop_gain, impedance_ratio):
    """Voltage and current injection ratios of a loop broken where the source and
    load impedances stand in impedance_ratio."""
    voltage = loop_gain * (1 + impedance_ratio) + impedance_ratio
    current = loop_gain * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    return voltage, current


@pytest.mark.parametrize("crossover, ratio", [(20e6, 1.0), (40e6, 3.0)])
def test_two_pole_crossing_known(crossover, ratio):
    found, margin = unity_crossing(FREQUENCY, two_pole(crossover, ratio))
    assert found == pytest.approx(crossover, rel=1e-3)
    assert margin == pytest.approx(MARGIN[ratio], abs=0.05)


def test_crossing_interpolates_in_log_frequency():
    # 6 dB above at 1 MHz, 6 dB below at 100 MHz: 10 MHz, where a linear
    # frequency scale would give 50.5 MHz
    gain = np.array([2.0 * np.exp(-1j * np.pi / 2), 0.5 * np.exp(-1j * np.pi * 150 / 180)])
    found, margin = unity_crossing(np.array([1e6, 100e6]), gain)
    assert found == pytest.approx(10e6, rel=1e-6)
    assert margin == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("above, below, share", [(3.0, -9.0, 0.25), (9.0, -3.0, 0.75)])
def test_crossing_weights_each_side(above, below, share):
    gain = 10 ** (np.array([above, below]) / 20) * np.exp(-1j * np.radians([80.0, 120.0]))
    found, margin = unity_crossing(np.array([1e6, 100e6]), gain)
    assert found == pytest.approx(10 ** (6 + 2 * share), rel=1e-6)
    assert margin == pytest.approx(180 - 80 - 40 * share, abs=1e-6)


def test_crossing_takes_the_first_fall():
    # rises through one at 10 MHz, which does not count, then falls at 20
    # and again at 200 MHz
    frequency = np.array([1e6, 10e6, 20e6, 100e6, 200e6])
    level = np.array([-5.0, 5.0, -5.0, 5.0, -5.0])
    phase = np.radians([-100.0, -110.0, -130.0, -150.0, -170.0])
    found, margin = unity_crossing(frequency, 10 ** (level / 20) * np.exp(1j * phase))
    assert found == pytest.approx(math.sqrt(10e6 * 20e6), rel=1e-6)
    assert margin == pytest.approx(60.0, abs=1e-6)


def test_crossing_follows_the_phase_past_minus_180():
    # The phase runs on past -180 degrees, so an unstable loop reads a
    # negative margin and not one wrapped up by 360.
    frequency = np.array([1e6, 10e6, 100e6])
    gain = np.array([4.0, 2.0, 0.5]) * np.exp(-1j * np.radians([150.0, 175.0, 205.0]))
    margin = unity_crossing(frequency, gain)[1]
    assert margin == pytest.approx(-10.0, abs=1e-6)


@pytest.mark.parametrize("scale", [0.5, 1e6])
def test_no_unity_crossing(scale):
    gain = scale * np.exp(-1j * np.linspace(0, np.pi, len(FREQUENCY)))
    assert unity_crossing(FREQUENCY, gain) is None


@pytest.mark.parametrize("impedance_ratio", [0.05, 1.0, 20.0])
def test_tian_recovers_the_loop_gain(impedance_ratio):
    loop_gain = two_pole(20e6, 1.0)
    assert np.allclose(tian_gain(*injections(loop_gain, impedance_ratio)), loop_gain, rtol=1e-9)


def test_tian_with_an_ideal_break_is_the_voltage_ratio():
    assert tian_gain(-3.0 + 4.0j, 1e12) == pytest.approx(-3.0 + 4.0j, rel=1e-9)


# ------------------------------------------------------------------------------
# Spectrum files
# ------------------------------------------------------------------------------

def write_spectrum(path, frequency, vectors):
    names, columns = ["frequency"], [frequency]
    for name, value in vectors.items():
        names += [name, name]
        columns += [value.real, value.imag]
    write_columns(path, names, columns)


def test_spectrum_keeps_real_and_imaginary_parts(tmp_path):
    value = np.linspace(1, 2, 20) - 1j * np.linspace(3, 5, 20)
    other = np.full(20, 7.0 + 0.5j)
    frequency = np.logspace(3, 6, 20)
    write_spectrum(tmp_path / "ac.txt", frequency, {"v(a)": value, "i(vb)": other})
    spectrum = read_spectrum(tmp_path / "ac.txt", ["i(vb)", "v(a)"])
    assert np.allclose(spectrum["frequency"], frequency)
    assert np.allclose(spectrum["v(a)"], value)
    assert np.allclose(spectrum["i(vb)"], other)


@pytest.mark.parametrize("case", ["spectrum_garbled.txt", "spectrum_unpaired.txt",
                                  "spectrum_no_frequency.txt", "spectrum_missing_column.txt"])
def test_spectrum_bad_file_fails(case):
    with pytest.raises(MeasureError):
        read_spectrum(os.path.join(CASES, case), ["v(vlow)", "v(probe)"], least=2)


def test_spectrum_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_spectrum(tmp_path / "ac.txt", ["v(vlow)"])


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------
# The OTA's gain is 40 dB and flat, so A0 reads 40 dB and the replica's gain
# is the voltage injection ratio at 100 Hz less 40 dB.

OTA_GAIN = 100.0


def write_loop(folder, end, loop_gain, tail_ua=50.0, impedance_ratio=0.3, frequency=FREQUENCY):
    voltage, current = injections(loop_gain, impedance_ratio)
    probe = 1 / (1 + voltage)
    write_spectrum(folder / f"loop_{end}_vinj.txt", frequency,
                   {"v(vlow)": -voltage * probe, "v(probe)": probe, "v(vbp)": OTA_GAIN * probe})
    write_spectrum(folder / f"loop_{end}_iinj.txt", frequency, {"i(vinj)": -1 / (1 + current)})
    write_point(folder / f"loop_{end}_op.txt", post.LOOP_POINT, [1.0, VREF, VREF, -tail_ua * 1e-6])
    return 20 * math.log10(abs(voltage[0]) / OTA_GAIN)


def test_loop_known_answer(tmp_path, capsys):
    low = write_loop(tmp_path, "low", two_pole(20e6, 1.0), tail_ua=18.0)
    high = write_loop(tmp_path, "high", two_pole(40e6, 3.0), tail_ua=114.0, impedance_ratio=4.0)
    post.loop(str(tmp_path))
    found = figures(capsys)
    assert found["tail_ua"] == pytest.approx([18.0, 114.0], rel=1e-6)
    assert found["a0_db"] == pytest.approx([40.0, 40.0], abs=1e-3)
    assert found["replica_gain_db"] == pytest.approx([low, high], abs=1e-3)
    assert found["crossover_mhz"] == pytest.approx([20.0, 40.0], rel=1e-3)
    assert found["pm_deg"] == pytest.approx([MARGIN[1.0], MARGIN[3.0]], abs=0.05)


def test_loop_replica_gain_known(tmp_path, capsys):
    # |T| = A0 at 100 Hz to 1e-5, and the voltage ratio is T (1 + a) + a
    gain = math.sqrt(2) * math.sqrt(1 + 1000 ** 2)
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0), impedance_ratio=1.0)
    post.loop(str(tmp_path))
    expected = 20 * math.log10((2 * gain + 1) / OTA_GAIN)
    assert figures(capsys)["replica_gain_db"] == pytest.approx([expected] * 2, abs=1e-3)


@pytest.mark.parametrize("dead", ["low", "high"])
def test_loop_dead_bias_gives_no_figure_at_that_end(tmp_path, capsys, dead):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0), tail_ua=2.0 if end == dead else 60.0)
    post.loop(str(tmp_path))
    output = capsys.readouterr().out
    assert f"no figure: tail current 2 uA at the {dead} control end" in output
    assert output.count("pm_deg = ") == 1
    assert output.count("tail_ua = 60") == 1


def test_loop_reversed_sense_current_is_dead(tmp_path, capsys):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0), tail_ua=-60.0)
    post.loop(str(tmp_path))
    assert "pm_deg" not in figures(capsys)


@pytest.mark.parametrize("flat", ["low", "high"])
def test_loop_without_crossing_gives_no_margin(tmp_path, capsys, flat):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, 0.5 * two_pole(20e6, 1.0) / 2000 if end == flat else two_pole(40e6, 3.0))
    post.loop(str(tmp_path))
    output = capsys.readouterr().out
    assert f"no figure: no unity crossing at the {flat} control end" in output
    found = figures_of(output)
    assert found["pm_deg"] == pytest.approx([MARGIN[3.0]], abs=0.05)
    assert len(found["a0_db"]) == 2


def test_loop_injections_must_share_frequencies(tmp_path):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0))
    voltage, current = injections(two_pole(20e6, 1.0), 0.3)
    write_spectrum(tmp_path / "loop_high_iinj.txt", FREQUENCY * 1.01, {"i(vinj)": -1 / (1 + current)})
    with pytest.raises(MeasureError):
        post.loop(str(tmp_path))


@pytest.mark.parametrize("name", ["loop_low_op.txt", "loop_high_vinj.txt", "loop_low_iinj.txt"])
def test_loop_missing_run_fails(tmp_path, capsys, name):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0))
    os.remove(tmp_path / name)
    with pytest.raises(MeasureError):
        post.loop(str(tmp_path))
    assert "pm_deg" not in figures(capsys)


def test_loop_garbled_spectrum_fails(tmp_path):
    for end in post.LEVEL_ENDS:
        write_loop(tmp_path, end, two_pole(20e6, 1.0))
    shutil.copy(os.path.join(CASES, "spectrum_garbled.txt"), tmp_path / "loop_high_vinj.txt")
    with pytest.raises(MeasureError):
        post.loop(str(tmp_path))


def test_loop_exit_code_on_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "loop"]) == 1
    assert "no figure" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# swing
# ------------------------------------------------------------------------------

def write_swing(folder, end, vlow, vref=VREF, tail_ua=50.0):
    write_point(folder / f"swing_{end}.txt", post.SWING_COLUMNS, [vlow, vref, 1.0, -tail_ua * 1e-6])


@pytest.mark.parametrize("low, high", [(0.0123, -0.0041), (-0.0041, 0.0123)])
def test_swing_error_known_at_each_end(tmp_path, capsys, low, high):
    write_swing(tmp_path, "low", VREF + low)
    write_swing(tmp_path, "high", VREF + high)
    post.swing(str(tmp_path))
    assert figures(capsys)["error_mv"] == pytest.approx([1000 * low, 1000 * high], abs=1e-6)


def test_swing_error_is_against_the_written_reference(tmp_path, capsys):
    # vref at 1.49 V, as at ff_hot, so a fixed 1.4 V would read 98 mV
    write_swing(tmp_path, "low", 1.498, vref=1.49)
    write_swing(tmp_path, "high", 1.4878, vref=1.49)
    post.swing(str(tmp_path))
    assert figures(capsys)["error_mv"] == pytest.approx([8.0, -2.2], abs=1e-6)


@pytest.mark.parametrize("dead", ["low", "high"])
def test_swing_dead_bias_gives_no_figure_at_that_end(tmp_path, capsys, dead):
    write_swing(tmp_path, "low", VREF + 0.005, tail_ua=3.0 if dead == "low" else 50.0)
    write_swing(tmp_path, "high", VREF - 0.007, tail_ua=3.0 if dead == "high" else 50.0)
    post.swing(str(tmp_path))
    output = capsys.readouterr().out
    assert f"no figure: tail current 3 uA at the {dead} control end" in output
    assert figures_of(output)["error_mv"] == pytest.approx([-7.0 if dead == "low" else 5.0], abs=1e-6)


def test_swing_reversed_sense_current_is_dead(tmp_path, capsys):
    for end in post.LEVEL_ENDS:
        write_swing(tmp_path, end, VREF, tail_ua=-50.0)
    post.swing(str(tmp_path))
    assert "error_mv" not in figures(capsys)


@pytest.mark.parametrize("case", ["swing_garbled.txt", "swing_missing_column.txt"])
def test_swing_bad_file_fails(tmp_path, capsys, case):
    write_swing(tmp_path, "low", VREF)
    shutil.copy(os.path.join(CASES, case), tmp_path / "swing_high.txt")
    with pytest.raises(MeasureError):
        post.swing(str(tmp_path))
    assert "error_mv" not in figures(capsys)


def test_swing_missing_run_fails(tmp_path, monkeypatch):
    write_swing(tmp_path, "low", VREF)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "swing"]) == 1


# ------------------------------------------------------------------------------
# vtoi_settle
# ------------------------------------------------------------------------------
# A first-order rise of time constant tau from the enable edge reaches 99 %
# after tau ln 100 and stays within 0.5 % after tau ln 200.

SAMPLE = 20e-12
TAU    = {"low": 10e-9, "high": 4e-9}


def settling(start, final, tau, overshoot=0.0):
    """Current that rises from zero at start to final with time constant tau, or
    jumps there with an overshoot that decays with tau."""
    time = np.arange(0, 400e-9 + SAMPLE / 2, SAMPLE)
    after = np.clip(time - start, 0, None)
    if overshoot:
        value = final * (1 + overshoot * np.exp(-after / tau))
    else:
        value = final * (1 - np.exp(-after / tau))
    return time, np.where(time > start, value, 0.0)


def write_settle(folder, end, tail, fixed, edge=5.5e-9, tau=None, fixed_tau=3e-9, overshoot=0.0):
    tau = tau or TAU[end]
    time, sense = settling(edge, tail, tau, overshoot)
    fixed_current = settling(edge, fixed, fixed_tau)[1]
    drive = np.clip((time - edge) / 1e-9 + 0.5, 0, 1) * VDD
    write_columns(folder / f"vtoi_settle_{end}.txt", post.SETTLE_COLUMNS,
                  [time, drive, -sense * 1e-6, -fixed_current * 1e-6])


def test_settle_known_answer(tmp_path, capsys):
    write_settle(tmp_path, "low", 18.0, 20.0)
    write_settle(tmp_path, "high", 114.0, 20.0)
    post.vtoi_settle(str(tmp_path))
    found = figures(capsys)
    assert found["tail_ua"] == pytest.approx([18.0, 114.0], rel=1e-4)
    assert found["fixed_ua"] == pytest.approx([20.0, 20.0], rel=1e-4)
    assert found["reach_ns"] == pytest.approx([10 * math.log(100), 4 * math.log(100)], abs=0.03)
    assert found["settle_ns"] == pytest.approx([10 * math.log(200), 4 * math.log(200)], abs=0.03)
    assert found["floor_settle_ns"] == pytest.approx([3 * math.log(200)] * 2, abs=0.03)


@pytest.mark.parametrize("low, high", [(12e-9, 30e-9), (30e-9, 12e-9)])
def test_settle_keeps_each_end(tmp_path, capsys, low, high):
    write_settle(tmp_path, "low", 18.0, 20.0, tau=low)
    write_settle(tmp_path, "high", 114.0, 20.0, tau=high)
    post.vtoi_settle(str(tmp_path))
    found = figures(capsys)["settle_ns"]
    assert found == pytest.approx([1e9 * low * math.log(200), 1e9 * high * math.log(200)], rel=1e-3)


def test_settle_counts_from_the_enable_edge(tmp_path, capsys):
    for end in post.LEVEL_ENDS:
        write_settle(tmp_path, end, 50.0, 20.0, edge=40.5e-9)
    post.vtoi_settle(str(tmp_path))
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx([10 * math.log(200), 4 * math.log(200)], abs=0.03)


def test_settle_overshoot_counts(tmp_path, capsys):
    # 5 % above final, decaying with 10 ns: outside 0.5 % until 10 ln 10 ns,
    # but within 1 % below final from the edge on
    write_settle(tmp_path, "low", 40.0, 20.0, overshoot=0.05)
    write_settle(tmp_path, "high", 40.0, 20.0)
    post.vtoi_settle(str(tmp_path))
    found = figures(capsys)
    assert found["settle_ns"][0] == pytest.approx(10 * math.log(10), abs=0.03)
    assert found["reach_ns"][0] == pytest.approx(0.0, abs=0.03)


@pytest.mark.parametrize("dead", ["low", "high"])
def test_settle_dead_bias_gives_no_figure_at_that_end(tmp_path, capsys, dead):
    for end in post.LEVEL_ENDS:
        write_settle(tmp_path, end, 4.0 if end == dead else 50.0, 20.0)
    post.vtoi_settle(str(tmp_path))
    output = capsys.readouterr().out
    assert f"no figure: tail current 4 uA at the {dead} control end" in output
    assert len(figures_of(output)["settle_ns"]) == 1


def test_settle_needs_one_enable_edge(tmp_path):
    for end in post.LEVEL_ENDS:
        write_settle(tmp_path, end, 50.0, 20.0)
    wave = np.loadtxt(tmp_path / "vtoi_settle_high.txt", skiprows=1)
    wave[:, 1] = VDD
    write_columns(tmp_path / "vtoi_settle_high.txt", post.SETTLE_COLUMNS, wave.T)
    with pytest.raises(MeasureError):
        post.vtoi_settle(str(tmp_path))


def test_settle_current_on_before_enable_fails(tmp_path):
    for end in post.LEVEL_ENDS:
        write_settle(tmp_path, end, 50.0, 20.0)
    wave = np.loadtxt(tmp_path / "vtoi_settle_low.txt", skiprows=1)
    wave[:, 2] = -50e-6
    write_columns(tmp_path / "vtoi_settle_low.txt", post.SETTLE_COLUMNS, wave.T)
    with pytest.raises(MeasureError):
        post.vtoi_settle(str(tmp_path))


@pytest.mark.parametrize("case", ["settle_garbled.txt", "settle_missing_column.txt"])
def test_settle_bad_file_fails(tmp_path, capsys, case):
    write_settle(tmp_path, "low", 50.0, 20.0)
    shutil.copy(os.path.join(CASES, case), tmp_path / "vtoi_settle_high.txt")
    with pytest.raises(MeasureError):
        post.vtoi_settle(str(tmp_path))
    assert "settle_ns" not in figures(capsys)


def test_settle_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "vtoi_settle"]) == 1


# ------------------------------------------------------------------------------
# vtoi_staircase
# ------------------------------------------------------------------------------
# Steps of 60 ns from 150 ns with 1 ns edges, as in the deck. Each step opens
# with a 20 % spike for 43 ns, which the last 15 ns must not see.

STAIR_FIRST = 150e-9
STAIR_STEP  = 60e-9


def staircase(levels, fine=False):
    """Drive and tail current of the deck's staircase. fine adds samples 2, 6 and 14 ps
    into each edge, as ngspice takes after a breakpoint, with the tail ten times its
    level through the edge."""
    time = np.arange(0, STAIR_FIRST + 10 * STAIR_STEP + SAMPLE / 2, SAMPLE)
    edges = STAIR_FIRST + STAIR_STEP * np.arange(10)
    if fine:
        time = np.union1d(time, (edges[:, None] + np.array([2e-12, 6e-12, 14e-12])).ravel())
    index = np.clip(np.floor((time - STAIR_FIRST) / STAIR_STEP).astype(int) + 1, 0, 10)
    begin = STAIR_FIRST + (index - 1) * STAIR_STEP
    ramp = np.clip((time - begin) / 1e-9, 0, 1)
    drive = 0.4 + 0.1 * np.where(index > 0, index - 1 + ramp, 0)

    # the tail moves at the end of each edge
    moved = np.clip(np.floor((time - STAIR_FIRST - 1e-9) / STAIR_STEP).astype(int) + 1, 0, 10)
    since = time - STAIR_FIRST - (moved - 1) * STAIR_STEP
    tail = np.asarray(levels)[moved] * np.where((moved > 0) & (since < 43e-9), 1.2, 1.0)
    if fine:
        tail = np.where((index > 0) & (time - begin > 1e-15) & (ramp < 1), 10 * tail, tail)
    return time, drive, tail


def write_staircase(folder, levels, supply="vdd", fine=False):
    time, drive, tail = staircase(levels, fine)
    write_columns(folder / f"vtoi_staircase_{supply}.txt", post.STAIR_COLUMNS,
                  [time, drive, -tail * 1e-6])


def write_supplies(folder, levels, low=(0.998, 0.997, 0.996), high=(1.003, 1.004, 1.006)):
    """The lowest and highest supply scale the corner's levels at steps 0, 5 and 10."""
    write_staircase(folder, levels)
    for supply, scales in (("vdd_min", low), ("vdd_max", high)):
        scaled = np.array(levels, dtype=float)
        for step, scale in zip(post.STAIR_SHIFTS, scales):
            scaled[step] *= scale
        write_staircase(folder, scaled, supply)


def rising(rises, first=18.0):
    return list(first * np.cumprod([1.0] + [1 + rise / 100 for rise in rises]))


def test_staircase_known_answer(tmp_path, capsys):
    rises = [15, 14, 13, 12, 11, 4, 10, 9, 8, 7]
    levels = rising(rises)
    write_supplies(tmp_path, levels)
    post.vtoi_staircase(str(tmp_path))
    found = figures(capsys)
    assert found["tail_low_ua"] == pytest.approx([18.0], rel=1e-4)
    assert found["tail_high_ua"] == pytest.approx([levels[-1]], rel=1e-4)
    assert found["rising_steps"] == [10]
    assert found["min_rise_pct"] == pytest.approx([4.0], abs=1e-3)
    shifts = [100 * (1.003 - 0.998) / 0.998, 100 * (1.004 - 0.997) / 0.997, 100 * (1.006 - 0.996) / 0.996]
    assert found["shift_pct"] == pytest.approx(shifts, abs=1e-3)


def test_staircase_window_stops_where_the_drive_first_moves(tmp_path, capsys):
    # 14 ps of the edge in a 15 ns window would read the level 0.8 % high
    levels = rising([10] * 10)
    write_supplies(tmp_path, levels)
    write_staircase(tmp_path, levels, fine=True)
    post.vtoi_staircase(str(tmp_path))
    found = figures(capsys)
    assert found["tail_low_ua"] == pytest.approx([levels[0]], rel=1e-5)
    assert found["min_rise_pct"] == pytest.approx([10.0], abs=1e-3)


@pytest.mark.parametrize("smallest", [0, 9])
def test_staircase_smallest_rise_at_either_end(tmp_path, capsys, smallest):
    rises = [12.0] * 10
    rises[smallest] = 3.5
    write_supplies(tmp_path, rising(rises))
    post.vtoi_staircase(str(tmp_path))
    assert figures(capsys)["min_rise_pct"] == pytest.approx([3.5], abs=1e-3)


def test_staircase_flat_and_falling_steps(tmp_path, capsys):
    # a step of 0.5 % does not count as rising, and a falling one sets the minimum
    write_supplies(tmp_path, rising([15, 0.5, 14, 13, -2, 12, 11, 10, 9, 8]))
    post.vtoi_staircase(str(tmp_path))
    found = figures(capsys)
    assert found["rising_steps"] == [8]
    assert found["min_rise_pct"] == pytest.approx([-2.0], abs=1e-3)


def test_staircase_shift_takes_either_supply_higher(tmp_path, capsys):
    write_supplies(tmp_path, rising([10] * 10), low=(1.005, 0.997, 1.0), high=(0.995, 1.004, 1.0))
    post.vtoi_staircase(str(tmp_path))
    shifts = [100 * 0.010 / 1.005, 100 * 0.007 / 0.997, 0.0]
    assert figures(capsys)["shift_pct"] == pytest.approx(shifts, abs=1e-3)


@pytest.mark.parametrize("supply", post.STAIR_SUPPLIES)
def test_staircase_dead_bias_gives_no_figure(tmp_path, capsys, supply):
    write_supplies(tmp_path, rising([10] * 10))
    write_staircase(tmp_path, rising([10] * 10, first=4.0), supply)
    with pytest.raises(MeasureError):
        post.vtoi_staircase(str(tmp_path))
    assert "min_rise_pct" not in figures(capsys)


def test_staircase_needs_eleven_steps(tmp_path):
    write_supplies(tmp_path, rising([10] * 10))
    time, drive, tail = staircase(rising([10] * 10))
    drive = np.minimum(drive, 1.3)
    write_columns(tmp_path / "vtoi_staircase_vdd_max.txt", post.STAIR_COLUMNS, [time, drive, -tail * 1e-6])
    with pytest.raises(MeasureError):
        post.vtoi_staircase(str(tmp_path))


@pytest.mark.parametrize("case", ["staircase_garbled.txt", "staircase_missing_column.txt"])
def test_staircase_bad_file_fails(tmp_path, case):
    write_supplies(tmp_path, rising([10] * 10))
    shutil.copy(os.path.join(CASES, case), tmp_path / "vtoi_staircase_vdd_min.txt")
    with pytest.raises(MeasureError):
        post.vtoi_staircase(str(tmp_path))


def test_staircase_missing_run_fails(tmp_path, monkeypatch):
    write_staircase(tmp_path, rising([10] * 10))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "vtoi_staircase"]) == 1


# ------------------------------------------------------------------------------
# vtoi_off
# ------------------------------------------------------------------------------

def write_off(folder, stop=200e-9):
    """Enable low: 2 uA drawn before 150 ns, then 0.3 uA, with vbn and vfloor at
    0.2 and 0.01 mV."""
    time = np.arange(0, stop + 50e-12, 100e-12)
    late = time >= 150e-9
    supply = np.where(late, -0.3e-6, -2e-6)
    write_columns(folder / "vtoi_off.txt", post.OFF_COLUMNS,
                  [time, supply, np.where(late, 0.2e-3, 0.1), np.where(late, 1e-5, 0.05)])


def test_off_known_answer(tmp_path, capsys):
    write_off(tmp_path)
    post.vtoi_off(str(tmp_path))
    found = figures(capsys)
    assert found["idle_ua"] == pytest.approx([0.3], rel=1e-6)
    assert found["vbn_mv"] == pytest.approx([0.2], rel=1e-6)
    assert found["vfloor_mv"] == pytest.approx([0.01], rel=1e-6)


def test_off_short_run_fails(tmp_path):
    write_off(tmp_path, stop=160e-9)
    with pytest.raises(MeasureError):
        post.vtoi_off(str(tmp_path))


@pytest.mark.parametrize("case", ["vtoi_off_garbled.txt", "vtoi_off_missing_column.txt"])
def test_off_bad_file_fails(tmp_path, capsys, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "vtoi_off.txt")
    with pytest.raises(MeasureError):
        post.vtoi_off(str(tmp_path))
    assert "idle_ua" not in figures(capsys)


def test_off_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "vtoi_off"]) == 1
