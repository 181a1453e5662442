# ==============================================================================
# measure.py - figures from the block simulations
# ==============================================================================

import math
import re

import numpy as np

from waves import MeasureError, average, crossings, frequency, periods

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class OutsideRange(MeasureError):
    """A value beyond the range that was simulated."""


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def printed(path):
    """Every 'name = value' line that ngspice printed, names in lower case, values as text."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def read_values(path, names):
    """The named scalars of a print file; each must be there and be a finite number."""
    found = printed(path)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"{path}: no value {name}")
        values[name] = number(path, name, found[name.lower()])
    return values


def read_all_values(path, least=1):
    found = printed(path)
    if len(found) < least:
        raise MeasureError(f"{path}: {len(found)} values, at least {least} expected")
    return {name: number(path, name, text) for name, text in found.items()}


def check_log(path, solver=None):
    """A run whose log shows an error or a failed operating point gives nothing.

    ngspice falls back to a transient operating point when the DC one fails,
    and that can leave the floor reference off, so the fallback counts as a
    failure too."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for line in text.splitlines():
        if re.match(r"^\s*error", line, re.IGNORECASE):
            raise MeasureError(f"{path}: {line.strip()}")
    if "Transient op started" in text:
        raise MeasureError(f"{path}: the operating point failed and fell back to a transient")
    if solver and f"Using {solver}" not in text:
        raise MeasureError(f"{path}: the run did not use {solver}")


def cell_devices(netlist, cell):
    """Names of the kit devices inside one subcircuit of the netlist."""
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}")
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            if any(word.startswith("sky130_fd_pr__") for word in words[1:]):
                devices.append(words[0].lower())
    if not devices:
        raise MeasureError(f"{netlist}: no kit devices in {cell}")
    return devices


# ------------------------------------------------------------------------------
# Stage delay and edges
# ------------------------------------------------------------------------------

def stage_delay(time, before, after, start, least=2):
    """Mean delay from each zero crossing of before to the next like one of after.

    Both waves are differential. Rising and falling edges are averaged, each
    from at least least crossings after start. An output that follows its input
    by more than half an input period is taken as inverted, which is a failure."""
    result = {}
    for edge in ("rise", "fall"):
        inputs = crossings(time, before, 0.0, edge)
        outputs = crossings(time, after, 0.0, edge)
        inputs = inputs[inputs >= start]
        if len(inputs) < least:
            raise MeasureError(f"{len(inputs)} {edge} crossings at the stage input after {start:.3e} s")
        half = np.mean(np.diff(inputs)) / 2 if len(inputs) > 1 else math.inf
        delays = []
        for moment in inputs:
            later = outputs[outputs > moment]
            if len(later):
                delays.append(later[0] - moment)
        if len(delays) < least:
            raise MeasureError(f"{len(delays)} {edge} crossings at the stage output after {start:.3e} s")
        delay = float(np.mean(delays))
        if delay >= half:
            raise MeasureError(f"{edge} delay {delay:.3e} s is over half a period, output inverted")
        result[edge] = delay
    return (result["rise"] + result["fall"]) / 2


def edge_slope(time, value, start, least=2):
    """Mean magnitude of dv/dt at the zero crossings after start, both edges."""
    slopes = []
    for edge in ("rise", "fall"):
        keep = 0
        above = value > 0
        if edge == "rise":
            index = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        for i in index:
            if time[i] >= start:
                slopes.append(abs((value[i + 1] - value[i]) / (time[i + 1] - time[i])))
                keep += 1
        if keep < least:
            raise MeasureError(f"{keep} {edge} crossings after {start:.3e} s for the slope")
    return float(np.mean(slopes))


def mean_current(time, current, start, stop):
    return abs(average(time, current, start, stop))


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def increasing(values, what):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what} does not rise strictly over the sweep")
    return values


def between(target, xs, ys):
    """ys at target, interpolated linearly; xs must rise and bracket target."""
    xs = increasing(xs, "the abscissa")
    if not xs[0] <= target <= xs[-1]:
        raise OutsideRange(f"{target:.6g} is outside {xs[0]:.6g} to {xs[-1]:.6g}")
    return float(np.interp(target, xs, np.asarray(ys, dtype=float)))


def delay_at(current, currents, delays, reach=0.05):
    """Stage delay at a tail current, interpolated in ln td against ln I.

    The characterised currents must rise. A current up to reach beyond either
    end is taken from the end segment; further out there is no figure."""
    currents = increasing(currents, "the chain's tail current")
    delays = np.asarray(delays, dtype=float)
    if not current > 0 or np.any(delays <= 0):
        raise MeasureError("a current or a delay is not positive")
    if not currents[0] * (1 - reach) <= current <= currents[-1] * (1 + reach):
        raise OutsideRange(f"tail current {current * 1e6:.2f} uA is outside the characterised "
                           f"{currents[0] * 1e6:.2f} to {currents[-1] * 1e6:.2f} uA")
    x, y, at = np.log(currents), np.log(delays), math.log(current)
    if at < x[0]:
        slope = (y[1] - y[0]) / (x[1] - x[0])
        return float(math.exp(y[0] + slope * (at - x[0])))
    if at > x[-1]:
        slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
        return float(math.exp(y[-1] + slope * (at - x[-1])))
    return float(math.exp(np.interp(at, x, y)))


def level_crossing(target, xs, ys):
    """xs where ys first reaches target; ys must rise."""
    ys = increasing(ys, "the frequency")
    return between(target, ys, xs)


# ------------------------------------------------------------------------------
# Offset and noise
# ------------------------------------------------------------------------------

def offset_sigma(levels, reference, least=10):
    """Sample sigma of the copies' levels about the reference.

    Copies that share a mismatch draw would all agree, which is a failure."""
    errors = np.asarray(levels, dtype=float) - reference
    if len(errors) < least:
        raise MeasureError(f"{len(errors)} copies, at least {least} needed")
    if len(np.unique(np.round(errors, 9))) != len(errors):
        raise MeasureError("two copies have the same level; the mismatch is not drawn per copy")
    return float(np.std(errors, ddof=1)), float(np.mean(errors))


def integrated_noise(frequency_hz, density):
    """sqrt of the integral of the density squared over the sweep, in V."""
    frequency_hz = increasing(frequency_hz, "the noise frequency")
    density = np.asarray(density, dtype=float)
    if len(frequency_hz) < 10:
        raise MeasureError(f"{len(frequency_hz)} noise points")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is negative or not finite")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency_hz)))


def silent_devices(values, cell, devices):
    """Devices of one instance whose integrated output noise is missing or zero."""
    noise = {}
    for name, value in values.items():
        parts = name.lower().split(".")
        if len(parts) == 5 and parts[0] == "onoise_total" and parts[2] == cell:
            noise[parts[3]] = value
    return [device for device in devices if not noise.get(device, 0) > 0]


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

def settled_frequency(time, value, level, window):
    """Frequency over the last window, and the change from its first half to
    its second, in %, which bounds how far it still is from its final value."""
    stop = time[-1]
    last = frequency(time, value, level, stop - window, stop)
    first = frequency(time, value, level, stop - window, stop - window / 2)
    second = frequency(time, value, level, stop - window / 2, stop)
    return last, 100 * (second - first) / first


def startup_curve(time, value, level, enable):
    """(time from enable, frequency) of each whole period after enable."""
    return [(begin - enable, 1 / length) for begin, length in periods(time, value, level, enable, time[-1])]
