#!/usr/bin/env python3
# ==============================================================================
# post.py - figures from the bench runs
# ==============================================================================

import csv
import os
import sys

import numpy as np

from waves import (MeasureError, at_crossing, average, crossings, cycles, duty, extremes,
                   frequency, periods, read_spectrum, read_table, rising_steps, schmitt_rises,
                   step_ends, tian_gain, unity_crossing, worst)

WINDOW          = 30e-9    # measured at the end of each control step
POINT_RUN       = 60e-9    # tune and supply: one run a point, from its operating point
TUNE_POINTS     = 11       # controls from vctrl_min to vctrl_max
SUPPLY_POINTS   = 6        # three controls at vdd_min, then the same at vdd_max
SETTLE_AT       = 200e-9   # after enable
SETTLE_SPAN     = 20e-9    # periods that begin in this span after SETTLE_AT are judged
FINAL_FROM      = 400e-9
FINAL_TO        = 500e-9
TAIL_MIN_UA     = 10       # below this the bias is taken as dead
DUTY_AT_GHZ     = (0.5, 1.0)
POWER_AT_GHZ    = 1.0

# The ring's low level may sit above the replica's by at most half the swing
# reference drop (a four-stage ring does not settle within each half period)
# and below it by at most RING_BELOW_MV. Outside that band the ring no longer
# follows the replica, and tune gives no figure but the offsets. The ring_follows
# row of signoff/mamvco.toml holds the offsets to the same band at a 0.4 V drop.
RING_ABOVE_SHARE = 0.5
RING_BELOW_MV    = 50

# The ring's swing is judged at the steps inside the band, where the loop is
# designed to hold it.
SWING_BAND_GHZ   = (0.5, 1.0)

# rail: edges are counted over RAIL_WINDOW ending RAIL_MARGIN before the end
# of a run of RAIL_RUN, so that an edge follows the window in each wave.
# Logic levels switch at 30 and 70 % of VDD, the ring's differential at
# plus and minus RING_BAND, so a wiggle that stays inside makes no edge.
RAIL_RUN        = 300e-9
RAIL_WINDOW     = 150e-9
RAIL_MARGIN     = 5e-9
RAIL_LOW        = 0.3
RAIL_HIGH       = 0.7
RING_BAND       = 0.1
RING_CYCLES_MIN = 10
RAIL_ENDS       = ("vdd", "max", "zero")
RAIL_JUDGED     = ("vdd", "zero")

COLUMNS = ["time", "v(drive)", "v(vdd)", "i(vvco)", "v(out)", "v(xdut.outp)",
           "v(xdut.outn)", "v(xdut.vlow)", "i(vsense)"]


def say(name, value):
    print(f"{name} = {value:.6g}")


def tail_ua(wave, start, stop):
    return -average(wave["time"], wave["i(vsense)"], start, stop) * 1e6


def load(path):
    return read_table(path, COLUMNS)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def measure_levels(wave, stop):
    """Levels and tail current over the window that ends at stop."""
    start = stop - WINDOW
    time = wave["time"]
    low, high = extremes(time, wave["v(xdut.outp)"], start, stop)
    low_n, high_n = extremes(time, wave["v(xdut.outn)"], start, stop)
    vlow = average(time, wave["v(xdut.vlow)"], start, stop)
    return {
        "control": average(time, wave["v(drive)"], start, stop),
        "ring_low": low,
        "ring_swing": min(high - low, high_n - low_n),
        "replica_low": vlow,
        "ring_offset_mv": 1000 * (low - vlow),
        "tail_ua": tail_ua(wave, start, stop),
    }


def measure_output(wave, stop, window=WINDOW):
    """Frequency, duty and power over the window that ends at stop."""
    start = stop - window
    time, vdd = wave["time"], wave["v(vdd)"]
    level = average(time, vdd, start, stop) / 2
    return {
        "ghz": frequency(time, wave["v(out)"], level, start, stop) / 1e9,
        "duty": 100 * duty(time, wave["v(out)"], level, start, stop),
        "mw": -average(time, vdd * wave["i(vvco)"], start, stop) * 1e3,
    }


def measure_step(wave, stop):
    """Frequency, duty, power and levels over the window that ends at stop."""
    return {**measure_levels(wave, stop), **measure_output(wave, stop)}


def check_bias(rows):
    for row in rows:
        if row["tail_ua"] < TAIL_MIN_UA:
            raise MeasureError(f"tail {row['tail_ua']:.2f} uA at {row['control']:.2f} V, bias dead")


