#!/usr/bin/env python3
# ============================================================================
# ramp_bench.py   whole converter on held and moving inputs
# ============================================================================
"""Command bench of the transistor netlist with the correction logic in d_cosim.

  ramp_bench.py ramp   64 held inputs at the centres of codes 2, 6, ..., 254: max_error_lsb, power_mw
  ramp_bench.py sine   16 samples of a -1 dBFS sine at 7/16 of the sampling rate: max_error_lsb
"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twostep import bench  # noqa: E402
from twostep.codes import (FULLSCALE, MeasurementError, bits_to_code, code_centre, ideal_code, ramp_codes,  # noqa: E402
                           worst_error)
from twostep.waves import falling_crossings, read_wrdata, value_at  # noqa: E402

READ_AT   = 150e-9        # code read this long after the rising edge that registers it
SINE_BINS = 7             # cycles in the record
SINE_SIZE = 16            # samples in the record
SINE_DBFS = -1.0
TRTOL     = 3             # time-step tolerance with the logic in the circuit; see the deck
PARTS     = 2             # the ramp runs as this many equal parts side by side


def sine_amplitude():
    return FULLSCALE / 2 * 10 ** (SINE_DBFS / 20)


def deck(env, levels, stop, window_start, sine_start=None):
    """The bench; a sine is added in series to each input from sine_start on, if given."""
    frequency = SINE_BINS / SINE_SIZE / bench.PERIOD
    half = sine_amplitude() / 2 if sine_start is not None else 0.0
    start = sine_start if sine_start is not None else stop
    text = bench.front(env, "whole converter on held and moving inputs") + bench.sources(bench.held_input(levels))
    text = text.replace("rinp  inp_in vinp", "rinp  inp_sine vinp").replace("rinn  inn_in vinn", "rinn  inn_sine vinn")
    return text + f"""
* moving input, in series with the held one
vsinp inp_sine inp_in sin(0 {half:.6f} {frequency:.6e} {start:.6e} 0 0)
vsinn inn_sine inn_in sin(0 {-half:.6f} {frequency:.6e} {start:.6e} 0 0)

xadc vinp vinn vrefp vrefn vcm ibias clk
+ {' '.join(f't{i}' for i in range(15))}
+ {' '.join(f'f{j}' for j in range(31))}
+ vdda 0 vddd 0 adc_core

{bench.logic_lines()}

