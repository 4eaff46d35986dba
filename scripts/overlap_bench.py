#!/usr/bin/env python3
# ============================================================================
# overlap_bench.py   residue path with a coarse decision one segment off
# ============================================================================
"""Drives the MDAC's thermometer one segment below and above the right one for inputs about 29 mV past
coarse thresholds 1, 8 and 15, reads the fine flash, and prints max_error_lsb of the corrected codes.
The range overlap must absorb every such error."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twostep import bench  # noqa: E402
from twostep.codes import MeasurementError, code_centre, corrected_code, worst_error  # noqa: E402
from twostep.netlist import KIT_PREFIX, body_resistance_off, mosfets_between, read_devices  # noqa: E402
from twostep.waves import read_wrdata, value_at  # noqa: E402

THRESHOLDS = (1, 8, 15)
READ_AT    = 150e-9       # fine latches read this long after the rising edge of their own conversion
RESIDUE_AT = 99.5e-9      # just before the fine sampling instant
T_MOVE     = 150e-9       # thermometer moved in the phase before the conversion that uses it
BLOCKS     = (("xclock", "clockgen"), ("xladder", "ladder"), ("xmdac", "mdac"), ("xfine", "flash_fine"))
AMPLIFY    = (2e-9, 99e-9)   # amplify phase after each rising clk edge, phi2 rise to the fine sampling instant

# OTA output stage on each side: kit model, channel length (um), the node it hangs from, the node at its
# other end
OUTPUT_STAGE = (("nfet_01v8_lvt", 1.0, "output", "fold"),
                ("pfet_01v8",     0.5, "output", "source"),
                ("nfet_01v8",     3.0, "fold",   None),
                ("pfet_01v8",     1.0, "source", None))

# The fine comparators decide on floating sampler plates, which drift at ngspice's default reltol, so the
# bench runs at the ramp's reltol of 3e-4. At every corner that gave the codes, d1 and d2 of reltol 1e-4,
# with every residue within 0.1 mV, for about 0.75 times the CPU.
OPTIONS = "klu reltol=3e-4"


def cases():
    """(code whose centre is the input, forced d1) for each threshold, one segment low then one high."""
    found = []
    for i in THRESHOLDS:
        found.append((128 + 16 * (i - 8) + 7, i - 1))
        found.append((128 + 16 * (i - 8) - 8, i))
    return found


def thermometer_sources(counts):
    lines = ["* thermometer from the bench, one segment off"]
    for unit in range(15):
        points = [(0.0, 1.0 if unit < counts[0] else 0.0)]
        for number, count in enumerate(counts):
            level = 1.0 if unit < count else 0.0
            start = bench.edge(number - 1) + T_MOVE
            if start > 0 and level != points[-1][1]:
                points += [(start, points[-1][1]), (start + 0.5e-9, level)]
        lines.append(f"vt{unit} t{unit}_in 0 pwl {bench.pwl((time, value) for time, value in points)}")
        lines.append(f"bt{unit} t{unit}_lvl 0 v=v(t{unit}_in)*v(vddd)")
        lines.append(f"rt{unit} t{unit}_lvl t{unit} 100")
    return "\n".join(lines)


def output_devices(netlist):
    """Inner device paths of the OTA's output stage, found by their nets in the simulated netlist, so that
    a drawn OTA's extracted devices are found as well as the schematic's."""
    devices = read_devices([netlist], "ota")
    found = []
    for output in ("outp", "outn"):
        nodes = {"output": output}
        for model, length, hangs, reaches in OUTPUT_STAGE:
            chosen = mosfets_between(devices, model, nodes[hangs], length)
            if not chosen:
                raise MeasurementError(f"no {model} of L = {length} um on the OTA's {nodes[hangs]} node")
            instance, nets = chosen[0]
            if reaches:
                nodes[reaches] = nets[2] if nets[0] == nodes[hangs] else nets[0]
            found.append((f"{output} {model} L={length:g}", f"xmdac.xota.{instance}.m{KIT_PREFIX}{model}"))
    return found


def deck(env, levels, counts, stop, options=OPTIONS, body_resistance=True, stage=()):
    netlists = [env["NETLIST"], bench.ROOT / "spice" / "adc_core.spice"]
    alters = [] if body_resistance else [line for instance, cell in BLOCKS
                                         for line in body_resistance_off(netlists, cell, instance)]
    taps = " ".join(f"tap{k}" for k in range(1, 32))
    probes = " ".join(f"@m.{path}[vds] @m.{path}[vdsat]" for _, path in stage)
    therm = " ".join(f"t{i}" for i in range(15))
    fine = " ".join(f"f{j}" for j in range(31))
    return bench.front(env, "residue path with the coarse decision one segment off") + bench.sources(
        bench.held_input(levels)) + f"""
{thermometer_sources(counts)}

xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf vddd 0 clockgen
xladder vrefp vrefn {taps} 0 ladder
xmdac vinp vinn vrefp vrefn vcm vcm ibias
+ {therm}
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db resp resn vdda 0 vddd 0 mdac
xfine resp resn {taps} vcm phi2 phi2d phi2db phi2e phi1 clkf
+ {fine}
+ vdda 0 vddd 0 flash_fine

