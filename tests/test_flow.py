# ==============================================================================
# test_flow.py - gm/ID flow: equations, tables, loop figures, report
# ==============================================================================

import cmath
import math
import os
import shutil
import subprocess
import sys

import pytest

# Appended, not put first: the planted-fault runs import a patched copy of
# the flow from their own folder.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.append(ROOT)

from flow import loop, ota, report, size, tables                # noqa: E402
from flow.__main__ import main as flow_main                     # noqa: E402
from flow.loop import LoopError                                 # noqa: E402
from flow.tables import TableError                              # noqa: E402

CASES  = os.path.join(ROOT, "tests", "cases")
FAULTS = os.path.join(ROOT, "tests", "faults")


# ------------------------------------------------------------------------------
# Known answers from the OTA paper
# ------------------------------------------------------------------------------
# "Design and Optimization of CMOS OTA with g_m/I_d Methodology using EKV
# model for RF Frequency Synthesizer Application", sections IV and V. Its
# Table 1 agrees with its own equations (2) and (4); its 480 kHz and 88
# degrees do not match the 100 MHz target of the text, so the current and
# the margin below are worked by hand from equations (3) and the phase
# margin formula of section IV.B.

def test_known_answer_mirror_ratio_of_table_1():
    # (W/L)5-6 = 51/2 over (W/L)3-4 = 25/2, equation (4)
    assert ota.mirror_ratio(51, 2, 25, 2) == pytest.approx(2.04, abs=1e-9)


def test_known_answer_gain_of_table_1():
    # Av0 = 85.3 dB at (gm/Id)1 = 22 gives Vea = 836.7 V; both forms of
    # equation (2) must return 85.3 dB, the output devices each having 2 Vea
    vea = 10 ** (85.3 / 20) / 22
    assert vea == pytest.approx(836.7, abs=0.1)
    b, current = 2.04, 10e-6
    gds = b * current / (2 * vea)
    assert 20 * math.log10(ota.dc_gain(b, 22 * current, gds, gds)) == pytest.approx(85.3, abs=0.01)
    parallel = ota.early_voltage(2 * vea, 2 * vea)
    assert 20 * math.log10(ota.dc_gain_from_early(parallel, 22)) == pytest.approx(85.3, abs=0.01)


def test_known_answer_pair_current_of_equation_3():
    # 2 pi 10 pF 100 MHz / (2.04 x 22) = 6.2832 mA / 44.88 = 140.0 uA, by hand
    assert ota.pair_current(100e6, 10e-12, 2.04, 22) == pytest.approx(140.0e-6, rel=1e-4)


def test_known_answer_gain_bandwidth_of_equation_3():
    # the same pair at gm1 = 22 x 140 uA drives 10 pF to 100 MHz
    assert ota.gain_bandwidth(2.04, 22 * 140e-6, 10e-12) == pytest.approx(100e6, rel=1e-4)


def test_known_answer_three_arctangents():
    # beta1 = beta2 = 5: 90 - atan(0.2) - atan(0.2) + atan(0.1) = 73.09 degrees
    assert ota.phase_margin(1.0, 5.0, 5.0) == pytest.approx(73.09, abs=0.01)


# ------------------------------------------------------------------------------
# Known answers of the loop's own terms
# ------------------------------------------------------------------------------

def test_known_answer_miller_zero_side():
    # Cc 1 pF, 1/gm_p 10 kOhm: Rz 20 kOhm puts the zero at 1e8 rad/s in the
    # left half-plane, Rz 5 kOhm at 2e8 rad/s in the right
    left, right = ota.miller_zero(1e-12, 1e-4, 20e3), ota.miller_zero(1e-12, 1e-4, 5e3)
    assert left == pytest.approx(1e8, rel=1e-9)
    assert right == pytest.approx(-2e8, rel=1e-9)
    assert ota.phase_margin(1e8, math.inf, math.inf, miller_zero=left) == pytest.approx(135.0, abs=1e-6)
    assert ota.phase_margin(1e8, math.inf, math.inf, miller_zero=right) == pytest.approx(63.435, abs=1e-3)


