#!/usr/bin/env python3
# ============================================================================
# noise_bench.py   input-referred noise estimate of the converter
# ============================================================================
"""ngspice has no periodic noise analysis, so the noise of this clocked circuit is an estimate: .noise of the
amplify phase and of the ladder, plus the sampled kT/C of the capacitances in the netlist. Prints each line
of the budget in uV rms at the input, and input_referred_uv, their root sum of squares."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twostep import bench  # noqa: E402
from twostep.codes import MeasurementError  # noqa: E402
from twostep.netlist import read_devices  # noqa: E402

BOLTZMANN = 1.380649e-23
GAIN      = 8                 # nominal residue gain, referring residue noise to the input
INJECTED  = 10e-15            # charge pushed into each summing node to weigh its capacitance (C)
BAND      = ("100k", "20g")   # .noise integration; the array is reset every 200 ns
CM_HELD   = 5e-3              # outputs' common mode off vcm beyond which the bisection did not hold it (V)


def subcircuit(netlist, name):
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return found[1]


def mim_area(body, first_node, plates=None):
    """Sum of w*l (um^2, drawn) over the MIM capacitors of a subcircuit whose top plate is first_node, and,
    if plates is given, whose bottom plate is one of those nets."""
    drawn = []
    for line in body.splitlines():
        words = line.lower().split()
        if len(words) >= 4 and "cap_mim_m3_1" in line.lower() and words[1] == first_node \
                and (plates is None or words[2] in plates):
            size = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", line))
            drawn.append((float(size["w"]), float(size["l"])))
    if not drawn:
        raise MeasurementError(f"no MIM capacitor has its top plate on {first_node}"
                               f"{' and its bottom plate on ' + ', '.join(sorted(plates)) if plates else ''}")
    return drawn


def feedback_plates(netlist, output="outp"):
    """Nets of mdac_array that a switch joins to the output: Cf's bottom plate among them.

    Found by nets, because a drawn array's extracted netlist keeps no instance names."""
    plates = set()
    for _, nets, model, _ in read_devices([netlist], "mdac_array"):
        if "fet" in model and len(nets) == 4 and output in (nets[0], nets[2]):
            plates.add(nets[2] if nets[0] == output else nets[0])
    if not plates:
        raise MeasurementError(f"no switch of mdac_array reaches {output}")
    return plates


def capacitance(drawn, area_ff, grow_um):
    return sum((w + grow_um) * (l + grow_um) for w, l in drawn) * area_ff * 1e-15


def static_phases(phase_one):
    """DC levels of every phase for one phase of the cycle."""
    high = {"phi1": phase_one, "phi1e": False, "phi2": not phase_one, "phi2d": not phase_one,
            "phi2e": not phase_one, "clkf": False}
    lines = []
    for name, level in high.items():
        lines.append(f"v{name} {name} 0 {{{'vddd' if level else 0}}}")
        if name not in ("phi2e", "clkf"):
            lines.append(f"v{name}b {name}b 0 {{{0 if level else 'vddd'}}}")
    return "\n".join(lines)


def static_levels(vin, ones, input_ac=""):
    """Supplies, bench reference, bias, a held input and a thermometer of the given ones count."""
    thermometer = "\n".join(f"vt{i} t{i} 0 {{{'vddd' if i < ones else 0}}}" for i in range(15))
    return f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefp vrefp 0 1.05
vrefn vrefn 0 0.55
vcm  vcm 0 0.8
ibias vdda ibias 10u
vinp vinp 0 {0.8 + vin / 2}{input_ac}
vinn vinn 0 {0.8 - vin / 2}
{thermometer}
"""


def held_common_mode(common_mv):
    """The outputs' common mode of the noise operating point, which the CMFB bisection must put at vcm."""
    if not abs(common_mv) <= CM_HELD * 1e3:
        raise MeasurementError(f"the noise operating point has its outputs' common mode {common_mv:+.1f} mV "
                               f"from vcm; the CMFB bisection did not hold it within {CM_HELD * 1e3:g} mV")
    return common_mv


