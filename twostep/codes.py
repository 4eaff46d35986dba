# ============================================================================
# codes.py   ideal transfer and code error of the converter
# ============================================================================

import math

# ----------------------------------------------------------------------------
# Converter constants
# ----------------------------------------------------------------------------
BITS      = 8
VR        = 0.5               # vrefp - vrefn (V)
FULLSCALE = 2 * VR            # differential input span (V)
LSB       = FULLSCALE / 2**BITS
MAX_CODE  = 2**BITS - 1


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


def ramp_codes(first=2, step=4, count=64):
    """The codes whose centres the ramp visits, 2, 6, ..., 254."""
    codes = [first + step * n for n in range(count)]
    if codes[-1] >= MAX_CODE:
        raise MeasurementError(f"the ramp reaches code {codes[-1]}, beyond {MAX_CODE - 1}")
    return codes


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