def swing_drop():
    """The swing reference drop, vdd - vref, from the corner."""
    text = os.environ.get("SIGNOFF_VSWING")
    if text is None:
        raise MeasureError("SIGNOFF_VSWING is not set")
    try:
        drop = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VSWING is not a number: {text!r}") from None
    if not 0 < drop < 1.0:
        raise MeasureError(f"SIGNOFF_VSWING out of range: {drop}")
    return drop


def ring_swings(rows, drop):
    """Single-ended ring swing, the smaller of the two outputs, as a share of the drop.

    Only steps inside SWING_BAND_GHZ count."""
    low, high = SWING_BAND_GHZ
    return [100 * row["ring_swing"] / drop for row in rows if low <= row["ghz"] <= high]


def check_ring(rows, drop):
    above = 1000 * RING_ABOVE_SHARE * drop
    for row in rows:
        if not -RING_BELOW_MV <= row["ring_offset_mv"] <= above:
            raise MeasureError(f"ring low level {row['ring_offset_mv']:.0f} mV from the replica's at "
                               f"{row['control']:.2f} V, outside -{RING_BELOW_MV} to {above:.0f} mV")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def point_runs(folder, bench, count):
    """The runs of a bench's points in order, BENCH_0.txt on, each checked to
    have run POINT_RUN whole."""
    waves = []
    for point in range(count):
        wave = load(os.path.join(folder, f"{bench}_{point}.txt"))
        stop = wave["time"][-1]
        if stop < POINT_RUN * (1 - 1e-6):
            raise MeasureError(f"{bench} point {point} ends at {stop * 1e9:.1f} ns, "
                               f"short of {POINT_RUN * 1e9:.0f} ns")
        waves.append(wave)
    return waves


def tune(folder):
    drop = swing_drop()
    waves = point_runs(folder, "tune", TUNE_POINTS)

    # Levels come first, because a ring that has stopped still has levels and
    # they are what the ring_follows row judges.
    levels = [measure_levels(wave, wave["time"][-1]) for wave in waves]
    check_bias(levels)
    for row in levels:
        say("ring_offset_mv", row["ring_offset_mv"])
    try:
        check_ring(levels, drop)
    except MeasureError as error:
        print(f"no figure: {error}")
        return

    rows = [{**row, **measure_output(wave, wave["time"][-1])} for row, wave in zip(levels, waves)]
    for row in rows:
        print(f"step {row['control']:.2f} V: {row['ghz']:.4f} GHz, duty {row['duty']:.2f} %, "
              f"{row['mw']:.3f} mW, tail {row['tail_ua']:.1f} uA, ring low {row['ring_low']:.4f} V, "
              f"replica low {row['replica_low']:.4f} V, offset {row['ring_offset_mv']:.1f} mV, "
              f"ring swing {100 * row['ring_swing'] / drop:.1f} % of the drop")

    swings = ring_swings(rows, drop)
    if not swings:
        print(f"no figure: no step between {SWING_BAND_GHZ[0]} and {SWING_BAND_GHZ[1]} GHz "
              f"for the ring swing")
    for share in swings:
        say("ring_swing_pct", share)

    ghz = [row["ghz"] for row in rows]
    figures = [("f_low_ghz", ghz[0]), ("f_mid_ghz", ghz[5]), ("f_high_ghz", ghz[-1]),
               ("rising_steps", rising_steps(ghz))]
    for target in DUTY_AT_GHZ:
        figures.append(("duty_pct", at_crossing(target, ghz, [row["duty"] for row in rows])))
    figures.append(("power_mw", at_crossing(POWER_AT_GHZ, ghz, [row["mw"] for row in rows])))
    for name, value in figures:
        say(name, value)


def settle_error(wave, moment, final_from, final_to):
    """Worst period error from SETTLE_AT after moment against the mean frequency
    over [final_from, final_to], in %, and that frequency.

    Where no period begins in the span judged, the period that holds its start
    is judged, and an output with no edge on one side of it reads -100 %."""
    time, level = wave["time"], average(wave["time"], wave["v(vdd)"], 0, wave["time"][-1]) / 2
    final = frequency(time, wave["v(out)"], level, final_from, final_to)
    judged = moment + SETTLE_AT
    lengths = [length for _, length in periods(time, wave["v(out)"], level, judged, judged + SETTLE_SPAN)]
    if not lengths:
        rises = crossings(time, wave["v(out)"], level, "rise")
        before, after = rises[rises <= judged], rises[rises > judged]
        if len(before) == 0 or len(after) == 0:
            return -100.0, final
        lengths = [after[0] - before[-1]]
    return worst([100 * (1 / length - final) / final for length in lengths]), final