.options {options}
.tran 1n {stop:.6e}
.control
save {' '.join(f'v(f{j})' for j in range(31))} v(resp) v(resn)
{f'save {probes}' if stage else ''}
* With rbodymod = 0 on every MOSFET this deck stopped at ss_hot with "timestep too small" 370 ns into
* the supply ramp (73 Newton iterations a time point), so the bench keeps the kit's body resistances.
{chr(10).join(alters)}
run
rusage all
wrdata fine.txt {' '.join(f'v(f{j})' for j in range(31))}
wrdata residue.txt v(resp) v(resn)
{f'wrdata stage.txt {probes}' if stage else ''}
.endc
"""


def output_stage(folder, stage, residue, count):
    """Least |Vds| - |Vdsat| of the output stage and the largest output common-mode excursion from vcm,
    both over the amplify phases of the cases."""
    names = [f"{label} {what}" for label, _ in stage for what in ("vds", "vdsat")]
    waves = read_wrdata(folder / "stage.txt", names)
    times = waves[names[0]][0]
    windows = [(bench.edge(bench.SETTLE + offset) + AMPLIFY[0], bench.edge(bench.SETTLE + offset) + AMPLIFY[1])
               for offset in range(count)]
    inside = [index for index, time in enumerate(times) if any(start <= time <= end for start, end in windows)]
    if not inside:
        raise MeasurementError("no time point falls in an amplify phase")
    least = None
    for label, _ in stage:
        vds, vdsat = waves[f"{label} vds"][1], waves[f"{label} vdsat"][1]
        margin = min(abs(vds[index]) - abs(vdsat[index]) for index in inside)
        print(f"{label}: least |Vds| - |Vdsat| {margin * 1e3:.1f} mV in the amplify phases")
        least = margin if least is None else min(least, margin)
    rtimes, positive = residue["resp"]
    negative = residue["resn"][1]
    excursion = max(abs((p + n) / 2 - bench.VCM) for time, p, n in zip(rtimes, positive, negative)
                    if any(start <= time <= end for start, end in windows))
    return least, excursion


def main():
    parser = argparse.ArgumentParser(prog="overlap_bench.py")
    parser.add_argument("--options", default=OPTIONS)
    parser.add_argument("--no-body-resistance", dest="body_resistance", action="store_false",
                        help="set rbodymod = 0 on every MOSFET")
    args = parser.parse_args()
    env = bench.environment()
    chosen = cases()
    levels = [0.0] * bench.SETTLE + [code_centre(code) for code, _ in chosen]
    counts = [8] * bench.SETTLE + [count for _, count in chosen]
    stop = bench.edge(len(levels) + 1)
    stage = output_devices(env["NETLIST"])
    _, cpu = bench.run_ngspice(env, deck(env, levels, counts, stop, args.options, args.body_resistance, stage),
                              "overlap")
    folder = Path(env["DIR"])
    waves = read_wrdata(folder / "fine.txt", [f"f{j}" for j in range(31)])
    supply = float(env["VDDD"])
    residue = read_wrdata(folder / "residue.txt", ["resp", "resn"])
    expected, measured, rows = [], [], []
    for offset, (code, count) in enumerate(chosen):
        sampled = bench.edge(bench.SETTLE + offset) + RESIDUE_AT
        ideal = 8 * (code_centre(code) - (count - 7.5) * 0.0625)
        actual = value_at(*residue["resp"], sampled) - value_at(*residue["resn"], sampled)
        print(f"code {code:3d}: residue {actual * 1e3:7.1f} mV at the fine sampling instant, ideal {ideal * 1e3:7.1f} mV")
        when = bench.edge(bench.SETTLE + offset) + READ_AT
        levels_now = [value_at(*waves[f"f{j}"], when) for j in range(31)]
        if any(0.3 * supply < level < 0.7 * supply for level in levels_now):
            raise MeasurementError(f"a fine latch sits near mid-supply at {when * 1e9:.1f} ns")
        ones = sum(level > supply / 2 for level in levels_now)
        expected.append(code)
        measured.append(corrected_code(count, ones))
        rows.append((code, count, ones, measured[-1]))
    worst, index = worst_error(expected, measured)
    headroom, excursion = output_stage(folder, stage, residue, len(chosen))
    with open(folder / "overlap_codes.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["expected", "forced_d1", "d2", "measured"])
        writer.writerows(rows)
    for code, count, ones, got in rows:
        print(f"code {code:3d}: d1 forced to {count:2d}, d2 = {ones:2d}, corrected {got:3d}")
    print(f"options: {args.options}, body resistance {'on' if args.body_resistance else 'off'}")
    print(f"max_error_lsb = {worst}")
    print(f"output_headroom_mv = {headroom * 1e3:.1f}")
    print(f"output_cm_excursion_mv = {excursion * 1e3:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"overlap_bench: {error}")
