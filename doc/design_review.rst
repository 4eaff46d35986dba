.. ============================================================================
.. design_review.rst   review findings of the plan and their coverage
.. ============================================================================

==========================
Design review of the plan
==========================

1. Findings
===========

The plan was reviewed before design by reading and arithmetic. Every finding below is fixed in the
architecture as built, and each names the bench or run that covers it with the result of its last run.
Results name the bench, the corner and whether the netlist was the schematic. A run that still fails is
written down as failing.

The findings, their severity and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - id
     - failing case
     - severity
     - fix as built
     - test or run, result
   * - DR-01
     - Kickback of direct fine comparators moves the residue at the strobe: with 31 gates on 0.5 pF lines,
       code 138 reads 136.
     - serious
     - Every comparator samples its input on 45 fF and compares against the taps after sampling, so no gate
       charge reaches the residue at the strobe.
     - taps bench (both flashes on the real ladder): no wrong decision at every corner; overlap bench (MDAC
       into the 31 fine comparators and the real ladder): 0 LSB at every corner, see case 1 below; ramp bench:
       0 LSB at tt, ss_cold and ss_hot, 1 LSB at ff_cold (met)
   * - DR-02
     - Cf was never reset, so each residue carried 96 % of the previous one.
     - serious
     - In phi1 both plates of Cf go to VCMI and the OTA outputs are shorted.
     - mdac bench, consecutive conversions with no ones then one: residue within 0.18 fine LSB of 8*(Vin - DAC
       level) at every corner (row residue_accuracy met)
   * - DR-03
     - A 10 fF coarse sampler cannot meet its offset line.
     - serious
     - One comparator cell for both flashes with 45 fF per side and an 8 um2 pair.
     - comparator bench, 30 fixed-seed mismatch samples: sigma 4.06 to 4.25 mV over the corners (limit 5); the
       model ramp with coarse thresholds moved by 4 sigma is not built (pending: model)
   * - DR-04
     - Nothing delayed the DAC until the coarse decision.
     - minor
     - phi2d connects the DAC units after the latest coarse decision (2.6 ns after clkc at tt, 5.5 ns at
       ss_cold).
     - mdac bench, thermometer stepping from 14 ones to 1 between conversions, settling taken on that step:
       residue correct, settling misses its row (pending)
   * - DR-05
     - A fine register on the code edge would mix samples.
     - minor
     - The code register takes the falling-edge coarse register and the fine latches directly.
     - Icarus logic bench (consecutive samples across a coarse boundary against exactly one cycle of latency):
       2019 passed, 0 failed; cosim bench in ngspice: no error at every corner
   * - DR-06
     - Mid-rail switches barely conduct at ss_cold.
     - serious
     - Transmission gates of nfet_01v8_lvt and pfet_01v8_lvt for every mid-rail level.
     - ramp bench: 0 LSB at tt, ss_cold and ss_hot and 1 LSB at ff_cold (met), and the sine through the whole
       converter held 1 LSB at tt, ss_hot and ff_cold and missed with 2 LSB at ss_cold; the switch-resistance
       and tracking benches are not built (pending: tracking_bench)
   * - DR-07
     - The common-mode feedback is not settled when the ramp starts converting.
     - serious
     - Sampler front end, start-up followers in the CMFB, and the ramp drops the first 12 conversions after a
       1 us supply ramp.
     - startup bench: common-mode error at the 16th amplify phase 5.4 mV at tt, 0.5 mV at ss_cold, 4.6 mV at
       ss_hot, 8.4 mV at ff_cold (limit 20 mV); within 5 mV from phase 12 at ss_cold and ss_hot, never within
       5 mV at tt and ff_cold because of a static error of 5.4 and 8.4 mV; ramp bench from a supply ramp: 1
       LSB at ff_cold and 0 LSB at ss_hot (met); the ss_cold run was stopped unfinished after 100 minutes
   * - DR-08
     - The OTA offset reaches the residue multiplied by 1/beta and was not budgeted.
     - serious
     - Input pair of 84 um2 (pfet_01v8_lvt, 240/0.35 um).
     - ota_offset bench, 30 samples at tt: sigma 1.72 mV at the OTA input (project row at most 2 mV, met).
       Referred to the converter input this is about 3 mV, so 3 sigma is about 9 mV against the plan's 6 mV
       line, which is missed. The ramp with mismatch is not run (pending: mismatch_ramp)
   * - DR-09
     - The settling budget held only above about 67 deg of phase margin.
     - minor
     - Design target of 70 deg at the slow corners.
     - loop bench: 86.8 to 88.9 deg at every corner (project row at least 70 deg at ss_cold and ss_hot, met);
       mdac settling with the DAC at its real time fails at tt, ss_cold and ss_hot (pending)
   * - DR-10
     - Outer thresholds of a dual-pair comparator compare one-sided at the cold corners.
     - serious
     - With the sampler front end every comparator sees a difference near zero at its threshold.
     - comparator bench at thresholds j = 1, 8, 16, 24, 31: nominal offsets within 2 mV at every corner;
       30-sample sigma at j = 1 and 31 of at most 3.53 and 2.56 mV over the corners
   * - DR-11
     - The ladder's noise line was about four times too low.
     - minor
     - The noise bench prints every line of the budget.
     - noise bench at tt: 204 uV rms at 27 C and 227 uV rms at 85 C (limit 300), each term printed; the
       StrongARM's own noise is not yet in the estimate (pending: comparator_noise)
   * - DR-12
     - The CI target of 45 minutes exceeded the specification's 30.
     - minor
     - Ramp within 15 minutes at the slowest corner, CI within 30 minutes.
     - The ramp takes 55 to 92 CPU minutes a corner, run as two halves side by side (27 to 46 minutes each),
       against the plan's 15 minutes, because the netlist has about 2,560 transistors rather than 1,800 and
       each timepoint needs 4.8 to 6.6 Newton iterations. The whole sign-off holds about 500 CPU minutes; a
       whole .ci/run took 72 minutes on eight cores, against CI's 30-minute aim (unmet, listed as
       ramp_run_time); the run times are in the design notes.

