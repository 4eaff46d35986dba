# ============================================================================
# test_netlist.py   tests of the MOSFET path walk for rbodymod
# ============================================================================

from pathlib import Path

import pytest

from twostep.codes import MeasurementError
from twostep.netlist import (body_resistance_off, logical_lines, mosfet_paths, mosfets_between, read_devices,
                             read_subcircuits)

CASES = Path(__file__).resolve().parent / "cases" / "hierarchy"


def test_continuations_join_and_comments_drop():
    lines = logical_lines("* title\nXa n1 n2\n+ w=1 $ note\n  ; remark\nR1 a b 1k ; inline\n")
    assert lines == ["xa n1 n2 w=1", "r1 a b 1k"]


def test_every_mosfet_of_a_two_level_hierarchy():
    paths = mosfet_paths(read_subcircuits([CASES / "core.spice"]), "buffer", "xbuf")
    assert paths == [
        "xbuf.x1.xn.msky130_fd_pr__nfet_01v8",
        "xbuf.x1.xp.msky130_fd_pr__pfet_01v8_lvt",
        "xbuf.x2.xn.msky130_fd_pr__nfet_01v8",
        "xbuf.x2.xp.msky130_fd_pr__pfet_01v8_lvt",
    ]


def test_alter_lines_name_the_inner_device():
    lines = body_resistance_off([CASES / "core.spice"], "inverter", "xinv")
    assert lines == ["alter @m.xinv.xn.msky130_fd_pr__nfet_01v8[rbodymod]=0",
                     "alter @m.xinv.xp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0"]


def test_unknown_cell_fails():
    with pytest.raises(MeasurementError, match="nand_two, which no file defines"):
        mosfet_paths(read_subcircuits([CASES / "broken.spice"]), "chain", "xchain")


def test_missing_top_or_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="adc_core is not in the netlist"):
        mosfet_paths(read_subcircuits([CASES / "core.spice"]), "adc_core", "xadc")
    with pytest.raises(MeasurementError, match="cannot read"):
        read_subcircuits([tmp_path / "missing.spice"])


def test_cell_without_mosfets_fails(tmp_path):
    netlist = tmp_path / "caps.spice"
    netlist.write_text("* caps only\n.subckt caps a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends caps\n")
    with pytest.raises(MeasurementError, match="no kit MOSFET"):
        body_resistance_off([netlist], "caps", "xcaps")


# ----------------------------------------------------------------------------
# Devices by their nets
# ----------------------------------------------------------------------------
def test_cascode_found_by_its_output_and_length():
    devices = read_devices([CASES / "stage.spice"], "stage")
    assert [device[0] for device in devices] == ["xcasc", "xswitch", "xsink"]
    assert mosfets_between(devices, "nfet_01v8_lvt", "outp", 1.0) == [("xcasc", ["outp", "vbn", "fold", "vssa"])]
    assert [name for name, _ in mosfets_between(devices, "nfet_01v8_lvt", "outp")] == ["xcasc", "xswitch"]
    assert mosfets_between(devices, "nfet_01v8", "fold", 3.0)[0][0] == "xsink"


def test_extracted_fingers_in_either_orientation_and_metres():
    devices = read_devices([CASES / "stage.spice"], "stage_flat")
    assert [name for name, _ in mosfets_between(devices, "nfet_01v8_lvt", "outp", 1.0)] == ["x0", "x1"]
    assert mosfets_between(devices, "nfet_01v8_lvt", "outp", 0.15) == []
    assert mosfets_between(devices, "pfet_01v8", "outp") == []


def test_missing_cell_and_garbled_length_fail(tmp_path):
    with pytest.raises(MeasurementError, match="ota is not in the netlist"):
        read_devices([CASES / "stage.spice"], "ota")
    broken = tmp_path / "broken.spice"
    broken.write_text("* broken\n.subckt stage outp\nx1 outp g s b sky130_fd_pr__nfet_01v8 w=1 l=one\n.ends stage\n")
    with pytest.raises(MeasurementError, match="not a number"):
        mosfets_between(read_devices([broken], "stage"), "nfet_01v8", "outp", 1.0)