def enable_settle(wave):
    """Frequency error SETTLE_AT after the one enable edge against the frequency
    over [FINAL_FROM, FINAL_TO] after it, in %, once the tail is seen alive."""
    enable = crossings(wave["time"], wave["v(drive)"], 0.5 * wave["v(vdd)"][-1], "rise")
    if len(enable) != 1:
        raise MeasureError(f"{len(enable)} enable edges")
    stop = wave["time"][-1]
    check_bias([{"tail_ua": tail_ua(wave, stop - WINDOW, stop), "control": float("nan")}])
    error, _ = settle_error(wave, enable[0], enable[0] + FINAL_FROM, enable[0] + FINAL_TO)
    return error


def startup(folder):
    for end in ("low", "high"):
        error = enable_settle(load(os.path.join(folder, f"startup_{end}.txt")))
        print(f"{end} control end: error {error:.3f} % at {SETTLE_AT * 1e9:.0f} ns")
        say("settle_pct", abs(error))


def supply(folder):
    rows = [measure_step(wave, wave["time"][-1]) for wave in point_runs(folder, "supply", SUPPLY_POINTS)]
    low, high = rows[:SUPPLY_POINTS // 2], rows[SUPPLY_POINTS // 2:]
    check_bias(low + high)
    for at_min, at_max in zip(low, high):
        shift = 100 * abs(at_max["ghz"] - at_min["ghz"]) / min(at_max["ghz"], at_min["ghz"])
        print(f"control {at_min['control']:.2f} V: {at_min['ghz']:.4f} GHz at the lowest supply, "
              f"{at_max['ghz']:.4f} GHz at the highest")
        say("shift_pct", shift)


def rail_columns():
    names = ["time", "v(vdd)"]
    for end in RAIL_ENDS:
        names += [f"v(out_{end})", f"v(q_{end})", f"v(x{end}.outp)", f"v(x{end}.outn)"]
    return names


def rail_counts(wave, end, start, stop):
    """Cycles of the ring, the buffer output and the divider over [start, stop],
    and the ring's peak differential level."""
    time = wave["time"]
    vdd = average(time, wave["v(vdd)"], start, stop)
    low, high = RAIL_LOW * vdd, RAIL_HIGH * vdd
    ring = wave[f"v(x{end}.outp)"] - wave[f"v(x{end}.outn)"]
    counts = {
        "ring": cycles(schmitt_rises(time, ring, -RING_BAND, RING_BAND), start, stop),
        "out": cycles(schmitt_rises(time, wave[f"v(out_{end})"], low, high), start, stop),
        "divider": cycles(schmitt_rises(time, wave[f"v(q_{end})"], low, high), start, stop),
    }
    counts["swing"] = extremes(time, ring, start, stop)[1]
    if counts["ring"] < RING_CYCLES_MIN:
        raise MeasureError(f"ring at control {end} makes {counts['ring']:.1f} cycles "
                           f"in {(stop - start) * 1e9:.0f} ns")
    return counts


def missed(counts):
    """Edges the buffer and the divider miss against the ring, in whole edges."""
    return (round(abs(counts["ring"] - counts["out"]))
            + round(abs(counts["ring"] / 2 - counts["divider"])))


def rail(folder):
    wave = read_table(os.path.join(folder, "rail.txt"), rail_columns())
    last = wave["time"][-1]
    if last < RAIL_RUN * (1 - 1e-6):
        raise MeasureError(f"run ends at {last * 1e9:.1f} ns, short of {RAIL_RUN * 1e9:.0f} ns")
    stop = last - RAIL_MARGIN
    start = stop - RAIL_WINDOW

    ghz, edges = {}, 0
    for end in RAIL_ENDS:
        counts = rail_counts(wave, end, start, stop)
        ghz[end] = counts["ring"] / (stop - start) / 1e9
        lost = missed(counts)
        print(f"control {end}: ring {counts['ring']:.2f}, out {counts['out']:.2f}, "
              f"divider {counts['divider']:.2f} cycles, {ghz[end]:.4f} GHz, missed {lost}, "
              f"ring peak {1000 * counts['swing']:.0f} mV")
        if end in RAIL_JUDGED:
            edges += lost

    say("missed_edges", edges)
    say("f_vdd_ghz", ghz["vdd"])
    say("f_max_ghz", ghz["max"])
    say("f_zero_ghz", ghz["zero"])
    say("order_pct", 100 * (ghz["vdd"] / ghz["max"] - 1))


# ------------------------------------------------------------------------------
# Duty under mismatch
# ------------------------------------------------------------------------------

DUTY_COLUMNS = ["time", "v(vdd)", "v(out)", "i(vsense)"]
DUTY_WINDOW  = 50e-9    # judged at the end of the run


def duty_cycle(folder):
    wave = read_table(os.path.join(folder, "duty.txt"), DUTY_COLUMNS)
    time = wave["time"]
    stop = time[-1]
    start = stop - DUTY_WINDOW
    check_bias([{"tail_ua": tail_ua(wave, start, stop), "control": float("nan")}])
    level = average(time, wave["v(vdd)"], start, stop) / 2
    ghz = frequency(time, wave["v(out)"], level, start, stop) / 1e9
    share = duty(time, wave["v(out)"], level, start, stop)
    say("duty_pct", 100 * share)
    say("ghz", ghz)


# ------------------------------------------------------------------------------
# Core alone
# ------------------------------------------------------------------------------

LEVEL_COLUMNS = ["v(vlow)", "v(vref)", "v(vbp)", "i(vsense)"]
LEVEL_ENDS    = ("low", "high")


def read_point(path, needed):
    """Values of one operating point, written by wrdata with wr_vecnames: a header and one row."""
    table = read_table(path, needed, least=1)
    rows = len(table[needed[0]])
    if rows != 1:
        raise MeasureError(f"{path}: {rows} rows, expected one")
    return {name: float(values[0]) for name, values in table.items()}


def core_level(folder):
    points = {end: read_point(os.path.join(folder, f"core_level_{end}.txt"), LEVEL_COLUMNS)
              for end in LEVEL_ENDS}
    for end, point in points.items():
        tail = point["i(vsense)"] * 1e6
        if tail < TAIL_MIN_UA:
            raise MeasureError(f"tail {tail:.2f} uA at the {end} control end, bias dead")

    for end, point in points.items():
        print(f"{end} control end: tail {point['i(vsense)'] * 1e6:.1f} uA, vlow {point['v(vlow)']:.4f} V, "
              f"vref {point['v(vref)']:.4f} V, vbp {point['v(vbp)']:.4f} V")
        say("error_mv", 1000 * (point["v(vlow)"] - point["v(vref)"]))


# ------------------------------------------------------------------------------
# Replica loop and swing
# ------------------------------------------------------------------------------

LOOP_POINT     = ["v(vbp)", "v(vlow)", "v(vref)", "i(vsense)"]
LOOP_VOLTAGE   = ["v(vlow)", "v(probe)", "v(vbp)"]
LOOP_CURRENT   = ["i(vinj)"]
SWING_COLUMNS  = ["v(xdut.vlow)", "v(vref)", "v(xdut.vbp)", "i(vsense)"]


def sensed_ua(point):
    """Tail current of the sense copy, whose source delivers it, in uA."""
    return -point["i(vsense)"] * 1e6


def read_loop(folder, end):
    point = read_point(os.path.join(folder, f"loop_{end}_op.txt"), LOOP_POINT)
    voltage = read_spectrum(os.path.join(folder, f"loop_{end}_vinj.txt"), LOOP_VOLTAGE)
    current = read_spectrum(os.path.join(folder, f"loop_{end}_iinj.txt"), LOOP_CURRENT)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"the two injections at the {end} control end differ in frequency")
    return point, voltage, current


