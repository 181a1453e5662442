# ==============================================================================
# test_npc_check.py - nitride poly cut enclosure of poly contacts
# ==============================================================================
# Each case draws a small GDS: a 0.17 um contact on a poly pad, with the
# nitride poly cut around it at the margins that the case names.

import importlib.util
import os

import gdstk
import pytest

HERE  = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SPEC  = importlib.util.spec_from_file_location(
    "npc_check", os.path.join(os.path.dirname(HERE), "layout", "npc_check.py"))
npc_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(npc_check)

SIZE = 0.17


def contact(cell, x, y, left, bottom, right, top, npc=True):
    """A contact at (x, y) on poly, with npc reaching the four margins past it."""
    half = SIZE / 2
    cell.add(gdstk.rectangle((x - 0.4, y - 0.4), (x + 0.4, y + 0.4), layer=66, datatype=20))
    cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=66, datatype=44))
    if npc:
        cell.add(gdstk.rectangle((x - half - left, y - half - bottom),
                                 (x + half + right, y + half + top), layer=95, datatype=20))


def write(tmp_path, draw, name="case.gds"):
    library = gdstk.Library()
    cell = library.new_cell("case")
    draw(cell)
    path = str(tmp_path / name)
    library.write_gds(path)
    return path


def run(path, capsys):
    status = npc_check.main(["npc_check.py", path])
    return status, capsys.readouterr().out


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rule_met_exactly(tmp_path, capsys):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, 0.1, 0.1, 0.1, 0.1))
    figures, tops = npc_check.measure(path)
    assert tops == ["case"]
    assert figures[0][0] == pytest.approx(0.100, abs=1e-9)
    status, out = run(path, capsys)
    assert status == 0
    assert "smallest npc enclosure 0.100 um" in out and ": pass" in out


def test_short_on_one_side(tmp_path, capsys):
    # the drawing that the core had: 0.07 um at one end of a row of contacts
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, 0.07, 0.1, 0.2, 0.1))
    figures, _ = npc_check.measure(path)
    assert figures[0][0] == pytest.approx(0.070, abs=1e-9)
    status, out = run(path, capsys)
    assert status == 1
    assert "licon.15 short: 0.070 um at (1.000, 1.000)" in out
    assert "1 under 0.100 um: FAIL" in out


def test_half_the_rule(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, 0.1, 0.05, 0.1, 0.1))
    assert npc_check.measure(path)[0][0][0] == pytest.approx(0.050, abs=1e-9)


def test_twice_the_rule(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, 0.2, 0.2, 0.2, 0.2))
    assert npc_check.measure(path)[0][0][0] == pytest.approx(0.200, abs=1e-9)


def test_contact_without_npc(tmp_path, capsys):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, 0, 0, 0, 0, npc=False))
    status, out = run(path, capsys)
    assert status == 1
    assert "licon.15 short: 0.000 um" in out


def test_npc_in_two_abutting_pieces(tmp_path):
    def draw(cell):
        contact(cell, 1, 1, 0.1, 0.1, 0.0, 0.1)
        cell.add(gdstk.rectangle((1.085, 0.815), (1.185, 1.185), layer=95, datatype=20))
    assert npc_check.measure(write(tmp_path, draw))[0][0][0] == pytest.approx(0.100, abs=1e-9)


def test_corner_notch_is_euclidean(tmp_path):
    # npc is an L with its inner corner 0.08 um right of and above the
    # contact's corner, 0.113 um away on the diagonal
    def draw(cell):
        contact(cell, 1, 1, 0.3, 0.3, 0.08, 0.08)
        cell.add(gdstk.rectangle((0.615, 1.165), (1.165, 1.385), layer=95, datatype=20))
        cell.add(gdstk.rectangle((1.165, 0.615), (1.385, 1.165), layer=95, datatype=20))
    assert npc_check.measure(write(tmp_path, draw))[0][0][0] == pytest.approx(0.110, abs=1e-9)


def test_diffusion_contact_is_not_judged(tmp_path, capsys):
    def draw(cell):
        contact(cell, 1, 1, 0.1, 0.1, 0.1, 0.1)
        cell.add(gdstk.rectangle((2.915, 0.915), (3.085, 1.085), layer=66, datatype=44))
    status, out = run(write(tmp_path, draw), capsys)
    assert status == 0 and "1 poly contacts" in out


def test_contacts_in_a_placed_subcell(tmp_path, capsys):
    library = gdstk.Library()
    unit = library.new_cell("unit")
    contact(unit, 0, 0, 0.06, 0.1, 0.1, 0.1)
    top = library.new_cell("top")
    top.add(gdstk.Reference(unit, (5, 3)))
    path = str(tmp_path / "placed.gds")
    library.write_gds(path)
    status, out = run(path, capsys)
    assert status == 1
    assert "0.060 um at (5.000, 3.000)" in out and "npc_check: top:" in out


# ------------------------------------------------------------------------------
# Worst of two, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((0.07, 1.0), (0.12, 3.0)), ((0.12, 1.0), (0.07, 3.0))])
def test_worst_of_two(tmp_path, capsys, first, second):
    def draw(cell):
        for margin, x in (first, second):
            contact(cell, x, 1, margin, margin, margin, margin)
    path = write(tmp_path, draw)
    figures, _ = npc_check.measure(path)
    worst_x = first[1] if first[0] < second[0] else second[1]
    assert figures[0][0] == pytest.approx(0.070, abs=1e-9)
    assert figures[0][1][0] == pytest.approx(worst_x)
    assert figures[1][0] == pytest.approx(0.120, abs=1e-9)
    status, out = run(path, capsys)
    assert status == 1
    assert f"smallest npc enclosure 0.070 um at ({worst_x:.3f}, 1.000)" in out
    assert "1 under 0.100 um" in out


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    status, out = run(str(tmp_path / "absent.gds"), capsys)
    assert status == 2 and "cannot read" in out


def test_garbled_file(capsys):
    status, out = run(os.path.join(CASES, "npc_garbled.gds"), capsys)
    assert status == 2 and "cannot read" in out


def test_no_poly_contact(tmp_path, capsys):
    def draw(cell):
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=66, datatype=20))
        cell.add(gdstk.rectangle((2, 2), (2.17, 2.17), layer=66, datatype=44))
    status, out = run(write(tmp_path, draw), capsys)
    assert status == 2 and "no contact on poly" in out


def test_no_cell(tmp_path, capsys):
    path = str(tmp_path / "empty.gds")
    gdstk.Library().write_gds(path)
    status, out = run(path, capsys)
    assert status == 2 and "holds no cell" in out


def test_usage(capsys):
    assert npc_check.main(["npc_check.py"]) == 2
