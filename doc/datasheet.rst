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
     - 1 V p-p differential input around vcm. The conversion that follows an input beyond +-0.5 V can
       be in error by more than 1 LSB, so the application should discard it.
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
rises, and the residue is sampled by the fine flash on the falling edge of phi2e after clk falls. From
phi2 until phi2d the fine flash shorts the residue lines, so that the charge its samplers kept from the
previous residue cancels between the two sides before the DAC connects. The coarse thermometer is
registered on the falling clk edge, and the code register takes it with the fine latches on the next
rising edge, which gives exactly one cycle of latency.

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
CI run of commit cecbc93 at reltol 3e-4, with the OTA and the capacitor array simulated from their
extracted layouts.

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
     - 0
     - 8
   * - residue offset, referred to the input (LSB)
     - -0.004
     - -0.004
     - -0.004
     - -0.006
   * - residue gain error (%)
     - -0.31
     - 0.20
     - -0.33
     - -0.32
   * - worst residue error, referred to the input (LSB)
     - 0.033
     - 0.029
     - 0.035
     - 0.035
   * - transfer gain error against the nominal 0.5 V (%)
     - 0.32
     - 0.28
     - 0.27
     - 0.38
   * - reference at the pins against the nominal 0.5 V (%)
     - -0.32
     - -0.29
     - -0.28
     - -0.38
   * - reference current from vrefp (uA)
     - 81.0
     - 73.3
     - 70.6
     - 95.3
   * - reference input resistance, Vr over that current (kohm)
     - 6.15
     - 6.80
     - 7.06
     - 5.23
   * - power while converting, bench reference excluded (mW)
     - 1.702
     - 1.413
     - 1.485
     - 1.903

The residue settles 90 ns into the amplify phase to 0.003, 0.006, 0.087 and 0.010 % of its final value at
tt, ss_cold, ss_hot and ff_cold, against the specification's 0.25 %, for a residue of +0.24 V right after
one of -0.44 V, the largest swing that the range overlap allows (mdac bench, CI run of commit cecbc93,
extracted OTA and array). The thermometer's step from 14 ones to 1 settles to at most 0.073 % (ss_hot),
and the closed-loop gain is 7.963 to 7.972. At ff, 1.62 V and 85 C the same swing settles to 0.098 % with
the passives of ff_cold (same run) and to 0.217 % with the slow passives of that crossing (mdac bench at
reltol 1e-4, signoff sim of sweeps/sweeps.toml on commit e95df76).

The power row of the specification is stated at tt. The OTA with its bias and CMFB drew 1.525 mW there
(operating point of the OTA alone, before the bias of commit 7eee2f1, which draws 10 uA more from vdda,
and before the output cascodes were widened, which added 0.02 mW to the converter's power). The reference
current flows through the bench reference's source resistance (10 ohm a pin in the benches), which lowers
Vr at the pins. At every corner the reference's loss moves inputs near a code edge one code outward,
most at ff_cold, where the ladder's low resistance corner draws 95 uA: there the end codes 1 and 254 read
0 and 255 in the CI run of commit cecbc93, while their residues are within 0.04 LSB of their ideal against
the pins; on the schematic, runs of such points at reltol 1e-4 read the same codes (design notes, section
1.2). The ramp's inputs sit at code centres, where it reads 0 LSB at tt, ss_cold and ss_hot. The
application should drive the reference pins from a source of a few ohms at most.

The converter is ratiometric to the reference at its pins, and the ladder draws its current through the
source that drives them. With a source resistance Rs on each pin the differential reference at the pins is
Vr x RL / (RL + 2 Rs), where RL is the ladder's resistance seen from the pins (5.2 to 7.1 kohm over the
corners), so the transfer's gain error against the nominal 0.5 V is about 2 Rs / RL. The ramp prints it as
transfer_gain_error_pct. The expected figures for a few source resistances are listed below, from RL of
the ramp bench in the CI run of commit cecbc93 (6.15 kohm at tt, 5.23 kohm at ff_cold); the 10 ohm column
is the benches' own source and is checked by the ramp.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - source resistance a pin
     - 1 ohm
     - 3 ohm
     - 10 ohm
     - 30 ohm
   * - gain error at tt, RL 6.15 kohm (%)
     - +0.03
     - +0.10
     - +0.32
     - +0.97
   * - gain error at ff_cold, RL 5.23 kohm (%)
     - +0.04
     - +0.11
     - +0.38
     - +1.14

In the CI run of commit cecbc93 the ramp printed +0.32 % at tt and +0.38 % at ff_cold, with the reference
at the pins 0.32 and 0.38 % low, as the table expects. A gain error of 0.39 % moves the end codes by half
an LSB, so for a gain error within 0.1 % the reference must be driven from 2.5 ohm or less a pin. The pins
and the ladder are kept as they are: a lower ladder resistance would multiply the error, and a higher one
would slow the taps.

8. Noise
========