2. Second review
================

A second reading of the plan and the specification raised four cases, none of them simulated at the time.
Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - failing case
     - fix as built
     - test or run, result
   * - 1
     - No transistor run used the range overlap, so a clipping residue path could pass every row.
     - Overlap bench: the MDAC with the fine flash, its thermometer forced one segment low and high for inputs
       29 mV past coarse thresholds 1, 8 and 15 (project row overlap_absorbed, at most 1 LSB).
     - The case did not hold: every forced case was corrected, 0 LSB at every corner (overlap bench, each
       corner, schematic). A first run had shown 2 LSB at tt; that was numerical drift of the floating sampler
       plates at ngspice's default reltol, and the bench now holds reltol at 1e-4 as the comparator bench does
       (design notes, section 1.2).
   * - 2
     - Transistors never saw a large change between samples or a moving input.
     - Sine bench: 16 samples of a -1 dBFS sine at 2.19 MHz through the whole converter, each code held to 1
       LSB of the input at its measured sampling instant (make sine; it has no row in the configuration, and
       the pending key sine_nyquist holds its result).
     - The case held in part: 1 LSB at tt, ss_hot and ff_cold, but 2 LSB at ss_cold (make sine, outside CI
       because it takes 17 to 26 CPU minutes a corner). The errors follow the sign of the input's slope, as
       from about 1.3 ns between the bench's reading instant and the converter's sampling instant; whether
       that is aperture delay or slow tracking needs the tracking bench of plan section 1, which is not built.
       Still open and listed.
   * - 3
     - The common-mode loop loses most of its load in phi1, where its stability was never checked.
     - The loop bench measures the common-mode margin in both phases and reports the lower.
     - The case does not hold for this design: the phi1 margin is 71.7 to 85.1 deg and the phi2 margin 89.6 to
       90.3 deg over the corners.
   * - 4
     - The settling bench had no true final value.
     - The mdac bench takes the final value from a second conversion of the same input and code with phi2 and
       phi2d held high for 300 ns.
     - The case held: with the true final value the residue misses 0.25 % at tt, ss_cold and ss_hot (1.27,
       0.32 and 3.42 %). Still open and listed.

3. Review of the first cut
==========================

