# ==============================================================================
# test_post.py - bench figures from synthetic runs with known answers
# ==============================================================================

import os
import shutil

import numpy as np
import pytest

import post
from waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

STEP = 5e-12
HOLD = 60e-9
VDD  = 1.8
DROP = 0.4
VLOW = VDD - DROP

CASES = os.path.join(os.path.dirname(__file__), "cases")


def clock(phase, share):
    """Steep but continuous clock, high for share of each cycle, so edges interpolate."""
    swing = np.clip(5 * (np.cos(2 * np.pi * phase) - np.cos(np.pi * share)), -1, 1)
    return VDD / 2 * (1 + swing)


def write(path, time, columns):
    names = post.COLUMNS
    table = np.column_stack([time] + [columns[name] for name in names[1:]])
    np.savetxt(path, table, header=" ".join(names), comments="")


def write_points(folder, time, columns, bench="tune", first=0):
    """One run a step, as tune_0.txt on, each from its own zero to its own end;
    its first sample, outside every window, is the step before's."""
    points = int(round(time[-1] / HOLD))
    for point in range(points):
        held = (time > point * HOLD - STEP / 2) & (time < (point + 1) * HOLD + STEP / 2)
        write(folder / f"{bench}_{first + point}.txt", time[held] - point * HOLD,
              {name: values[held] for name, values in columns.items()})


def stepped(steps, ratio=0.6, tail=80.0):
    """One run: each step holds (control, GHz, duty share, mW) for HOLD.

    ratio is the ring swing as a share of the replica's, for the whole run or
    step by step."""
    time = np.arange(0, HOLD * len(steps) + STEP / 2, STEP)
    # A step owns the sample at its end, not the one at its start.
    index = np.clip(np.ceil(time / HOLD - 1e-9).astype(int) - 1, 0, len(steps) - 1)
    control = np.array([s[0] for s in steps])[index]
    ghz = np.array([s[1] for s in steps])[index]
    share = np.array([s[2] for s in steps])[index]
    power = np.array([s[3] for s in steps])[index]
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(ghz[:-1] * 1e9 * STEP)
    out = clock(phase, share)
    ratio = np.broadcast_to(np.asarray(ratio, dtype=float), (len(steps),))[index]
    ring = VDD - (VDD - VLOW) * ratio * (0.5 + 0.5 * np.cos(2 * np.pi * phase))
    return time, {
        "v(drive)": control, "v(vdd)": np.full_like(time, VDD),
        "i(vvco)": -power / 1e3 / VDD, "v(out)": out,
        "v(xdut.outp)": ring, "v(xdut.outn)": 2 * VDD - (VDD - VLOW) * ratio - ring,
        "v(xdut.vlow)": np.full_like(time, VLOW), "i(vsense)": np.full_like(time, -tail * 1e-6),
    }


TUNE = [(0.4 + 0.1 * k, 0.2 + 0.13 * k, 0.48 + 0.004 * k, 1.0 + 0.3 * k) for k in range(11)]


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VSWING", str(DROP))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


# ------------------------------------------------------------------------------
# tune
# ------------------------------------------------------------------------------

def test_tune_known_answers(tmp_path, capsys):
    write_points(tmp_path, *stepped(TUNE))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert found["f_low_ghz"][0] == pytest.approx(0.2, rel=1e-3)
    assert found["f_mid_ghz"][0] == pytest.approx(0.85, rel=1e-3)
    assert found["f_high_ghz"][0] == pytest.approx(1.5, rel=1e-3)
    assert found["rising_steps"] == [10]
    # 0.5 GHz lies between steps 2 and 3, 1.0 GHz between 6 and 7
    low_duty = 100 * (0.48 + 0.004 * (2 + 0.04 / 0.13))
    high_duty = 100 * (0.48 + 0.004 * (6 + 0.02 / 0.13))
    assert found["duty_pct"][0] == pytest.approx(low_duty, abs=0.05)
    assert found["duty_pct"][1] == pytest.approx(high_duty, abs=0.05)
    assert found["power_mw"][0] == pytest.approx(1.0 + 0.3 * (6 + 0.02 / 0.13), rel=1e-3)
    # ring low level 1.8 - 0.6 * 0.4 = 1.56 V against the replica's 1.4 V
    assert len(found["ring_offset_mv"]) == 11
    assert found["ring_offset_mv"] == pytest.approx([160] * 11, abs=2)
    # steps 3 to 6 (0.59 to 0.98 GHz) lie in the band, each with 60 % of the drop
    assert found["ring_swing_pct"] == pytest.approx([60] * 4, abs=0.5)


