# ==============================================================================
# bench.py - model bench: block runs, model figures and the transistors' check
# ==============================================================================

import csv
import os
import subprocess
import time

import numpy as np

from model import decks
from model.equations import (ModelError, charge_delay, delay_sigma, error_pct, frequency, gain_db,
                             mean_delay, period, period_jitter, relative_gain, swing_error,
                             systematic_error)
from model.measure import (OutsideRange, between, cell_devices, check_log, delay_at, edge_slope,
                           integrated_noise, level_crossing, mean_current, offset_sigma, read_all_values,
                           read_values, settled_frequency, silent_devices, stage_delay, startup_curve)
from waves import MeasureError, crossings, read_table, worst

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SWEEP_STEP       = 0.05      # V of control between bias points
CHAIN_EVERY      = 2         # bias points per chain point
TAIL_MIN_UA      = 10        # below this the bias is taken as dead

# bands
CODES            = range(16)
TABLE_STEP       = 0.1       # V of control between the band table's points
BAND_CHECKED     = 8         # code run on transistors at mid control
BAND_FIGURES     = (1, 8, 15)
# A narrow band may reach beyond the wide mode's currents at one corner, so
# its lowest and highest currents get chain points of their own. Within
# EXTEND_NEAR of the wide chains' ends the end segment serves, and beyond
# EXTEND_FAR times them the current is refused rather than characterised.
# Band 1 at 0.4 V draws 0.65 times the wide mode's lowest current at ff_hot.
EXTEND_NEAR      = 0.02
EXTEND_FAR       = 2

# chains
NODE_GUESS       = 30e-15    # F, a typical node with wiring, for the first period only
CHAIN_PERIODS    = 8
CHAIN_SETTLED    = 4         # periods run before the delay is measured
STEPS_PER_PERIOD = 200
EDGE_SHARE       = 0.2       # drive edge as a share of its period
PASSES           = 5
PASS_CHANGE      = 0.005     # a point is done once 2 N td moves its drive period less than this

# swing error
# The copies run in batches, each with its own seed, because every extracted
# core costs about 40 MB in ngspice and the time grows faster than the count.
OFFSET_BATCHES   = 3
OFFSET_COPIES    = 16        # a batch
OFFSET_SEED      = 17        # the first batch's
SPREAD           = 3         # sigma

# jitter
JITTER_GHZ       = 1.0
# Noise is integrated from a hundredth of the ring frequency. Slower noise,
# mostly flicker, moves neighbouring edges alike and hardly changes a period.
NOISE_FROM       = 0.01
NOISE_TO         = 100
BALANCE_MAX      = 1e-3      # V between the noise cell's outputs

# whole circuit
ENABLE_AT        = 3e-9
ENABLE_EDGE      = 1e-9
WHOLE_STOP       = 250e-9
# A 20 ps step reads the ring 0.08 % slower at 0.8 GHz than a 10 ps one (tune).
WHOLE_STEP       = 20e-12
WINDOW           = 50e-9
SETTLED_PCT      = 0.5       # largest change between the halves of the window
BAND_STOP        = 100e-9
RING_START       = (0.2, 0.5)  # V below VDD, the ring's outputs at the band run's start

ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VSWING",
               "SIGNOFF_VCTRL_MIN", "SIGNOFF_VCTRL_MAX"]


def say(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    """Writes each deck into the run folder and runs ngspice on it, one at a time."""

    def __init__(self, folder):
        self.folder = folder
        self.count = 0
        self.seconds = 0.0

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, text, solver=None):
        deck = self.path(f"{name}.sp")
        log = self.path(f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(text)
        start = time.monotonic()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        self.seconds += time.monotonic() - start
        self.count += 1
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode} on {name}.sp")
        check_log(log, solver)


