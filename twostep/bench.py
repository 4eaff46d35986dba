# ============================================================================
# bench.py   shared parts of the converter's command benches
# ============================================================================

import os
import resource
import subprocess
from pathlib import Path

from twostep.codes import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------
PERIOD      = 200e-9      # 5 MHz
SUPPLY_RAMP = 1e-6        # supplies rise from zero
FIRST_EDGE  = 0.25e-9     # middle of the first rising clk edge; the clock swing rises with vddd
SETTLE      = 8           # dropped conversions: the first kept one amplifies in start-up phase 9, one after settling
INPUT_MOVE  = 110e-9      # new input level, after the fine sampling instant, in the tracking phase
VCM         = 0.80
SOURCE_OHMS = 50


def environment():
    """What signoff hands a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "VDD", "VDDD", "CORNER")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise MeasurementError(f"SIGNOFF_{missing[0]} is not set; run this as a signoff command bench")
    return {name: os.environ[f"SIGNOFF_{name}"] for name in names}


def edge(number):
    """Rising clk edge of conversion number; its sampling instant follows by about 0.3 ns."""
    return FIRST_EDGE + number * PERIOD


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def held_input(levels, rise=1e-9):
    """Differential input held for each conversion, moved one tracking phase before its sampling instant.
    The first level holds through the supply ramp."""
    points = [(0.0, levels[0])]
    for number, vin in enumerate(levels):
        start = edge(number - 1) + INPUT_MOVE
        if start > SUPPLY_RAMP and vin != points[-1][1]:
            points += [(start, points[-1][1]), (start + rise, vin)]
    return points


def front(env, title):
    """Title, models, cells and the parent netlist."""
    return f"""{title}
.include {env['HEADER']}
.include {env['NETLIST']}
.include {ROOT}/spice/adc_core.spice
"""


def sources(input_points):
    """Supplies, bench reference, bias, clock and the differential input, each through its source impedance.
    Every bench level rises with the supplies, so that no pin is driven above an unpowered rail."""
    positive = pwl((time, VCM + vin / 2) for time, vin in input_points)
    negative = pwl((time, VCM - vin / 2) for time, vin in input_points)
    return f"""
* supplies from zero, through the package
vramp ramp 0 pwl 0 0 {SUPPLY_RAMP} 1
vdda  vdda_in 0 pwl 0 0 {SUPPLY_RAMP} {{vdd}}
rdda  vdda_in vdda 0.5
cdda  vdda 0 100p
vddd  vddd_in 0 pwl 0 0 {SUPPLY_RAMP} {{vddd}}
rddd  vddd_in vddd 0.5
cddd  vddd 0 100p

* bench reference, decoupled at the pins
vrefp refp_in 0 pwl 0 0 {SUPPLY_RAMP} 1.05
rrefp refp_in vrefp 10
crefp vrefp 0 1n
vrefn refn_in 0 pwl 0 0 {SUPPLY_RAMP} 0.55
rrefn refn_in vrefn 10
crefn vrefn 0 1n
vcm   vcm_in 0 pwl 0 0 {SUPPLY_RAMP} {VCM}
rcm   vcm_in vcm 10
ccm   vcm 0 1n

* bias current, drawn from vdda so that power counts it
ibias vdda ibias pwl 0 0 {SUPPLY_RAMP} 10u

* clock and input
vclk  clk_unit 0 pulse(0 1 {FIRST_EDGE - 0.25e-9:.3e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.6e} {PERIOD:.6e})
bclk  clk_in 0 v=v(clk_unit)*v(vddd_in)
rclk  clk_in clk {SOURCE_OHMS}
vinpl inp_level 0 pwl {positive}
binp  inp_in 0 v=v(inp_level)*v(ramp)
rinp  inp_in vinp {SOURCE_OHMS}
vinnl inn_level 0 pwl {negative}
binn  inn_in 0 v=v(inn_level)*v(ramp)
rinn  inn_in vinn {SOURCE_OHMS}
"""


def start_ngspice(folder, text, name):
    """Write a deck into its own folder and start ngspice on it in the background."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(folder, name, process):
    """Wait for a run that start_ngspice began. Returns its log; any failure raises."""
    code = process.wait()
    log_text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code}; see {folder}/{name}.log")
    for line in log_text.splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise MeasurementError(f"ngspice reported '{line.strip()}'; see {folder}/{name}.log")
    return log_text


def children_cpu():
    """CPU seconds of the finished child processes so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_ngspice(env, text, name):
    """Run a deck in the bench's folder. Returns the log and the CPU seconds; any failure raises."""
    before = children_cpu()
    log_text = finish_ngspice(env["DIR"], name, start_ngspice(env["DIR"], text, name))
    return log_text, children_cpu() - before


def printed(log_text, name):
    """The last value that a deck printed as 'name = number'."""
    found = None
    for line in log_text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            found = words[2]
    try:
        return float(found)
    except (TypeError, ValueError):
        raise MeasurementError(f"the deck printed no number for {name}") from None


# ----------------------------------------------------------------------------
# Correction logic in d_cosim
# ----------------------------------------------------------------------------
CODE_HIGH = 1.0           # dac_bridge level of a logic 1
RESET_END = SUPPLY_RAMP + 50e-9


def link_logic(folder):
    """ngspice lowers the case of d_cosim's path, so the Icarus image is linked into the run folder."""
    image = ROOT / "build" / "cosim" / "correction.vvp"
    if not image.is_file():
        raise MeasurementError(f"{image} is missing; run make build")
    link = Path(folder) / "correction.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)


def logic_lines(coarse="t", fine="f"):
    """The RTL through Icarus, fed from the latches' outputs; the code comes back as eight analog nodes."""
    analog = ["clk", "rst_n"] + [f"{coarse}{i}" for i in reversed(range(15))] + [f"{fine}{j}" for j in reversed(range(31))]
    digital = [f"d_{name}" for name in analog]
    return f"""* correction logic
vrst  rst_n 0 pwl 0 0 {RESET_END:.6e} 0 {RESET_END + 1e-9:.6e} {{vddd}}
alevels [{' '.join(analog)}] [{' '.join(digital)}] to_logic
.model to_logic adc_bridge in_low='vddd/2' in_high='vddd/2' rise_delay=1n fall_delay=1n
alogic [{' '.join(digital)}] [{' '.join(f'd_code{bit}' for bit in reversed(range(8)))}] correction_rtl
.model correction_rtl d_cosim simulation="ivlng" sim_args=["correction.vvp"]
acode [{' '.join(f'd_code{bit}' for bit in reversed(range(8)))}] [{' '.join(f'code{bit}' for bit in reversed(range(8)))}] to_level
.model to_level dac_bridge out_low=0 out_high={CODE_HIGH} t_rise=0.2n t_fall=0.2n
"""