def test_tune_falling_band_counts_no_rise(tmp_path, capsys):
    falling = [(c, 1.7 - g, d, p) for c, g, d, p in TUNE]
    write_points(tmp_path, *stepped(falling))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert found["rising_steps"] == [0]
    assert found["f_low_ghz"][0] == pytest.approx(1.5, rel=1e-3)


def test_tune_short_ring_swing_gives_only_offsets(tmp_path, capsys):
    # ring low level 280 mV above the replica's, past half the 0.4 V drop
    write_points(tmp_path, *stepped(TUNE, ratio=0.3))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert found["ring_offset_mv"] == pytest.approx([280] * 11, abs=2)
    assert "ring_swing_pct" not in found
    assert "f_mid_ghz" not in found and "f_high_ghz" not in found


def test_tune_ring_below_replica_gives_only_offsets(tmp_path, capsys):
    # ring low level 80 mV below the replica's
    write_points(tmp_path, *stepped(TUNE, ratio=1.2))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert found["ring_offset_mv"] == pytest.approx([-80] * 11, abs=2)
    assert "f_low_ghz" not in found


@pytest.mark.parametrize("step", [0, 10])
def test_tune_one_short_step_refuses_figures(tmp_path, capsys, step):
    ratio = [0.6] * 11
    ratio[step] = 0.3
    write_points(tmp_path, *stepped(TUNE, ratio=ratio))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert found["ring_offset_mv"][step] == pytest.approx(280, abs=2)
    assert found["ring_offset_mv"][10 - step] == pytest.approx(160, abs=2)
    assert "f_mid_ghz" not in found


def test_tune_stopped_ring_keeps_its_offsets(tmp_path, capsys):
    # The ring stops at the top steps with a short swing, as with a halved
    # delay-cell tail, so the offsets are printed and nothing else.
    stopped = [(c, g if k < 8 else 0.0, d, p) for k, (c, g, d, p) in enumerate(TUNE)]
    write_points(tmp_path, *stepped(stopped, ratio=0.3))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert len(found["ring_offset_mv"]) == 11
    assert "f_high_ghz" not in found


def test_tune_stopped_ring_in_band_fails(tmp_path, capsys):
    # The ring stops at the top steps with its outputs 100 mV above the
    # replica's low level, so no frequency can be measured there.
    stopped = [(c, g if k < 8 else 0.0, d, p) for k, (c, g, d, p) in enumerate(TUNE)]
    time, columns = stepped(stopped)
    still = time > 8 * HOLD
    columns["v(xdut.outp)"][still] = VLOW + 0.1
    columns["v(xdut.outn)"][still] = VLOW + 0.1
    write_points(tmp_path, time, columns)
    with pytest.raises(MeasureError):
        post.tune(str(tmp_path))
    assert "f_high_ghz" not in figures(capsys)


def test_tune_ring_bound_follows_the_drop(tmp_path, capsys, monkeypatch):
    # 160 mV passes at a 0.4 V drop but not at 0.3 V, whose bound is 150 mV
    write_points(tmp_path, *stepped(TUNE))
    monkeypatch.setenv("SIGNOFF_VSWING", "0.3")
    post.tune(str(tmp_path))
    assert "f_mid_ghz" not in figures(capsys)


def test_tune_ring_swing_in_band_only(tmp_path, capsys):
    # A short swing at 0.2 GHz (step 0) and at 1.5 GHz (step 10) lies outside
    # the band and is not judged. Step 4 (0.72 GHz) swings 0.55 of the drop.
    ratio = [0.8] * 11
    ratio[0] = ratio[10] = 0.52
    ratio[4] = 0.55
    write_points(tmp_path, *stepped(TUNE, ratio=ratio))
    post.tune(str(tmp_path))
    found = figures(capsys)
    assert found["ring_swing_pct"] == pytest.approx([80, 55, 80, 80], abs=0.5)


@pytest.mark.parametrize("short", ["v(xdut.outp)", "v(xdut.outn)"])
def test_tune_ring_swing_takes_the_smaller_output(tmp_path, capsys, short):
    # One output swings 0.32 V (80 %), the other is squeezed to 0.2 V (50 %)
    # about its own centre at every step.
    time, columns = stepped(TUNE, ratio=0.8)
    centre = (columns[short].max() + columns[short].min()) / 2
    columns[short] = centre + (columns[short] - centre) * 0.2 / 0.32
    write_points(tmp_path, time, columns)
    post.tune(str(tmp_path))
    assert figures(capsys)["ring_swing_pct"] == pytest.approx([50] * 4, abs=0.5)