class Setup:
    def __init__(self, environment):
        missing = [name for name in ENVIRONMENT if not environment.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        self.folder = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vswing = float(environment["SIGNOFF_VSWING"])
            self.low = float(environment["SIGNOFF_VCTRL_MIN"])
            self.high = float(environment["SIGNOFF_VCTRL_MAX"])
        except ValueError as error:
            raise MeasureError(f"a corner value is not a number: {error}") from None
        if not 0 < self.low < self.high < self.vdd:
            raise MeasureError(f"control range {self.low} to {self.high} V does not fit in {self.vdd} V")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"no file {path}")
        self.mid = (self.low + self.high) / 2
        self.points = int(round((self.high - self.low) / SWEEP_STEP)) + 1
        self.sweep = [self.low + k * SWEEP_STEP for k in range(self.points)]
        steps = int(round((self.high - self.low) / TABLE_STEP)) + 1
        self.controls = [self.low + k * TABLE_STEP for k in range(steps)]

    def balanced_node(self):
        """The OTA's mirror diode, named as the extraction or the schematic names it."""
        with open(self.netlist) as handle:
            text = handle.read()
        return "xcore.xota_d6" if "xota_d6" in text else "xcore.xota.d6"

    def mismatch_header(self, runner, seed):
        """The corner's header with mismatch on and a fixed seed."""
        with open(self.header) as handle:
            lines = handle.read().splitlines()
        switched = seeded = False
        for index, line in enumerate(lines):
            words = line.lower().replace("=", " ").split()
            if words[:2] == [".param", "mc_mm_switch"]:
                lines[index] = ".param MC_MM_SWITCH=1"
                switched = True
            elif words[:2] == [".option", "seed"] or words[:2] == [".options", "seed"]:
                lines[index] = f".option seed={seed}"
                seeded = True
        if not (switched and seeded):
            raise MeasureError(f"{self.header} sets no mismatch switch or no seed")
        path = runner.path(f"mismatch_header_{seed}.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path


# ------------------------------------------------------------------------------
# Bias and loop
# ------------------------------------------------------------------------------

def read_sweep(path, points):
    names = ["v-sweep", "i(esense)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vlow)", "v(vref)",
             "v(xdut.xring.s2p)"]
    table = read_table(path, names, least=points)
    if len(table["v-sweep"]) != points:
        raise MeasureError(f"{path}: {len(table['v-sweep'])} points, expected {points}")
    return {
        "control": table["v-sweep"],
        "tail": -table["i(esense)"],
        "vbn": table["v(xdut.vbn)"],
        "vbp": table["v(xdut.vbp)"],
        "vlow": table["v(xdut.vlow)"],
        "balanced": table["v(xdut.xring.s2p)"],
    }


def run_bias(setup, runner):
    """Tail current and loop levels against control in every band code.

    The wide mode is swept in SWEEP_STEP for the chains and the narrow bands
    in TABLE_STEP. A dead bias in the wide mode ends the bench; in a narrow
    band it refuses that band's figures alone."""
    sweeps = [(code, setup.sweep if code == 0 else setup.controls, f"bias_{code:02d}.txt") for code in CODES]
    runner.run("bias", decks.bias(setup.header, setup.netlist, setup.vdd, sweeps))
    found = {}
    for code, controls, output in sweeps:
        found[code] = read_sweep(runner.path(output), len(controls))
    for control, tail in zip(found[0]["control"], found[0]["tail"]):
        if tail * 1e6 < TAIL_MIN_UA:
            raise MeasureError(f"tail {tail * 1e6:.2f} uA at {control:.2f} V, bias dead")
    return found


def run_loop(setup, runner):
    """A0, replica gain and levels at both control ends and mid control."""
    controls = [setup.low, setup.mid, setup.high]
    node = setup.balanced_node()
    runner.run("loop", decks.loop(setup.header, setup.netlist, controls, node, "loop"))
    ends = []
    for index, control in enumerate(controls):
        level = read_values(runner.path(f"loop_op_{index}.txt"),
                            ["v(vbp)", "v(vlow)", "v(vref)", f"v({node})", "i(esense)"])
        gain = read_values(runner.path(f"loop_ac_{index}.txt"), ["a0", "replica"])
        tail = -level["i(esense)"]
        if tail * 1e6 < TAIL_MIN_UA:
            raise MeasureError(f"tail {tail * 1e6:.2f} uA at {control:.2f} V in the loop run, bias dead")
        ends.append({
            "control": control,
            "tail": tail,
            "a0": gain["a0"],
            "replica": gain["replica"],
            "vbp": level["v(vbp)"],
            "balanced": level[f"v({node})"],
            "error": level["v(vlow)"] - level["v(vref)"],
        })
    return ends


def run_offset(setup, runner):
    """Offset sigma and mean error of the core copies at both control ends."""
    controls = [setup.low, setup.high]
    levels = [[] for _ in controls]
    for batch in range(OFFSET_BATCHES):
        header = setup.mismatch_header(runner, OFFSET_SEED + batch)
        prefix = f"offset_{batch}"
        runner.run(prefix, decks.offset(header, setup.netlist, controls, OFFSET_COPIES, prefix))
        for index in range(len(controls)):
            names = ["v(vref)"] + [f"v(vlow{k})" for k in range(OFFSET_COPIES)]
            values = read_values(runner.path(f"{prefix}_{index}.txt"), names)
            levels[index] += [values[name] - values["v(vref)"] for name in names[1:]]
    result = []
    for control, errors in zip(controls, levels):
        sigma, mean = offset_sigma(errors, 0.0)
        result.append({"control": control, "sigma": sigma, "mean": mean})
    return result


# ------------------------------------------------------------------------------
# Delay cells
# ------------------------------------------------------------------------------

def measure_chain(path, length):
    table = read_table(path, ["time"] + decks.CHAIN_NODES)
    moment = table["time"]
    if moment[-1] < CHAIN_PERIODS * length * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {moment[-1]:.3e} s")
    start = CHAIN_SETTLED * length
    before = table["v(a2p)"] - table["v(a2n)"]
    after = table["v(a3p)"] - table["v(a3n)"]
    plain = stage_delay(moment, before, after, start)
    loaded = stage_delay(moment, table["v(b2p)"] - table["v(b2n)"],
                         table["v(b3p)"] - table["v(b3n)"], start)
    return {
        "tail": mean_current(moment, table["i(vtail)"], start, moment[-1]),
        "plain": plain,
        "loaded": loaded,
        "delay": mean_delay(plain, loaded),
        "slope": edge_slope(moment, after, start),
    }


def run_chains(setup, runner, biases, name):
    """Delay of each bias point, its drive period T solved for T = 2 N td(T).

    A stage's delay depends on how far it swings, and so on the period it is
    driven at. The first period comes from C V / I, the second is 2 N td of
    the first, and later ones take the secant through the last two passes."""
    results = [None] * len(biases)
    tried = [[] for _ in biases]
    lengths = [bias.get("period") or period(charge_delay(NODE_GUESS, setup.vswing, bias["tail"]))
               for bias in biases]
    waiting = list(range(len(biases)))
    for number in range(1, PASSES + 1):
        points = [{**biases[k], "period": lengths[k]} for k in waiting]
        prefix = f"{name}_{number}"
        runner.run(prefix, decks.chain(setup.header, setup.netlist, points, prefix, STEPS_PER_PERIOD,
                                       CHAIN_PERIODS, EDGE_SHARE))
        still = []
        for index, k in enumerate(waiting):
            result = measure_chain(runner.path(f"{prefix}_{index:02d}.txt"), lengths[k])
            following = period(result["delay"])
            result.update(change=following / lengths[k] - 1, passes=number, period=lengths[k])
            results[k] = result
            tried[k].append((lengths[k], following - lengths[k]))
            if abs(result["change"]) >= PASS_CHANGE:
                still.append(k)
                lengths[k] = secant(tried[k])
        waiting = still
        if not waiting:
            return results
    raise MeasureError(f"drive period still moving after {PASSES} passes at {len(waiting)} points")


def secant(tried):
    """Next period from (period, 2 N td - period) pairs; the plain step until there are two."""
    length, miss = tried[-1]
    if len(tried) < 2 or miss == tried[-2][1]:
        return length + miss
    before, missed = tried[-2]
    return length - miss * (length - before) / (miss - missed)


def bias_point(sweep, index, code=0):
    return {"control": sweep["control"][index], "nbias": sweep["vbn"][index], "pbias": sweep["vbp"][index],
            "low": sweep["vlow"][index], "tail": sweep["tail"][index], "code": code}


def chain_points(sweep):
    """Every CHAIN_EVERY-th bias point, both ends always among them."""
    last = len(sweep["control"]) - 1
    chosen = sorted(set(range(0, last + 1, CHAIN_EVERY)) | {last})
    return [bias_point(sweep, k) for k in chosen]


def band_points(sweeps, points):
    """The narrow bands' lowest and highest bias points, where they lie beyond
    the wide chains' currents by more than EXTEND_NEAR and less than EXTEND_FAR."""
    low, high = points[0]["tail"], points[-1]["tail"]
    below, above = [], []
    for code, sweep in sweeps.items():
        if code == 0:
            continue
        for index, tail in enumerate(sweep["tail"]):
            if tail * 1e6 < TAIL_MIN_UA:
                continue
            if low / EXTEND_FAR <= tail < low * (1 - EXTEND_NEAR):
                below.append(bias_point(sweep, index, code))
            elif high * (1 + EXTEND_NEAR) < tail <= high * EXTEND_FAR:
                above.append(bias_point(sweep, index, code))
    extra = []
    if below:
        extra.append(min(below, key=lambda point: point["tail"]))
    if above:
        extra.append(max(above, key=lambda point: point["tail"]))
    return extra


def model_frequency(tail, chains):
    """f at a V-to-I current: the delay at that current, then f = 1 / (2 N td)."""
    return frequency(delay_at(tail, [result["tail"] for result in chains],
                              [result["delay"] for result in chains]))


def model_curve(sweep, chains):
    """f against control, None where the V-to-I's current is dead or beyond the chains'."""
    curve = []
    for tail in sweep["tail"]:
        try:
            curve.append(model_frequency(tail, chains) if tail * 1e6 >= TAIL_MIN_UA else None)
        except OutsideRange:
            curve.append(None)
    return curve


def mid_frequency(setup, sweep, chains):
    """Tail current and the model's f at mid control; OutsideRange where the
    current is dead or beyond the chains'."""
    tail = between(setup.mid, sweep["control"], sweep["tail"])
    if tail * 1e6 < TAIL_MIN_UA:
        raise OutsideRange(f"tail {tail * 1e6:.2f} uA at {setup.mid:.2f} V, bias dead")
    return tail, model_frequency(tail, chains)


def at_steps(sweep, controls, tolerance=1e-6):
    """The sweep's rows at the given controls, each of which it must hold."""
    rows = []
    for control in controls:
        index = np.nonzero(np.abs(np.asarray(sweep["control"]) - control) <= tolerance)[0]
        if len(index) != 1:
            raise MeasureError(f"the sweep holds {len(index)} points at {control:.3f} V")
        rows.append(int(index[0]))
    return {key: np.asarray(values)[rows] for key, values in sweep.items()}


def band_curves(sweeps, controls, chains):
    """{code: (sweep at the controls, f at each, None where refused)}."""
    curves = {}
    for code, sweep in sweeps.items():
        picked = at_steps(sweep, controls)
        curves[code] = (picked, model_curve(picked, chains))
    return curves


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def run_jitter(setup, runner, sweep, points, chains):
    """Period jitter at JITTER_GHZ, an estimate from the delay cell's .noise;
    None where the chains do not reach JITTER_GHZ."""
    target = JITTER_GHZ * 1e9
    own = [frequency(result["delay"]) for result in chains]
    try:
        control = level_crossing(target, [point["control"] for point in points], own)
    except OutsideRange:
        return None
    bias = {key: between(control, sweep["control"], sweep[key])
            for key in ("vbn", "vbp", "vlow", "tail", "balanced")}
    point = {"nbias": bias["vbn"], "pbias": bias["vbp"], "low": bias["vlow"], "tail": bias["tail"],
             "period": 1 / target}
    edge = run_chains(setup, runner, [point], "edge")[0]

    runner.run("noise", decks.noise(setup.header, setup.netlist, bias["vbn"], bias["vbp"],
                                    bias["balanced"], NOISE_FROM * target, NOISE_TO * target, "noise"),
               solver="SPARSE")
    level = read_values(runner.path("noise_op.txt"), ["v(s1p)", "v(s1n)"])
    if abs(level["v(s1p)"] - level["v(s1n)"]) > BALANCE_MAX:
        raise MeasureError(f"noise cell outputs {level['v(s1p)']:.4f} and {level['v(s1n)']:.4f} V, "
                           f"not balanced")
    density = read_table(runner.path("noise_density.txt"), ["frequency", "onoise_spectrum"])
    noise = integrated_noise(density["frequency"], density["onoise_spectrum"])
    devices = cell_devices(setup.netlist, "delay_cell")
    silent = silent_devices(read_all_values(runner.path("noise_devices.txt")), "x1", devices)
    if silent:
        raise MeasureError(f"no noise from {', '.join(silent)} of the delay cell")

    sigma = delay_sigma(noise, edge["slope"])
    return {
        "control": control,
        "tail": edge["tail"],
        "delay": edge["plain"],
        "frequency": frequency(edge["delay"]),
        "noise": noise,
        "slope": edge["slope"],
        "sigma": sigma,
        "jitter": period_jitter(sigma),
        "devices": len(devices),
    }


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

def settled_run(path, stop, level, names=("v(out)",)):
    """The run's wave, and its frequency over the last WINDOW, which must have settled."""
    wave = read_table(path, ["time", *names])
    moment = wave["time"]
    if moment[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {moment[-1] * 1e9:.1f} ns")
    last, change = settled_frequency(moment, wave["v(out)"], level, WINDOW)
    if abs(change) > SETTLED_PCT:
        raise MeasureError(f"{path}: frequency still moves {change:.3f} % between the halves of the "
                           f"last {WINDOW * 1e9:.0f} ns")
    return wave, last, change


def run_whole(setup, runner):
    runner.run("whole", decks.whole(setup.header, setup.netlist, setup.mid, ENABLE_AT, ENABLE_EDGE,
                                    WHOLE_STOP, WHOLE_STEP, "whole.txt"))
    level = setup.vdd / 2
    wave, last, change = settled_run(runner.path("whole.txt"), WHOLE_STOP, level, ("v(out)", "v(en)"))
    enable = crossings(wave["time"], wave["v(en)"], level, "rise")
    if len(enable) != 1:
        raise MeasureError(f"{len(enable)} enable edges")
    return {"frequency": last, "change": change,
            "startup": startup_curve(wave["time"], wave["v(out)"], level, enable[0])}


def run_whole_band(setup, runner, code):
    """The whole circuit in a narrow band at mid control, from its operating point."""
    name = f"whole_{code:02d}"
    start = (setup.vdd - RING_START[0], setup.vdd - RING_START[1])
    runner.run(name, decks.whole_band(setup.header, setup.netlist, code, setup.mid, start, BAND_STOP,
                                      WHOLE_STEP, f"{name}.txt"))
    _, last, change = settled_run(runner.path(f"{name}.txt"), BAND_STOP, setup.vdd / 2)
    return {"frequency": last, "change": change}


# ------------------------------------------------------------------------------
# Files for the datasheet
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    """Rows of numbers; None, a figure the model refused, is left empty."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow(["" if value is None else f"{value:.6g}" for value in row])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report(points, chains, sweep, curve):
    for point, result in zip(points, chains):
        where = f"code {point['code']}, " if point["code"] else ""
        print(f"chain at {where}{point['control']:.2f} V: V-to-I {point['tail'] * 1e6:.2f} uA, chain tail "
              f"{result['tail'] * 1e6:.2f} uA, delay {result['plain'] * 1e12:.2f} ps, with buffer "
              f"{result['loaded'] * 1e12:.2f} ps, driven at {result['period'] * 1e9:.4f} ns after "
              f"{result['passes']} passes (last {100 * result['change']:+.3f} %)")
    for control, tail, bias, value in zip(sweep["control"], sweep["tail"], sweep["vbp"], curve):
        model = f"{value / 1e9:.4f} GHz" if value else "beyond the chains' currents"
        print(f"control {control:.2f} V: tail {tail * 1e6:.2f} uA, vbp {bias:.4f} V, model {model}")


def report_bands(bands, controls, mid, chains):
    """Each code's f against control, then its range, gain and step at mid control."""
    middle = int(np.argmin(np.abs(np.asarray(controls) - mid)))
    span = controls[-1] - controls[0]
    print("band f (GHz) at control " + " ".join(f"{control:6.2f}" for control in controls) + " V")
    for code, (picked, values) in bands.items():
        print(f"code {code:2d}" + " " * 17 + " ".join("     -" if value is None else f"{value / 1e9:6.4f}"
                                                 for value in values))
    low, high = chains[0]["tail"], chains[-1]["tail"]
    for code, (picked, values) in bands.items():
        refused = [f"{control:.2f} V ({tail * 1e6:.2f} uA)" for control, tail, value
                   in zip(picked["control"], picked["tail"], values) if value is None]
        if refused:
            print(f"code {code}: refused at {', '.join(refused)}, the chains hold {low * 1e6:.2f} to "
                  f"{high * 1e6:.2f} uA")
        ends = (values[0], values[middle], values[-1])
        if None in ends:
            continue
        line = (f"code {code}: tail {picked['tail'][0] * 1e6:.2f} to {picked['tail'][-1] * 1e6:.2f} uA, "
                f"f(low)/f(mid) {ends[0] / ends[1]:.3f}, f(high)/f(mid) {ends[2] / ends[1]:.3f}, "
                f"relative Kvco {relative_gain(*ends, span):.3f} /V")
        following = bands.get(code + 1)
        if code and following and following[1][middle]:
            line += f", step to code {code + 1} {following[1][middle] / ends[1]:.4f}"
        print(line)


def main(environment):
    figures, refused = [], []
    try:
        setup = Setup(environment)
        runner = Runner(setup.folder)

        sweeps = run_bias(setup, runner)
        sweep = sweeps[0]
        loop = run_loop(setup, runner)
        offsets = run_offset(setup, runner)
        points = chain_points(sweep)
        extra = band_points(sweeps, points)
        measured = run_chains(setup, runner, points + extra, "chain")
        chains = measured[:len(points)]
        every = sorted(measured, key=lambda result: result["tail"])
        curve = model_curve(sweep, every)
        bands = band_curves(sweeps, setup.controls, every)
        jitter = run_jitter(setup, runner, sweep, points, chains)
        transistors = run_whole(setup, runner)
        checked = run_whole_band(setup, runner, BAND_CHECKED)
        report(points + extra, measured, sweep, curve)
        report_bands(bands, setup.controls, setup.mid, every)

        # datasheet tables
        write_csv(runner.path("model_frequency.csv"), ["vctrl_v", "tail_ua", "frequency_ghz", "vbp_v"],
                  [(control, tail * 1e6, value / 1e9, bias) for control, tail, value, bias
                   in zip(sweep["control"], sweep["tail"], curve, sweep["vbp"]) if value])
        write_csv(runner.path("model_startup.csv"), ["time_ns", "frequency_ghz"],
                  [(moment * 1e9, value / 1e9) for moment, value in transistors["startup"]])
        write_csv(runner.path("model_bands.csv"), ["code", "vctrl_v", "tail_ua", "frequency_ghz", "vbp_v"],
                  [(code, control, tail * 1e6, None if value is None else value / 1e9, bias)
                   for code, (picked, values) in bands.items()
                   for control, tail, value, bias in zip(picked["control"], picked["tail"], values,
                                                         picked["vbp"])])

        # frequency
        # A V-to-I current beyond the chains' range refuses that figure alone,
        # so that a model which disagrees at mid control still says by how much.
        f_transistors = transistors["frequency"]
        tail_mid = between(setup.mid, sweep["control"], sweep["tail"])
        try:
            f_mid = model_frequency(tail_mid, every)
            error = error_pct(f_mid, f_transistors)
            figures += [("f_mid_error_pct", abs(error)), ("f_mid_error_signed_pct", error),
                        ("f_mid_ghz", f_mid / 1e9)]
        except OutsideRange as error:
            refused.append(f"f_mid_ghz: {error}")
        figures += [("f_mid_transistors_ghz", f_transistors / 1e9)]
        ends = (("f_low_ghz", curve[0], setup.low), ("f_high_ghz", curve[-1], setup.high))
        for name, value, control in ends:
            if value:
                figures.append((name, value / 1e9))
            else:
                refused.append(f"{name}: the V-to-I current at {control:.2f} V is beyond the "
                               f"chains' currents")
        figures.append(("tail_mid_ua", tail_mid * 1e6))

        # bands
        f_checked = checked["frequency"]
        try:
            _, f_band = mid_frequency(setup, sweeps[BAND_CHECKED], every)
            error = error_pct(f_band, f_checked)
            figures += [("band_error_pct", abs(error)), ("band_error_signed_pct", error)]
        except OutsideRange as error:
            refused.append(f"band_error_pct: {error}")
        figures.append((f"band{BAND_CHECKED}_f_mid_transistors_ghz", f_checked / 1e9))
        for code in BAND_FIGURES:
            try:
                tail, value = mid_frequency(setup, sweeps[code], every)
                figures += [(f"band{code}_f_mid_ghz", value / 1e9), (f"band{code}_tail_mid_ua", tail * 1e6)]
            except OutsideRange as error:
                refused.append(f"band{code}_f_mid_ghz: {error}")

        # swing error
        rows = []
        for end, spread in zip((loop[0], loop[-1]), offsets):
            systematic = systematic_error(end["vbp"], end["balanced"], end["a0"])
            total = swing_error(systematic, spread["sigma"], SPREAD)
            rows.append((systematic, total))
            print(f"control end {end['control']:.2f} V: A0 {gain_db(end['a0']):.2f} dB, replica gain "
                  f"{gain_db(end['replica']):.2f} dB, vbp {end['vbp']:.4f} V, balanced "
                  f"{end['balanced']:.4f} V, systematic {1000 * systematic:+.3f} mV (operating point "
                  f"{1000 * end['error']:+.3f} mV), offset sigma {1000 * spread['sigma']:.3f} mV over "
                  f"{OFFSET_BATCHES * OFFSET_COPIES} copies (mean {1000 * spread['mean']:+.3f} mV), "
                  f"swing error {1000 * total:+.3f} mV")
        figures += [
            ("a0_db", min(gain_db(end["a0"]) for end in loop)),
            ("replica_gain_db", min(gain_db(end["replica"]) for end in loop)),
            ("offset_sigma_mv", 1000 * max(spread["sigma"] for spread in offsets)),
            ("systematic_error_mv", 1000 * worst([systematic for systematic, _ in rows])),
            ("swing_error_mv", 1000 * worst([total for _, total in rows])),
        ]

        # jitter
        if jitter:
            print(f"jitter point: control {jitter['control']:.4f} V, tail {jitter['tail'] * 1e6:.2f} uA, "
                  f"{jitter['frequency'] / 1e9:.4f} GHz, noise {jitter['noise'] * 1e6:.1f} uV from "
                  f"{NOISE_FROM * JITTER_GHZ:g} to {NOISE_TO * JITTER_GHZ:g} GHz over "
                  f"{jitter['devices']} noisy devices, slope {jitter['slope'] * 1e-9:.3f} mV/ps; "
                  f"period jitter is an estimate from .noise")
            figures += [("jitter_ps", jitter["jitter"] * 1e12), ("delay_sigma_fs", jitter["sigma"] * 1e15),
                        ("delay_ps", jitter["delay"] * 1e12)]
        else:
            refused.append(f"jitter_ps: the chains do not reach {JITTER_GHZ:g} GHz")

        print(f"transistors: {f_transistors / 1e9:.4f} GHz over the last {WINDOW * 1e9:.0f} ns, "
              f"{transistors['change']:+.3f} % from its first half to its second")
        figures.append(("settle_change_pct", abs(transistors["change"])))
        print(f"transistors in code {BAND_CHECKED}: {f_checked / 1e9:.4f} GHz over the last "
              f"{WINDOW * 1e9:.0f} ns of {BAND_STOP * 1e9:.0f} ns from the operating point, "
              f"{checked['change']:+.3f} % from its first half to its second")
        print(f"{runner.count} ngspice runs, {runner.seconds:.0f} s")
    except (MeasureError, ModelError) as error:
        print(f"no figure: {error}")
        return 1

    for reason in refused:
        print(f"no figure: {reason}")
    for name, value in figures:
        say(name, value)
    return 0