The first cut was reviewed against its own runs, and the plan's sections 4 and 5 were revised after it. The
revision itself was read by one reviewer by arithmetic (DR-13 to DR-16). Each case below names the run that
covers it. Runs are single benches at one corner (`signoff sim`) on the schematic, with the netlists of this
revision unless a case says otherwise. "The CI run" is the whole CI run of commit 8e7c96f on a fresh
clone. The run of commit 5d12b44, after the cost work of DR-14, repeated its verdicts. The run of
commit 737cb81, with the ramp at reltol 3e-4 and the OTA's bias mended for the crossings, gave the figures
of the README: the ramp read 0 LSB at tt, ss_cold and ss_hot and 1 LSB at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - id
     - failing case
     - severity
     - fix as built
     - test or run, result
   * - RV-01
     - Residue settling was linear and slow (tau about 19 ns at ss_hot), from 264 fF of input-pair gate on
       each summing node and 2.5 to 2.8 pF of fine-flash load on each residue line.
     - serious
     - Units of 50 fF, tail of 720 uA with sinks of 40 units, CMFB replica at the tail's current density,
       input, top-plate and feedback switches doubled with the units.
     - mdac bench: 0.082 % and gain 7.965 at ss_hot, 0.016 % and 7.978 at tt (rows mdac_settling and
       mdac_gain met there), 0.004 % and 7.982 at ss_cold, 0.019 % and 7.978 at ff_cold (CI run); loop
       bench: 84.7 to 89.9 deg at every corner
   * - RV-02
     - The residue swung 0.22 V the wrong way between phi2 and phi2d.
     - serious
     - Half-size dummy devices on each bottom plate take back the input switches' channel charge when phi1
       falls; the waveforms showed that charge, not the OTA, as the cause.
     - mdac bench waveforms: 17 mV at phi2d at ss_hot, 88 mV at ss_cold
   * - RV-03
     - The whole-converter ramp never used the range overlap.
     - serious
     - Thirty of the 64 points at the centres of codes 16k - 1 and 16k; d1 and d2 of every point recorded;
       overlap_uses printed.
     - ramp bench in the CI run: the overlap acted on 10, 14, 1 and 10 points at tt, ss_cold, ss_hot and
       ff_cold, and every such point was corrected; the worst code error is 1 LSB at tt and ff_cold, from
       other points (design notes); mismatch ramp with three seeds at tt: the overlap acted on 10 to 12
       points a seed, each within 1 LSB, and seed 3 missed with 2 LSB at another point (listed)
   * - RV-04
     - The ramp ran at the default reltol, which had let floating sampler plates drift in the overlap bench.
     - serious
     - The ramp runs at reltol 3e-4, the loosest setting tried that read every code of reltol 1e-4; the
       default reltol read three fine decisions wrong on the whole ramp at tt, and chgtol = 1e-16 cost
       1.9 times the CPU against 1.5.
     - whole ramp at tt at reltol 1e-4 and 3e-4 (commits 0cee7f5 and 8d33bbb): every code right; whole
       ramps at 3e-4 at ss_cold, ss_hot and ff_cold (commit 36d0054): 0, 0 and 1 LSB, the last at the end
       codes as at the default reltol; ramp points bench at 3e-4 and 1e-4 on the six points of each of those
       ramps nearest a fine threshold: the same codes, d1 and d2 at all three corners, with the plates
       nearest their threshold (0.02 to 4.8 mV) within 0.07 mV of each other; CI run of commit 737cb81 at
       3e-4: 0 LSB at tt, ss_cold and ss_hot, 1 LSB at the ff_cold end codes; closed
   * - RV-05
     - The ramp could not see an error below 0.5 LSB.
     - serious
     - The ramp prints the residue path's offset, gain error and worst point referred to the input, and
       the reference's input resistance.
     - ramp bench in the CI run: offset within 0.0003 LSB, gain error -0.32 to +0.29 %, worst 0.040 LSB,
       reference input resistance 5.24 to 7.08 kohm over the corners
   * - RV-06
     - Ideal elements drove an internal node of the OTA in three benches.
     - serious
     - The mdac and ota_offset benches start from a supply ramp with the OTA in its capacitor feedback;
       the loop bench takes its DC point from a settled transient and keeps DC-only chokes to it, stated
       in the deck.
     - mdac and loop benches at every corner and ota_offset at tt (1.49 mV sigma, 30 samples), CI run
   * - RV-07
     - The main job exited 2 on a fresh clone while the model row is not measured.
     - minor
     - The README says what `make ramp` prints and how it exits until the model lands.
     - README
   * - RV-08
     - The near-Nyquist sine read 2 LSB at ss_cold.
     - minor
     - Tracking bench built. It shows the MDAC sampling about 0.95 ns before the phi1e crossing at ss_cold,
       where the sine bench reads the input, so most of the error is the bench's reading instant.
     - tracking bench at ss_cold from a supply ramp (50 fF units): aperture skew 5.36 mV and HD3 -58.2
       dBc, both unmet and listed; sine (make sine) at every corner on commit 0cee7f5: 1 LSB at each
   * - DR-13
     - The MDAC samples later than the coarse flash once its units are doubled.
     - serious
     - The MDAC's input and top-plate switches scale with the units.
     - tracking bench at ss_cold: the coarse sampler, not the MDAC, is the later path (0.81 ns, 5.36 mV with
       50 fF units), because of the comparator's top-plate gate; unmet and listed (aperture_skew)
   * - DR-14
     - The simulation budget was half of what the first cut measured.
     - serious
     - Body resistances off in the ramp (1.24 times) and in every deck but tracking, one power-up (14 %
       less), 8 start-up conversions in place of 12, 264 fewer comparator devices.
     - ramp at ff_cold after the changes: 3,817 CPU s (64 minutes) against 30; the whole sign-off's CPU
       in the design notes, section 2; unmet after three attempts and listed (ramp_run_time)
   * - DR-15
     - Points beside the coarse thresholds rarely reach the correction without mismatch.
     - moderate
     - The mismatch ramp (three fixed seeds at tt) is a make target outside CI.
     - make mismatch-ramp on commit 0cee7f5: the overlap acted on 10 to 12 points a seed, each within 1
       LSB; seed 3 read one other point 2 LSB off (listed, mismatch_ramp)
   * - DR-16
     - The power table was out of date.
     - minor
     - Power budget of 1.7 mW with the OTA at 1.5 mW.
     - ramp bench in the CI run: 1.671 mW at tt (the OTA alone 1.525 mW from a DC run)

