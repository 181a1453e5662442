# ==============================================================================
# waves.py - waveform reading and timing measurements
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path, needed, least=10):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    header, rows = read_lines(path)
    missing = [name for name in needed if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    data = numbers(path, header, rows, least)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in needed}


def read_lines(path):
    """Header words and the split rows of a wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    return header, rows


def numbers(path, header, rows, least):
    """The rows as an array of finite numbers, one column for each header word."""
    if len(rows) < least:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def schmitt_rises(time, value, low, high):
    """Times at which value rises through high after last having been below low.

    A level that wanders between low and high makes no edge."""
    if not low < high:
        raise MeasureError(f"hysteresis band {low} to {high} is empty")
    state = np.full(len(value), -1)
    state[value <= low] = 0
    state[value >= high] = 1
    known = np.where(state >= 0, np.arange(len(value)), 0)
    held = state[np.maximum.accumulate(known)]
    index = np.nonzero((held[:-1] == 0) & (held[1:] == 1))[0] + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return t0 + (high - v0) * (t1 - t0) / (v1 - v0)


def cycles(edges, start, stop):
    """Cycles in [start, stop], with a fraction of the period at each end.

    The edge count is interpolated at both ends, so a periodic wave gives the
    window over its period whatever its phase. Where no edge lies beyond an
    end, the fraction there is taken over the mean period inside the window,
    and only while that end lies within one period of the last edge, so a
    wave that stops counts no cycle after its last edge."""
    edges = np.asarray(edges, dtype=float)
    within = inside(edges, start, stop)
    if len(within) < 2:
        return float(len(within))
    period = (within[-1] - within[0]) / (len(within) - 1)
    before, after = edges[edges < start], edges[edges > stop]

    if len(before):
        head = (within[0] - start) / (within[0] - before[-1])
    else:
        head = (within[0] - start) / period if within[0] - start < period else 0.0
    if len(after):
        tail = (stop - within[-1]) / (after[0] - within[-1])
    else:
        tail = (stop - within[-1]) / period if stop - within[-1] < period else 0.0
    return float(len(within) - 1 + head + tail)


def inside(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def frequency(time, value, level, start, stop, cycles=3):
    """Mean frequency from the rising edges in [start, stop]; needs whole cycles."""
    rises = inside(crossings(time, value, level, "rise"), start, stop)
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges in {start:.3e} to {stop:.3e} s")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def periods(time, value, level, start, stop):
    """Each whole period that begins in [start, stop], as (begin, length)."""
    rises = crossings(time, value, level, "rise")
    result = []
    for begin, end in zip(rises[:-1], rises[1:]):
        if start <= begin <= stop:
            result.append((begin, end - begin))
    return result


def duty(time, value, level, start, stop, cycles=3):
    """Mean share of each whole period in [start, stop] spent above level."""
    rises = inside(crossings(time, value, level, "rise"), start, stop)
    falls = crossings(time, value, level, "fall")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"period at {begin:.3e} s has {len(fall)} falling edges")
        shares.append((fall[0] - begin) / (end - begin))
    if len(shares) < cycles:
        raise MeasureError(f"{len(shares)} whole periods in {start:.3e} to {stop:.3e} s")
    return float(np.mean(shares))


# ------------------------------------------------------------------------------
# Levels and averages
# ------------------------------------------------------------------------------

def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points in {start:.3e} to {stop:.3e} s")
    t, v = time[keep], value[keep]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def extremes(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if not np.any(keep):
        raise MeasureError(f"no points in {start:.3e} to {stop:.3e} s")
    return float(value[keep].min()), float(value[keep].max())


# ------------------------------------------------------------------------------
# Steps and sweeps
# ------------------------------------------------------------------------------

def step_ends(time, drive, threshold=1e-3):
    """Times at which a stepped drive changes, plus the end of the run."""
    jumps = np.nonzero(np.abs(np.diff(drive)) > threshold)[0]
    ends, last = [], -math.inf
    for index in jumps:
        if time[index] - last > 1e-9:
            ends.append(float(time[index]))
        last = time[index + 1]
    ends.append(float(time[-1]))
    return ends


def rising_steps(values):
    """Number of adjacent pairs over which the value rises."""
    return int(sum(1 for a, b in zip(values[:-1], values[1:]) if b > a))


def at_crossing(target, xs, ys):
    """ys interpolated where xs first brackets target."""
    for (x0, y0), (x1, y1) in zip(zip(xs[:-1], ys[:-1]), zip(xs[1:], ys[1:])):
        if min(x0, x1) <= target <= max(x0, x1) and x0 != x1:
            return y0 + (target - x0) * (y1 - y0) / (x1 - x0)
    raise MeasureError(f"{target} is not between any two adjacent points")


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Spectra and loops
# ------------------------------------------------------------------------------

def read_spectrum(path, needed, least=10):
    """Complex columns of an ngspice ac wrdata file written with wr_vecnames and wr_singlescale.

    The frequency comes first, then each vector as two columns under its one
    name, the real part and the imaginary part."""
    header, rows = read_lines(path)
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: no frequency column first")
    names = header[1:]
    if len(names) % 2 or names[0::2] != names[1::2]:
        raise MeasureError(f"{path}: columns do not come in real and imaginary pairs")
    names = names[0::2]
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    data = numbers(path, header, rows, least)
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    spectrum = {"frequency": data[:, 0]}
    for name in needed:
        column = 1 + 2 * names.index(name)
        spectrum[name] = data[:, column] + 1j * data[:, column + 1]
    return spectrum


def tian_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Tian's formula)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_crossing(frequency, gain):
    """Frequency and phase margin in degrees where the loop gain first falls through one.

    Magnitude in dB and phase are interpolated linearly in log frequency
    between the two points that bracket 0 dB. None when the gain never falls
    through one."""
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    for k in range(len(level) - 1):
        if level[k] >= 0 > level[k + 1]:
            share = level[k] / (level[k] - level[k + 1])
            logs = np.log(frequency[k:k + 2])
            crossover = math.exp(logs[0] + share * (logs[1] - logs[0]))
            return crossover, 180 + phase[k] + share * (phase[k + 1] - phase[k])
    return None
