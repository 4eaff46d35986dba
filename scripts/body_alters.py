#!/usr/bin/env python3
# ============================================================================
# body_alters.py   rbodymod = 0 includes of the deck benches
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twostep.codes import MeasurementError  # noqa: E402
from twostep.netlist import deck_body_resistance_off  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
BENCHES   = ROOT / "benches"
FOLDER    = BENCHES / "rbody"
BUILT     = ROOT / "build" / "rbody"
EXTRACTED = ROOT / "build" / "extracted"
DRAWN     = ["ota", "mdac_array"]

# Decks whose cells are all schematic: their includes are committed.
DECKS = ["comparator", "taps", "clocks", "cosim"]

# Decks that hold a drawn leaf: extraction renumbers its devices, so their includes are written at build
# time from build/extracted, the netlists that signoff simulates.
DRAWN_DECKS = ["mdac", "loop", "startup", "ota_offset"]

# Turning the body resistances off moved the tracking bench's HD3 figures by up to 0.5 dB at ss_cold, so
# that deck keeps them, as do the short block decks of the drawn leaves' own configurations.
BODY_ON = ["tracking", "ota_gain", "cap_ratio"]


def libraries(drawn):
    """spice/ with each drawn leaf's extracted netlist after it, so that its subcircuit wins."""
    found = sorted((ROOT / "spice").glob("*.spice"))
    if drawn:
        for cell in DRAWN:
            netlist = EXTRACTED / f"{cell}.spice"
            if not netlist.is_file():
                raise MeasurementError(f"{netlist} is missing; run signoff extract on the drawn leaves first")
            found.append(netlist)
    return found


def include_text(name, drawn=False):
    """The include of one deck: a .control section of alter lines, run before the deck's own."""
    deck = BENCHES / f"{name}.sp"
    lines = deck_body_resistance_off(deck, libraries(drawn), skip=[FOLDER, BUILT])
    source = "the deck, spice/ and build/extracted" if drawn else "the deck and spice/"
    return "\n".join([
        "* " + "=" * 76,
        f"* {name}.inc   rbodymod = 0 on every MOSFET of {name}.sp",
        "* " + "=" * 76,
        f"* Written by scripts/body_alters.py from {source}, never by hand.",
        *(["* make build writes it again after every extraction."] if drawn else
          ["* Rerun the script after a netlist change, because tests/test_body_alters.py",
           "* fails while the list is stale."]),
        "",
        ".control",
        *lines,
        ".endc",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="write the rbodymod includes of the deck benches")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--drawn", action="store_true",
                        help="the decks that hold a drawn leaf, into build/rbody, from build/extracted")
    args = parser.parse_args()

    folder = BUILT if args.drawn else FOLDER
    names = args.names or (DRAWN_DECKS if args.drawn else DECKS)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = folder / f"{name}.inc"
        text = include_text(name, args.drawn)
        path.write_text(text)
        print(f"{path.relative_to(ROOT)}: {text.count('alter @m.')} MOSFETs")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(str(error))
