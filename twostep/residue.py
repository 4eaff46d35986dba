# ============================================================================
# residue.py   analog error of the sampled residue
# ============================================================================

import math

from twostep.codes import COARSE_COUNT, LSB, RESIDUE_GAIN, MeasurementError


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
