# ==============================================================================
# report.py - predicted against measured loop phase margin
# ==============================================================================

import csv
import os
import sys

from flow.loop import ENDS


class ReportError(Exception):
    pass


def predicted(folder):
    """{corner: [pm low, pm high]} from the flow bench's run folders."""
    runs = os.path.join(folder, "spec", "flow")
    if not os.path.isdir(runs):
        raise ReportError(f"no flow runs in {runs}")
    found = {}
    for corner in sorted(os.listdir(runs)):
        path = os.path.join(runs, corner, "figures.txt")
        try:
            lines = open(path).read().splitlines()
        except OSError:
            raise ReportError(f"the flow run at {corner} left no figures ({path})")
        margins = []
        for line in lines:
            name, _, value = line.partition(" = ")
            if name == "pm_deg":
                try:
                    margins.append(float(value))
                except ValueError:
                    raise ReportError(f"{path}: pm_deg '{value}' is not a number")
        if len(margins) != len(ENDS):
            raise ReportError(f"{path}: {len(margins)} pm_deg values, not one for each control end")
        found[corner] = margins
    if not found:
        raise ReportError(f"no flow runs in {runs}")
    return found


def measured(folder):
    """{corner: [pm low, pm high]} of the loop_pm row, printed low end first."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError:
        raise ReportError(f"no table of values {path}")
    found = {}
    for row in rows:
        if row.get("row") == "loop_pm":
            try:
                found.setdefault(row["where"], []).append(float(row["value"]))
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}: unreadable loop_pm line {row}")
    if not found:
        raise ReportError(f"{path} has no loop_pm row")
    for corner, margins in found.items():
        if len(margins) != len(ENDS):
            raise ReportError(f"{path}: loop_pm has {len(margins)} values at {corner}, not one for each control end")
    return found


def table(folder):
    flow, loop = predicted(folder), measured(folder)
    missing = sorted(set(flow) ^ set(loop))
    if missing:
        raise ReportError(f"corners {', '.join(missing)} lack either the flow's or the loop bench's margin")
    lines = [f"{'corner':16s} {'end':5s} {'predicted':>10s} {'measured':>10s} {'error':>8s}"]
    for corner in sorted(flow):
        for end, guess, truth in zip(ENDS, flow[corner], loop[corner]):
            lines.append(f"{corner:16s} {end:5s} {guess:10.1f} {truth:10.1f} {guess - truth:+8.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.report build/signoff/CONFIG", file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