4. Review of the corners and of the drawn core
==============================================

The corners of the first cut were reviewed once more, and the plan's section 6 was reviewed for the drawn
core, the model and the logic. The cases below belong to the drawn core and to CI's time. "The CI run" is
the whole run of .ci/run on a fresh clone of commit 6cd207f, on eight cores, with the OTA and the capacitor
array simulated from their extracted layouts (capacitance only) in every bench.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - id
     - failing case
     - severity
     - fix as built
     - test or run, result
   * - RV-09
     - CI's critical path was one ramp process: the run of commit 737cb81 took 95 of CI's 120 minutes, 81
       of them in the ff_cold ramp, and CPU seconds differ between machines by more than two times.
     - serious
     - The ramp runs as two parts side by side, each from its own power-up. The overlap bench runs at the
       ramp's reltol of 3e-4, which gave the codes, d1 and d2 of reltol 1e-4 at every corner with every
       residue within 0.1 mV. The circuit fault sits on the clocks bench and the layout fault on LVS.
     - ramp at tt as two parts (commit 911a519's netlists, schematic): 0 LSB, 1.6805 mW, 10 corrections,
       the figures of the CI run of commit 737cb81, in 1,903 CPU s and 17.2 minutes; CI run: 54.8 minutes of
       wall time and 312 CPU minutes on eight cores, the ff_cold ramp bench the longest at 40.0 minutes with
       each part about 27 CPU minutes, the faults' reruns 21 s (clocks) and 5 s (LVS); every bench's time in
       the design notes, section 2
   * - RV-10
     - The mismatch ramp was stale, and its one miss was unexplained.
     - serious
     - The three seeds ran again at reltol 3e-4, each as two parts.
     - make mismatch-ramp on the schematic netlists of commit 911a519: 1 LSB at worst in every seed,
       residue offsets 0.31, -0.03 and 0.97 LSB; the 2 LSB of seed 3 at the default reltol did not recur,
       so it was the floating plates' drift at that reltol; make mismatch-ramp on commit 6cd207f with the
       extracted leaves: 1 LSB at worst in every seed, offsets 0.17, 0.28 and 0.37 LSB, residue gain errors
       -0.33, -0.32 and -0.37 %, so no code is more than 1 LSB off and none is left to explain
   * - RV-11
     - The converter's gain error came from the reference's loading, and the ramp did not show it.
     - moderate
     - The ramp prints transfer_gain_error_pct, the transfer's gain error against the nominal 0.5 V, and
       reference_error_pct, the reference at the pins against it. The datasheet states the gain error
       against the reference's source resistance. The pins and the ladder are kept: the error is 2 Rs
       over the ladder's 5.2 to 7.1 kohm, a property of the source, while a lower-resistance ladder
       doubles it and a higher one slows the taps that fine_tap_error already misses.
     - ramp bench in the CI run: transfer gain error +0.27 to +0.38 % with the reference at the pins 0.28 to
       0.38 % low over the corners; the 1 LSB of the ff_cold end codes 1 and 254 is this error
   * - RV-12
     - The residue's common mode rang in phi1 and jumped at the start of phi2, against a common-mode
       margin of 49.8 deg.
     - minor
     - The overlap bench, whose residues reach 0.47 to 0.49 V, prints the least |Vds| - |Vdsat| of the
       OTA's output stage over the amplify phases and the largest common-mode excursion, under the row
       output_saturation (at least 0 mV). The row found the pfet cascodes 21.5 mV into triode at ss_hot
       with the output settled, which XM11 and XM12 at 60 um and XMPC at l = 1.5 um mend (design notes,
       section 1.1).
     - overlap bench in the CI run: least headroom 26.0 mV at ss_cold and 26.6 to 59.1 mV at the other corners
       (met), largest common-mode excursion 129.8 mV at ss_cold; loop bench in the CI run: cm_phase_margin
       49.2 deg at ss_cold and 51.1 to 72.2 deg at the others (met)
   * - DR-17
     - A planted fault in a drawn leaf's schematic fails nothing.
     - serious
     - The layout fault lives in the layout script: one Cf unit's via3 pair to the summing strap left out
       (tests/faults/cf_top_plate_open.patch). The circuit fault lives in the clock generator, which stays
       schematic: the early-phase NOR of phi1e takes the late clock
       (tests/faults/early_phase_late_clock.patch).
       The schematic fault of the array is removed.
     - the clocks bench under the circuit fault: phi1e lead 0.033 to 0.080 ns against 0.3 ns at every corner;
       CI run: circuit fault caught by sampling_order at every corner (0.033 to 0.080 ns), layout fault caught
       by LVS of the array (35 MIMs in the layout against 34)
   * - DR-18
     - Coupling from an output to its own summing node adds to Cf.
     - serious
     - Routes are symmetric between the halves, the seam keeps summing nodes and outputs 2 um from the
       leaves' edge, scripts/couplings.py prints the couplings from the extracted netlists and
       tests/test_wiring.py holds them to the budget, and the cap_ratio bench of the array's own
       configuration measures Cs/Cf as the summing node sees it. The net coupling misses its budget (open,
       core_net_coupling): the summing strap couples 0.83 fF to each unit's own plate, Cf's two units
       included, which keeps the ratio but counts as coupling to cfp.
     - couplings of the CI run's extraction: sump 1.745 fF and sumn 1.713 fF against 0.15 fF (listed
       miss); cap_ratio in the CI run: 7.991 to 7.993 over the corners (met), and with 30 fixed-seed mismatch
       samples at tt 7.981 to 8.003 with a sigma of 0.0054 (signoff sim of signoff/mdac_array.toml on commit
       6cd207f); mdac_gain in the CI run: 7.963 to 7.972 (met)
   * - DR-19
     - Benches named devices that the extracted netlist does not keep.
     - moderate
     - Every name inside a drawn leaf is a net or comes from the simulated netlist: the noise bench finds
       Cf by its switch to the output, the overlap bench finds the output stage by its nets, the tracking
       bench probes only the schematic comparator's switches, and make build writes the rbodymod includes
       of the decks that hold a drawn leaf from the extracted netlists.
     - every bench at every corner on the extracted core in the CI run: every row of the converter measured at
       every corner, none voided by a missing name
   * - DR-20
     - mdac_array had two grounds that both tap the substrate.
     - moderate
     - One ground for the leaf's bodies: the driver nfets' bodies are on vssa, their sources on vssd, and
       only vssa taps the substrate.
     - LVS of mdac_array: 512 devices and 37 ports match (signoff run of signoff/mdac_array.toml in the CI
       run)
   * - DR-21
     - The crossing row had about 2 % of time-constant margin before extraction.
     - moderate
     - The drawn core adds about 40 fF on each summing node and 54 to 62 fF on each output, more than the
       schematic's 15 and 40 fF (open, core_wiring), so the rows were run again on the extracted core.
     - crossing rows in the CI run: 0.091 % and 7.945 at ff, 1.62 V, 85 C (met); mdac bench at the slow-
       passives crossing ff_hot_low on the
       extracted core: 0.198 % and 7.946 (0.220 % and 7.957 on the schematic), met, commit d6441ea
   * - DR-25
     - Input-pair dummies in the pair's well would be forward-biased if tied to vdda.
     - minor
     - The pair's dummies have source, drain and gate on cs.
     - LVS of the OTA (65 devices, shorted dummies dropped) and the loop and mdac rows on the extracted OTA in
       the CI run: ota_phase_margin 83.7 to 87.1 deg and the mdac rows met at every corner
   * - DR-26
     - +0.24 V residue after -0.44 V at ff_hot_low settled to 0.252 %; fine samplers returned the previous
       residue.
     - minor
     - The fine flash shorts the residue lines from phi2 to phi2d.
     - crossing_swing_settling of sweeps/sweeps.toml: 0.217 %, met (commit e95df76)
