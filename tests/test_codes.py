# ============================================================================
# test_codes.py   tests of the ramp's code-error measurement
# ============================================================================

import pytest

from twostep.codes import (LSB, MeasurementError, bits_to_code, code_centre, code_errors, corrected_code, ideal_code,
                           ideal_coarse, ones_count, ramp_codes, worst_error)
from twostep.waves import falling_crossings, first_between, read_wrdata, rising_crossings, time_average, value_at


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_lsb_is_one_volt_over_256():
    assert LSB == pytest.approx(3.90625e-3)


def test_ramp_visits_code_centres():
    codes = ramp_codes()
    assert len(codes) == 64 == len(set(codes)) and codes == sorted(codes)
    assert codes[:5] == [1, 4, 11, 15, 16] and codes[-3:] == [244, 251, 254]
    assert [ideal_code(code_centre(code)) for code in codes] == codes


def test_thirty_ramp_points_lie_half_an_lsb_beside_a_coarse_threshold():
    beside = [code for code in ramp_codes() if min(abs(code_centre(code) - (k - 8) * 0.0625) for k in range(1, 16))
              == pytest.approx(LSB / 2)]
    assert len(beside) == 30
    assert beside[:4] == [15, 16, 31, 32] and beside[-2:] == [239, 240]


def test_ramp_spread_that_lands_beside_a_threshold_fails():
    with pytest.raises(MeasurementError, match="beside a coarse threshold"):
        ramp_codes(spread=(0, 8))


def test_ideal_coarse_count_steps_at_each_threshold():
    assert ideal_coarse(-0.5) == 0 and ideal_coarse(0.499) == 15
    assert ideal_coarse(code_centre(127)) == 7 and ideal_coarse(code_centre(128)) == 8
    assert ideal_coarse(code_centre(15)) == 0 and ideal_coarse(code_centre(16)) == 1
    assert ideal_coarse(0.0625 * 3 + 1e-6) == 11 and ideal_coarse(0.0625 * 3 - 1e-6) == 10
    with pytest.raises(MeasurementError):
        ideal_coarse(float("nan"))


def test_ones_count_of_latches():
    assert ones_count([1.8, 0.0, 1.8, 0.1, 1.7], 1.8, "fine latch") == 3
    assert ones_count([0.0] * 15, 1.8, "coarse latch") == 0
    with pytest.raises(MeasurementError, match="fine latch 2 sits at 0.900"):
        ones_count([1.8, 0.0, 0.9], 1.8, "fine latch")
    with pytest.raises(MeasurementError, match="no coarse latch"):
        ones_count([], 1.8, "coarse latch")
    with pytest.raises(MeasurementError):
        ones_count([1.8, None], 1.8, "fine latch")


def test_ideal_code_of_known_inputs():
    # 0.1 V is 25.6 LSB above mid-scale; a factor of 2 in the LSB or a swapped sign both move this by tens of codes
    assert ideal_code(0.1) == 153
    assert ideal_code(-0.1) == 102
    assert ideal_code(0.0) == 128
    assert ideal_code(-0.6) == 0 and ideal_code(0.6) == 255


def test_step_edges_belong_to_the_upper_code():
    edge = (140 - 128) * LSB
    assert ideal_code(edge + 1e-9) == 140
    assert ideal_code(edge - 1e-9) == 139


def test_centre_lies_half_an_lsb_above_the_edge():
    assert code_centre(128) == pytest.approx(LSB / 2)
    assert code_centre(2) == pytest.approx(-125.5 * LSB)


def test_bits_join_lsb_first():
    high, low = 1.8, 0.0
    assert bits_to_code([high, low, low, low, low, low, low, low], 1.8) == 1
    assert bits_to_code([low, low, low, low, low, low, low, high], 1.8) == 128
    assert bits_to_code([high] * 8, 1.8) == 255


# ----------------------------------------------------------------------------
# Worst error in both orders
# ----------------------------------------------------------------------------
def test_worst_error_is_signed_difference_magnitude():
    assert code_errors([10, 20, 30], [10, 22, 29]) == [0, 2, -1]
    assert worst_error([10, 20, 30], [10, 22, 29]) == (2, 1)


def test_worst_error_picks_the_larger_in_either_order():
    assert worst_error([10, 20], [13, 19]) == (3, 0)
    assert worst_error([20, 10], [19, 13]) == (3, 1)
    assert worst_error([10, 20], [7, 21]) == (3, 0)
    assert worst_error([20, 10], [21, 7]) == (3, 1)


