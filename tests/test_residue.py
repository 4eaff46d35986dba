# ============================================================================
# test_residue.py   tests of the residue path's analog error
# ============================================================================

import pytest

from twostep.codes import LSB, MeasurementError, code_centre
from twostep.residue import (analog_code, dac_level, ideal_residue, input_resistance, residue_figures,
                             straight_line, transfer_figures)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_dac_levels_are_odd_halves_of_a_segment():
    assert dac_level(0, 0.5) == pytest.approx(-0.46875)
    assert dac_level(15, 0.5) == pytest.approx(0.46875)
    assert dac_level(8, 0.5) == pytest.approx(0.03125)
    assert dac_level(8, 0.52) == pytest.approx(0.0325)


def test_residue_of_a_point_beside_threshold_one():
    # code 16 lies half an LSB above threshold 1: the right segment gives -234.4 mV, one segment low +265.6 mV
    assert ideal_residue(code_centre(16), 1, 0.5) == pytest.approx(-0.234375)
    assert ideal_residue(code_centre(16), 0, 0.5) == pytest.approx(0.265625)


def test_straight_line_through_known_points():
    assert straight_line([0.0, 1.0, 2.0], [1.0, 3.0, 5.0]) == pytest.approx((2.0, 1.0))


def synthetic(gain, offset):
    inputs = [code_centre(code) for code in (15, 16, 100, 127, 128, 200, 240)]
    coarse = [0, 1, 6, 7, 8, 12, 15]
    references = [0.5] * len(inputs)
    residues = [gain * ideal_residue(vin, d1, 0.5) + offset for vin, d1 in zip(inputs, coarse)]
    return inputs, coarse, residues, references


def test_gain_error_and_offset_are_input_referred():
    figures = residue_figures(*synthetic(1.005, 0.002))
    assert figures["gain_error_pct"] == pytest.approx(0.5)
    assert figures["offset_lsb"] == pytest.approx(0.002 / 8 / LSB)
    assert figures["offset_lsb"] == pytest.approx(0.064, abs=1e-3)


def test_signs_of_gain_error_and_offset():
    figures = residue_figures(*synthetic(0.99, -0.004))
    assert figures["gain_error_pct"] == pytest.approx(-1.0)
    assert figures["offset_lsb"] == pytest.approx(-0.128, abs=1e-3)


def test_reference_at_the_pins_sets_the_dac_level():
    inputs, coarse, _, _ = synthetic(1.0, 0.0)
    references = [0.51] * len(inputs)
    residues = [ideal_residue(vin, d1, 0.51) for vin, d1 in zip(inputs, coarse)]
    figures = residue_figures(inputs, coarse, residues, references)
    assert figures["worst_lsb"] == pytest.approx(0.0, abs=1e-9)
    shifted = residue_figures(inputs, coarse, residues, [0.5] * len(inputs))
    assert shifted["worst_lsb"] > 0.5


def test_analog_code_of_a_code_centre():
    for code, d1 in ((16, 1), (16, 0), (100, 6), (240, 15)):
        residue = ideal_residue(code_centre(code), d1, 0.5)
        assert analog_code(d1, residue, 0.5) == pytest.approx(code)


