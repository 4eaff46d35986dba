#!/usr/bin/env python3
# ============================================================================
# couplings.py   summing-node couplings and wiring of the drawn core
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twostep.codes import MeasurementError  # noqa: E402
from twostep.wiring import SIDES, coupling, net_coupling, net_total, wiring  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# the OTA's inn is the array's sump
SUMMING = {"sump": "inn", "sumn": "inp"}
OUTPUTS = ("outp", "outn")


def figures(folder=EXTRACTED):
    """Per summing node and output: the core's added wiring, and the net coupling of each summing node."""
    leaves = {cell: wiring(Path(folder) / f"{cell}.spice", cell) for cell in SIDES}
    found = {}
    for node, pin in SUMMING.items():
        own, other = SIDES["mdac_array"][node]
        found[f"{node}_net_coupling_ff"] = 1e15 * (
            net_coupling(leaves["mdac_array"], node, own, other)
            + net_coupling(leaves["ota"], pin, *SIDES["ota"][pin]))
        found[f"{node}_wiring_ff"] = 1e15 * (net_total(leaves["mdac_array"], node) + net_total(leaves["ota"], pin))
        plates = sum(value for pair, value in leaves["mdac_array"].items()
                     if node in pair and any(net.startswith(("bp", "bn", "cf")) for net in pair - {node}))
        found[f"{node}_wiring_off_plates_ff"] = found[f"{node}_wiring_ff"] - 1e15 * plates
    for output in OUTPUTS:
        found[f"{output}_wiring_ff"] = 1e15 * (net_total(leaves["mdac_array"], output) + net_total(leaves["ota"], output))
    for node, pin in SUMMING.items():
        for net in ("outp", "outn", "cfp", "cfn"):
            found[f"{node}_{net}_ff"] = 1e15 * (coupling(leaves["mdac_array"], node, net)
                                               + (coupling(leaves["ota"], pin, net) if net in OUTPUTS else 0.0))
    return found


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"couplings: {error}")
