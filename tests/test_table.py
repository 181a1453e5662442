# ==============================================================================
# test_table.py - band table generator against hand-made run folders
# ==============================================================================

import os

import pytest

from model import bench, table

CELLS = """* The cells of bench model
* core, extracted by Magic
.subckt core vdd vss vref fb vbn vfloor en vbp vlow
.ends
* vtoi
.subckt vtoi vdd vss vctrl en enb band3 band2 band1 band0 vbn vfloor
.ends
* delay_cell
* buffer
* sky130_fd_sc_hd__buf_2
"""

# f in GHz = (100 + 10 code + corner offset) / 1000 + control / 2, so that
# each line names its own corner, code and control.
OFFSET = {"tt": 0, "ss_cold": 1, "ff_hot": 2}


def hand_frequency(corner, code, control):
    return (100 + 10 * code + OFFSET[corner]) / 1000 + control / 2


def write_runs(folder, corners=table.CORNERS, skip=None, refuse=None):
    for corner in corners:
        path = os.path.join(folder, "spec", "model", corner)
        os.makedirs(path)
        rows = []
        for code in range(16):
            for step in range(11):
                control = 0.4 + 0.1 * step
                if (corner, code, step) == skip:
                    continue
                value = None if (corner, code, step) == refuse else hand_frequency(corner, code, control)
                rows.append((code, control, 20 + code, value, 0.8))
        bench.write_csv(os.path.join(path, table.SOURCE), table.COLUMNS, rows)
        with open(os.path.join(path, "cells.spice"), "w") as handle:
            handle.write(CELLS)


def data_lines(text):
    return [line for line in text.splitlines() if not line.startswith("#")]


def test_table_has_a_line_per_corner_code_and_control(tmp_path):
    write_runs(str(tmp_path))
    text = table.table(str(tmp_path))
    lines = data_lines(text)
    assert len(lines) == 3 * 16 * 11
    keys = []
    for line in lines:
        corner, code, millivolts, mhz = line.split()
        keys.append((corner, int(code), int(millivolts)))
        assert float(mhz) == pytest.approx(1000 * hand_frequency(corner, int(code), int(millivolts) / 1000),
                                           abs=1e-3)
    assert keys == [(corner, code, step) for corner in ("tt", "ss_cold", "ff_hot") for code in range(16)
                    for step in range(400, 1401, 100)]


def test_table_known_lines(tmp_path):
    write_runs(str(tmp_path))
    lines = data_lines(table.table(str(tmp_path)))
    assert lines[0].split() == ["tt", "0", "400", "300.000"]
    assert lines[8 * 11 + 5].split() == ["tt", "8", "900", "630.000"]
    assert lines[-1].split() == ["ff_hot", "15", "1400", "952.000"]


def test_table_comments_come_first_and_say_how_it_was_made(tmp_path):
    write_runs(str(tmp_path))
    lines = table.table(str(tmp_path)).splitlines()
    comments = [index for index, line in enumerate(lines) if line.startswith("#")]
    assert comments == list(range(len(comments)))
    header = "\n".join(lines[:len(comments)])
    assert "do not edit by hand" in header
    assert table.COMMAND in header
    assert "core extracted; vtoi, delay_cell, buffer schematic" in header


def test_main_writes_the_table(tmp_path):
    write_runs(str(tmp_path / "runs"))
    output = tmp_path / "logic" / "band_table.txt"
    assert table.main([str(tmp_path / "runs"), str(output)]) == 0
    assert len(data_lines(output.read_text())) == 528


def test_missing_corner_folder_fails(tmp_path, capsys):
    write_runs(str(tmp_path / "runs"), corners=("tt", "ff_hot"))
    output = tmp_path / "band_table.txt"
    assert table.main([str(tmp_path / "runs"), str(output)]) == 1
    assert "ss_cold" in capsys.readouterr().out
    assert not output.exists()


def test_missing_row_fails(tmp_path):
    write_runs(str(tmp_path), skip=("ff_hot", 15, 10))
    with pytest.raises(table.TableError, match="code 15 at 1400 mV"):
        table.table(str(tmp_path))


def test_refused_figure_fails(tmp_path):
    write_runs(str(tmp_path), refuse=("ss_cold", 1, 0))
    with pytest.raises(table.TableError, match="refused code 1"):
        table.table(str(tmp_path))


def test_garbled_frequency_fails(tmp_path):
    write_runs(str(tmp_path))
    path = tmp_path / "spec" / "model" / "tt" / table.SOURCE
    lines = path.read_text().splitlines()
    fields = lines[5].split(",")
    fields[3] = fields[3] + "x"
    lines[5] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="not a number"):
        table.table(str(tmp_path))


def test_wrong_header_fails(tmp_path):
    write_runs(str(tmp_path))
    path = tmp_path / "spec" / "model" / "tt" / table.SOURCE
    path.write_text(path.read_text().replace("frequency_ghz", "frequency_mhz", 1))
    with pytest.raises(table.TableError):
        table.table(str(tmp_path))


def test_missing_cell_list_fails(tmp_path):
    write_runs(str(tmp_path))
    os.remove(tmp_path / "spec" / "model" / "ff_hot" / "cells.spice")
    with pytest.raises(table.TableError):
        table.table(str(tmp_path))


def test_wrong_arguments_give_usage(capsys):
    assert table.main(["build/model"]) == 2
    assert "usage" in capsys.readouterr().out
