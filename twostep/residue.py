# ============================================================================
# residue.py   analog error of the sampled residue
# ============================================================================

import math

from twostep.codes import BITS, COARSE_COUNT, LSB, RESIDUE_GAIN, VR, MeasurementError

FINE_LEVELS = 16          # fine thresholds per reference, (j - 16) x Vr / 16 on the residue


def dac_level(coarse, reference):
    """Level that the MDAC subtracts for a coarse ones count, with reference = vrefp - vrefn at the pins."""
    if not (isinstance(coarse, int) and 0 <= coarse <= COARSE_COUNT):
        raise MeasurementError(f"coarse count {coarse!r} is outside 0 to {COARSE_COUNT}")
    _finite(reference, "reference")
    if reference <= 0:
        raise MeasurementError(f"reference {reference:.4g} V is not positive")
    return (coarse - 7.5) * reference / 8


def ideal_residue(vin, coarse, reference):
    _finite(vin, "input voltage")
    return RESIDUE_GAIN * (vin - dac_level(coarse, reference))


def straight_line(xs, ys):
    """Least-squares slope and intercept of ys against xs."""
    if len(xs) != len(ys):
        raise MeasurementError(f"{len(xs)} abscissae for {len(ys)} values")
    if len(xs) < 2:
        raise MeasurementError("a straight line needs at least two points")
    for value in list(xs) + list(ys):
        _finite(value, "fit point")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasurementError("every point has the same abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def residue_figures(inputs, coarse, residues, references):
    """Offset (LSB), gain error (%) and worst point (LSB, index) of the sampled residue, input-referred.

    Each residue is held against RESIDUE_GAIN x (Vin - DAC level) of its own coarse count, so a coarse
    decision that the overlap corrects is no error here."""
    count = len(inputs)
    if not count or not len(coarse) == len(residues) == len(references) == count:
        raise MeasurementError(f"{count} inputs, {len(coarse)} coarse counts, {len(residues)} residues and "
                               f"{len(references)} references given")
    ideal = [ideal_residue(vin, d1, vr) for vin, d1, vr in zip(inputs, coarse, references)]
    for value in residues:
        _finite(value, "residue")
    slope, intercept = straight_line(ideal, residues)
    errors = [(got - want) / RESIDUE_GAIN / LSB for got, want in zip(residues, ideal)]
    worst = max(range(count), key=lambda n: abs(errors[n]))
    return {
        "offset_lsb": intercept / RESIDUE_GAIN / LSB,
        "gain_error_pct": (slope - 1) * 100,
        "worst_lsb": abs(errors[worst]),
        "worst_index": worst,
        "errors_lsb": errors,
    }


def analog_code(coarse, residue, reference):
    """Code of a point with its fine decision taken as continuous, against the reference at the pins.

    The fine flash counts the thresholds (j - 16) x Vr / 16 below the residue, so a residue midway between
    two of them sits at the centre of its code."""
    _finite(residue, "residue")
    dac_level(coarse, reference)
    return 16 * coarse + FINE_LEVELS * residue / reference + 7.5


def transfer_figures(inputs, coarse, residues, references, nominal=VR):
    """Gain error (%) and offset (LSB) of the whole transfer against a nominal reference.

    The converter is ratiometric to the reference at its pins, so a reference that sags under the ladder's
    current shows here as gain error, while residue_figures, which is taken against the pins, hides it."""
    count = len(inputs)
    if not count or not len(coarse) == len(residues) == len(references) == count:
        raise MeasurementError(f"{count} inputs, {len(coarse)} coarse counts, {len(residues)} residues and "
                               f"{len(references)} references given")
    _finite(nominal, "nominal reference")
    if nominal <= 0:
        raise MeasurementError(f"nominal reference {nominal:.4g} V is not positive")
    middle = 2**(BITS - 1) - 0.5
    ideal = []
    for vin in inputs:
        _finite(vin, "input voltage")
        ideal.append(2**(BITS - 1) * vin / nominal + middle)
    measured = [analog_code(d1, residue, vr) for d1, residue, vr in zip(coarse, residues, references)]
    slope, intercept = straight_line(ideal, measured)
    return {
        "gain_error_pct": (slope - 1) * 100,
        "offset_lsb": slope * middle + intercept - middle,
    }


def input_resistance(voltage, current):
    """Resistance that a source sees from its mean voltage and mean current."""
    _finite(voltage, "voltage")
    _finite(current, "current")
    if current <= 0 or voltage <= 0:
        raise MeasurementError(f"{voltage:.4g} V and {current:.4g} A do not make a resistance")
    return voltage / current


def _finite(value, name):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{name} {value!r} is not a number")
