#!/usr/bin/env python3
# ==============================================================================
# plots.py - datasheet curves from sign-off and model runs
# ==============================================================================

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
ENDS    = ("0.4 V", "1.4 V")
SIZE    = (5.0, 3.4)
DPI     = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_values(path):
    """Rows of signoff's values.csv as {(row, place): [(sample, value), ...]}.

    The place is the corner, followed by a row's parameters where it has any
    ("tt code=3"), so that those values stay apart from the corner's own."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file; run signoff first")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            match = re.fullmatch(r"(\w+(?: \w+=[\w.+-]+)*)(?: sample (\d+))?", line["where"])
            if not match:
                raise PlotError(f"{path}: unreadable place {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise PlotError(f"{path}: {line['row']} has no number ({line['value']!r})")
            sample = int(match.group(2)) if match.group(2) else 0
            table.setdefault((line["row"], match.group(1)), []).append((sample, value))
    return table


def values_of(table, row, corner, count=None):
    found = [value for _, value in table.get((row, corner), [])]
    if not found or (count is not None and len(found) != count):
        raise PlotError(f"{row} at {corner}: {len(found)} values, {count or 'some'} expected")
    return found


def read_csv(path, columns):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file; run the bench first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: missing columns {sorted(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no rows")
    try:
        return {name: [float(row[name]) for row in rows] for name in columns}
    except ValueError as error:
        raise PlotError(f"{path}: {error}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Swing error over the mismatch samples
# ------------------------------------------------------------------------------

def swing_error(table, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        by_sample = {}
        for sample, value in table.get(("swing_error", corner), []):
            by_sample.setdefault(sample, []).append(value)
        if not by_sample or any(len(pair) != 2 for pair in by_sample.values()):
            raise PlotError(f"swing_error at {corner}: two values a sample expected")
        for end, marker in zip(range(2), ("o", "s")):
            errors = [by_sample[sample][end] for sample in sorted(by_sample)]
            offsets = [index + 0.15 * (2 * end - 1) + 0.01 * (k - len(errors) / 2)
                       for k in range(len(errors))]
            axes.scatter(offsets, errors, s=14, marker=marker, color=COLOURS[corner],
                         label=f"{corner}, {ENDS[end]}")
    for bound in (-25, 25):
        axes.axhline(bound, color="black", linewidth=1)
    for bound in (-10, 10):
        axes.axhline(bound, color="grey", linewidth=1, linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("vlow - vref (mV)")
    axes.set_ylim(-30, 30)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    axes.set_title("Swing error, 20 mismatch samples, swing bench", fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------
# Loop gain and phase predicted by the flow
# ------------------------------------------------------------------------------

def loop_gain(folder, table, path):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    for corner in CORNERS:
        measured = values_of(table, "loop_pm", corner, count=2)
        for end, style, margin in zip(("low", "high"), ("-", "--"), measured):
            curve = read_csv(os.path.join(folder, "spec", "flow", corner, f"bode_{end}.csv"),
                             ["hz", "gain_db", "phase_deg"])
            label = f"{corner}, {ENDS[end == 'high']}, measured PM {margin:.1f} deg"
            gain_axes.semilogx(curve["hz"], curve["gain_db"], style, color=COLOURS[corner], label=label)
            phase_axes.semilogx(curve["hz"], [180 + phase for phase in curve["phase_deg"]], style,
                                color=COLOURS[corner])
    gain_axes.axhline(0, color="black", linewidth=1)
    phase_axes.axhline(55, color="black", linewidth=1)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("180 + phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_ylim(-40, 80)
    phase_axes.set_ylim(0, 200)
    gain_axes.legend(fontsize=6)
    gain_axes.set_title("Replica-bias loop, gm/ID flow prediction", fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------
# Frequency against control
# ------------------------------------------------------------------------------

def frequency(folder, table, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = read_csv(os.path.join(folder, "spec", "model", corner, "model_frequency.csv"),
                         ["vctrl_v", "frequency_ghz"])
        axes.plot(curve["vctrl_v"], curve["frequency_ghz"], color=COLOURS[corner],
                  label=f"{corner}, model")
        points = [(0.4, values_of(table, "band_low", corner, count=1)[0]),
                  (1.4, values_of(table, "band_high", corner, count=1)[0])]
        if corner == "tt":
            points.append((0.9, values_of(table, "function_tt", corner, count=1)[0]))
        axes.plot(*zip(*points), "o", color=COLOURS[corner], markerfacecolor="none",
                  label=f"{corner}, transistors")
    axes.axhspan(0.5, 1.0, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7)
    axes.set_title("Frequency against control", fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------
# Start-up from enable
# ------------------------------------------------------------------------------

def startup(folder, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = read_csv(os.path.join(folder, "spec", "model", corner, "model_startup.csv"),
                         ["time_ns", "frequency_ghz"])
        axes.plot(curve["time_ns"], curve["frequency_ghz"], color=COLOURS[corner], label=corner)
    axes.axvline(200, color="black", linewidth=1)
    axes.set_xlabel("time after enable (ns)")
    axes.set_ylabel("frequency of each period (GHz)")
    axes.legend(fontsize=7)
    axes.set_title("Start-up from enable at 0.9 V control", fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Narrow bands against control
# ------------------------------------------------------------------------------

SWEEP_COLUMNS = ["corner", "code", "vctrl_v", "frequency_ghz"]


def read_sweeps(folder, corner):
    """Band sweep tables under folder at one corner, as {code: [(vctrl, GHz), ...]}."""
    paths = sorted(glob.glob(os.path.join(folder, "**", "band_sweep.csv"), recursive=True))
    if not paths:
        raise PlotError(f"{folder}: no band_sweep.csv; run make bands first")
    curves = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = set(SWEEP_COLUMNS) - set(reader.fieldnames or [])
            if missing:
                raise PlotError(f"{path}: missing columns {sorted(missing)}")
            for row in reader:
                if row["corner"] != corner:
                    continue
                try:
                    point = (float(row["vctrl_v"]), float(row["frequency_ghz"]))
                    code = int(row["code"])
                except ValueError:
                    raise PlotError(f"{path}: unreadable row {row}")
                curves.setdefault(code, []).append(point)
    if not curves:
        raise PlotError(f"{folder}: no band sweep at {corner}")
    return {code: sorted(points) for code, points in curves.items()}


def bands(folder, path, corner="tt"):
    curves = read_sweeps(folder, corner)
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis([index / max(1, len(curves) - 1) for index in range(len(curves))])
    for colour, code in zip(colours, sorted(curves)):
        controls, ghz = zip(*curves[code])
        axes.plot(controls, ghz, color=colour, linewidth=1.0, label=f"{code}")
    axes.axhline(0.5, color="grey", linewidth=0.6, linestyle=":")
    axes.axhline(1.0, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Narrow bands at {corner}")
    axes.legend(title="code", fontsize=5, title_fontsize=6, ncol=3, loc="upper left")
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/mamvco")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--bands", help="make bands run folder, e.g. build/bands/corners")
    args = parser.parse_args(argv)
    try:
        table = read_values(os.path.join(args.run, "spec", "values.csv"))
        frequency(args.run, table, os.path.join(args.out, "frequency.png"))
        swing_error(table, os.path.join(args.out, "swing_error.png"))
        loop_gain(args.run, table, os.path.join(args.out, "loop_gain.png"))
        startup(args.run, os.path.join(args.out, "startup.png"))
        if args.bands:
            bands(args.bands, os.path.join(args.out, "bands.png"))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
