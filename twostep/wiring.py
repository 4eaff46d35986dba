# ============================================================================
# wiring.py   wiring capacitance and couplings of extracted leaves
# ============================================================================

from twostep.codes import MeasurementError
from twostep.netlist import cell_lines

# summing node, its own output side and the other side, per leaf, by the leaf's port names
SIDES = {
    "mdac_array": {"sump": (("outp", "cfp"), ("outn", "cfn")),
                   "sumn": (("outn", "cfn"), ("outp", "cfp"))},
    "ota":        {"inn": (("outp",), ("outn",)),
                   "inp": (("outn",), ("outp",))},
}


def wiring(path, cell):
    """{frozenset of two nets: farads} of the extracted wiring capacitors of subcircuit cell."""
    found = {}
    for line in cell_lines([path], cell):
        words = line.split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"{path}: capacitor line '{line}' has no value")
        try:
            value = float(words[3])
        except ValueError:
            raise MeasurementError(f"{path}: capacitor value '{words[3]}' is not a number") from None
        pair = frozenset(words[1:3])
        found[pair] = found.get(pair, 0.0) + value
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
