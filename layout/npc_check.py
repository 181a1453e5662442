#!/usr/bin/env python3
# ==============================================================================
# npc_check.py - nitride poly cut over every poly contact of a layout
# ==============================================================================
# The kit's rule licon.15: the nitride poly cut (npc, 95/20) encloses every
# contact on poly (licon 66/44 where it lies over poly 66/20) by 0.1 um.
# Neither DRC of `signoff run` judges it on a GDS: the kit's sky130A_mr
# KLayout deck checks npc over poly contacts only inside the core area
# marker (its licon.6, at 0.045 um), which this layout does not draw, and
# Magic ignores a drawn nitride cut when it reads a GDS and grows its own
# around its poly contacts.
#
# The enclosure of one contact is the largest distance d, in steps of the
# 5 nm grid, for which the contact grown by d in every direction (round
# corners, the Euclidean distance) still lies inside the union of the npc
# shapes. A contact that npc does not cover reads 0. The layout passes when
# its smallest enclosure is 0.1 um or more.
#
#     python3 layout/npc_check.py build/gds/core.gds
#
# Exit 0 when every poly contact passes, 1 when one does not, 2 when the file
# can't be read or holds no poly contact.

import sys

import gdstk

POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
RULE      = 0.100    # um, licon.15
GRID      = 0.005    # um, the kit's manufacturing grid
REACH     = 0.300    # um, the largest enclosure measured
PRECISION = 1e-4     # um, of gdstk's boolean and offset operations
SLIVER    = 1e-6     # um2, an area left over that counts as none


class LayoutError(Exception):
    pass


def layers(path):
    """Flattened polygons of poly, licon and npc of every top cell, and the
    names of those cells."""
    try:
        library = gdstk.read_gds(path)
    except Exception as error:   # gdstk raises its own kinds for a bad file
        raise LayoutError(f"cannot read {path}: {error}")
    tops = library.top_level()
    if not tops:
        raise LayoutError(f"{path} holds no cell")
    found = {POLY: [], LICON: [], NPC: []}
    for top in tops:
        flat = top.copy(top.name + "_flat", deep_copy=True).flatten()
        for polygon in flat.polygons:
            key = (polygon.layer, polygon.datatype)
            if key in found:
                found[key].append(polygon)
    return found, [top.name for top in tops]


def inside(shape, cover):
    """True when shape lies within cover, up to a sliver."""
    left = gdstk.boolean(shape, cover, "not", precision=PRECISION)
    return sum(polygon.area() for polygon in left) < SLIVER


def enclosure(contact, npc):
    """Largest grid multiple d up to REACH with the contact grown by d inside npc."""
    (x0, y0), (x1, y1) = contact.bounding_box()
    near = [p for p in npc if overlaps(p.bounding_box(), (x0 - REACH, y0 - REACH,
                                                          x1 + REACH, y1 + REACH))]
    if not near or not inside(contact, near):
        return 0.0
    low, high = 0, int(round(REACH / GRID))
    while low < high:               # largest step that still fits
        middle = (low + high + 1) // 2
        grown = gdstk.offset(contact, middle * GRID, join="round", tolerance=1e-3,
                             precision=PRECISION)
        if inside(grown, near):
            low = middle
        else:
            high = middle - 1
    return low * GRID


def overlaps(box, window):
    (x0, y0), (x1, y1) = box
    return x0 <= window[2] and x1 >= window[0] and y0 <= window[3] and y1 >= window[1]


def measure(path):
    """(enclosure, centre) of every poly contact, smallest first, and the top
    cells' names."""
    found, tops = layers(path)
    contacts = gdstk.boolean(found[LICON], found[POLY], "and", precision=PRECISION)
    if not contacts:
        raise LayoutError(f"{path} holds no contact on poly")
    npc = gdstk.boolean(found[NPC], [], "or", precision=PRECISION)
    figures = []
    for contact in contacts:
        (x0, y0), (x1, y1) = contact.bounding_box()
        figures.append((enclosure(contact, npc), ((x0 + x1) / 2, (y0 + y1) / 2)))
    figures.sort(key=lambda item: (item[0], item[1]))
    return figures, tops


def main(argv):
    if len(argv) != 2:
        print("usage: npc_check.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        figures, tops = measure(argv[1])
    except LayoutError as error:
        print(f"npc_check: {error}")
        return 2
    short = [item for item in figures if item[0] < RULE - GRID / 2]
    for value, (x, y) in short:
        print(f"npc_check: licon.15 short: {value:.3f} um at ({x:.3f}, {y:.3f})")
    value, (x, y) = figures[0]
    verdict = "FAIL" if short else "pass"
    print(f"npc_check: {' '.join(tops)}: {len(figures)} poly contacts, smallest npc "
          f"enclosure {value:.3f} um at ({x:.3f}, {y:.3f}), {len(short)} under "
          f"{RULE:.3f} um: {verdict}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