def test_perfect_ramp_has_zero_error():
    codes = ramp_codes()
    assert worst_error(codes, list(codes)) == (0, 0)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_codes_fail():
    with pytest.raises(MeasurementError, match="63 codes measured for 64"):
        code_errors(ramp_codes(), ramp_codes()[:-1])
    with pytest.raises(MeasurementError, match="no points"):
        worst_error([], [])


def test_garbled_codes_fail():
    with pytest.raises(MeasurementError, match="not a whole number"):
        code_errors([1, 2], [1, None])
    with pytest.raises(MeasurementError, match="not a whole number"):
        code_errors([1, 2], [1, float("nan")])
    with pytest.raises(MeasurementError, match="outside"):
        code_errors([1, 2], [1, 256])


def test_mid_supply_bit_fails():
    with pytest.raises(MeasurementError, match="bit 3"):
        bits_to_code([0, 0, 0, 0.9, 0, 0, 0, 0], 1.8)
    with pytest.raises(MeasurementError, match="7 bit levels"):
        bits_to_code([0] * 7, 1.8)


def test_unbounded_code_has_no_centre():
    with pytest.raises(MeasurementError):
        code_centre(0)
    with pytest.raises(MeasurementError):
        code_centre(255)


def test_input_that_is_not_a_number_fails():
    with pytest.raises(MeasurementError):
        ideal_code(float("nan"))
    with pytest.raises(MeasurementError):
        ideal_code("0.1")


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def test_wrdata_columns_and_interpolation(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text(" 0.0 0.0 0.0 1.8\n 1e-9 1.0 1e-9 0.8\n 2e-9 2.0 2e-9 -0.2\n")
    waves = read_wrdata(path, ["a", "b"])
    times, values = waves["b"]
    assert value_at(times, values, 0.5e-9) == pytest.approx(1.3)
    assert value_at(*waves["a"], 1.5e-9) == pytest.approx(1.5)


def test_wrdata_garbled_or_short_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0.0 0.0 0.0\n")
    with pytest.raises(MeasurementError, match="3 fields"):
        read_wrdata(path, ["a", "b"])
    path.write_text("0.0 0.0 0.0 nan\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "missing.txt", ["a"])


def test_time_outside_the_run_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0.0 1.0\n1e-9 2.0\n")
    times, values = read_wrdata(path, ["a"])["a"]
    with pytest.raises(MeasurementError, match="outside"):
        value_at(times, values, 2e-9)


def test_crossings_in_both_directions():
    times, values = [0, 1, 2, 3, 4], [0.0, 2.0, 0.0, 2.0, 0.0]
    assert falling_crossings(times, values, 0.5) == pytest.approx([1.75, 3.75])
    assert rising_crossings(times, values, 0.5) == pytest.approx([0.25, 2.25])


def test_first_instant_in_a_window():
    assert first_between([1.0, 2.0, 3.0], 1.5, 3.5, "edge") == 2.0
    with pytest.raises(MeasurementError, match="no edge"):
        first_between([1.0, 2.0], 2.5, 3.0, "edge")


def test_time_average_of_a_triangle():
    times, values = [0.0, 1.0, 2.0], [0.0, 4.0, 0.0]
    assert time_average(times, values, 0.0, 2.0) == pytest.approx(2.0)
    assert time_average(times, values, 0.5, 1.0) == pytest.approx(3.0)
    with pytest.raises(MeasurementError, match="empty"):
        time_average(times, values, 1.0, 1.0)
    with pytest.raises(MeasurementError, match="outside"):
        time_average(times, values, 1.0, 3.0)


# ----------------------------------------------------------------------------
# Overlap correction
# ----------------------------------------------------------------------------
def test_correction_joins_with_half_gain_offset():
    assert corrected_code(8, 16) == 136
    assert corrected_code(0, 0) == 0 and corrected_code(15, 31) == 255
    assert corrected_code(0, 7) == 0 and corrected_code(0, 9) == 1


def test_one_segment_off_is_absorbed():
    # 29.3 mV above threshold 8: the right segment gives d2 = 23 - 16 + 8 = 15, one segment low gives 31
    assert corrected_code(8, 15) == corrected_code(7, 31) == 135


def test_correction_rejects_counts_out_of_range():
    with pytest.raises(MeasurementError):
        corrected_code(16, 0)
    with pytest.raises(MeasurementError):
        corrected_code(3, -1)
