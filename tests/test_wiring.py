# ============================================================================
# test_wiring.py   tests of the drawn core's wiring and couplings
# ============================================================================

import sys
from pathlib import Path

import pytest

from twostep.codes import MeasurementError
from twostep.wiring import coupling, net_coupling, net_total, wiring

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "wiring"

sys.path.insert(0, str(ROOT / "scripts"))
import couplings  # noqa: E402

NET_COUPLING_FF  = 0.15   # own output side less the other side, each summing node
SUMMING_WIRING_FF = 15    # the schematic's estimate on each summing node
OUTPUT_WIRING_FF  = 40    # the schematic's estimate on each output


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_capacitors_between_one_pair_add_in_either_order():
    capacitors = wiring(CASES / "mdac_array.spice", "mdac_array")
    assert coupling(capacitors, "sump", "outp") == pytest.approx(1.4e-16)
    assert coupling(capacitors, "outp", "sump") == pytest.approx(1.4e-16)
    assert net_total(capacitors, "sump") == pytest.approx(1.6e-15 + 1.4e-16 + 5e-17 + 8e-16 + 1e-14)


def test_net_coupling_is_own_side_less_other_side():
    capacitors = wiring(CASES / "mdac_array.spice", "mdac_array")
    assert net_coupling(capacitors, "sump", ("outp", "cfp"), ("outn", "cfn")) == pytest.approx(1.69e-15)
    assert net_coupling(capacitors, "sump", ("outn", "cfn"), ("outp", "cfp")) == pytest.approx(-1.69e-15)


def test_core_figures_join_both_leaves():
    found = couplings.figures(CASES)
    assert found["sump_net_coupling_ff"] == pytest.approx(1.69 + 0.03)
    assert found["sumn_net_coupling_ff"] == pytest.approx(1.5 + 0.03)
    assert found["sump_wiring_ff"] == pytest.approx(12.59 + 0.15)
    assert found["sump_wiring_off_plates_ff"] == pytest.approx(12.59 + 0.15 - 2.45)
    assert found["outp_wiring_ff"] == pytest.approx(0.14 + 5.04)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_file_cell_or_value_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        wiring(tmp_path / "missing.spice", "ota")
    with pytest.raises(MeasurementError, match="subcircuit mdac_array is not in the netlist"):
        wiring(CASES / "ota.spice", "mdac_array")
    broken = tmp_path / "broken.spice"
    broken.write_text("* broken\n.subckt ota inp\nCw0 inp outp one\n.ends ota\n")
    with pytest.raises(MeasurementError, match="not a number"):
        wiring(broken, "ota")
    bare = tmp_path / "bare.spice"
    bare.write_text("* bare\n.subckt ota inp\nX0 a inp b b sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends ota\n")
    with pytest.raises(MeasurementError, match="no wiring capacitor"):
        wiring(bare, "ota")


# ----------------------------------------------------------------------------
# The drawn core against the plan's budgets
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def core():
    return couplings.figures()


@pytest.mark.parametrize("node", ["sump", "sumn"])
@pytest.mark.xfail(strict=True, reason="listed miss: the summing-node straps couple to each unit's own plate, "
                   "Cf's two units included, about 1.7 fF against 0.15 fF (signoff/pending)")
def test_net_coupling_within_budget(core, node):
    assert core[f"{node}_net_coupling_ff"] <= NET_COUPLING_FF


@pytest.mark.parametrize("node", ["sump", "sumn"])
@pytest.mark.xfail(strict=True, reason="listed miss: the input pair's fingers and the array's straps add about "
                   "39 to 40 fF off the unit plates against the schematic's 15 fF (signoff/pending)")
def test_summing_node_wiring_within_estimate(core, node):
    assert core[f"{node}_wiring_off_plates_ff"] <= SUMMING_WIRING_FF


@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.xfail(strict=True, reason="listed miss: the two leaves add 54 to 62 fF on each output against the "
                   "schematic's 40 fF (signoff/pending)")
def test_output_wiring_within_estimate(core, output):
    assert core[f"{output}_wiring_ff"] <= OUTPUT_WIRING_FF