def loop_figures(voltage, current):
    """Loop gain, the OTA's and the replica's gains at the lowest frequency in dB, and
    the first unity crossing."""
    voltage_ratio = -voltage["v(vlow)"] / voltage["v(probe)"]
    current_ratio = (1 + current["i(vinj)"]) / -current["i(vinj)"]
    gain = tian_gain(voltage_ratio, current_ratio)
    return {
        "gain_db": 20 * np.log10(abs(gain[0])),
        "a0_db": 20 * np.log10(abs(voltage["v(vbp)"][0] / voltage["v(probe)"][0])),
        "replica_gain_db": 20 * np.log10(abs(voltage["v(vlow)"][0] / voltage["v(vbp)"][0])),
        "crossing": unity_crossing(voltage["frequency"], gain),
    }


def loop(folder):
    runs = {end: read_loop(folder, end) for end in LEVEL_ENDS}
    for end, (point, voltage, current) in runs.items():
        tail = sensed_ua(point)
        figures = loop_figures(voltage, current)
        print(f"{end} control end: tail {tail:.4g} uA, vbp {point['v(vbp)']:.4f} V, "
              f"vlow {point['v(vlow)']:.4f} V, vref {point['v(vref)']:.4f} V, "
              f"loop gain {figures['gain_db']:.2f} dB at {voltage['frequency'][0]:.4g} Hz")

        # a dead bias leaves a margin that means nothing
        if tail < TAIL_MIN_UA:
            print(f"no figure: tail current {tail:.3g} uA at the {end} control end")
            continue
        say("tail_ua", tail)
        say("a0_db", figures["a0_db"])
        say("replica_gain_db", figures["replica_gain_db"])
        if figures["crossing"] is None:
            print(f"no figure: no unity crossing at the {end} control end")
            continue
        crossover, margin = figures["crossing"]
        say("crossover_mhz", crossover / 1e6)
        say("pm_deg", margin)


