.. ============================================================================
.. datasheet.rst   datasheet of the two-step ADC
.. ============================================================================

=========================================
8-bit 5 MS/s two-step subranging ADC
=========================================

1. Description
==============

The converter is an 8-bit, 5 MS/s two-step subranging ADC in SKY130 for the monitor channel of an
optical-link receiver. It digitizes the received-power and eye-monitor voltages that steer the
equalizer. It runs from 1.62 to 1.98 V over -40 to 85 C, takes a 1 V peak-to-peak differential input, and
takes its clock, reference and bias current from the bench.

A 4-bit coarse flash sets a switched-capacitor MDAC, which subtracts the coarse level and amplifies the
residue by 8. A 5-bit fine flash converts the residue, and the logic joins both codes as
d = 16*d1 + d2 - 8, clipped to 0 to 255. The residue gain is half the nominal 16, so the residue of a
correct coarse decision fills the middle half of the fine range and any coarse error within +-31 mV at the
input is corrected (range overlap, Chapter 2.2 of the doctoral thesis on the characterization and adaptive
digital correction of multi-stage A/D converters).

2. Changes from the bipolar two-step design
===========================================

The architecture follows the classic bipolar two-step converter and keeps its range overlap. Three
blocks were replaced because they do not carry over to a 1.8 V CMOS process.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - bipolar block
     - this design
     - reason
   * - folding magnitude amplifiers and latches
     - StrongARM comparators behind 45 fF samplers
     - A StrongARM draws no static current. The sampler compares (threshold - input) around zero, so the
       comparator threshold does not move with the input common mode, no device turns off at the outer
       thresholds, and no kickback reaches the residue lines at the strobe.
   * - current-steering subtracting DAC and residue amplifier
     - switched-capacitor MDAC on cap_mim_m3_1
     - Capacitor ratios match far better than resistor or current ratios in this process, and one
       capacitor array both samples the input and subtracts the DAC level.
   * - open-loop residue amplifier
     - fully differential folded-cascode OTA in closed loop with switched-capacitor CMFB
     - The gain of 8 is set by Cs/Cf, not by device gm, so it holds over the corners.

3. Block diagram
================

The blocks and their signals are shown below.

::

   vinp/vinn --+--> coarse flash: 15 x (sampler + StrongARM), taps 2i / 32-2i ----- t[14:0] --+
               |                                                                            v
               +--> MDAC: 16 units + Cf per side, folded-cascode OTA, SC CMFB -- residue --> fine flash:
                      ^ vrefp/vrefn/vcm                                     31 x (sampler + StrongARM) -- f[30:0]
   ladder: 32 x res_high_po from vrefp to vrefn, decoupled taps                                    |
   clk --> clock generator: phi1 phi1e phi2 phi2d phi2e, clkc, clkf     correction logic --> code[7:0]

4. Pins
=======

The pins of the IP are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - pin
     - direction
     - description
   * - vinp, vinn
     - in
     - 1 V p-p differential input around vcm
   * - vrefp, vrefn, vcm
     - in
     - bench reference, 1.05 V, 0.55 V and 0.80 V
   * - ibias
     - in
     - 10 uA bias current pushed in by the bench
   * - clk
     - in
     - 5 MHz, 50 % duty
   * - rst_n
     - in
     - logic reset, active low
   * - code[7:0]
     - out
     - output code, one cycle of latency
   * - vdda, vssa, vddd, vssd
     - supply
     - 1.62 to 1.98 V; the digital pair carries the clock generator, latches, drivers and logic

5. Timing
=========

Every phase is derived from clk. The MDAC and the coarse flash sample on the falling edge of phi1e, about
0.9 ns after clk rises at tt. The coarse decision is strobed by clkc, the DAC units connect when phi2d
rises, and the residue is sampled by the fine flash on the falling edge of phi2e after clk falls. The coarse
thermometer is registered on the falling clk edge, and the code register takes it with the fine latches on
the next rising edge, which gives exactly one cycle of latency.

The fine strobe clkf waits about 24 ns (ff_cold) to 36 ns (ss_cold) after phi1 rises, so that the ladder
taps recover from the fine samplers' connection before the fine comparators decide. The fine decision is
latched about 140 ns after clk rises at ss_cold, 60 ns before the code register's edge.

The edges measured by the clocks bench on the first cut, before the fine strobe was delayed, are listed
in the following table (times after the clk edge that starts them, in ns).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - edge
     - tt
     - ss_cold
   * - phi1e falls, sampling instant
     - 0.86
     - 1.07
   * - phi2 rises
     - 2.54
     - 3.47
   * - clkc rises
     - 6.13
     - 9.07
   * - phi2d rises, DAC connects
     - 8.74
     - 14.58
   * - clkf rises, after clk falls
     - 9.71
     - 14.20

6. Power-up
===========

After the supplies reach their level the common-mode feedback needs several clock cycles to settle. The
start-up bench shows the output common mode within 5 mV by the 8th amplify phase at every corner (startup
bench, each corner, schematic). The first 8 conversions after the start of a 1 us supply ramp are
invalid, and the benches of the whole converter drop exactly these 8. The wake-up time from the start of
the supply ramp is therefore 1.6 us at 5 MS/s.