def test_known_answer_feedforward_zero_moves_the_doublet():
    # p2 = 1e8 and an output zero at -4e8: the doublet zero moves from 2e8 to 2e8 / 0.75
    assert ota.feedforward_zero(1e-4, 1e-12) == pytest.approx(-1e8, rel=1e-9)
    pole, zero = ota.doublet(1e-4, 1e-12, -4e8)
    assert pole == pytest.approx(1e8, rel=1e-9)
    assert zero == pytest.approx(2.6667e8, rel=1e-4)
    assert ota.doublet(1e-4, 1e-12)[1] == pytest.approx(2e8, rel=1e-9)
    assert ota.phase_margin(1.0, math.inf, math.inf, mirror_zero=-1.0) == pytest.approx(45.0, abs=1e-9)


def test_known_answer_complex_replica_poles():
    # a pair at 1 rad/s with damping 0.5 lags 90 degrees at 1 rad/s, as does
    # a double real pole there
    pole = cmath.rect(1.0, math.radians(60))
    assert ota.phase_margin(1.0, math.inf, math.inf, replica=[pole, pole.conjugate()]) == pytest.approx(0.0, abs=1e-9)
    assert ota.phase_margin(1.0, math.inf, math.inf, replica=[1.0, 1.0]) == pytest.approx(0.0, abs=1e-9)


MILLER = {"g_vbp": 2e-6, "c_vbp": 150e-15, "g_vlow": 20e-6, "c_vlow": 80e-15,
          "gm_p": 100e-6, "cc": 0.9e-12, "rz": 0.0}


def test_known_answer_miller_stage_at_dc():
    # -vlow / i = gm_p / (G1 G2) = 100 uS / 40 pS^2 = 2.5e6 Ohm
    assert loop.replica_stage(0j, MILLER).real == pytest.approx(2.5e6, rel=1e-9)


def test_known_answer_miller_poles_without_resistor():
    # with Rz = 0 the stage is second order: product of the poles
    # G1 G2 / (C1 C2 + Cc (C1 + C2)), sum Cc gm_p / (C1 C2 + Cc (C1 + C2)) nearly
    denominator = loop.miller_denominator(MILLER)
    roots = [root for root in denominator.roots if root != 0]
    lead = 150e-15 * 80e-15 + 0.9e-12 * 230e-15
    assert len(roots) == 2
    assert roots[0] * roots[1] == pytest.approx(2e-6 * 20e-6 / lead, rel=1e-6)
    assert -(roots[0] + roots[1]) == pytest.approx((2e-6 * 80e-15 + 20e-6 * 150e-15 + 0.9e-12 * 122e-6) / lead,
                                                   rel=1e-6)


# ------------------------------------------------------------------------------
# Range of B
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.49, 2.01, 2.04, 3.0])
def test_ratio_outside_range_is_refused(ratio):
    # the paper's own B of 2.04 lies just past the range held for this OTA
    with pytest.raises(ValueError):
        ota.check_ratio(ratio)


@pytest.mark.parametrize("ratio", [0.5, 0.87, 2.0])
def test_ratio_within_range_is_taken(ratio):
    assert ota.check_ratio(ratio) == ratio


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

def known_answers(folder):
    """Run the known-answer tests against the flow package in folder."""
    where = subprocess.run([sys.executable, "-c", "import flow; print(flow.__file__)"], cwd=folder,
                           capture_output=True, text=True)
    assert where.stdout.startswith(str(folder))
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             os.path.join(ROOT, "tests", "test_flow.py"), "-k", "known_answer"],
                            cwd=folder, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(folder)))
    assert " passed" in result.stdout or " failed" in result.stdout, result.stdout
    return result


def copy_flow(folder):
    shutil.copytree(os.path.join(ROOT, "flow"), folder / "flow", ignore=shutil.ignore_patterns("__pycache__"))