def deck(env):
    taps = " ".join(f"tap{k}" for k in range(1, 32))
    therm = " ".join(f"t{i}" for i in range(15))
    fine = " ".join(f"f{j}" for j in range(31))
    return bench.front(env, "noise estimate") + static_levels(0.03125, 8, " ac 1") + f"""
vca  kit_ca 0 {{sw_cap_mim_ca*1e15}}
vdw  kit_dw 0 {{sw_cap_mim_dw*1e6}}

* amplify phase, DAC connected, residue near zero
{static_phases(False)}
xarray vinp vinn vrefp vrefn vcm vcmi {therm} phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db sump sumn outp outn vdda 0 vddd 0 mdac_array
xota sumn sump outp outn vcm vcmi ibias phi1 phi1b phi2 phi2b vdda 0 ota
xladder vrefp vrefn {taps} 0 ladder
xfine outp outn {taps} vcm phi2 phi2d phi2db phi2e phi1 clkf {fine} vdda 0 vddd 0 flash_fine

* The summing nodes float in the amplify phase; these noiseless resistors give them a DC point only.
* Each feedback resistor runs from an output to the summing node of its own Cf (outp to sump), so the
* DC loop is negative, as the capacitors' is; crossed, they had railed the outputs. Junction leakage
* through 1 Tohm railed the outputs at 27 C, so the DC gain of this network is kept at 10.
rdcp sump vcmi 1g noisy=0
rdcn sumn vcmi 1g noisy=0
rfbp outp sump 10g noisy=0
rfbn outn sumn 10g noisy=0

* The CMFB node holds only charge, so the .op has no level for it.
* This DC-only 1 GH choke holds it at the level, found by bisection, at which the outputs' common mode
* sits at vcm, where the switched-capacitor CMFB holds it while converting (start-up bench: within
* 1.5 mV). The choke is open at every analysed frequency (0.6 Pohm at 100 kHz).
vhcmfb holdcmfb 0 0
lcmfb  holdcmfb xota.vcmfb 1e9

.control
set low = 0.2
set high = 1.4
repeat 24
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vhcmfb dc = $middle
  op
  let common = (v(outp) + v(outn)) / 2 - v(vcm)
  if common > 0
    set low = "$middle"
  else
    set high = "$middle"
  end
end
print v(kit_ca) v(kit_dw)
let residue_dc = 1000*(v(outp)-v(outn))
let common_dc = 1000*((v(outp)+v(outn))/2-v(vcm))
echo "residue_dc_mv = $&residue_dc"
echo "output_cm_dc_mv = $&common_dc"
noise v(outp,outn) vinp dec 20 {BAND[0]} {BAND[1]}
* the integrated plot is the current one after each noise analysis
echo "amplify_out_uv = $&onoise_total"
setplot const
noise v(tap1,tap31) vinp dec 20 {BAND[0]} {BAND[1]}
echo "ladder_out_uv = $&onoise_total"
.endc
"""


def weigh_deck(env):
    """Summing-node capacitance just after the top plates open, by pushing in a known charge."""
    therm = " ".join(f"t{i}" for i in range(15))
    return bench.front(env, "summing-node capacitance") + static_levels(0.0, 0) + f"""
vphi1 phi1 0 {{vddd}}
vphi1b phi1b 0 0
vphi1e phi1e 0 pwl 0 {{vddd}} 20n {{vddd}} 20.5n 0
vphi1eb phi1eb 0 pwl 0 0 20n 0 20.5n {{vddd}}
vphi2 phi2 0 0
vphi2b phi2b 0 {{vddd}}
vphi2d phi2d 0 0
vphi2db phi2db 0 {{vddd}}
xarray vinp vinn vrefp vrefn vcm vcmi {therm} phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db sump sumn outp outn vdda 0 vddd 0 mdac_array
xota sumn sump outp outn vcm vcmi ibias phi1 phi1b phi2 phi2b vdda 0 ota
ipush 0 sump pulse(0 1u 30n 0.1n 0.1n 10n 1)
ipull sumn 0 pulse(0 1u 30n 0.1n 0.1n 10n 1)
.tran 0.05n 50n
.control
run
let difference = v(sump) - v(sumn)
meas tran before find difference at=29n
meas tran after find difference at=45n
echo "step_v = $&after $&before"
.endc
"""


def main():
    env = bench.environment()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    kt = BOLTZMANN * temperature

    log, cpu = bench.run_ngspice(env, deck(env), "noise")
    values = dict(re.findall(r"(?m)^v\((kit_\w+)\)\s*=\s*([-\d.eE+]+)", log))
    if set(values) != {"kit_ca", "kit_dw"}:
        raise MeasurementError("the deck printed no MIM parameters")
    area_ff, grow_um = float(values["kit_ca"]), float(values["kit_dw"])
    amplify_out = bench.printed(log, "amplify_out_uv")
    common_dc = held_common_mode(bench.printed(log, "output_cm_dc_mv"))
    ladder_out = bench.printed(log, "ladder_out_uv")

    weigh, cpu_weigh = bench.run_ngspice(env, weigh_deck(env), "weigh")
    steps = re.search(r"step_v = ([-\d.eE+]+) ([-\d.eE+]+)", weigh)
    if not steps:
        raise MeasurementError("the summing-node step was not measured")
    step = float(steps[1]) - float(steps[2])
    if step <= 0:
        raise MeasurementError(f"the summing nodes moved by {step:.3g} V for a pushed charge")
    node = 2 * INJECTED / step

    array = subcircuit(env["NETLIST"], "mdac_array")
    sampling = capacitance(mim_area(array, "sump"), area_ff, grow_um) \
        - capacitance(mim_area(array, "sump", feedback_plates(env["NETLIST"])), area_ff, grow_um)
    sampler = capacitance(mim_area(subcircuit(env["NETLIST"], "comparator"), "topp"), area_ff, grow_um)

    terms = {
        "mdac_ktc_uv":     math.sqrt(2 * kt * node) / sampling * 1e6,
        "amplify_uv":      amplify_out / GAIN * 1e6,
        "fine_sampler_uv": math.sqrt(2 * kt / sampler) / GAIN * 1e6,
        "ladder_uv":       ladder_out / GAIN * 1e6,
    }
    print(f"output common mode of the noise operating point {common_dc:+.1f} mV from vcm")
    print(f"summing node {node * 1e15:.1f} fF, sampling {sampling * 1e15:.1f} fF, fine sampler {sampler * 1e15:.1f} fF, "
          f"{temperature - 273.15:.0f} C")
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"input_referred_uv = {math.sqrt(sum(value ** 2 for value in terms.values())):.2f}")
    print(f"cpu_s = {cpu + cpu_weigh:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise_bench: {error}")