def swing(folder):
    points = {end: read_point(os.path.join(folder, f"swing_{end}.txt"), SWING_COLUMNS)
              for end in LEVEL_ENDS}
    for end, point in points.items():
        tail = sensed_ua(point)
        print(f"{end} control end: tail {tail:.4g} uA, vlow {point['v(xdut.vlow)']:.4f} V, "
              f"vref {point['v(vref)']:.4f} V, vbp {point['v(xdut.vbp)']:.4f} V")
        if tail < TAIL_MIN_UA:
            print(f"no figure: tail current {tail:.3g} uA at the {end} control end")
            continue
        say("error_mv", 1000 * (point["v(xdut.vlow)"] - point["v(vref)"]))


# ------------------------------------------------------------------------------
# V-to-I block
# ------------------------------------------------------------------------------

# vtoi_settle: the final level is the mean over the last FINAL_SPAN of the run.
# A current has settled after its last sample outside SETTLE_BAND of the final
# level, and has reached it at its first sample within REACH_BAND below it.
FINAL_SPAN      = 50e-9
SETTLE_BAND     = 0.005
REACH_BAND      = 0.01
SETTLE_COLUMNS  = ["time", "v(drive)", "i(vsense)", "i(vfixed)"]

# vtoi_staircase: each level is the mean over the last STAIR_WINDOW of its step.
# The control source is exact, so a step ends at the first sample that moves
# it by STAIR_MOVE. ngspice takes steps of a few ps after each breakpoint, and
# a coarser threshold would let the window run into the next edge.
STAIR_WINDOW    = 15e-9
STAIR_MOVE      = 1e-6     # V
STAIR_RISE_PCT  = 1        # a step that rises by more counts as rising
STAIR_SUPPLIES  = ("vdd", "vdd_min", "vdd_max")
STAIR_SHIFTS    = (0, 5, 10)
STAIR_COLUMNS   = ["time", "v(drive)", "i(vsense)"]

# vtoi_off: levels over the last OFF_WINDOW of a run of OFF_RUN
OFF_RUN         = 200e-9
OFF_WINDOW      = 50e-9
OFF_COLUMNS     = ["time", "i(vvco)", "v(vbn)", "v(vfloor)"]


def enable_edge(time, drive):
    """The one time at which the enable drive rises through half its final level."""
    edges = crossings(time, drive, drive[-1] / 2, "rise")
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} enable edges")
    return float(edges[0])


def settle_times(time, current, final, edge):
    """Times from edge to the first sample within REACH_BAND below final and past the
    last sample outside SETTLE_BAND of it."""
    if final <= 0:
        raise MeasureError(f"final current {final:.3g} uA is not positive")
    reached = np.nonzero(current >= (1 - REACH_BAND) * final)[0]
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND * final)[0]
    if len(reached) == 0:
        raise MeasureError("current never comes within the reach band")
    if len(outside) == 0 or time[outside[-1]] < edge:
        raise MeasureError("current is settled before enable")
    return time[reached[0]] - edge, time[outside[-1]] - edge


def vtoi_settle(folder):
    waves = {end: read_table(os.path.join(folder, f"vtoi_settle_{end}.txt"), SETTLE_COLUMNS)
             for end in LEVEL_ENDS}
    for end, wave in waves.items():
        time = wave["time"]
        edge = enable_edge(time, wave["v(drive)"])
        stop = time[-1]
        tail, share = -wave["i(vsense)"] * 1e6, -wave["i(vfixed)"] * 1e6
        final = average(time, tail, stop - FINAL_SPAN, stop)
        floor = average(time, share, stop - FINAL_SPAN, stop)
        print(f"{end} control end: tail {final:.4g} uA, fixed share {floor:.4g} uA")
        if final < TAIL_MIN_UA:
            print(f"no figure: tail current {final:.3g} uA at the {end} control end")
            continue
        reach, settle = settle_times(time, tail, final, edge)
        floor_settle = settle_times(time, share, floor, edge)[1]
        say("tail_ua", final)
        say("fixed_ua", floor)
        say("reach_ns", reach * 1e9)
        say("settle_ns", settle * 1e9)
        say("floor_settle_ns", floor_settle * 1e9)