def test_tune_no_step_in_band_gives_no_swing(tmp_path, capsys):
    fast = [(c, 1.2 + 0.1 * k, d, p) for k, (c, g, d, p) in enumerate(TUNE)]
    write_points(tmp_path, *stepped(fast))
    with pytest.raises(MeasureError):
        post.tune(str(tmp_path))
    output = capsys.readouterr().out
    assert "ring_swing_pct" not in output
    assert "no figure: no step between 0.5 and 1.0 GHz" in output


@pytest.mark.parametrize("value", [None, "", "0.4 V", "-0.4"])
def test_tune_needs_the_swing_drop(tmp_path, monkeypatch, value):
    write_points(tmp_path, *stepped(TUNE))
    if value is None:
        monkeypatch.delenv("SIGNOFF_VSWING")
    else:
        monkeypatch.setenv("SIGNOFF_VSWING", value)
    with pytest.raises(MeasureError):
        post.tune(str(tmp_path))


def test_tune_dead_bias_gives_no_figure(tmp_path, capsys):
    write_points(tmp_path, *stepped(TUNE, tail=2.0))
    with pytest.raises(MeasureError):
        post.tune(str(tmp_path))
    assert "f_mid_ghz" not in figures(capsys)


def test_tune_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.tune(str(tmp_path))


def test_tune_missing_point_fails(tmp_path, capsys):
    write_points(tmp_path, *stepped(TUNE))
    os.remove(tmp_path / "tune_7.txt")
    with pytest.raises(MeasureError):
        post.tune(str(tmp_path))
    assert figures(capsys) == {}


