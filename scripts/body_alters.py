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

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FOLDER  = BENCHES / "rbody"
DECKS   = ["mdac", "loop", "startup", "ota_offset", "comparator", "taps", "clocks", "cosim"]

# Turning the body resistances off moved the tracking bench's HD3 figures by up to 0.5 dB at ss_cold, so
# that deck keeps them.
BODY_ON = ["tracking"]


def include_text(name):
    """The include of one deck: a .control section of alter lines, run before the deck's own."""
    deck = BENCHES / f"{name}.sp"
    libraries = sorted((ROOT / "spice").glob("*.spice"))
    lines = deck_body_resistance_off(deck, libraries, skip=[FOLDER])
    return "\n".join([
        "* " + "=" * 76,
        f"* {name}.inc   rbodymod = 0 on every MOSFET of {name}.sp",
        "* " + "=" * 76,
        "* Written by scripts/body_alters.py from the deck and spice/, never by hand.",
        "* Rerun the script after a netlist change, because tests/test_body_alters.py",
        "* fails while the list is stale.",
        "",
        ".control",
        *lines,
        ".endc",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="write the rbodymod includes of the deck benches")
    parser.add_argument("names", nargs="*", default=DECKS)
    args = parser.parse_args()

    FOLDER.mkdir(exist_ok=True)
    for name in args.names:
        path = FOLDER / f"{name}.inc"
        text = include_text(name)
        path.write_text(text)
        print(f"{path.relative_to(ROOT)}: {text.count('alter @m.')} MOSFETs")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(str(error))
