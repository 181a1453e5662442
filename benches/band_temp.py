#!/usr/bin/env python3
# ==============================================================================
# band_temp.py - narrow-band frequency drift over temperature
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import decks
from model.bench import Runner, Setup
from model.measure import settled_frequency
from post import BAND_PINS, TAIL_MIN_UA, drift_pct, pin_code, say
from waves import MeasureError, average, read_table

CODES        = (1, 8, 15)
TEMPERATURES = (-40, 27, 100)
STOP         = 60e-9
STEP         = 10e-12
WINDOW       = 40e-9
SETTLED_PCT  = 0.5       # largest change between the halves of the window

NODES   = ["v(vdd)", "v(out)", "i(esense)"] + BAND_PINS
COLUMNS = ["time"] + NODES


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def temperature_header(setup, runner, temperature):
    """The corner's header with its one .temp line set to temperature.

    Each temperature gets a deck of its own, because the kit's models read
    temper when the netlist is parsed, and a temperature set later in the
    control section would leave those terms at the corner's."""
    with open(setup.header) as handle:
        lines = handle.read().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    if len(found) != 1:
        raise MeasureError(f"{setup.header} has {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temperature}"
    path = runner.path(f"header_{temperature_name(temperature)}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def temperature_name(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def deck(header, netlist, mid, codes, prefix):
    """mamvco at mid control from an operating point, one transient per code."""
    runs = []
    for index, code in enumerate(codes):
        runs += [f"alterparam code = {code}", "reset", f"tran {decks.number(STEP)} {decks.number(STOP)}",
                 f"wrdata {prefix}_{index}.txt {' '.join(NODES)}", "destroy all"]
    pins = []
    for pin in range(3, -1, -1):
        bit = f"floor(code / {2 ** pin}) - 2 * floor(code / {2 ** (pin + 1)})"
        pins.append(f"vbit{pin}    bin{pin}     0  {{vdd * ({bit})}}")
    pins += [f"xband{pin}   bin{pin}     0 0 aux aux band{pin}  sky130_fd_sc_hd__buf_2"
             for pin in range(3, -1, -1)]
    return "\n".join([
        "* band_temp - frequency of each code at mid control, one temperature",
        *decks.include(header, netlist),
        ".param code = 1",
        "",
        *decks.supplies(),
        f"vdrive   drive    0  {decks.number(mid)}",
        "rctrl    drive    vctrl  10k",
        "",
        "* band pins from kit buffers",
        *pins,
        "",
        "xdut     vdd 0 vctrl vref en band3 band2 band1 band0 out  mamvco",
        "",
        *decks.divider(),
        "",
        "* copy of one delay-cell tail",
        *decks.sense("xdut.vbn", "xdut.xring.x3.tail"),
        "",
        "* ring outputs held apart, so the ring starts at once",
        ".ic v(xdut.outp)=1.6 v(xdut.outn)=1.3",
        f".save {' '.join(NODES)}",
        "",
        *decks.control(runs),
    ]) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(path, code):
    """Frequency and tail current over the last WINDOW of one run; None for a dead bias."""
    wave = read_table(path, COLUMNS)
    time = wave["time"]
    stop = time[-1]
    if stop < STOP * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {stop * 1e9:.1f} ns")
    start = stop - WINDOW
    held = pin_code(wave, start, stop)
    if held != code:
        raise MeasureError(f"{path}: code {held} on the band pins, expected {code}")
    tail = -average(time, wave["i(esense)"], start, stop) * 1e6
    if tail < TAIL_MIN_UA:
        return {"tail_ua": tail, "ghz": None}
    level = average(time, wave["v(vdd)"], start, stop) / 2
    last, change = settled_frequency(time, wave["v(out)"], level, WINDOW)
    if abs(change) > SETTLED_PCT:
        raise MeasureError(f"{path}: frequency still moves {change:.3f} % within the last "
                           f"{WINDOW * 1e9:.0f} ns")
    return {"tail_ua": tail, "ghz": last / 1e9}


def main(environment):
    try:
        setup = Setup(environment)
        runner = Runner(setup.folder)
        results = {code: [] for code in CODES}
        for temperature in TEMPERATURES:
            name = f"band_temp_{temperature_name(temperature)}"
            header = temperature_header(setup, runner, temperature)
            runner.run(name, deck(header, setup.netlist, setup.mid, CODES, name))
            for index, code in enumerate(CODES):
                results[code].append(measure(runner.path(f"{name}_{index}.txt"), code))

        dead = False
        for code, points in results.items():
            for temperature, point in zip(TEMPERATURES, points):
                frequency = "no frequency" if point["ghz"] is None else f"{point['ghz']:.4f} GHz"
                print(f"code {code} at {temperature} C: {frequency}, tail {point['tail_ua']:.1f} uA")
                dead = dead or point["ghz"] is None
        print(f"{runner.count} ngspice runs, {runner.seconds:.0f} s")
        if dead:
            raise MeasureError(f"a tail current below {TAIL_MIN_UA} uA, bias dead")

        drifts = []
        for code, points in results.items():
            drift = drift_pct([point["ghz"] for point in points])
            print(f"code {code}: drift {drift:.2f} % peak to peak")
            drifts.append(drift)
    except MeasureError as error:
        print(f"no figure: {error}")
        return 1
    say("drift_pct", max(drifts))
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
