#!/usr/bin/env python3
# ============================================================================
# ramp_bench.py   whole converter on held and moving inputs
# ============================================================================
"""Command bench of the transistor netlist with the correction logic in d_cosim.

  ramp_bench.py ramp [--parts N]    64 held inputs (see twostep.codes.ramp_codes)
  ramp_bench.py sine                16 samples of a -1 dBFS sine at 7/16 of the sampling rate
  ramp_bench.py points CODES [--options TEXT] [--body-resistance] [--parts N]
                                    held inputs at the centres of CODES (comma list), with the
                                    sampler plates of the nearest comparators, to compare settings
"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twostep import bench  # noqa: E402
from twostep.codes import (COARSE_STEP, FULLSCALE, VR, MeasurementError, bits_to_code, code_centre,  # noqa: E402
                           corrected_code, ideal_code, ideal_coarse, ones_count, ramp_codes, worst_error)
from twostep.netlist import body_resistance_off  # noqa: E402
from twostep.residue import ideal_residue, input_resistance, residue_figures, transfer_figures  # noqa: E402
from twostep.waves import (falling_crossings, first_between, read_wrdata, rising_crossings,  # noqa: E402
                           time_average, value_at)

READ_AT     = 150e-9      # code read this long after the rising edge that registers it
SINE_BINS   = 7           # cycles in the record
SINE_SIZE   = 16          # samples in the record
SINE_DBFS   = -1.0
TRTOL       = 3           # time-step tolerance with the logic in the circuit; see the deck
PARTS       = 2           # the ramp runs as this many equal parts side by side
PLATE_LEAD  = 0.2e-9      # plates read this long before their strobe crosses mid-supply
FINE_STEP   = 0.03125     # fine threshold spacing on the residue (V)
STEP        = 2e-9        # transient step, which also bounds the time step

# reltol 3e-4. At ngspice's default reltol the whole ramp at tt read three fine decisions wrong that
# reltol 3e-4 (1.4 to 1.7 times the CPU in CI) and 1e-4 (2.2 times) read right: the floating
# sampler plates of the fine comparators drift in the solver. chgtol = 1e-16 held the plates within
# 0.013 mV at tt and moved no decision, for 1.9 times the CPU. The design notes (section 1.2) hold
# the runs at every corner.
OPTIONS = "klu reltol=3e-4"

THERMOMETER = [f"t{i}" for i in range(15)]
FINE        = [f"f{j}" for j in range(31)]
CODE_BITS   = [f"code{bit}" for bit in range(8)]
ANALOG      = ["xadc.phi1e", "xadc.phi2e", "xadc.resp", "xadc.resn", "vinp", "vinn", "vrefp", "vrefn"]


def sine_amplitude():
    return FULLSCALE / 2 * 10 ** (SINE_DBFS / 20)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(env, levels, stop, window_start, sine_start=None, options=OPTIONS, body_resistance=False, plates=(),
         step=STEP):
    """The bench; a sine is added in series to each input from sine_start on, if given."""
    frequency = SINE_BINS / SINE_SIZE / bench.PERIOD
    half = sine_amplitude() / 2 if sine_start is not None else 0.0
    start = sine_start if sine_start is not None else stop
    text = bench.front(env, "whole converter on held and moving inputs") + bench.sources(bench.held_input(levels))
    text = text.replace("rinp  inp_in vinp", "rinp  inp_sine vinp").replace("rinn  inn_in vinn", "rinn  inn_sine vinn")
    alters = "" if body_resistance else "\n".join(body_resistance_off(
        [env["NETLIST"], bench.ROOT / "spice" / "adc_core.spice"], "adc_core", "xadc"))
    plate_nodes = " ".join(f"v({node})" for node in plates)
    return f"""{text}
* moving input, in series with the held one
vsinp inp_sine inp_in sin(0 {half:.6f} {frequency:.6e} {start:.6e} 0 0)
vsinn inn_sine inn_in sin(0 {-half:.6f} {frequency:.6e} {start:.6e} 0 0)