def stair_levels(wave):
    """Control and tail current at the end of each control step."""
    time = wave["time"]
    ends = step_ends(time, wave["v(drive)"], STAIR_MOVE)
    if len(ends) != 11:
        raise MeasureError(f"{len(ends)} control steps, expected 11")
    return [(average(time, wave["v(drive)"], stop - STAIR_WINDOW, stop),
             tail_ua(wave, stop - STAIR_WINDOW, stop)) for stop in ends]


def vtoi_staircase(folder):
    levels = {supply: stair_levels(read_table(os.path.join(folder, f"vtoi_staircase_{supply}.txt"),
                                              STAIR_COLUMNS))
              for supply in STAIR_SUPPLIES}
    for supply, steps in levels.items():
        control, lowest = min(steps, key=lambda step: step[1])
        if lowest < TAIL_MIN_UA:
            raise MeasureError(f"tail {lowest:.2f} uA at {control:.2f} V on {supply}, bias dead")

    steps = levels["vdd"]
    tails = [tail for _, tail in steps]
    rises = [100 * (after - before) / before for before, after in zip(tails[:-1], tails[1:])]
    for (control, tail), rise in zip(steps, rises + [None]):
        print(f"step {control:.2f} V: {tail:.4g} uA" + ("" if rise is None else f", rise {rise:.3g} %"))
    say("tail_low_ua", tails[0])
    say("tail_high_ua", tails[-1])
    say("rising_steps", sum(1 for rise in rises if rise > STAIR_RISE_PCT))
    say("min_rise_pct", min(rises))

    for step in STAIR_SHIFTS:
        below, above = levels["vdd_min"][step][1], levels["vdd_max"][step][1]
        print(f"step {steps[step][0]:.2f} V: {below:.4g} uA at vdd_min, {above:.4g} uA at vdd_max")
        say("shift_pct", 100 * abs(above - below) / below)


def vtoi_off(folder):
    wave = read_table(os.path.join(folder, "vtoi_off.txt"), OFF_COLUMNS)
    time = wave["time"]
    stop = time[-1]
    if stop < OFF_RUN * (1 - 1e-6):
        raise MeasureError(f"run ends at {stop * 1e9:.1f} ns, short of {OFF_RUN * 1e9:.0f} ns")
    start = stop - OFF_WINDOW
    say("idle_ua", -average(time, wave["i(vvco)"], start, stop) * 1e6)
    say("vbn_mv", average(time, wave["v(vbn)"], start, stop) * 1e3)
    say("vfloor_mv", average(time, wave["v(vfloor)"], start, stop) * 1e3)


# ------------------------------------------------------------------------------
# Switched band
# ------------------------------------------------------------------------------

BAND_PINS      = ["v(band3)", "v(band2)", "v(band1)", "v(band0)"]
BAND_COLUMNS   = ["time", "v(drive)", "v(vdd)", "i(vvco)", "v(out)", "i(vsense)"] + BAND_PINS
NARROW_CODES   = range(1, 16)
PIN_LOW        = 0.2      # share of VDD
PIN_HIGH       = 0.8
BAND_POINT     = 40e-9    # each bands point runs from its operating point
BAND_WINDOW    = 25e-9    # at the end of each point

# band_switch: pin edges closer than SWITCH_GAP make one step, and the final
# frequency of a step is the mean over the last SWITCH_FINAL before the next
# step or the end of the run, after the span that is judged.
SWITCH_GAP     = 5e-9
SWITCH_FINAL   = 40e-9
SWITCH_COLUMNS = ["time", "v(vdd)", "v(out)", "i(vsense)"] + BAND_PINS
START_COLUMNS  = ["time", "v(drive)", "v(vdd)", "v(out)", "i(vsense)"] + BAND_PINS

NARROW_ENDS    = {"low": 1, "high": 15}    # loop_narrow's codes at each control end
SWEEP_POINTS   = 11
SWEEP_TABLE    = "band_sweep.csv"
SWEEP_HEADER   = ["corner", "code", "vctrl_v", "frequency_ghz", "power_mw", "tail_ua"]


def band_code(vdd, spans):
    """The code of the band pins' (lowest, highest) levels, band3 first.

    A pin that leaves either level has no value."""
    code = 0
    for pin, (low, high) in zip(BAND_PINS, spans):
        if high < PIN_LOW * vdd:
            bit = 0
        elif low > PIN_HIGH * vdd:
            bit = 1
        else:
            raise MeasureError(f"{pin} between levels, {low:.3f} to {high:.3f} V")
        code = 2 * code + bit
    return code


