#!/usr/bin/env python3
# ==============================================================================
# band_table.py - frequency against control for every band and corner
# ==============================================================================

import csv
import glob
import os
import sys

from post import SWEEP_HEADER, SWEEP_TABLE, MeasureError


def read_sweeps(folder):
    """Every sweep table under folder, as {corner: {code: {control: GHz}}}."""
    paths = sorted(glob.glob(os.path.join(folder, "**", SWEEP_TABLE), recursive=True))
    if not paths:
        raise MeasureError(f"no {SWEEP_TABLE} under {folder}")
    found = {}
    for path in paths:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or rows[0] != SWEEP_HEADER or len(rows) < 2:
            raise MeasureError(f"{path}: not a sweep table")
        for row in rows[1:]:
            if len(row) != len(SWEEP_HEADER):
                raise MeasureError(f"{path}: ragged row {row}")
            try:
                corner, code, control, ghz = row[0], int(row[1]), float(row[2]), float(row[3])
            except ValueError:
                raise MeasureError(f"{path}: a value is not a number in {row}") from None
            points = found.setdefault(corner, {}).setdefault(code, {})
            if round(control, 2) in points:
                raise MeasureError(f"{path}: {corner} code {code} at {control:.2f} V twice")
            points[round(control, 2)] = ghz
    return found


def table(corner, codes):
    """Lines of one corner's table, a row for each code, a column for each control."""
    controls = sorted({control for points in codes.values() for control in points})
    lines = [f"{corner}: frequency in GHz against control in V",
             "code " + "".join(f"{control:8.2f}" for control in controls)]
    for code in sorted(codes):
        cells = [f"{codes[code][control]:8.4f}" if control in codes[code] else f"{'-':>8}"
                 for control in controls]
        lines.append(f"{code:4d} " + "".join(cells))
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: band_table.py FOLDER...", file=sys.stderr)
        return 2
    try:
        for folder in argv[1:]:
            for corner, codes in read_sweeps(folder).items():
                print("\n".join(table(corner, codes)))
                print()
    except MeasureError as error:
        print(f"no table: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
