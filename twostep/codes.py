# ============================================================================
# codes.py   ideal transfer and code error of the converter
# ============================================================================

import math

# ----------------------------------------------------------------------------
# Converter constants
# ----------------------------------------------------------------------------
BITS         = 8
VR           = 0.5               # vrefp - vrefn (V)
FULLSCALE    = 2 * VR            # differential input span (V)
LSB          = FULLSCALE / 2**BITS
MAX_CODE     = 2**BITS - 1
COARSE_COUNT = 15                # coarse comparators
COARSE_STEP  = FULLSCALE / 16    # coarse segment (V)
RESIDUE_GAIN = 8


class MeasurementError(ValueError):
    """The input cannot give a trustworthy figure."""


def ideal_code(vin, lsb=LSB):
    """Code of an ideal converter for the differential input vin (V)."""
    _finite(vin, "input voltage")
    return min(max(math.floor(vin / lsb) + 2**(BITS - 1), 0), MAX_CODE)


def code_centre(code, lsb=LSB):
    """Differential input at the centre of a code's step."""
    if not 0 < code < MAX_CODE:
        raise MeasurementError(f"code {code} has no centre: only codes 1 to {MAX_CODE - 1} are bounded on both sides")
    return (code - 2**(BITS - 1) + 0.5) * lsb


def ramp_codes(spread=(4, 11), ends=(1, 254)):
    """The 64 codes whose centres the ramp visits, in rising order.

    Thirty sit beside the coarse thresholds (codes 16k - 1 and 16k, half an LSB from threshold k), where a
    coarse offset of 2 mV makes the overlap correction act. The others lie at codes 16k + 4 and 16k + 11 of
    every segment and at both ends of the scale."""
    beside = [16 * k + side for k in range(1, COARSE_COUNT + 1) for side in (-1, 0)]
    others = [16 * k + offset for k in range(COARSE_COUNT + 1) for offset in spread] + list(ends)
    codes = sorted(set(beside + others))
    if len(codes) != len(beside) + len(others):
        raise MeasurementError("the spread codes fall on codes beside a coarse threshold")
    if not all(0 < code < MAX_CODE for code in codes):
        raise MeasurementError(f"the ramp reaches a code without a centre ({codes[0]} to {codes[-1]})")
    return codes


def ideal_coarse(vin, step=COARSE_STEP):
    """Coarse ones count of an ideal flash: thresholds at (k - 8) x 62.5 mV, k = 1 to 15."""
    _finite(vin, "input voltage")
    return min(max(math.floor(vin / step) + COARSE_COUNT // 2 + 1, 0), COARSE_COUNT)


def bits_to_code(levels, supply):
    """Join the bit voltages (LSB first) into a code; a level near mid-supply is garbled."""
    if len(levels) != BITS:
        raise MeasurementError(f"{len(levels)} bit levels given, {BITS} expected")
    code = 0
    for weight, level in enumerate(levels):
        _finite(level, f"bit {weight}")
        if 0.3 * supply < level < 0.7 * supply:
            raise MeasurementError(f"bit {weight} sits at {level:.3f} V, neither 0 nor 1 of a {supply:.2f} V supply")
        code |= (level > supply / 2) << weight
    return code


def ones_count(levels, supply, what):
    """Ones count of latch outputs; a level near mid-supply is garbled."""
    if not levels:
        raise MeasurementError(f"no {what} levels given")
    for index, level in enumerate(levels):
        _finite(level, f"{what} {index}")
        if 0.3 * supply < level < 0.7 * supply:
            raise MeasurementError(f"{what} {index} sits at {level:.3f} V, neither 0 nor 1 of a {supply:.2f} V supply")
    return sum(level > supply / 2 for level in levels)


def code_errors(expected, measured):
    """Signed errors measured - expected, point by point."""
    if len(expected) != len(measured):
        raise MeasurementError(f"{len(measured)} codes measured for {len(expected)} points")
    if not expected:
        raise MeasurementError("no points to compare")
    errors = []
    for index, (want, got) in enumerate(zip(expected, measured)):
        for name, value in (("expected", want), ("measured", got)):
            if value is None or isinstance(value, float) and not math.isfinite(value) or int(value) != value:
                raise MeasurementError(f"point {index}: {name} code {value!r} is not a whole number")
            if not 0 <= value <= MAX_CODE:
                raise MeasurementError(f"point {index}: {name} code {value} is outside 0 to {MAX_CODE}")
        errors.append(int(got) - int(want))
    return errors


def worst_error(expected, measured):
    """Largest |measured - expected| in LSB, with the index of its first point."""
    errors = code_errors(expected, measured)
    index = max(range(len(errors)), key=lambda n: abs(errors[n]))
    return abs(errors[index]), index


def _finite(value, name):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{name} {value!r} is not a number")


def corrected_code(coarse, fine):
    """Range-overlap correction of a coarse ones count (0 to 15) and a fine one (0 to 31)."""
    if not (isinstance(coarse, int) and 0 <= coarse <= 15 and isinstance(fine, int) and 0 <= fine <= 31):
        raise MeasurementError(f"counts {coarse!r} and {fine!r} are outside 0 to 15 and 0 to 31")
    return min(max(16 * coarse + fine - 8, 0), MAX_CODE)