xadc vinp vinn vrefp vrefn vcm ibias clk
+ {' '.join(THERMOMETER)}
+ {' '.join(FINE)}
+ vdda 0 vddd 0 adc_core

{bench.logic_lines()}

* KLU factors this netlist about three times faster than the default solver. The 2 ns step bound only
* holds in the quiet parts of the cycle, which cost two Newton iterations a point. A 5 ns bound saved
* 6 % of the CPU at tt but moved the plates read before the strobes by up to 2.7 mV, so it is not used.
* Gear integration was slower, and no time point needs more than ngspice's 10 iterations (itl4).
.options {options}
.tran {step:.3e} {stop:.6e}
.control
save {' '.join(f'v({name})' for name in CODE_BITS + ['clk'] + THERMOMETER + FINE + ANALOG)}
save {'v(inp_sine) v(inn_sine)' if sine_start is not None else ''} i(vdda) i(vddd) i(vrefp) v(vdda_in) v(vddd_in) {plate_nodes}
* The bridges and the logic are XSPICE 'A' devices, for which ngspice lowers the time-step tolerance
* trtol from 7 to 1 for the whole circuit. In trials on eight ramp points at tt, 1 took 1.5 times the
* Newton iterations of 3 and gave the same codes, while 7 moved codes by 2 and 3 LSB.
set xtrtol={TRTOL}
* The kit's rbodymod = 1 puts three resistive body nodes in every MOSFET. Turning it off removes more
* than half of the equations and left the ramp's codes and figures unchanged at tt.
{alters}
run
rusage all
let supply_power = -(v(vdda_in)*i(vdda) + v(vddd_in)*i(vddd))
meas tran power_w avg supply_power from={window_start:.6e} to={stop:.6e}
wrdata codes.txt {' '.join(f'v({name})' for name in CODE_BITS)}
wrdata latches.txt {' '.join(f'v({name})' for name in ['clk'] + THERMOMETER + FINE)}
wrdata analog.txt {' '.join(f'v({name})' for name in ANALOG)} i(vrefp)
{'wrdata phases.txt v(xadc.phi1e) v(inp_sine) v(inn_sine)' if sine_start is not None else ''}
{f'wrdata plates.txt {plate_nodes}' if plates else ''}
.endc
""", frequency


def check_trtol(log, where):
    """Make sure that ngspice kept the time-step tolerance that the deck sets."""
    if f"Override trtol to {TRTOL}" not in log:
        raise MeasurementError(f"ngspice did not report trtol {TRTOL} for the XSPICE devices; see {where}")


def read_codes(folder, conversions):
    waves = read_wrdata(folder / "codes.txt", CODE_BITS)
    codes = []
    for number in conversions:
        when = bench.edge(number + 1) + READ_AT
        codes.append(bits_to_code([value_at(*waves[name], when) for name in CODE_BITS], bench.CODE_HIGH))
    return codes


# ----------------------------------------------------------------------------
# Held inputs
# ----------------------------------------------------------------------------
def plate_probes(inputs):
    """Comparators nearest each input's coarse threshold and its residue's fine thresholds."""
    coarse, fine = set(), set()
    for vin in inputs:
        coarse.add(min(max(round(vin / COARSE_STEP) + 8, 1), 15))
        residue = ideal_residue(vin, ideal_coarse(vin), VR)
        for j in (int(residue // FINE_STEP) + 16, int(residue // FINE_STEP) + 17):
            if 1 <= j <= 31:
                fine.add(j)
    return sorted(coarse), sorted(fine)


def plate_nodes(coarse, fine):
    nodes = ["xadc.clkc", "xadc.clkf"]
    for flash, numbers in (("xcoarse", coarse), ("xfine", fine)):
        nodes += [f"xadc.{flash}.xcmp{n}.{plate}" for n in numbers for plate in ("topp", "topn")]
    return nodes


def read_part(folder, count, supply):
    """Codes, latch counts and the sampled residue of each conversion of one part, and its averages."""
    latches = read_wrdata(folder / "latches.txt", ["clk"] + THERMOMETER + FINE)
    analog = read_wrdata(folder / "analog.txt", ANALOG + ["irefp"])
    conversions = range(bench.SETTLE, bench.SETTLE + count)
    codes = read_codes(folder, conversions)
    middle = supply / 2
    falls = falling_crossings(*latches["clk"], middle)
    rises = rising_crossings(*latches["clk"], middle)
    samples = falling_crossings(*analog["xadc.phi1e"], middle)
    holds = falling_crossings(*analog["xadc.phi2e"], middle)
    points = []
    for offset, number in enumerate(conversions):
        start, half = bench.edge(number), bench.PERIOD / 2

        # coarse register at the falling clk edge, code register at the next rising one
        coarse_at = first_between(falls, start, start + 2 * half, f"falling clk edge in conversion {number}")
        fine_at = first_between(rises, start + half, start + 3 * half, f"rising clk edge after conversion {number}")
        d1 = ones_count([value_at(*latches[name], coarse_at) for name in THERMOMETER], supply, "coarse latch")
        d2 = ones_count([value_at(*latches[name], fine_at) for name in FINE], supply, "fine latch")
        if corrected_code(d1, d2) != codes[offset]:
            raise MeasurementError(f"conversion {number}: latches give d1 = {d1}, d2 = {d2}, "
                                   f"but the logic put out {codes[offset]}")

        # input at the sampling instant, residue and reference at the fine one
        sampled = first_between(samples, start - 5e-9, start + 20e-9, f"phi1e fall in conversion {number}")
        held = first_between(holds, start + half / 2, start + 2 * half, f"phi2e fall in conversion {number}")
        points.append({
            "code": codes[offset], "d1": d1, "d2": d2,
            "pins": value_at(*analog["vinp"], sampled) - value_at(*analog["vinn"], sampled),
            "residue": value_at(*analog["xadc.resp"], held) - value_at(*analog["xadc.resn"], held),
            "reference": value_at(*analog["vrefp"], held) - value_at(*analog["vrefn"], held),
            "sampled": sampled, "held": held,
        })
    window = (bench.edge(bench.SETTLE), bench.edge(bench.SETTLE + count))
    reference = (time_average(*analog["vrefp"], *window) - time_average(*analog["vrefn"], *window))
    current = -time_average(*analog["irefp"], *window)
    return points, reference, current


def read_plates(folder, nodes, points, supply):
    """Plate difference of each probed comparator just before its strobe, in each conversion."""
    waves = read_wrdata(folder / "plates.txt", nodes)
    strobes = {"xcoarse": rising_crossings(*waves["xadc.clkc"], supply / 2),
               "xfine": rising_crossings(*waves["xadc.clkf"], supply / 2)}
    readings = []
    for point in points:
        found = {}
        for node in nodes[2::2]:
            flash = node.split(".")[1]
            after = point["sampled"] if flash == "xcoarse" else point["held"]
            when = first_between(strobes[flash], after, after + bench.PERIOD / 2, f"{flash} strobe") - PLATE_LEAD
            name = node.rsplit(".", 1)[0].split(".", 1)[1]
            found[name] = value_at(*waves[node], when) - value_at(*waves[node[:-1] + "n"], when)
        readings.append(found)
    return readings


def held_inputs(env, codes, parts, options=OPTIONS, body_resistance=False, probe=False, step=STEP):
    """Convert the centres of codes in parts side by side, each from its own power-up."""
    inputs = [code_centre(code) for code in codes]
    if len(inputs) % parts:
        raise MeasurementError(f"{len(inputs)} points do not split into {parts} equal parts")
    size = len(inputs) // parts
    chunks = [inputs[part * size:(part + 1) * size] for part in range(parts)]
    nodes = plate_nodes(*plate_probes(inputs)) if probe else []
    supply = float(env["VDDD"])
    before = bench.children_cpu()
    jobs = []
    for part, chunk in enumerate(chunks, 1):
        folder = Path(env["DIR"]) / f"part{part}"
        folder.mkdir(exist_ok=True)
        levels = [chunk[0]] * bench.SETTLE + chunk
        stop = bench.edge(len(levels) + 1)
        text, _ = deck(env, levels, stop, bench.edge(bench.SETTLE), options=options,
                       body_resistance=body_resistance, plates=nodes, step=step)
        bench.link_logic(folder)
        jobs.append((folder, bench.start_ngspice(folder, text, "ramp")))
    points, powers, references, currents, plates = [], [], [], [], []
    try:
        for (folder, process), chunk in zip(jobs, chunks):
            log = bench.finish_ngspice(folder, "ramp", process)
            check_trtol(log, f"{folder.name}/ramp.log")
            found, reference, current = read_part(folder, len(chunk), supply)
            points += found
            if probe:
                plates += read_plates(folder, nodes, found, supply)
            powers.append(bench.printed(log, "power_w"))
            references.append(reference)
            currents.append(current)
    finally:
        for _, process in jobs:
            if process.poll() is None:
                process.kill()
    cpu = bench.children_cpu() - before
    for point, vin, code in zip(points, inputs, codes):
        point.update(input=vin, expected=code, ideal_d1=ideal_coarse(vin))
    # equal parts over equal windows, so the mean of the parts is the mean over every conversion
    averages = {"power": sum(powers) / parts, "reference": sum(references) / parts, "current": sum(currents) / parts}
    return points, averages, plates, cpu


def report(points, averages):
    codes = [point["expected"] for point in points]
    measured = [point["code"] for point in points]
    worst, index = worst_error(codes, measured)
    # Residues are held against the applied level, not the pins: at the phi1e crossing the pins carry the
    # kick of the opening top-plate switches (1.2 mV at the ends of the scale at tt), after the sample.
    figures = residue_figures([point["input"] for point in points], [point["d1"] for point in points],
                              [point["residue"] for point in points], [point["reference"] for point in points])
    transfer = transfer_figures([point["input"] for point in points], [point["d1"] for point in points],
                                [point["residue"] for point in points], [point["reference"] for point in points])
    for point, error in zip(points, figures["errors_lsb"]):
        point["residue_error_lsb"] = error
    uses = sum(point["d1"] != point["ideal_d1"] for point in points)
    far = points[figures["worst_index"]]
    print(f"worst point: input {points[index]['input'] * 1e3:.2f} mV, expected {codes[index]}, got {measured[index]}")
    print(f"worst residue point: input {far['input'] * 1e3:.2f} mV, d1 = {far['d1']}")
    print(f"max_error_lsb = {worst}")
    print(f"power_mw = {averages['power'] * 1e3:.4f}")
    print(f"overlap_uses = {uses}")
    print(f"residue_offset_lsb = {figures['offset_lsb']:.4f}")
    print(f"residue_gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"residue_worst_lsb = {figures['worst_lsb']:.4f}")
    print(f"transfer_gain_error_pct = {transfer['gain_error_pct']:.4f}")
    print(f"transfer_offset_lsb = {transfer['offset_lsb']:.4f}")
    print(f"reference_error_pct = {(averages['reference'] / VR - 1) * 100:.4f}")
    print(f"reference_current_ua = {averages['current'] * 1e6:.3f}")
    print(f"reference_resistance_kohm = {input_resistance(averages['reference'], averages['current']) / 1e3:.4f}")


def write_points(path, points):
    columns = ["input_v", "expected", "measured", "d1", "d2", "ideal_d1", "pins_at_phi1e_v", "residue_v",
               "ideal_residue_v", "residue_error_lsb"]
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(columns)
        for point in points:
            writer.writerow([f"{point['input']:.6f}", point["expected"], point["code"], point["d1"], point["d2"],
                             point["ideal_d1"], f"{point['pins']:.6f}", f"{point['residue']:.6f}",
                             f"{ideal_residue(point['input'], point['d1'], point['reference']):.6f}",
                             f"{point['residue_error_lsb']:.4f}"])


def ramp(env, parts):
    points, averages, _, cpu = held_inputs(env, ramp_codes(), parts)
    report(points, averages)
    write_points(Path(env["DIR"]) / "ramp_codes.csv", points)
    print(f"cpu_s = {cpu:.1f}")


def points_mode(env, codes, parts, options, body_resistance, step):
    points, averages, plates, cpu = held_inputs(env, codes, parts, options, body_resistance, probe=True, step=step)
    print(f"options: {options}, step {step * 1e9:g} ns, body resistance {'on' if body_resistance else 'off'}")
    report(points, averages)
    write_points(Path(env["DIR"]) / "points_codes.csv", points)
    for point, found in zip(points, plates):
        listed = ", ".join(f"{name} {value * 1e3:+.3f}" for name, value in sorted(found.items()))
        print(f"code {point['expected']:3d}: got {point['code']:3d}, d1 {point['d1']:2d}, d2 {point['d2']:2d}, "
              f"residue error {point['residue_error_lsb']:+.4f} LSB, plates (mV): {listed}")
    print(f"cpu_s = {cpu:.1f}")


# ----------------------------------------------------------------------------
# Sine
# ----------------------------------------------------------------------------
def sine(env):
    levels = [0.0] * bench.SETTLE
    sine_start = bench.edge(bench.SETTLE - 1) + bench.INPUT_MOVE
    stop = bench.edge(bench.SETTLE + SINE_SIZE + 1)
    text, frequency = deck(env, levels, stop, bench.edge(bench.SETTLE), sine_start)
    bench.link_logic(env["DIR"])
    log, cpu = bench.run_ngspice(env, text, "sine")
    check_trtol(log, "sine.log")
    folder = Path(env["DIR"])
    conversions = range(bench.SETTLE, bench.SETTLE + SINE_SIZE)
    phases = read_wrdata(folder / "phases.txt", ["phi1e", "vinp", "vinn"])
    instants = falling_crossings(*phases["phi1e"], float(env["VDDD"]) / 2)
    inputs = []
    for number in conversions:
        when = first_between(instants, bench.edge(number), bench.edge(number) + 20e-9,
                             f"phi1e fall in conversion {number}")
        inputs.append(value_at(*phases["vinp"], when) - value_at(*phases["vinn"], when))
    expected = [ideal_code(vin) for vin in inputs]
    measured = read_codes(folder, conversions)
    worst, index = worst_error(expected, measured)
    with open(folder / "sine_codes.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["input_v", "expected", "measured"])
        writer.writerows(zip((f"{vin:.6f}" for vin in inputs), expected, measured))
    print(f"sine: {frequency / 1e6:.4f} MHz, {sine_amplitude():.4f} V peak differential, {SINE_SIZE} samples")
    print(f"worst point: input {inputs[index] * 1e3:.2f} mV, expected {expected[index]}, got {measured[index]}")
    print(f"max_error_lsb = {worst}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(prog="ramp_bench.py")
    parser.add_argument("mode", choices=["ramp", "sine", "points"])
    parser.add_argument("codes", nargs="?", help="comma list of codes, points mode only")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--options", default=OPTIONS)
    parser.add_argument("--body-resistance", action="store_true", help="keep the kit's rbodymod = 1")
    parser.add_argument("--step", type=float, default=STEP, help="transient step and step bound (s)")
    parser.add_argument("--settle", type=int, default=bench.SETTLE, help="conversions dropped after power-up")
    args = parser.parse_args()
    if args.parts < 1:
        parser.error("--parts must be at least 1")
    if args.settle < 1:
        parser.error("--settle must be at least 1")
    if args.step <= 0:
        parser.error("--step must be positive")
    bench.SETTLE = args.settle
    if (args.mode == "points") != (args.codes is not None):
        parser.error("codes are given in points mode, and only there")
    env = bench.environment()
    if args.mode == "ramp":
        ramp(env, args.parts)
    elif args.mode == "sine":
        sine(env)
    else:
        try:
            codes = [int(word) for word in args.codes.split(",")]
        except ValueError:
            parser.error(f"codes '{args.codes}' are not a comma list of whole numbers")
        points_mode(env, codes, args.parts, args.options, args.body_resistance, args.step)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"ramp_bench: {error}")