def test_tune_point_cut_short_fails(tmp_path, capsys):
    # The last point stops 10 ns early, as a run that ngspice gave up on.
    time, columns = stepped(TUNE)
    kept = time <= 11 * HOLD - 10e-9
    write_points(tmp_path, time[kept], {name: values[kept] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="point 10 ends at 50.0 ns"):
        post.tune(str(tmp_path))
    assert figures(capsys) == {}


def test_tune_exit_code_on_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "tune"]) == 1
    assert post.main(["post.py", "nosuchbench"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["post.py", "tune"]) == 1


# ------------------------------------------------------------------------------
# supply
# ------------------------------------------------------------------------------

SUPPLY_LOW  = [(0.4, 0.20, 0.5, 1.0), (0.9, 0.70, 0.5, 2.0), (1.4, 1.50, 0.5, 3.0)]
SUPPLY_HIGH = [(0.4, 0.21, 0.5, 1.0), (0.9, 0.70, 0.5, 2.0), (1.4, 1.44, 0.5, 3.0)]


@pytest.mark.parametrize("first, second", [(SUPPLY_LOW, SUPPLY_HIGH), (SUPPLY_HIGH, SUPPLY_LOW)])
def test_supply_shift_known(tmp_path, capsys, first, second):
    # The shift is the same whichever supply runs faster.
    write_points(tmp_path, *stepped(first), bench="supply")
    write_points(tmp_path, *stepped(second), bench="supply", first=3)
    post.supply(str(tmp_path))
    shifts = figures(capsys)["shift_pct"]
    assert shifts[0] == pytest.approx(5.0, rel=1e-2)
    assert shifts[1] == pytest.approx(0.0, abs=0.05)
    assert shifts[2] == pytest.approx(100 * 0.06 / 1.44, rel=1e-2)


def test_supply_missing_point_fails(tmp_path, capsys):
    write_points(tmp_path, *stepped(SUPPLY_LOW), bench="supply")
    with pytest.raises(MeasureError):
        post.supply(str(tmp_path))
    assert figures(capsys) == {}


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------

def settling(tmp_path, name, start_error, tau):
    """Enable at 5 ns; frequency error decays from start_error with time constant tau."""
    time = np.arange(0, 510e-9, STEP)
    enable = 5e-9
    final = 0.5e9
    error = np.where(time > enable, start_error * np.exp(-(time - enable) / tau), start_error)
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(final * (1 + error[:-1]) * STEP)
    columns = {
        "v(drive)": np.where(time > enable, VDD, 0.0), "v(vdd)": np.full_like(time, VDD),
        "i(vvco)": np.full_like(time, -1e-3), "v(out)": clock(phase, 0.5),
        "v(xdut.outp)": np.full_like(time, VDD), "v(xdut.outn)": np.full_like(time, VLOW),
        "v(xdut.vlow)": np.full_like(time, VLOW), "i(vsense)": np.full_like(time, -50e-6),
    }
    write(tmp_path / name, time, columns)


def test_startup_known_error(tmp_path, capsys):
    # 20 % at enable, 50 ns: 20 exp(-4) = 0.366 % at 200 ns, a little less over the next 20 ns
    settling(tmp_path, "startup_low.txt", 0.20, 50e-9)
    settling(tmp_path, "startup_high.txt", -0.20, 50e-9)
    post.startup(str(tmp_path))
    found = figures(capsys)["settle_pct"]
    assert found[0] == pytest.approx(20 * np.exp(-4), rel=0.08)
    assert found[1] == pytest.approx(20 * np.exp(-4), rel=0.08)


def test_startup_slow_settling_is_large(tmp_path, capsys):
    settling(tmp_path, "startup_low.txt", 0.20, 100e-9)
    settling(tmp_path, "startup_high.txt", 0.20, 25e-9)
    post.startup(str(tmp_path))
    found = figures(capsys)["settle_pct"]
    # the final span still carries 0.2 (exp(-4) - exp(-5)) of error on average
    final = 0.2 * (np.exp(-4) - np.exp(-5))
    assert found[0] == pytest.approx(100 * ((1 + 0.2 * np.exp(-2)) / (1 + final) - 1), rel=0.03)
    assert found[1] < 0.01


# ------------------------------------------------------------------------------
# rail
# ------------------------------------------------------------------------------

RAIL_STEP = 20e-12
RAIL_GHZ  = {"vdd": 1.6, "max": 1.2, "zero": 0.2}


def rail_end(time, ghz, dropped=0):
    """One instance: ring, buffer output and divider at ghz.

    Every dropped-th buffer cycle is only a 0.1 V wiggle, and the divider
    toggles on the buffer cycles that remain."""
    phase = time * ghz * 1e9
    ring = 0.3 * np.cos(2 * np.pi * phase)
    cycle = np.floor(phase + 0.25).astype(int)
    out = clock(phase, 0.5)
    rises = cycle
    if dropped:
        lost = cycle % dropped == 0
        out = np.where(lost, 0.05 + 0.05 * np.cos(2 * np.pi * phase), out)
        rises = cycle - cycle // dropped
    divider = np.where(rises % 2 == 1, VDD, 0.0)
    return {"outp": VDD - 0.2 + ring / 2, "outn": VDD - 0.2 - ring / 2, "out": out, "q": divider}


def write_rail(path, ghz=RAIL_GHZ, dropped=None, stop=None):
    time = np.arange(0, stop or post.RAIL_RUN + RAIL_STEP, RAIL_STEP)
    dropped = dropped or {}
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for end in post.RAIL_ENDS:
        waves = rail_end(time, ghz[end], dropped.get(end, 0))
        columns[f"v(out_{end})"] = waves["out"]
        columns[f"v(q_{end})"] = waves["q"]
        columns[f"v(x{end}.outp)"] = waves["outp"]
        columns[f"v(x{end}.outn)"] = waves["outn"]
    names = post.rail_columns()
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path / "rail.txt", table, header=" ".join(names), comments="")


def test_rail_clean_run_misses_nothing(tmp_path, capsys):
    write_rail(tmp_path)
    post.rail(str(tmp_path))
    found = figures(capsys)
    assert found["missed_edges"] == [0]
    assert found["f_vdd_ghz"][0] == pytest.approx(1.6, rel=1e-3)
    assert found["f_max_ghz"][0] == pytest.approx(1.2, rel=1e-3)
    assert found["f_zero_ghz"][0] == pytest.approx(0.2, rel=1e-3)
    assert found["order_pct"][0] == pytest.approx(100 * (1.6 / 1.2 - 1), rel=1e-3)


@pytest.mark.parametrize("end", ["vdd", "zero"])
def test_rail_dropped_cycles_count(tmp_path, capsys, end):
    # A fifth of the buffer cycles lost: 48 of 240 at the VDD end over
    # 150 ns at 1.6 GHz, 6 of 30 at the ground end, and the divider then
    # lags the ring by half as many again.
    write_rail(tmp_path, dropped={end: 5})
    post.rail(str(tmp_path))
    lost = RAIL_GHZ[end] * 1e9 * post.RAIL_WINDOW / 5
    assert figures(capsys)["missed_edges"][0] == pytest.approx(1.5 * lost, abs=2)


