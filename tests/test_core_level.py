# ==============================================================================
# test_core_level.py - replica level figures of the core bench
# ==============================================================================

import os
import shutil

import pytest

import post
from waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD   = 1.8
VREF  = 1.4


def write_point(path, vlow, tail=14e-6, vref=VREF, vbp=0.9):
    header = ["vdd", "v(vlow)", "v(vref)", "v(vbp)", "i(vsense)"]
    values = [VDD, vlow, vref, vbp, tail]
    path.write_text(" ".join(header) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")


def write_ends(folder, low, high, **options):
    write_point(folder / "core_level_low.txt", low, **options)
    write_point(folder / "core_level_high.txt", high, **options)


def figures(capsys):
    return [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
            if line.startswith("error_mv = ")]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_error_known_answer(tmp_path, capsys):
    write_ends(tmp_path, VREF + 0.0123, VREF - 0.0041)
    post.core_level(str(tmp_path))
    assert figures(capsys) == pytest.approx([12.3, -4.1], abs=1e-6)


@pytest.mark.parametrize("low, high", [(0.0217, -0.0062), (-0.0062, 0.0217)])
def test_each_end_keeps_its_own_error(tmp_path, capsys, low, high):
    write_ends(tmp_path, VREF + low, VREF + high)
    post.core_level(str(tmp_path))
    assert figures(capsys) == pytest.approx([1000 * low, 1000 * high], abs=1e-6)


def test_error_is_against_the_written_reference(tmp_path, capsys):
    # vref at 1.49 V, as at ff_hot, so a fixed 1.4 V would read 98 mV
    write_ends(tmp_path, 1.498, 1.4878, vref=1.49)
    post.core_level(str(tmp_path))
    assert figures(capsys) == pytest.approx([8.0, -2.2], abs=1e-6)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("end", ["low", "high"])
def test_dead_bias_gives_no_figure(tmp_path, capsys, end):
    write_ends(tmp_path, VREF, VREF)
    write_point(tmp_path / f"core_level_{end}.txt", VREF, tail=2e-6)
    with pytest.raises(MeasureError):
        post.core_level(str(tmp_path))
    assert figures(capsys) == []


def test_reversed_sense_current_is_dead(tmp_path, capsys):
    write_ends(tmp_path, VREF, VREF, tail=-14e-6)
    with pytest.raises(MeasureError):
        post.core_level(str(tmp_path))
    assert figures(capsys) == []


@pytest.mark.parametrize("case", ["core_level_garbled.txt", "core_level_missing_column.txt"])
def test_bad_file_fails(tmp_path, case):
    write_ends(tmp_path, VREF, VREF)
    shutil.copy(os.path.join(CASES, case), tmp_path / "core_level_high.txt")
    with pytest.raises(MeasureError):
        post.core_level(str(tmp_path))


@pytest.mark.parametrize("text", ["", "vdd v(vlow) v(vref) v(vbp) i(vsense)\n",
                                  "vdd v(vlow) v(vref) v(vbp) i(vsense)\n1.8 1.4 1.4 0.9\n",
                                  "vdd v(vlow) v(vref) v(vbp) i(vsense)\n1.8 nan 1.4 0.9 1.4e-05\n",
                                  "vdd v(vlow) v(vref) v(vbp) i(vsense)\n1.8 1.4 1.4 0.9 1.4e-05\n"
                                  "1.8 1.4 1.4 0.9 1.4e-05\n"])
def test_short_or_odd_point_fails(tmp_path, text):
    write_ends(tmp_path, VREF, VREF)
    (tmp_path / "core_level_low.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.core_level(str(tmp_path))


@pytest.mark.parametrize("end", ["low", "high"])
def test_missing_end_fails(tmp_path, monkeypatch, capsys, end):
    write_ends(tmp_path, VREF, VREF)
    os.remove(tmp_path / f"core_level_{end}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "core_level"]) == 1
    assert "no figure" in capsys.readouterr().out