def test_transfer_against_the_nominal_reference():
    inputs, coarse, _, _ = synthetic(1.0, 0.0)
    residues = [ideal_residue(vin, d1, 0.5) for vin, d1 in zip(inputs, coarse)]
    figures = transfer_figures(inputs, coarse, residues, [0.5] * len(inputs))
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_sagging_reference_reads_as_positive_gain_error():
    # pins 0.4 % low: the residue is right against the pins, and every code is 0.5/0.498 times too far out
    inputs, coarse, _, _ = synthetic(1.0, 0.0)
    residues = [ideal_residue(vin, d1, 0.498) for vin, d1 in zip(inputs, coarse)]
    figures = transfer_figures(inputs, coarse, residues, [0.498] * len(inputs))
    assert figures["gain_error_pct"] == pytest.approx(0.4016, abs=1e-4)
    assert figures["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert residue_figures(inputs, coarse, residues, [0.498] * len(inputs))["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    high = transfer_figures(inputs, coarse, [ideal_residue(vin, d1, 0.502) for vin, d1 in zip(inputs, coarse)],
                            [0.502] * len(inputs))
    assert high["gain_error_pct"] == pytest.approx(-0.3984, abs=1e-4)


def test_transfer_offset_sign_and_size():
    inputs, coarse, residues, references = synthetic(1.0, 0.004)
    figures = transfer_figures(inputs, coarse, residues, references)
    assert figures["offset_lsb"] == pytest.approx(0.128, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    lower = transfer_figures(*synthetic(1.0, -0.004))
    assert lower["offset_lsb"] == pytest.approx(-0.128, abs=1e-6)


def test_reference_resistance():
    assert input_resistance(0.5, 78e-6) == pytest.approx(6410.3, abs=0.1)


# ----------------------------------------------------------------------------
# Worst point in both orders
# ----------------------------------------------------------------------------
def test_worst_point_in_either_order():
    inputs, coarse, residues, references = synthetic(1.0, 0.0)
    bumped = list(residues)
    bumped[1] += 0.008
    bumped[5] -= 0.016
    figures = residue_figures(inputs, coarse, bumped, references)
    assert figures["worst_index"] == 5 and figures["worst_lsb"] == pytest.approx(0.016 / 8 / LSB)
    bumped[1], bumped[5] = residues[1] - 0.016, residues[5] + 0.008
    figures = residue_figures(inputs, coarse, bumped, references)
    assert figures["worst_index"] == 1 and figures["worst_lsb"] == pytest.approx(0.016 / 8 / LSB)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_unequal_lists_fail():
    inputs, coarse, residues, references = synthetic(1.0, 0.0)
    with pytest.raises(MeasurementError, match="residues"):
        residue_figures(inputs, coarse, residues[:-1], references)
    with pytest.raises(MeasurementError):
        residue_figures([], [], [], [])


def test_garbled_values_fail():
    inputs, coarse, residues, references = synthetic(1.0, 0.0)
    with pytest.raises(MeasurementError, match="residue"):
        residue_figures(inputs, coarse, residues[:-1] + [float("nan")], references)
    with pytest.raises(MeasurementError, match="coarse count"):
        residue_figures(inputs, coarse[:-1] + [16], residues, references)
    with pytest.raises(MeasurementError, match="not positive"):
        residue_figures(inputs, coarse, residues, references[:-1] + [-0.5])


def test_transfer_rejects_missing_and_garbled_input():
    inputs, coarse, residues, references = synthetic(1.0, 0.0)
    with pytest.raises(MeasurementError, match="references"):
        transfer_figures(inputs, coarse, residues, references[:-1])
    with pytest.raises(MeasurementError):
        transfer_figures([], [], [], [])
    with pytest.raises(MeasurementError, match="input voltage"):
        transfer_figures(inputs[:-1] + [None], coarse, residues, references)
    with pytest.raises(MeasurementError, match="nominal"):
        transfer_figures(inputs, coarse, residues, references, nominal=0.0)
    with pytest.raises(MeasurementError, match="residue"):
        transfer_figures(inputs, coarse, residues[:-1] + [float("inf")], references)


def test_fit_needs_two_distinct_abscissae():
    with pytest.raises(MeasurementError, match="two points"):
        straight_line([1.0], [2.0])
    with pytest.raises(MeasurementError, match="same abscissa"):
        straight_line([1.0, 1.0], [2.0, 3.0])


def test_resistance_needs_a_positive_current():
    with pytest.raises(MeasurementError):
        input_resistance(0.5, -78e-6)
    with pytest.raises(MeasurementError):
        input_resistance(0.5, float("nan"))