def test_rail_flat_output_misses_every_cycle(tmp_path, capsys):
    write_rail(tmp_path, dropped={"vdd": 1})
    post.rail(str(tmp_path))
    cycles = RAIL_GHZ["vdd"] * 1e9 * post.RAIL_WINDOW
    assert figures(capsys)["missed_edges"][0] == pytest.approx(1.5 * cycles, abs=2)


def test_rail_order_falls_below_zero(tmp_path, capsys):
    write_rail(tmp_path, ghz={"vdd": 1.1, "max": 1.2, "zero": 0.2})
    post.rail(str(tmp_path))
    assert figures(capsys)["order_pct"][0] == pytest.approx(100 * (1.1 / 1.2 - 1), rel=1e-3)


def test_rail_stopped_ring_fails(tmp_path, capsys):
    write_rail(tmp_path, ghz={"vdd": 1.6, "max": 1.2, "zero": 0.0})
    with pytest.raises(MeasureError):
        post.rail(str(tmp_path))
    assert "missed_edges" not in figures(capsys)


def test_rail_short_run_fails(tmp_path):
    write_rail(tmp_path, stop=0.8 * post.RAIL_RUN)
    with pytest.raises(MeasureError):
        post.rail(str(tmp_path))


@pytest.mark.parametrize("case", ["rail_garbled.txt", "rail_missing_column.txt"])
def test_rail_bad_file_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "rail.txt")
    with pytest.raises(MeasureError):
        post.rail(str(tmp_path))


def test_rail_exit_code_on_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "rail"]) == 1
    assert "no figure" in capsys.readouterr().out


# duty
# ------------------------------------------------------------------------------

def duty_run(path, share, ghz=0.8, early_share=None, tail=80.0, stop=250e-9):
    """Clock of share and ghz; before the last 60 ns it may run at early_share."""
    time = np.arange(0, stop, STEP)
    phase = time * ghz * 1e9
    shares = np.full_like(time, share)
    if early_share is not None:
        shares[time < stop - 60e-9] = early_share
    table = np.column_stack([time, np.full_like(time, VDD), clock(phase, shares),
                             np.full_like(time, -tail * 1e-6)])
    np.savetxt(path / "duty.txt", table, header=" ".join(post.DUTY_COLUMNS), comments="")


def test_duty_known_answer(tmp_path, capsys):
    duty_run(tmp_path, 0.40)
    post.duty_cycle(str(tmp_path))
    found = figures(capsys)
    assert found["duty_pct"] == [pytest.approx(40.0, abs=0.2)]
    assert found["ghz"] == [pytest.approx(0.8, rel=1e-3)]


def test_duty_inverted_output_reads_the_complement(tmp_path, capsys):
    duty_run(tmp_path, 0.60)
    post.duty_cycle(str(tmp_path))
    assert figures(capsys)["duty_pct"] == [pytest.approx(60.0, abs=0.2)]


def test_duty_judges_the_end_of_the_run(tmp_path, capsys):
    duty_run(tmp_path, 0.52, ghz=0.5, early_share=0.30)
    post.duty_cycle(str(tmp_path))
    found = figures(capsys)
    assert found["duty_pct"] == [pytest.approx(52.0, abs=0.2)]
    assert found["ghz"] == [pytest.approx(0.5, rel=1e-3)]


def test_duty_dead_bias_gives_no_figure(tmp_path, capsys):
    duty_run(tmp_path, 0.50, tail=2.0)
    with pytest.raises(MeasureError):
        post.duty_cycle(str(tmp_path))
    assert "duty_pct" not in figures(capsys)


def test_duty_stopped_output_fails(tmp_path, capsys):
    duty_run(tmp_path, 0.50, ghz=0.0)
    with pytest.raises(MeasureError):
        post.duty_cycle(str(tmp_path))
    assert "duty_pct" not in figures(capsys)


@pytest.mark.parametrize("case", ["duty_garbled.txt", "duty_missing_column.txt"])
def test_duty_bad_run_fails(tmp_path, capsys, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "duty.txt")
    with pytest.raises(MeasureError):
        post.duty_cycle(str(tmp_path))
    assert "duty_pct" not in figures(capsys)


def test_duty_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "duty"]) == 1