def pin_code(wave, start, stop):
    """The code that the band pins hold over [start, stop]."""
    time = wave["time"]
    vdd = average(time, wave["v(vdd)"], start, stop)
    try:
        return band_code(vdd, [extremes(time, wave[pin], start, stop) for pin in BAND_PINS])
    except MeasureError as error:
        raise MeasureError(f"{error} in {start:.3e} to {stop:.3e} s") from None


def band_point(path):
    """Code, control, frequency, power and tail current over the last BAND_WINDOW of one point.

    The tail comes first, so a dead bias is named as such rather than as a
    ring that has stopped."""
    wave = read_table(path, BAND_COLUMNS)
    stop = wave["time"][-1]
    if stop < BAND_POINT * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {stop * 1e9:.1f} ns, short of {BAND_POINT * 1e9:.0f} ns")
    start = stop - BAND_WINDOW
    point = {
        "code": pin_code(wave, start, stop),
        "control": average(wave["time"], wave["v(drive)"], start, stop),
        "tail_ua": tail_ua(wave, start, stop),
    }
    check_bias([point])
    return {**point, **measure_output(wave, stop, BAND_WINDOW)}


def band_points(points):
    """The run's points as (mid, upper, low, high): the code at mid control, its
    upper neighbour at mid control, then the code at either control end. The
    top code holds itself in place of a neighbour, and upper is then None."""
    mid, upper, low, high = points
    code = mid["code"]
    if code not in NARROW_CODES:
        raise MeasureError(f"code {code} on the band pins, not a narrow band")
    if low["code"] != code or high["code"] != code:
        raise MeasureError(f"codes {code}, {low['code']} and {high['code']} in one band's points")
    if upper["code"] != min(code + 1, NARROW_CODES[-1]):
        raise MeasureError(f"code {upper['code']} in place of the neighbour of code {code}")
    if abs(upper["control"] - mid["control"]) > 1e-3:
        raise MeasureError(f"neighbour at {upper['control']:.3f} V, not at mid control")
    if not low["control"] < mid["control"] < high["control"]:
        raise MeasureError(f"control points {low['control']:.3f}, {mid['control']:.3f} and "
                           f"{high['control']:.3f} V out of order")
    return mid, None if upper["code"] == code else upper, low, high


def bands(folder):
    points = [band_point(os.path.join(folder, f"bands_{index}.txt")) for index in range(4)]
    for point in points:
        print(f"code {point['code']} at {point['control']:.2f} V: {point['ghz']:.4f} GHz, "
              f"{point['mw']:.3f} mW, tail {point['tail_ua']:.1f} uA")
    mid, upper, low, high = band_points(points)

    say("f_low_ghz", low["ghz"])
    say("f_mid_ghz", mid["ghz"])
    say("f_high_ghz", high["ghz"])
    say("below_ratio", low["ghz"] / mid["ghz"])
    say("above_ratio", high["ghz"] / mid["ghz"])
    say("kvco_per_v", (high["ghz"] - low["ghz"]) / ((high["control"] - low["control"]) * mid["ghz"]))
    say("power_mw", high["mw"])
    if upper is None:
        print(f"code {mid['code']} has no upper neighbour, so no step")
    else:
        say("step_ratio", upper["ghz"] / mid["ghz"])


def code_steps(wave):
    """(time, code before, code after) of each change of the code on the band pins.

    The pins' edges are grouped when closer than SWITCH_GAP. A step's time is
    its first pin edge, and its codes are read where the pins are still, from
    SWITCH_GAP before the group to SWITCH_GAP after it."""
    time = wave["time"]
    level = average(time, wave["v(vdd)"], time[0], time[-1]) / 2
    edges = np.sort(np.concatenate([crossings(time, wave[pin], level, edge)
                                    for pin in BAND_PINS for edge in ("rise", "fall")]))
    groups = []
    for moment in edges:
        if groups and moment - groups[-1][-1] < SWITCH_GAP:
            groups[-1].append(moment)
        else:
            groups.append([moment])
    steps = []
    for group in groups:
        first, last = group[0], group[-1]
        if first - SWITCH_GAP < time[0] or last + SWITCH_GAP > time[-1]:
            raise MeasureError(f"band pin edge at {first:.3e} s too near an end of the run")
        before = pin_code(wave, first - SWITCH_GAP, first - SWITCH_GAP / 2)
        after = pin_code(wave, last + SWITCH_GAP / 2, last + SWITCH_GAP)
        steps.append((float(first), before, after))
    return steps