def test_clean_copy_passes(tmp_path):
    copy_flow(tmp_path)
    result = known_answers(tmp_path)
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("patch", ["flow_gbw_factor.patch", "flow_zero_sign.patch"])
def test_planted_fault_is_caught(tmp_path, patch):
    path = os.path.join(FAULTS, patch)
    assert open(path).readline().startswith("Deliberate test bug")
    copy_flow(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", path], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout
    assert open(tmp_path / "flow" / "ota.py").read() != open(os.path.join(ROOT, "flow", "ota.py")).read()
    result = known_answers(tmp_path)
    assert result.returncode != 0
    assert " failed" in result.stdout


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def synthetic():
    return tables.load(os.path.join(CASES, "flow_table.txt"))


def test_table_lookup_at_a_grid_point():
    point = synthetic().at(1e-7, 0.2)
    assert point.vgs == pytest.approx(0.4, abs=1e-9)
    assert point.gm_id == pytest.approx(20.0, rel=1e-9)
    assert point.gm_gds == pytest.approx(50.0, rel=1e-9)
    assert point.vdsat == pytest.approx(0.07, abs=1e-9)
    assert point.cgg_w == pytest.approx(2e-15, rel=1e-9)
    assert point.ft == pytest.approx(20 * 2e-7 / (2 * math.pi * 4e-15), rel=1e-9)


def test_table_lookup_between_gate_points():
    # 10^-6.5 A/um lies halfway between 1e-7 and 1e-6 in log, so at 0.5 V
    point = synthetic().at(10 ** -6.5, 0.2)
    assert point.vgs == pytest.approx(0.5, abs=1e-9)
    assert point.gm_id == pytest.approx(17.5, rel=1e-9)
    assert point.vdsat == pytest.approx(0.095, abs=1e-9)


def test_table_lookup_between_drain_slices():
    # at 0.6 V the current is doubled: 10^-6.5 A/um lies 0.199 of a decade
    # above 2e-7, so gm/ID 19.005 and VDSsat 0.0900 there; 0.4 V takes the mean
    point = synthetic().at(10 ** -6.5, 0.4)
    assert point.gm_id == pytest.approx((17.5 + 19.00515) / 2, rel=1e-5)
    assert point.vdsat == pytest.approx((0.095 + 0.089949) / 2, abs=1e-6)


@pytest.mark.parametrize("density, vds", [(5e-9, 0.2), (3e-5, 0.2), (0.0, 0.2), (-1e-7, 0.2),
                                          (1e-7, 1.2), (1e-7, -0.3)])
def test_table_lookup_outside_fails(density, vds):
    with pytest.raises(TableError, match="flow_table.txt"):
        synthetic().at(density, vds)


@pytest.mark.parametrize("case", ["flow_table_absent.txt", "flow_table_garbled.txt",
                                  "flow_table_missing_column.txt", "flow_table_missing_row.txt"])
def test_bad_table_fails_naming_its_file(case):
    path = os.path.join(CASES, case)
    with pytest.raises(TableError, match=case):
        tables.load(path)


def test_missing_geometry_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "flow_table.txt"), tmp_path / "table_nfet_01v8_w2_l1.txt")
    with pytest.raises(TableError, match="table_nfet_01v8_w3_l1.txt"):
        tables.load_all(str(tmp_path))


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    def fake(command, stdout, **options):
        stdout.write("Error: unknown subckt: sky130_fd_pr__nfet_01v8\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(tables.subprocess, "run", fake)
    with pytest.raises(TableError, match="unknown subckt"):
        tables.run_ngspice("* deck\n.end\n", str(tmp_path), "sweep")


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

class Margin:
    def __init__(self, headroom):
        self.headroom = headroom


@pytest.mark.parametrize("first, second", [(0.31, 0.27), (0.27, 0.31)])
def test_headroom_takes_the_lesser_half(first, second):
    assert loop.headroom_mv(Margin(first), Margin(second)) == pytest.approx(270.0, abs=1e-9)


def schematic_netlist(folder, swap_pair=False):
    """The drawn core's schematic with its leaves, as one netlist file."""
    text = ""
    for name in ("core", "ota", "replica", "vtoi", "delay_cell"):
        text += open(os.path.join(ROOT, "circuits", f"{name}.spice")).read() + "\n"
    if swap_pair:
        text = text.replace("xm1   d1   inp    tail vss", "xm1   tail inp    d1   vss")
    path = folder / "cells.spice"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("swap_pair", [False, True])
def test_roles_found_by_terminals(tmp_path, swap_pair):
    devices, wires = loop.circuit(schematic_netlist(tmp_path, swap_pair), os.path.join(ROOT, "circuits", "ring.spice"))
    found = loop.roles(devices)
    assert [device.path for device in found["pair"]] == [["xcore", "xota", "xm1"]]
    assert found["pair"][0].spice == "m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8"
    assert found["pair"][0].finger_w == pytest.approx(2.0)
    assert found["out_p"][0].params["w"] == pytest.approx(24.0)
    assert len(loop.ring_groups(devices)) == 4
    miller, resistors, middle = loop.passives(devices, wires)
    assert miller.params["w"] == pytest.approx(20.5) and len(resistors) == 3 and middle == "xcore.mid"


def test_missing_role_fails(tmp_path):
    path = schematic_netlist(tmp_path)
    text = open(path).read().replace("xm8   out  d6     vss  vss", "xm8   out  d6     vss  vdd")
    open(path, "w").write(text.replace("sky130_fd_pr__nfet_01v8     w=32 l=4   nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74\n\n* tail",
                                       "sky130_fd_pr__pfet_01v8     w=32 l=4   nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74\n\n* tail"))
    devices, _ = loop.circuit(path, os.path.join(ROOT, "circuits", "ring.spice"))
    with pytest.raises(LoopError, match="out_n"):
        loop.roles(devices)


@pytest.mark.parametrize("text", ["node vbp\n", "node vbp abc\n", "node vbp nan\n", "volts vbp 1.0\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op_low.txt"
    path.write_text("node vlow 1.4\n" + text)
    with pytest.raises(LoopError, match="op_low.txt"):
        loop.read_op(str(path))


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(LoopError, match="op_high.txt"):
        loop.read_op(str(tmp_path / "op_high.txt"))


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert flow_main() == 1
    assert "no figure" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def write_run(folder, flow=None, loop_pm=None):
    for corner, margins in (flow or {}).items():
        run = folder / "spec" / "flow" / corner
        run.mkdir(parents=True)
        run.joinpath("figures.txt").write_text("".join(f"pm_deg = {margin}\na0_db = 40\n" for margin in margins))
    (folder / "spec").mkdir(exist_ok=True)
    rows = ["row,where,value,unit,netlist"] + [f"loop_pm,{corner},{margin},deg,schematic"
                                               for corner, margins in (loop_pm or {}).items() for margin in margins]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_report_known_answer(tmp_path):
    write_run(tmp_path, {"tt": [72.1, 94.3], "ss_cold": [84.0, 84.4]},
              {"tt": [69.5, 93.0], "ss_cold": [82.1, 85.1]})
    lines = report.table(str(tmp_path)).splitlines()
    assert lines[1].split() == ["ss_cold", "low", "84.0", "82.1", "+1.9"]
    assert lines[2].split() == ["ss_cold", "high", "84.4", "85.1", "-0.7"]
    assert lines[3].split() == ["tt", "low", "72.1", "69.5", "+2.6"]
    assert lines[4].split() == ["tt", "high", "94.3", "93.0", "+1.3"]


@pytest.mark.parametrize("flow, loop_pm, says", [
    ({"tt": [72.1, 94.3]}, {}, "no loop_pm"),
    ({}, {"tt": [69.5, 93.0]}, "no flow runs"),
    ({"tt": [72.1, 94.3]}, {"tt": [69.5, 93.0], "ff_hot": [59.8, 88.3]}, "ff_hot"),
    ({"tt": [72.1]}, {"tt": [69.5, 93.0]}, "pm_deg"),
    ({"tt": [72.1, 94.3]}, {"tt": [69.5]}, "loop_pm"),
])
def test_report_fails_when_a_side_is_missing(tmp_path, flow, loop_pm, says):
    write_run(tmp_path, flow, loop_pm)
    with pytest.raises(report.ReportError, match=says):
        report.table(str(tmp_path))


def test_report_exit_code(tmp_path, capsys):
    write_run(tmp_path, {"tt": [72.1, 94.3]}, {})
    assert report.main(["report", str(tmp_path)]) == 1
    assert "loop_pm" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Predicted loop gain for the datasheet
# ------------------------------------------------------------------------------

def test_bode_of_a_single_pole_loop():
    # Every parasitic pole and zero far away and no Miller branch leave
    # gm_ota gm_p / (g1 (g2 + s C2)): 60 dB, a pole at 1 MHz by hand.
    far = 1e30
    figures = {"gm_ota": 1e-4, "mirror_zero": far, "mirror_pole": far, "doublet_zero": far,
               "doublet_pole": far, "g_vbp": 1e-5, "c_vbp": 0.0, "g_vlow": 1e-5,
               "c_vlow": 1e-5 / (2 * math.pi * 1e6), "gm_p": 1e-3, "cc": 1e-30, "rz": 0.0}
    gain_db, phase_deg = loop.bode(figures, [1e2, 1e6, 1e8])
    assert gain_db[0] == pytest.approx(60, abs=0.01)
    assert gain_db[1] == pytest.approx(60 - 3.01, abs=0.01)
    assert gain_db[2] == pytest.approx(20, abs=0.01)
    assert phase_deg[1] == pytest.approx(-45, abs=0.1)
    assert phase_deg[2] == pytest.approx(-89.4, abs=0.1)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def test_density_at_a_gm_id():
    # at VDS 0.6 V the synthetic table runs at gm/ID 25, 20, 15 and 10 for
    # 2e-8, 2e-7, 2e-6 and 2e-5 A/um; 12.5 lies halfway in log density
    table = synthetic()
    assert table.density(15, 0.6) == pytest.approx(2e-6, rel=1e-9)
    assert table.density(20, 0.6) == pytest.approx(2e-7, rel=1e-9)
    assert table.density(12.5, 0.6) == pytest.approx(math.sqrt(2e-6 * 2e-5), rel=1e-9)


@pytest.mark.parametrize("gm_id", [30, 5])
def test_density_outside_the_table_fails(gm_id):
    with pytest.raises(TableError, match="flow_table.txt"):
        synthetic().density(gm_id, 0.6)


def test_sizes_from_the_crossover():
    # by hand: gm1 = 2 pi 30 MHz 0.88 pF = 165.9 uS, id1 = gm1 / 15 = 11.06 uA,
    # then W = id / density: 11.06 uA / 2e-6 = 5.529 um for the pair and
    # the pmos diode at gm/ID 15, times L 1.5 / 1 for the diode's output
    # half, and / 2e-7 = 55.29 um for the nmos mirror at gm/ID 20
    table = synthetic()
    found = {geometry: table for geometry in size.GEOMETRY.values()}
    target = dict(size.TARGET, pair={"gm_id": 15, "vds": 0.6}, mirror_p={"gm_id": 15, "vds": 0.6},
                  output_p={"vds": 0.6}, mirror_n={"gm_id": 20, "vds": 0.6})
    sized = size.size(found, target)
    assert sized["pair_ua"] == pytest.approx(11.06, rel=1e-3)
    assert sized["pair_w_um"] == pytest.approx(5.529, rel=1e-3)
    assert sized["mirror_p_w_um"] == pytest.approx(5.529, rel=1e-3)
    assert sized["output_p_w_um"] == pytest.approx(8.294, rel=1e-3)
    assert sized["mirror_n_w_um"] == pytest.approx(55.29, rel=1e-3)