ngspice has no periodic noise analysis, so the noise of this clocked circuit is an estimate. It is the
root sum of squares of the lines below, from .noise of the amplify phase and of the ladder, plus the
sampled kT/C of the capacitances in the netlist, with the OTA and the capacitor array extracted (noise
bench, tt, CI run of commit cecbc93). The summing node weighs 1,336 fF at 27 C and 1,364 fF at 85 C in
that netlist.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - source, referred to the input
     - 27 C (uV rms)
     - 85 C (uV rms)
   * - MDAC sampled kT/C, summing-node capacitance weighed in the netlist
     - 133.1
     - 147.0
   * - amplify phase (OTA and switches), divided by 8
     - 42.9
     - 47.2
   * - fine sampler kT/C, divided by 8
     - 51.2
     - 56.0
   * - ladder taps, divided by 8
     - 5.8
     - 6.4
   * - total
     - 149.1
     - 164.3

The amplify-phase line is computed at the operating point at which the outputs' common mode sits at vcm
(within 1.1 mV), as the CMFB holds it while converting. The StrongARM's own noise is not yet in the
estimate, and stands in the pending list.

9. Offset and matching
======================

The converter's offset is set by the OTA, whose input offset reaches the converter input multiplied by
about 1.5. The comparators' offsets are absorbed by the range overlap in the coarse flash and divided by
the residue gain in the fine flash. The figures below come from fixed-seed mismatch at tt, with the OTA
and the capacitor array simulated from their extracted layouts and the comparators from their schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - run
   * - OTA input offset, sigma of 30 samples
     - 1.12 mV
     - ota_offset bench, CI run of commit cecbc93
   * - OTA offset at the converter input, estimate (1.5 times)
     - 1.7 mV (0.43 LSB) sigma
     - from the line above
   * - capacitor ratio Cs/Cf, 30 samples
     - 7.992 mean, sigma 0.0054 (0.07 %)
     - cap_ratio bench, signoff sim on commit 6cd207f
   * - converter offset in three seeds, from the sampled residue
     - 0.68, 1.11, 1.45 mV (0.17, 0.28, 0.37 LSB)
     - mismatch ramp, make mismatch-ramp on commit 6cd207f
   * - residue gain error in three seeds
     - -0.33, -0.32, -0.37 %
     - mismatch ramp, make mismatch-ramp on commit 6cd207f
   * - transfer gain error in three seeds, against the nominal 0.5 V
     - 0.320, 0.319, 0.327 %
     - mismatch ramp, make mismatch-ramp on commit 6cd207f
   * - fine comparator offset, sigma of 30 samples, at the comparator input
     - 3.22 mV (0.40 mV at the converter input)
     - comparator bench, CI run of commit cecbc93
   * - outermost fine comparators (j = 1 and 31), sigma
     - 3.45 and 3.18 mV
     - comparator bench, CI run of commit cecbc93
   * - coarse comparator offset, same cell at the converter input
     - about 3.2 mV sigma, within the 31 mV overlap
     - comparator bench, CI run of commit cecbc93

The mismatch ramp converted within 1 LSB in each of its three seeds, and the overlap corrected 9 to 11
points a seed. Over the seeds the offset spreads from 0.17 to 0.37 LSB and the transfer's gain error from
0.319 to 0.327 %, nearly all of the latter the reference's loss in the bench's 10 ohm source (section 7).
At code centres an offset above 0.5 LSB moves codes by one, so the application should take out the
converter's offset in its digital path where absolute accuracy matters.

10. Layout
==========

The MDAC core is drawn as two abutting leaves by klayout.db scripts: the OTA on the left and the capacitor
array on the right. Both pass the kit's KLayout DRC deck and Magic's full rules with no error and match
their schematics in LVS, and every bench simulates their extracted netlists (capacitance only). The
comparators, the ladder, the clock generator and the parents stay schematic. The drawn leaves are listed
below (signoff run of signoff/ota.toml and signoff/mdac_array.toml in the CI run of commit cecbc93).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - leaf
     - area
     - content
   * - ota
     - 7,718 um2 (87.5 x 88.0 um)
     - input pair common-centroid and interdigitated with dummies on cs, tail and sink arrays
       common-centroid, guard rings, P and N halves mirrored about the axis
   * - mdac_array
     - 9,873 um2 (114.8 x 86.0 um)
     - 36 units in one common-centroid array with Cf inside it and a ring of dummy units, per-unit
       switch and driver slices, one substrate ground (vssa)

The core takes 0.0176 mm2 against the plan's 0.02 mm2. The summing nodes carry about 40 fF of wiring each,
off the unit plates, and the outputs 54 to 62 fF, more than the schematic's estimates of 15 and 40 fF, and
each summing node couples about 1.7 fF to its own output side, nearly all of it the strap over Cf's own
units, which every sampling unit matches so that the ratio holds. These stand in the pending list.

.. image:: ota_layout.png

.. image:: mdac_array_layout.png