7. Performance
==============

The ramp converts 64 held inputs from one power-up. Thirty of them lie 0.5 LSB from a coarse threshold,
where a small comparator offset makes the range overlap correct the coarse decision, and the rest are
spread over the full scale. The transfer plot below comes from the first cut's ramp at codes 2, 6, ...,
254 (ramp bench, tt, schematic), on which every point converted to its ideal code.

.. image:: ramp_tt.png

The results of every row, with the run that made each, are listed in the table of the README. The
residue path and the reference are characterized by the figures below, from the ramp bench in the whole
CI run of commit 737cb81 on the schematic, at reltol 3e-4.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - points corrected by the range overlap, of 64
     - 10
     - 14
     - 1
     - 10
   * - residue offset, referred to the input (LSB)
     - 0.0000
     - -0.0001
     - 0.0000
     - 0.0000
   * - residue gain error (%)
     - -0.14
     - 0.29
     - -0.19
     - -0.13
   * - worst residue error, referred to the input (LSB)
     - 0.013
     - 0.031
     - 0.016
     - 0.020
   * - reference current from vrefp (uA)
     - 80.8
     - 73.1
     - 70.4
     - 95.1
   * - reference input resistance, Vr over that current (kohm)
     - 6.16
     - 6.82
     - 7.08
     - 5.24
   * - power while converting, bench reference excluded (mW)
     - 1.681
     - 1.401
     - 1.469
     - 1.881

The power row of the specification is stated at tt. The OTA with its bias and CMFB drew 1.525 mW there
(operating point of the OTA alone, before the bias of commit 7eee2f1, which draws 10 uA more from vdda). The reference current flows through the bench reference's source
resistance (10 ohm a pin in the benches), which lowers Vr at the pins. At ff_cold the ladder's low
resistance corner draws 95 uA, and the end codes 1, 4, 251 and 254 read one LSB outward while their
residues are within 0.02 LSB; a run of those points at reltol 1e-4 read the same codes (design notes, section 1.2). The application should drive the reference pins from a source of a few ohms
at most.

8. Noise
========

ngspice has no periodic noise analysis, so the noise of this clocked circuit is an estimate. It is the
root sum of squares of the lines below, from .noise of the amplify phase and of the ladder, plus the
sampled kT/C of the capacitances in the netlist (noise bench, tt, schematic, 50 fF units, CI run of commit 737cb81).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - source, referred to the input
     - 27 C (uV rms)
     - 85 C (uV rms)
   * - MDAC sampled kT/C, summing-node capacitance weighed in the netlist
     - 129.9
     - 143.4
   * - amplify phase (OTA and switches), divided by 8
     - 43.3
     - 47.7
   * - fine sampler kT/C, divided by 8
     - 51.2
     - 56.0
   * - ladder taps, divided by 8
     - 5.8
     - 6.4
   * - total
     - 146.3
     - 161.3

The amplify-phase line is computed at the operating point at which the outputs' common mode sits at vcm
(within 1.1 mV), as the CMFB holds it while converting. The StrongARM's own noise is not yet in the
estimate, and stands in the pending list.

9. Offset and matching
======================

The converter's offset is set by the OTA, whose input offset reaches the converter input multiplied by
about 1.5. The comparators' offsets are absorbed by the range overlap in the coarse flash and divided by
the residue gain in the fine flash. The figures below come from fixed-seed mismatch at tt on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - run
   * - OTA input offset, sigma of 30 samples
     - 1.34 mV
     - ota_offset bench, CI run of commit 737cb81 (input pair of 320 um)
   * - OTA offset at the converter input, estimate (1.5 times)
     - 2.0 mV (0.52 LSB) sigma
     - from the line above
   * - converter offset in three seeds, from the sampled residue
     - 0.99, 1.38, 2.54 mV (0.25, 0.35, 0.65 LSB)
     - mismatch ramp, commit 0cee7f5 (input pair of 240 um, earlier bias)
   * - residue gain error in three seeds
     - -0.28, -0.13, -0.27 %
     - mismatch ramp, commit 0cee7f5
   * - fine comparator offset, sigma of 30 samples, at the comparator input
     - 3.22 mV (0.40 mV at the converter input)
     - comparator bench, CI run of commit 737cb81
   * - outermost fine comparators (j = 1 and 31), sigma
     - 3.45 and 3.18 mV
     - comparator bench, CI run of commit 737cb81
   * - coarse comparator offset, same cell at the converter input
     - about 3.2 mV sigma, within the 31 mV overlap
     - comparator bench, CI run of commit 737cb81

The mismatch ramp converted within 1 LSB in two of its three seeds, and the overlap corrected 10 to 12
points a seed. The third seed read one point 2 LSB off. At code centres an offset above 0.5 LSB moves
codes by one, so the application should take out the converter's offset in its digital path where
absolute accuracy matters.