def band_switch(folder):
    wave = read_table(os.path.join(folder, "band_switch.txt"), SWITCH_COLUMNS)
    time = wave["time"]
    steps = code_steps(wave)
    if len(steps) != 2:
        raise MeasureError(f"{len(steps)} code steps, expected one up and one down")
    (_, start, top), (_, back_from, back_to) = steps
    stepped = start == 0 or top == start + 1
    if top not in NARROW_CODES or not stepped or back_from != top or back_to != start:
        raise MeasureError(f"codes {start} to {top}, then {back_from} to {back_to}; expected one "
                           f"narrow band up, or from code 0 into a narrow band, and back")

    stops = [steps[1][0], float(time[-1])]
    errors = []
    for (moment, before, after), stop in zip(steps, stops):
        if stop - SWITCH_FINAL < moment + SETTLE_AT + SETTLE_SPAN:
            raise MeasureError(f"code {after} held {(stop - moment) * 1e9:.0f} ns, too short to judge")
        tail = tail_ua(wave, stop - SWITCH_FINAL, stop)
        if tail < TAIL_MIN_UA:
            raise MeasureError(f"tail {tail:.2f} uA in code {after}, bias dead")
        error, final = settle_error(wave, moment, stop - SWITCH_FINAL, stop)
        print(f"code {before} to {after} at {moment * 1e9:.1f} ns: error {error:.3f} % at "
              f"{SETTLE_AT * 1e9:.0f} ns, final {final / 1e9:.4f} GHz, tail {tail:.1f} uA")
        errors.append(error)
    say("settle_pct", max(abs(error) for error in errors))


def band_start(folder):
    """Settling from enable with the band pins holding a narrow code all along."""
    wave = read_table(os.path.join(folder, "band_start.txt"), START_COLUMNS)
    time = wave["time"]
    code = pin_code(wave, time[0], time[-1])
    if code not in NARROW_CODES:
        raise MeasureError(f"code {code} on the band pins, not a narrow band")
    error = enable_settle(wave)
    print(f"code {code}: error {error:.3f} % at {SETTLE_AT * 1e9:.0f} ns")
    say("settle_pct", abs(error))


def band_sweep(folder):
    """Frequency at each control step of one code, printed and written to SWEEP_TABLE."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    points = [band_point(os.path.join(folder, f"band_sweep_{index}.txt")) for index in range(SWEEP_POINTS)]
    codes = sorted({point["code"] for point in points})
    if len(codes) != 1 or codes[0] not in NARROW_CODES:
        raise MeasureError(f"codes {', '.join(map(str, codes))} in one sweep, expected one narrow band")
    controls = [point["control"] for point in points]
    if any(after <= before for before, after in zip(controls[:-1], controls[1:])):
        raise MeasureError("the control does not rise from point to point")

    rows = []
    for point in points:
        print(f"code {point['code']} at {point['control']:.2f} V: {point['ghz']:.4f} GHz, "
              f"{point['mw']:.3f} mW, tail {point['tail_ua']:.1f} uA")
        rows.append([corner, point["code"], f"{point['control']:.4f}", f"{point['ghz']:.6g}",
                     f"{point['mw']:.6g}", f"{point['tail_ua']:.6g}"])
    with open(os.path.join(folder, SWEEP_TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_HEADER)
        writer.writerows(rows)
    say("rising_steps", rising_steps([point["ghz"] for point in points]))


def loop_narrow(folder):
    """The loop's figures, once the band pins are seen to hold band 1 at the low
    control end and band 15 at the high end."""
    for end, code in NARROW_ENDS.items():
        point = read_point(os.path.join(folder, f"loop_{end}_op.txt"), ["v(vdd)"] + BAND_PINS)
        held = band_code(point["v(vdd)"], [(point[pin], point[pin]) for pin in BAND_PINS])
        if held != code:
            raise MeasureError(f"code {held} on the band pins at the {end} control end, expected {code}")
        print(f"{end} control end: code {held}")
    loop(folder)


def drift_pct(frequencies):
    """Peak-to-peak spread of one code's frequencies over temperature, against their mean, in %."""
    values = np.asarray(frequencies, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} temperatures, at least two needed")
    if not np.all(values > 0):
        raise MeasureError("a frequency is not positive")
    return float(100 * (values.max() - values.min()) / values.mean())


BENCHES = {"tune": tune, "startup": startup, "supply": supply, "rail": rail, "duty": duty_cycle,
           "core_level": core_level, "loop": loop, "swing": swing, "vtoi_settle": vtoi_settle,
           "vtoi_staircase": vtoi_staircase, "vtoi_off": vtoi_off, "bands": bands,
           "band_switch": band_switch, "band_start": band_start, "loop_narrow": loop_narrow,
           "band_sweep": band_sweep}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"no figure: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