* KLU factors this netlist about three times faster than the default solver. In trials, step bounds of
* 1, 4 and 6 ns took about as long as 2 ns.
.options klu
.tran 2n {stop:.6e}
.control
save {' '.join(f'v(code{bit})' for bit in range(8))} v(xadc.phi1e) v(inp_sine) v(inn_sine) i(vdda) i(vddd) v(vdda_in) v(vddd_in)
* The bridges and the logic are XSPICE 'A' devices, for which ngspice lowers the time-step tolerance
* trtol from 7 to 1 for the whole circuit. In trials on eight ramp points at tt, 1 took 1.5 times the
* Newton iterations of 3 and gave the same codes, while 7 moved codes by 2 and 3 LSB.
set xtrtol={TRTOL}
run
rusage all
let supply_power = -(v(vdda_in)*i(vdda) + v(vddd_in)*i(vddd))
meas tran power_w avg supply_power from={window_start:.6e} to={stop:.6e}
wrdata codes.txt {' '.join(f'v(code{bit})' for bit in range(8))}
wrdata phases.txt v(xadc.phi1e) v(inp_sine) v(inn_sine)
.endc
""", frequency


def check_trtol(log, where):
    """Make sure that ngspice kept the time-step tolerance that the deck sets."""
    if f"Override trtol to {TRTOL}" not in log:
        raise MeasurementError(f"ngspice did not report trtol {TRTOL} for the XSPICE devices; see {where}")


def run(env, text, name):
    log, cpu = bench.run_ngspice(env, text, name)
    check_trtol(log, f"{name}.log")
    return log, cpu


def read_codes(folder, conversions):
    waves = read_wrdata(folder / "codes.txt", [f"code{bit}" for bit in range(8)])
    codes = []
    for number in conversions:
        when = bench.edge(number + 1) + READ_AT
        codes.append(bits_to_code([value_at(*waves[f"code{bit}"], when) for bit in range(8)], bench.CODE_HIGH))
    return codes


def ramp(env):
    """The ramp in PARTS runs side by side, each from its own power-up, one thread and one folder each."""
    codes = ramp_codes()
    inputs = [code_centre(code) for code in codes]
    if len(inputs) % PARTS:
        raise MeasurementError(f"{len(inputs)} ramp points do not split into {PARTS} equal parts")
    size = len(inputs) // PARTS
    chunks = [inputs[part * size:(part + 1) * size] for part in range(PARTS)]
    before = bench.children_cpu()
    jobs = []
    for part, chunk in enumerate(chunks, 1):
        folder = Path(env["DIR"]) / f"part{part}"
        folder.mkdir(exist_ok=True)
        levels = [chunk[0]] * bench.SETTLE + chunk
        stop = bench.edge(len(levels) + 1)
        text, _ = deck(env, levels, stop, bench.edge(bench.SETTLE))
        bench.link_logic(folder)
        jobs.append((folder, bench.start_ngspice(folder, text, "ramp")))
    measured, powers = [], []
    try:
        for (folder, process), chunk in zip(jobs, chunks):
            log = bench.finish_ngspice(folder, "ramp", process)
            check_trtol(log, f"{folder.name}/ramp.log")
            measured += read_codes(folder, range(bench.SETTLE, bench.SETTLE + len(chunk)))
            powers.append(bench.printed(log, "power_w"))
    finally:
        for _, process in jobs:
            if process.poll() is None:
                process.kill()
    cpu = bench.children_cpu() - before
    worst, index = worst_error(codes, measured)
    write_table(Path(env["DIR"]) / "ramp_codes.csv", inputs, codes, measured)
    print(f"worst point: input {inputs[index] * 1e3:.2f} mV, expected {codes[index]}, got {measured[index]}")
    print(f"max_error_lsb = {worst}")
    # equal parts over equal windows, so the mean of the parts is the mean over every conversion
    print(f"power_mw = {sum(powers) / len(powers) * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")


def sine(env):
    levels = [0.0] * bench.SETTLE
    sine_start = bench.edge(bench.SETTLE - 1) + bench.INPUT_MOVE
    stop = bench.edge(bench.SETTLE + SINE_SIZE + 1)
    text, frequency = deck(env, levels, stop, bench.edge(bench.SETTLE), sine_start)
    bench.link_logic(env["DIR"])
    log, cpu = run(env, text, "sine")
    folder = Path(env["DIR"])
    conversions = range(bench.SETTLE, bench.SETTLE + SINE_SIZE)
    phases = read_wrdata(folder / "phases.txt", ["phi1e", "vinp", "vinn"])
    instants = falling_crossings(*phases["phi1e"], float(env["VDDD"]) / 2)
    inputs = []
    for number in conversions:
        near = [when for when in instants if 0 <= when - bench.edge(number) < 20e-9]
        if not near:
            raise MeasurementError(f"no falling phi1e edge within 20 ns of clock edge {number}")
        inputs.append(value_at(*phases["vinp"], near[0]) - value_at(*phases["vinn"], near[0]))
    expected = [ideal_code(vin) for vin in inputs]
    measured = read_codes(folder, conversions)
    worst, index = worst_error(expected, measured)
    write_table(folder / "sine_codes.csv", inputs, expected, measured)
    print(f"sine: {frequency / 1e6:.4f} MHz, {sine_amplitude():.4f} V peak differential, {SINE_SIZE} samples")
    print(f"worst point: input {inputs[index] * 1e3:.2f} mV, expected {expected[index]}, got {measured[index]}")
    print(f"max_error_lsb = {worst}")
    print(f"cpu_s = {cpu:.1f}")


def write_table(path, inputs, expected, measured):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["input_v", "expected", "measured"])
        writer.writerows(zip((f"{vin:.6f}" for vin in inputs), expected, measured))


if __name__ == "__main__":
    modes = {"ramp": ramp, "sine": sine}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit(f"usage: ramp_bench.py {'|'.join(modes)}")
    try:
        modes[sys.argv[1]](bench.environment())
    except MeasurementError as error:
        sys.exit(f"ramp_bench: {error}")
