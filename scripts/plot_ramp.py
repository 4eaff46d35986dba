#!/usr/bin/env python3
# ============================================================================
# plot_ramp.py   transfer and code error of a ramp run
# ============================================================================
"""usage: plot_ramp.py RAMP_CODES_CSV OUTPUT_PNG TITLE"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title):
    with open(source) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        sys.exit(f"plot_ramp: {source} holds no points")
    volts = [float(row["input_v"]) * 1e3 for row in rows]
    expected = [int(row["expected"]) for row in rows]
    measured = [int(row["measured"]) for row in rows]

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    transfer.plot(volts, expected, "-", color="0.7", label="ideal")
    transfer.plot(volts, measured, "o", markersize=3, label="transistors")
    transfer.set_ylabel("code")
    transfer.legend(loc="upper left")
    transfer.set_title(title, fontsize=9)
    error.stem(volts, [got - want for got, want in zip(measured, expected)], basefmt=" ")
    error.axhline(1, color="r", linewidth=0.8)
    error.axhline(-1, color="r", linewidth=0.8)
    error.set_ylim(-3, 3)
    error.set_ylabel("error (LSB)")
    error.set_xlabel("differential input (mV)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
