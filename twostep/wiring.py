# ============================================================================
# wiring.py   wiring capacitance and couplings of extracted leaves
# ============================================================================

from pathlib import Path

from twostep.codes import MeasurementError
from twostep.netlist import logical_lines

# summing node, its own output side and the other side, per leaf, by the leaf's port names
SIDES = {
    "mdac_array": {"sump": (("outp", "cfp"), ("outn", "cfn")),
                   "sumn": (("outn", "cfn"), ("outp", "cfp"))},
    "ota":        {"inn": (("outp",), ("outn",)),
                   "inp": (("outn",), ("outp",))},
}


def wiring(path, cell):
    """{frozenset of two nets: farads} of the extracted wiring capacitors of subcircuit cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    found, inside, seen = {}, False, False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            seen = seen or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"{path}: capacitor line '{line}' has no value")
            try:
                value = float(words[3])
            except ValueError:
                raise MeasurementError(f"{path}: capacitor value '{words[3]}' is not a number") from None
            pair = frozenset(words[1:3])
            found[pair] = found.get(pair, 0.0) + value
    if not seen:
        raise MeasurementError(f"{path} holds no subcircuit {cell}")
    if not found:
        raise MeasurementError(f"{path} holds no wiring capacitor in {cell}")
    return found


def net_total(capacitors, net):
    """Every wiring capacitor that touches net, to ground and to other nets alike."""
    return sum(value for pair, value in capacitors.items() if net in pair and len(pair) == 2)


def coupling(capacitors, first, second):
    return capacitors.get(frozenset((first, second)), 0.0)


def net_coupling(capacitors, node, own, other):
    """Coupling of a summing node to its own output side less that to the other side."""
    return sum(coupling(capacitors, node, net) for net in own) - sum(coupling(capacitors, node, net) for net in other)
