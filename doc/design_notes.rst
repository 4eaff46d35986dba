.. ============================================================================
.. design_notes.rst   design failures, their causes and fixes
.. ============================================================================

=============
Design notes
=============

1. Design failures
==================

Each failure met while the first cut was built is listed once, with its cause and the fix that is now in
the netlist or bench. A failure without a fix is marked open and stands in the pending list.

1.1 Residue amplifier
---------------------

The following failures were met on the OTA and the capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The common-mode reference of the CMFB was 130 mV off.
     - The kit's width bins made a wide mirror device and a narrow one disagree by about 30 %.
     - Every mirror is built from one unit device (nfet 3/3, pfet 3/1) repeated.
   * - DC gain was 64 dB against 66 dB needed.
     - The input pair's low output resistance loaded the folding node.
     - Input cascodes (lvt, 300/1 um, gate at vssa) screen the pair; the gain is now about 73 dB.
   * - The floating bottom plates were kicked before phi2d.
     - Channel charge of wide input switches.
     - The input transmission gates are kept at 1/2 um, trading kick against tracking speed.
   * - The settling time constant was 16 ns even on the 1.4 pF development load.
     - Too little transconductance for the feedback factor.
     - Tail current raised from 320 to 400 uA, input cascodes widened, CMFB capacitors halved.
   * - After the supply ramp the outputs sat at vdda for about ten phases.
     - The small CMFB capacitors could not lift 2.5 pF of sink gates.
     - Start-up followers lift the CMFB node. At ss_cold the outputs still stay high for three phases.
   * - Static common-mode error was -3.7 mV at ss_cold.
     - The CMFB reference did not copy the input device, and its switch gate areas were unequal.
     - A copy of the input device was added to the reference and the switch gate areas balanced.
   * - The ideal residue in the mdac bench was off by the reference drop.
     - The ladder's 78 uA flows through the bench reference's 10 ohm.
     - The bench takes the ideal residue from the measured reference.
   * - Residue settling missed the specification's 0.25 % with the real fine flash (3.42 % at ss_hot).
     - The settling was linear with tau of about 19 ns at ss_hot. Each input device adds 264 fF to its
       summing node, so beta was 0.068, and the fine flash loads each residue line with 2.5 to 2.8 pF.
     - Units of 50 fF (4.82 um square) with their input, top-plate and feedback switches doubled, and a
       tail of 720 uA (72 units, sinks of 40 units). Tau is 11.1 to 11.5 ns at ss_hot, and the error is
       0.082 % at ss_hot and 0.016 % at tt (mdac bench).
   * - The residue swung 0.2 V the wrong way between phi2 and phi2d.
     - Waveforms at ss_hot: when phi1 falls, the floating bottom plates jump by -51 mV on the low-input
       side and +25 mV on the high-input side. Both channel charges grow with the input level, so no n/p
       ratio cancels them, and the OTA amplifies the 31 mV difference once phi2 closes the loop.
     - A half-size dummy n and p device on each bottom plate, gated by the opposite phase, takes the
       channel charge back. The swing at phi2d is now 17 mV at ss_hot and 88 mV at ss_cold.
   * - With the doubled units the tail kept about 0.27 V at ss_cold against a Vdsat of 0.25 V.
     - Cf was reset to vcmi, so the outputs' common mode jumped by 85 mV at phi2.
     - Cf is reset to vcm.
   * - The residue drifted by 0.1 % at ss_cold during the amplify phase.
     - The fine samplers lift the output common mode by about 0.1 V at each phi2, and the OTA's gain
       follows the common mode.
     - The switched CMFB capacitors are four times the sense capacitors (100 fF), so each phase removes
       about 80 % of the error. The drift is 0.03 %. At 200 fF the settling grew to 0.19 % at ss_hot.
   * - The common mode settled only by the 12th amplify phase after power-up.
     - The small switched capacitors took many phases to lift 4 pF of sink gates.
     - Start-up followers of 16/0.5 um and the larger switched capacitors. The start-up bench reads
       settled by phase 8 at ss_cold, ss_hot and ff_cold.
   * - At ff, 1.62 V and 85 C with slow passives (a crossing, outside the four corners) the mdac bench
       read a gain of 7.855 and a settling error of 0.93 %.
     - The OTA's DC gain fell to 59.8 dB. The input cascodes XM3 and XM4 (lvt, gate at ground) are in
       triode there: the loop bench's operating point gives them 0.157 V across against a Vdsat of
       0.268 V, with a threshold of 0.271 V and the fold node at 0.39 V, and gm/gds of only 1.5.
     - The room between the tail node and the fold node (0.41 V there) was less than the pair's and the
       cascodes' Vdsat together (0.45 V), so no cascode gate alone could mend it. vcmi now comes from a
       replica of the tail node (two stacked nlvt diodes, less a pfet at the pair's density), which holds
       the tail node at 1.01 V at ff, 85 C and 1.29 V at ss_cold, and the cascodes' gate from the same
       node less a pfet at about nine times their density, which holds the pair at 0.31 to 0.32 V at every
       corner. The pair went from 240 to 320 um. Loop bench: 69.9 dB at that crossing (59.8 dB before),
       74.3 dB at tt; mdac bench: 7.957 and 0.220 % there (commit 93b0023).
   * - With the largest residue that the overlap allows (0.47 to 0.49 V in the overlap bench) the pfet
       output cascodes XM11 and XM12 were 21.5 mV into triode at ss_hot (row output_saturation).
     - Operating point of the output stage over the amplify phases. The high output settles at 1.04 V,
       which leaves 0.57 V for the pfet source and cascode together. The cascodes had |Vds| 0.173 V
       against |Vdsat| 0.192 V, while the sources XM9 and XM10 kept 89 mV spare. At ss_cold the split was
       the other way round: the sources kept only 24 mV. The cascode gate's diode XMPC (1/4 um at 10 uA)
       runs at about twelve times the sources' density, so the split moved with temperature by about
       120 mV. The common-mode jump at the start of phi2 (up to 140 mV at ss_cold) was not the cause: the
       least margin fell 60 ns into the phase, with the output settled.
     - A replica of the source and cascode at 1.05 V, swept over corners, chose the fix: XM11 and XM12
       from 20 to 60 um, which lowers their Vdsat, and XMPC from l = 4 to 1.5 um, which moves the split
       toward the cascodes. XMVC follows the cascodes' density (20 to 30 um). The overlap bench now keeps
       at least 25.9 mV at every corner on the schematic, and 26.0 mV at ss_cold and 26.6 mV at ss_hot on
       the extracted core; the loop bench's margins and DC gain did not move (84.9 to 89.8 deg, 73.6 to
       75.2 dB).
   * - At ff, 1.62 V, 85 C with slow passives (ff_hot_low) a residue of +0.24 V that followed one of
       -0.44 V (a coarse code one off) settled to 0.252 % at 90 ns against 0.25 % (mdac bench, extracted
       core, reltol 1e-4). The 14-to-1 step read 0.195 % there.
     - Waveforms of the swing: when phi2 rose the residue jumped to -0.127 V, and the DAC connected with
       it at -0.085 V, against +0.026 V in the step case. The loop's time constant was 13.0 ns in both,
       so the loop was as fast as designed. The fine samplers keep their charge through phi1 and met the
       residue lines again at phi2 holding the previous residue, 1.4 pF a side.
     - The fine flash shorts the residue lines from phi2 until phi2d with a series pair of each polarity,
       so that charge cancels between the sides before the DAC connects. The swing settles to 0.217 %
       and the step to 0.188 % at ff_hot_low. Two resets of the samplers' plates in phi1 met the row but
       cost the ramp 15 to 26 % more Newton iterations (section 3.1).

1.2 Comparator and ladder
-------------------------

The following failures were met on the comparator, the ladder and the flashes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The threshold moved by 10 mV with the stored code.
     - SR-latch gates on the StrongARM outputs loaded them according to the stored state.
     - Inverters sit between the StrongARM and the latch.
   * - Switching points were about 3 mV off in the comparator bench.
     - ngspice's default reltol let the floating sampler plates drift.
     - The comparator and taps benches set reltol = 1e-4.
   * - The outer thresholds moved by up to 15 mV at ss_cold.
     - The pair's kick at the strobe returned through unequal reference-switch resistances.
     - The reference pfet is about six times the nfet, and 4.2 fF capacitors from clk lift the plates.
       The outer thresholds are now within 2 mV at every corner.
   * - A decision at 1 mV took 2.2 ns at tt and 4.2 ns at ss_cold.
     - The kick pulled the gates down at the strobe.
     - The same 4.2 fF clk capacitors.
   * - Offset sigma was about 5 mV.
     - A 3 um2 input pair.
     - An 8 um2 pair and longer latch nfets; sigma is now 4.1 to 4.2 mV.
   * - 14 of 30 ss_cold samples failed the decision-time measures.
     - The deck started from the operating point, which left the tail 0.2 V high at the first strobe.
     - The deck starts in evaluation.
   * - The fine tap error was 4.2 mV.
     - Large reference switches (n 2 um, p 14 um) moved channel charge through the taps.
     - The switches are n 1.2 um and p 7 um.
   * - The taps were 5.6 mV off at the coarse strobe and 6.1 mV at the fine strobe.
     - 1 pF of MIM decoupling alone.
     - An lvt nfet gate of 80/5 um (about 3 pF) sits under each tap's MIM.
   * - The fine taps miss the plan's 1 mV at the fine strobe (2.7 to 3.8 mV, open).
     - Tap waveforms at tt: the fine connection lifts the lower taps by about 2.4 mV and pulls the upper
       ones down by up to 4 mV, and the charge must cross the ladder from one half to the other. The
       middle of each half had not moved by the strobe, 4.75 ns later. The strobe's kick then decays
       with about 120 ns.
     - Attempt 2: the fine strobe waits 24 ns (ff_cold) to 36 ns (ss_cold) after phi1, which gives
       1.59 mV at tt and 2.30 mV at ss_hot. The row stays in the pending list.
   * - A 1.6 kohm ladder met the fine tap row (0.16 to 0.40 mV) but moved the ramp's end codes by 2 LSB.
     - Its 309 uA through the bench reference's 10 ohm lowers Vr at the pins by 1.25 %, and every level
       of the conversion is a fraction of Vr. Codes 4 and 16 read 2 and 14 at tt (ramp points bench).
     - The ladder is back at 6.4 kohm.
   * - The MDAC and the coarse flash sample 0.65 ns apart at ss_cold, 4.3 mV on a near-Nyquist sine
       against the plan's 1 mV (open).
     - Tracking bench: the comparator's top-plate gate at vcm barely conducts at ss_cold, so its top
       plates lag by about 0.85 ns of RC while the MDAC's lag by 0.3 ns.
     - None kept. A gate four times wider gave 2.85 mV. The tracking residues of 0.9 to 1.4 mV would
       still exceed the line.
   * - The MDAC's held samples of a near-Nyquist sine show HD3 of -55.9 dBc at ss_cold (open).
     - The input gate spans 1.5 to 16.1 kohm over the input range at ss_cold, so its lag depends on the
       level.
     - None yet. The plan's remedy is bootstrapped input switches.
   * - The ramp at tt read codes 84, 196 and 219 one LSB off, each with d2 one off and a residue within
       0.3 mV of its ideal value (open).
     - Not found yet. A short deck of codes 80, 84, 192, 196, 212 and 219 in the ramp's order (ramp points
       bench, tt) read code 219 as 220. Comparator 20's plates stood +2.6 mV the right way 0.2 ns before
       its strobe, and it fired the wrong way. The comparators that decided right held 4.5 mV or more, and
       code 84 flipped between runs with about 4.5 mV. The fine comparators therefore need 3 to 5 mV at
       their plates in the converter. The later fine strobe and the shared complement drivers are the
       changes of this revision that the comparator bench does not see, because that bench still strobes
       5 ns after its compare phase.
     - None yet. The ramp row holds (1 LSB at tt and ff_cold, 0 LSB at ss_cold and ss_hot), with no
       margin left at tt.
   * - Each comparator made its own three phase complements, 276 devices in the converter.
     - The cell was drawn for a bench of one comparator.
     - One inverter a phase in each flash drives every complement line. Offsets without mismatch are
       unchanged at tt and ss_cold, and the decision time moves by 7 ps. The comparator has 35 devices.
   * - Two fine comparators decided wrong for a residue of -490 mV in the overlap bench at tt.
     - Numerical, not the circuit. The overlap bench ran at ngspice's default reltol of 1e-3, at which
       the floating sampler plates drift (as in the comparator bench before). Comparator 1's plates stood
       15.5 mV the right way before the strobe and it resolved the other way; with a 2 ns step bound the
       wrong decisions moved to ss_hot and ss_cold, and at ss_hot comparator 2 resolved wrong with 14 mV at
       its plates in one conversion and right with 22 mV in the next, on the same residue.
     - The overlap bench holds reltol at 1e-4, as the comparator and taps benches do. Every case is then
       corrected at every corner it ran at (see the run times).
   * - Seed 3 of the mismatch ramp read code 219 as 221, with comparator 21 firing 17.3 mV below its
       threshold.
     - Not found. It is 5.4 times the fine comparators' offset sigma, so mismatch alone does not explain
       it. The seed ran at the default reltol, which moved fine decisions in the nominal ramp (below).
     - Open, in the pending list (mismatch_ramp).
   * - The nominal ramp at tt read codes 84, 196 and 219 one LSB off, with d2 one low or high.
     - Numerical error of the fine decisions at ngspice's default reltol. The whole 64-point ramp at tt
       with reltol 1e-4 (netlists of commit 0cee7f5, 12 start-up conversions, 5,794 CPU s against 2,641)
       read every code right, with d2 = 12, 12 and 19 at those points and residues within 11 uV of the
       default run. Short decks of code 84 alone and of code 80 then 84 also read it right at the default
       reltol, with comparator 12's plates at -4.26 mV before its strobe, where the whole ramp had 2.6 mV.
     - The ramp runs at reltol 3e-4. The whole ramp at tt at 3e-4 (commit 8d33bbb, 8 start-up
       conversions) also read every code right, with d2 = 12 at codes 36, 84, 180 and 196, for 3,808 CPU s
       against 2,518 at the default (1.51 times). Whole ramps at 3e-4 at the other corners (commit 36d0054,
       beside five to seven other simulations) read 0 LSB at ss_cold and ss_hot and 1 LSB at ff_cold, at the
       end codes 1, 4, 251 and 254 as at the default reltol, in 4,483, 4,043 and 4,952 CPU s. The ramp
       points bench then ran the six points of each of those ramps nearest a fine threshold at 3e-4 and at
       1e-4. At all three corners the codes, d1 and d2 were equal, codes 4 and 251 included at ff_cold,
       and the plates nearest their thresholds agreed within 0.07 mV (below).

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - corner
     - points (CPU s at 3e-4 / 1e-4)
     - plate nearest its threshold, mV at 3e-4 / 1e-4
   * - ss_cold
     - 1, 4, 20, 235, 251, 254 (795 / 1,088)
     - -0.711 / -0.746, +0.598 / +0.672, -0.169 / -0.203, +0.231 / +0.206, -0.666 / -0.625,
       +0.749 / +0.754
   * - ss_hot
     - 4, 11, 15, 240, 244, 251 (805 / 1,080)
     - -2.401 / -2.447, -4.199 / -4.198, +4.678 / +4.671, -4.762 / -4.763, +4.220 / +4.207,
       +2.454 / +2.453
   * - ff_cold
     - 4, 15, 16, 239, 240, 251 (939 / 1,213)
     - -0.018 / -0.036, -1.431 / -1.446, +0.259 / +0.258, -0.261 / -0.261, +1.432 / +1.444,
       +0.049 / +0.037

At ff_cold the plates of codes 4 and 251 stood 0.02 and 0.05 mV from their thresholds at both settings,
so those one-LSB end codes are the converter's (reference sag and the fine taps' error), not the solver's.
Seed 3 of the mismatch ramp, which ran at the default reltol, may be the solver's case.

1.3 Clock generator and logic
-----------------------------

The following failures were met on the clock generator and the correction logic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A current-starved phi2d delay varied 28 times from tt to ss_cold.
     - Its diode-stack bias followed the pfet threshold, about 1 V at ss_cold.
     - A weak pull-up into a MIM, which spreads 2.1 times against the comparator's 1.9 times.
   * - The first cut missed three timing rules at ff_cold (phi1e lead 0.24 ns, clkc 2.31 ns, clkf 4.14 ns).
     - Too little delay in the fast corner.
     - Late-clock inverters with L = 0.7 um and longer poly resistors (39 um and 85 um).
   * - Non-overlap was 0.48 ns at ff_cold with light loads.
     - The feedback delay was too short.
     - Four feedback inverters with L = 0.35 um.
   * - Complement skew reached 0.29 ns at ss_cold.
     - The pre-driver was too wide for its input.
     - The two-stage pre-driver was narrowed to 1.5/3.5 um.
   * - Every code read 0 in d_cosim while ngspice printed only a warning.
     - ngspice lowers the case of the d_cosim path.
     - The Icarus image is linked into each run folder under a lower-case name.
   * - Icarus rejected an automatic int with an initializer inside a loop.
     - A limit of the simulator.
     - The assignment moved into the loop body.

1.4 Benches and flow
--------------------

The following failures were in the benches and the simulation set-up.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - On the extracted core the loop bench stopped at ss_cold with a time step too small at vrefp,
       1.6 us into the run, at the phi2 edge.
     - The deck's reference reached the array through 10 ohm with nothing at the pins. With the body
       resistances off on both drawn leaves the DAC edges at that corner then called for a time step the
       solver could not take; with either leaf alone off, or with both left on, the same deck ran.
     - The loop deck decouples the reference at the pins with 1 nF, as the converter benches do. It then
       runs at ss_cold with both leaves' body resistances off (87.1 deg, CM margin 49.2 deg).
   * - The benches named devices inside the OTA and the array (the noise bench's Cf by instance prefix,
       the tracking bench's switch conductances, the rbodymod includes), which extraction renumbers.
     - The extracted netlist is flat and keeps net names only.
     - The noise bench finds Cf by the switch that joins it to the output, the tracking bench probes only
       the schematic comparator's switches, the overlap bench finds the OTA's output stage by its nets in
       the simulated netlist, and make build writes the includes of the decks that hold a drawn leaf from
       the extracted netlists (scripts/body_alters.py --drawn).
   * - A loop bench took 8 minutes.
     - Every alterparam and reset expands the fine flash again (50 to 85 s each).
     - The bench changes its sources with alter, and takes about 90 s.
   * - A measure on v(a,b) failed inside .control.
     - ngspice does not evaluate a node difference there.
     - The difference is formed with let and measured as a vector.
   * - The mdac bench read the swing of +0.24 V after -0.44 V at 0.2425 % at ff_hot_low, below the row,
       where tighter settings read 0.252 %.
     - The settling error is a few tenths of a millivolt, and the default reltol of 1e-3 reads it 4 % low
       (3e-4 read 0.2493 % with a 1 ns step and 0.2512 % with 0.5 ns).
     - The mdac bench's crossing row at ff_hot_low runs at reltol 1e-4 (parameter accurate). Its rows at
       the four corners keep the default: at 1e-4 the bench took more than twice the CPU, and at ff_cold,
       in a CI run with twelve simulations on eight cores, it ended without a result after 66 minutes.
   * - After the fine flash took phi2d and phi2db, the CI run of commit e95df76 failed the converter's
       sign-off; the part of its output on record shows only the make error after the drawn leaves.
     - The overlap bench's script writes its own deck and still gave the fine flash the old port list,
       and ngspice stops on an instance with too few nodes ("Too few parameters for subcircuit type").
     - The script passes phi2d and phi2db. tests/test_benches.py checks the node count of every
       subcircuit instance in the bench decks and in the overlap and noise decks against its ports; it
       fails on the old script. The overlap bench at tt then gave 0 LSB and 61.6 mV of headroom.
   * - The amplify-phase noise at 27 C was twice that at 85 C.
     - The noiseless 1 Tohm resistors that give the floating summing nodes a DC point turned junction
       leakage into volts, and the outputs railed at 27 C.
     - The DC network is 1 Gohm to vcmi and 10 Gohm of feedback, a DC gain of 10. Its feedback resistors
       were still crossed, which the next row mends.
   * - The noise bench's amplify-phase operating point sat 0.13 to 0.55 V off vcm at the outputs, and
       with the OTA's new bias its amplify line at 85 C read 147 uV against 44 uV at 27 C.
     - Two faults of the bench. Its DC feedback resistors ran crossed (outp to sumn), a positive DC loop
       that railed the outputs apart, and the CMFB node, which holds only charge, had no DC level.
     - Each resistor runs from an output to the summing node of its own Cf, and a DC-only 1 GH choke
       holds the CMFB node at the level, found by bisection, that puts the outputs' common mode at vcm
       (as in the loop bench; stated in the deck), and the bench fails if the outputs end more than 5 mV
       from vcm. The outputs sit within 1.1 mV of vcm; amplify line 43.3
       and 47.7 uV, total 146.3 and 161.3 uV at 27 and 85 C (noise bench, tt, commit 93b0023).
   * - The near-Nyquist sine read 2 LSB off at ss_cold (open).
     - Not settled. The errors follow the sign of the input's slope: +2 and -2 LSB at -30 and +30 mV on
       opposite slopes, and the same pattern within 1 LSB at tt. That fits about 1.3 ns between the phi1e
       crossing at half the supply, where the bench reads the input, and the instant at which the
       converter samples it: either a fixed aperture delay, which is no error, or slow tracking.
     - None yet. The tracking bench of the plan, which would tell the two apart, is not built; the sine
       stands in the pending list.
   * - The ramp deck could not find flash_coarse.
     - A command bench reads its parents through ngspice, which does not follow signoff's inlining.
     - adc_core.spice includes its parent files itself.
   * - The transistor ramp ran more than 30 minutes at tt and did not finish.
     - About 2,560 transistors (46 comparators of 41 devices make three quarters) take 12 ms for each Newton
       iteration, and the 1 ns step bound gives about 300 timepoints a cycle with 4 to 5 iterations each.
     - The ramp uses KLU, which halves the analysis time. It is still slower than the plan's 15 minutes,
       see the run times below.
   * - The first CI run did not finish within its 120 minutes.
     - The correction logic and its bridges are XSPICE devices, and with any XSPICE device in the circuit
       ngspice lowers the time-step tolerance trtol from 7 to 1 for the whole circuit. Each cycle then took
       about 640 timepoints, 480 of them within 15 ns of the two clock edges.
     - The ramp deck sets trtol to 3 (``set xtrtol=3``), which needs 0.68 times the Newton iterations, and
       runs as two halves side by side, each from its own power-up, on one thread each.
   * - The first whole run of .ci/run on a fresh clone ended in SIGNOFF FAIL after 72 minutes.
     - Six rows on the clocks and cosim benches erred: their decks never use vdd, because the clock
       generator and the logic run from vddd alone, and signoff wants such a row to say so in its reason.
       Every other item passed or stood in the pending list, and the planted fault was caught.
     - Each of the six rows gives that reason. A sign-off of the spec group on a copy with only the clocks
       and cosim benches then passed all six rows at every corner.
   * - With trtol at 7, and with device bypass, the ramp read codes up to 6 LSB off at tt, ss_cold and
       ss_hot.
     - Numerical error of the transient, not the circuit: on eight ramp points at tt (codes 2 to 134),
       trtol 7 moved codes 58 and 90 by 2 and 3 LSB, bypass moved codes 2 and 38 by 1 LSB, and trtol 3, 2
       and 1 with 1 and 2 ns step bounds, and trtol 7 with reltol 1e-4, all read every code right.
     - The ramp keeps trtol 3 without bypass. The overlap bench, whose comparators decide on the same
       floating plates, holds reltol at 1e-4 as the comparator and taps benches do.
   * - The ramp never used the range overlap. Every residue of codes 2, 6, ..., 254 was one of four
       levels, and the nearest point lay 5.9 mV from a coarse threshold.
     - The points were chosen for an even spread, not for the correction.
     - Thirty points sit at the centres of codes 16k - 1 and 16k, 0.5 LSB from coarse threshold k, and
       the bench records d1 and d2 of every point and prints overlap_uses. At tt the correction acted on
       ten points and every code was right.
   * - The ramp could not see an error below 0.5 LSB.
     - A code-centre ramp reads only whole codes.
     - The bench reads the residue at the fine sampling instant and prints its offset, gain error and
       worst point referred to the input (residue_offset_lsb, residue_gain_error_pct, residue_worst_lsb).
   * - The ramp ran at the default reltol, at which the overlap bench's floating plates had drifted.
     - Not a fault of the ramp. Short decks of the six points beside coarse thresholds 1, 8 and 15 gave
       the codes, latch counts and residues of reltol 1e-4 at tt and ss_hot, with every sampler plate
       within 0.12 mV of the 1e-4 run before its strobe. The overlap bench has no XSPICE device and so
       ran at ngspice's trtol of 7, while the ramp runs at 3, which may explain the difference; this was
       not tested.
     - The ramp keeps the default reltol and chgtol. chgtol = 1e-16 held the plates within 0.013 mV and
       moved no decision, for 1.86 times the CPU.
   * - The new tracking bench tied the CMFB node to an E source through a 1 MH choke.
     - It was written from the first cut's mdac bench, before that bench dropped the servo.
     - The bench starts from a 1 us supply ramp and converts from the 9th phase on, after the start-up
       bench's settled phase. Its operating-point sweep of the switches sees the supplies at full value.
       Aperture skew 5.36 mV and HD3 -58.2 dBc at ss_cold (5.35 mV and -58.4 dBc with the servo).
   * - An ideal source drove the CMFB node through a choke in the mdac and loop benches, and the OTA
       offset was measured in a loop of E sources.
     - A shortcut to a DC point for floating nodes.
     - The mdac and ota_offset benches start from a 1 us supply ramp and measure after the start-up
       bench's settled phase, with the OTA in its real capacitor feedback. The loop bench takes its DC
       point from its own settled transient; the summing nodes and the CMFB node keep DC-only 1 GH
       chokes to that point, which are open at every analysed frequency, and the deck says so.
   * - KLU made the mdac deck slower than the default solver.
     - On 400 ns cuts of the deck at tt, KLU with the body resistances off took 2,063 Newton iterations
       against 1,241 without it for the same 438 time points, and device evaluation is about 80 % of the
       analysis, so the smaller matrix gains nothing.
     - The decks that hold the OTA and the MDAC (mdac, loop, startup, ota_offset) use the default solver.
       Clocks, cosim, comparator and taps use KLU. Every deck but tracking turns the body resistances off
       through its include in benches/rbody, which scripts/body_alters.py writes and a test keeps current.
   * - The tracking bench's figures moved with the body resistances off.
     - Held values moved by at most 26 uV, but the third harmonic of 16 samples at -58 dBc is about 0.5 mV,
       so the HD3 figures moved by 0.33 dB (MDAC) and 0.50 dB (coarse).
     - The tracking bench keeps the kit's body resistances.
   * - The overlap bench with the body resistances off stopped with a time step of 1.25e-21 s, 370 ns into
       the supply ramp at ss_hot, and ran more than twice its former CPU at tt.
     - Not found. No waveform was kept.
     - The overlap bench keeps the kit's body resistances. It drops 8 conversions after power-up in
       place of 12.
   * - Device bypass was tried again on the current netlists for its CPU.
     - On a short ramp deck at tt it saved 1.22 times the CPU but moved the residue's gain error from
       -0.10 % to -2.2 %. ngspice's default is bypass off, which gave the same figures as the run
       without the option.
     - Bypass stays off.

1.5 Layout core
---------------

The OTA and the capacitor array are drawn by layout/ota.py and layout/mdac_array.py with klayout.db. The
failures met while drawing them are listed below. The rule names are those of the kit's KLayout deck and of
Magic's rules.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - psdm and nsdm spacing at the guard rings' corners and between the outer ring and a block ring.
     - The side implants were cut short at the corners, and one block sat 0.335 um from the outer ring.
     - Full-length implants on the ring sides, and the left column moved to x = 1.3 um.
   * - mcon size and spacing errors.
     - Off-grid origins rounded half-way to different 5 nm steps.
     - Offsets are computed and snapped to the grid.
   * - licon.8a on the 0.15 um gates (Magic).
     - The poly head reached only 0.05 um past the contact.
     - 0.08 um on both sides.
   * - LVS opens on the OTA's output and on a CMFB top plate.
     - A trunk crossed its link without a via3, and a spur stayed at its old x after the capacitors moved.
     - The via is drawn, and routes take their positions from the placed blocks.
   * - LVS short between cmref and vcmfb after XM11 and XM12 were widened.
     - A metal-2 cmref route crossed the n side's vcmfb track.
     - cmref runs on metal 2 only above the capacitor plates and drops on metal 3.
   * - Tap enclosure by the n-well (diff/tap.10) and implant gaps (nsdm.1, psdm.1) in the array's slices.
     - Taps ran to the slice edge, and the inset then left gaps between neighbours' implants.
     - Taps are inset 0.2 um, and the implants span the whole slice so that neighbours merge.
   * - capm.8 against via2 at 72 plates (Magic only).
     - Each plate's via2 sat 0.12 um from capm as drawn.
     - The via2 sits on a 0.33 um tab 0.19 um from capm, and the row gaps grew from 1.5 to 1.55 um.
   * - LVS could not match the array while its driver nfets had their bodies on vssd.
     - vssa and vssd both tap the one p-substrate, which the extractor sees as one net.
     - The leaf has one ground for its bodies: the driver nfets' bodies are on vssa in
       spice/mdac_array.spice, their sources stay on vssd, and only vssa taps the substrate.
   * - The summing strap coupled 2.35 fF to Cf's own plates.
     - Magic couples metal 4 over capm to that unit's bottom plate, 1.1 fF a unit with a 1 um strap.
     - A 0.35 um strap, run 0.8 um past the end units: 0.83 fF on each unit, Cf's two included, so the ratio
       holds (cap_ratio bench), but the net coupling to cfp stays at 1.64 fF against the plan's 0.15 fF
       (open, core_net_coupling).
   * - The OTA's inputs carried 31.75 fF of wiring each, twice the schematic's 15 fF.
     - About 640 um of gate edge per input beside the source and drain straps, and the inp and inn tracks
       side by side.
     - Drains strapped on li only, metal 1 on each gate bar only at its contact, the input tracks 1.2 um
       apart, the inputs interleaved in runs of four groups, and the tail node's columns on metal 2: 24.6
       fF each. With the array's 15.5 fF off the plates each summing node carries about 40 fF (open,
       core_wiring).

2. Run times
============

The run times of every bench of this revision are listed below. They come from the whole CI run of commit
cecbc93 on a fresh clone, on this machine's eight cores, with the OTA and the capacitor array simulated
from their extracted layouts and nothing else running. The command benches (ramp, overlap, noise) print
their CPU seconds. For the deck benches ngspice keeps no CPU count, so the table gives each run's wall
time, from its run folder's file times. For the first 60 minutes 12 to 13 simulations shared the eight
cores (each ramp bench runs two ngspice parts), so these wall times are upper bounds on the CPU time.
Mismatch benches give the total of the wall times of their 30 samples and run at tt only. A dash marks a
corner at which the bench does not run.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ramp, CPU s of both parts (reltol 3e-4, two parts, body resistances off)
     - 5337
     - 5475
     - 5096
     - 6152
   * - ramp, Newton iterations of both parts
     - 264,132
     - 273,848
     - 250,676
     - 315,116
   * - ramp, wall minutes of the bench
     - 67.0
     - 68.8
     - 65.3
     - 75.8
   * - overlap, CPU s (reltol 3e-4, kit body resistances)
     - 776
     - 682
     - 709
     - 1033
   * - noise, CPU s (27 C and 85 C)
     - 129, 190
     - \-
     - \-
     - \-
   * - mdac, wall minutes (ff_cold at 1.62 V and 85 C: 12.0)
     - 16.4
     - 15.7
     - 14.4
     - 30.2
   * - loop, wall minutes
     - 6.2
     - 6.8
     - 9.3
     - 16.6
   * - startup, wall minutes
     - 10.5
     - 11.1
     - 10.9
     - 11.3
   * - tracking, wall minutes (kit body resistances)
     - \-
     - 28.2
     - \-
     - \-
   * - comparator, 30 samples, wall minutes
     - 15.7
     - \-
     - \-
     - \-
   * - ota_offset, 30 samples, wall minutes
     - 28.9
     - \-
     - \-
     - \-
   * - taps, wall minutes
     - 1.7
     - 1.9
     - 1.5
     - 2.0
   * - clocks and cosim, wall minutes each
     - 0.8, 0.8
     - 0.6, 0.7
     - 0.8, 0.6
     - 0.6, 0.9

The planted circuit fault reruns the clocks bench at four corners in 38 s, and the layout fault reruns
LVS of the array in 4 s. The drawn leaves' own configurations took 8 and 12 s of DRC, 4 s of LVS and 4 s of
extraction each, the OTA's gain bench 41 s for its four corners and the array's ratio bench 6 s.

The whole CI run took 101.9 minutes of wall time (6,115 s) and 623 CPU minutes (37,193 s of user and 175 s
of system time) on the eight cores, and exited 0. Its longest process was the ff_cold ramp bench, 75.8
minutes, each of whose two ngspice parts used about 51 CPU minutes. The sign-off started the tracking bench
only when a slot came free, 72.1 minutes in, and its 28.2 minutes made the critical path; every other bench
had finished by then. On two cores the same 623 CPU minutes would need more than five hours, so the
sign-off's cost stays above the plan's 240 CPU minutes and stays listed (ramp_run_time).

The CPU seconds of this run are about twice those of the CI run of commit 6cd207f (312 CPU minutes, 54.8
minutes of wall time, ramp 2,629 to 3,266 CPU s a corner, tracking 18.2 minutes), but the simulated work is
nearly the same. The tt ramp took 264,132 Newton iterations over 64,956 time points, 0.6 % more than the
262,591 over 64,523 of a whole tt ramp of commit ce970d7, whose netlists and ramp bench are those of
commit 6cd207f, run here on the day before (5,447 CPU s beside other simulations). The tracking bench,
whose deck and circuit have not changed since commit 6cd207f, ran 28.2 minutes mostly alone against 18.2
minutes among twelve simulations then. CPU seconds on this machine therefore moved by about two times
between those days, and the iteration counts are the figure that compares revisions here. The mdac bench
simulates 3.1 us in place of 2.6 us since it holds the swing of +0.24 V after -0.44 V. Timed under
/usr/bin/time by `signoff sim` on this machine on the day of the CI run, with the netlists and deck of commit
cecbc93, its two runs a corner (the corner and the crossing rows' 1.62 V and 85 C) took 938, 878, 915 and
1,077 CPU s (user and system) at tt, ss_cold, ss_hot and ff_cold, the first three corners side by side
(six simulations on the eight cores) and ff_cold alone. The runs printed the CI run's figures.

The CPU time of the deck benches that hold a drawn leaf, and of the drawn leaves' own benches, was taken
after the CI run by single runs of `signoff sim ... -j 1` on commit 6cd207f under /usr/bin/time (user and
system seconds), two at a time beside the six parts of the mismatch ramp, so with eight to ten
simulations on the eight cores. Each mdac figure covers two runs, the corner and the crossing rows' 1.62 V
and 85 C at that corner. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - bench, CPU s
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - mdac (two runs)
     - 596
     - 557
     - 575
     - 809
   * - loop
     - 182
     - 164
     - 202
     - 310
   * - startup
     - 217
     - 233
     - 214
     - 231
   * - tracking (kit body resistances)
     - \-
     - 1125
     - \-
     - \-
   * - ota_offset, 30 samples
     - 678
     - \-
     - \-
     - \-
   * - ota_gain (the OTA's own configuration)
     - 18
     - 21
     - 19
     - 26
   * - cap_ratio (the array's own configuration)
     - 5
     - 6
     - 6
     - 6
   * - clocks (the circuit fault's bench)
     - 16
     - 17
     - 16
     - 14
   * - noise, 27 C and 85 C together
     - 149
     - \-
     - \-
     - \-

The ota_gain, cap_ratio and clocks figures at the corners not timed with the others, and the noise
figure, come from the same kind of runs on commit 5c8b941, four at a time with nothing else running. A run of
the overlap bench at tt on that commit gave the CI run's figures (59.1 mV of headroom, 99.1 mV of
common-mode excursion) in 387 CPU s. Run alone on this machine on the day of the CI run of commit cecbc93,
the same bench at tt took 578 CPU s on the netlists of commit ce970d7 (59.1 mV) and 522 CPU s with the
residue-line short of commit c1f13a5 (61.6 mV).

3. Crossings
============

Each block's shortest bench ran once without mismatch at two crossings of the supply, temperature and
passive ranges (`make crossings`). The corner ff_hot_low is ff at 1.62 V and 85 C with resistors and
capacitors high, and ss_cold_fastrc is ss at 1.62 V and -40 C with them low. The comparator, taps, clocks
and cosim benches ran on the netlists of commit 0cee7f5; the mdac, loop and startup benches ran again
after the OTA's bias was mended, on those of commit 93b0023 (single `signoff sim` runs of
`sweeps/sweeps.toml`, five at a time beside three ramps). The rows printed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - bench and row
     - ff_hot_low
     - ss_cold_fastrc
   * - mdac: mdac_gain
     - 7.957 (7.855 before the fix)
     - 7.980
   * - mdac: mdac_settling
     - 0.220 % (0.930 % before the fix)
     - 0.004 %
   * - mdac: residue_accuracy
     - 0.036 fine LSB
     - 0.030 fine LSB
   * - loop: ota_phase_margin, cm_phase_margin, DC gain
     - 86.5 deg, 64.0 deg, 69.9 dB
     - 87.8 deg, 50.9 deg, 74.7 dB
   * - startup: cmfb_startup
     - 0.66 mV (settled at phase 8)
     - 0.96 mV
   * - comparator: offset without mismatch, decision time
     - -0.09 mV, 1.08 ns
     - 0.09 mV, 2.79 ns
   * - taps: coarse_tap_error, fine_tap_error
     - 1.29 mV, 1.90 mV (unmet as at the corners)
     - 1.21 mV, 1.17 mV (unmet as at the corners)
   * - taps: wrong coarse and fine decisions
     - 0, 0
     - 0, 0
   * - clocks: phi1e lead, non-overlap, clkc, clkf, tracking (ns)
     - 0.70, 1.08, 4.54, 30.9, 98.9
     - 0.81, 1.50, 3.66, 25.2, 98.3
   * - cosim: logic_in_ngspice
     - 0 errors
     - 0 errors

At ff_hot_low the residue amplifier had lost about 13 dB of DC gain: the loop bench gave 59.8 dB there
against 70.1 to 74.4 dB at the four corners. The loop bench's operating point at ff_hot_low showed the
input cascodes XM3 and XM4, lvt pfets with their gates at ground, with 0.157 V across them against a
Vdsat of 0.268 V, a threshold of 0.271 V and gm/gds of only 1.5, while the input pair had 0.250 V against
0.177 V. A pfet with its gate at ground stays saturated only while its drain is below its threshold
magnitude, which is lowest for ff devices at 85 C. At tt XM3 had 0.308 V against 0.200 V, and at ss_hot
0.250 V against 0.219 V. A trial without XM3 and XM4 gave 60.4 dB at tt, so the cascodes stay.

The tail node sat at 0.80 V at ff_hot_low, because vcmi came from an nlvt diode (0.53 V there) and the lvt
pair's gate-source voltage is only 0.27 V there. That left 0.41 V to the fold node for the pair's and the cascodes'
Vdsat, 0.45 V together, so the cascodes' gate alone could not mend it. The bias now makes vcmi from a
replica of the tail node, two stacked nlvt diodes less a pfet at the pair's density, and the cascodes'
gate from the same node less a pfet at about nine times their density. The table below gives the loop bench's
operating point with the fix (commit 93b0023, the bench's amplify-phase point read out after its run).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot_low
   * - tail node (V)
     - 1.155
     - 1.286
     - 1.138
     - 1.014
   * - tail Vsd against Vdsat (V)
     - 0.645 / 0.282
     - 0.334 / 0.250
     - 0.482 / 0.307
     - 0.606 / 0.301
   * - pair Vsd against Vdsat (V)
     - 0.319 / 0.122
     - 0.315 / 0.088
     - 0.323 / 0.136
     - 0.310 / 0.150
   * - cascode Vsd against Vdsat (V)
     - 0.471 / 0.196
     - 0.659 / 0.149
     - 0.392 / 0.212
     - 0.311 / 0.237
   * - DC gain (dB)
     - 74.3
     - 74.7
     - 73.5
     - 69.9

With the bias mended the settling error at ff_hot_low was 0.253 % against 0.25 %: the loop's unity-gain
frequency is lowest there (11.1 MHz against 14.9 at tt), with devices hot and capacitors high, and the
residue still moved by 0.24 mV in the 8 ns after the read. The pair went from 240 to 320 um, which gave
0.220 %. The mdac bench at ff, 1.62 V and 85 C now stands in the sign-off as the project rows
crossing_mdac_settling and crossing_mdac_gain, at ff_cold with that supply and temperature (the kit's
passives of that corner; the slow passives of the crossing stay in `make crossings`). A single run of
commit c0ff319 gave 0.103 % and 7.959 there, in about 400 CPU s.

With the OTA and the array drawn, the summing nodes carry about 40 fF of wiring each and the outputs 54 to
62 fF, against the schematic's estimates of 15 and 40 fF that the crossing's 2 % of time-constant margin
rested on. The mdac bench therefore ran again at ff_hot_low on the extracted leaves (signoff sim of
sweeps/sweeps.toml, commit d6441ea): 0.198 % and 7.946, against 0.220 % and 7.957 on the schematic, so the
crossing keeps its row. The CI run of commit 6cd207f gave 0.091 % and 7.945 at the sign-off's crossing row
(ff_cold at 1.62 V and 85 C). The loop and startup benches were not run again at the crossings on the
extracted leaves, and the other blocks' benches did not change.

3.1 Residue swing at ff_hot_low
-------------------------------

The mdac bench's settling figure is the worse of two cases: the thermometer's step from 14 ones to 1,
and the largest residue of a right coarse decision, +0.24 V (input 0.3 LSB below threshold 9), right after
the largest one of the other sign that the overlap allows, -0.44 V (input +38.75 mV with a coarse code of
nine ones). At ff_hot_low the swing read 0.252 % against 0.25 % before the fix, and the row
crossing_swing_settling of sweeps/sweeps.toml keeps this case at that crossing. The runs below are single
`signoff sim` runs of the mdac bench at ff_hot_low on the extracted core at reltol 1e-4 with a 1 ns step
(0.5 ns where marked), on this machine's eight cores with up to eight simulations at once.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 40

   * - circuit
     - swing (%)
     - step (%)
     - effect on other rows, and verdict
   * - before the fix (commit 411f6e7's netlists)
     - 0.252
     - 0.195
     - the miss
   * - attempt 1: the fine strobe ends after a wait, and a phi2e pulse then returns the fine samplers'
       comparator-side plates to the bias while their other plates sit on the taps
     - 0.222 (0.5 ns)
     - 0.185
     - coarse tap error 1.16 to 1.81 mV and fine tap error 1.08 to 1.77 mV over the corners (taps bench),
       but the whole tt ramp took 331,590 Newton iterations against 262,591 (26 % more), so it was left out.
       Its first form held the plates at the bias until clk rose, and the StrongARMs' reset then kicked
       the taps through the floating plates: 3.0 mV at the coarse strobe at ff_cold.
   * - attempt 2: the same reset held from a wait after the fine strobe through phi2
     - 0.222
     - 0.185
     - the whole tt ramp took 301,647 iterations (15 % more), so it was left out. It would also have
       needed the fine samplers' top-plate phase to overlap phi1.
   * - attempt 3, kept: the fine flash shorts the residue lines from phi2 until phi2d
     - 0.217
     - 0.188
     - four ramp points at tt took 37,596 iterations against 38,103, and the taps and noise benches at tt
       gave the figures of the commit before

The waveforms of the swing before the fix showed the cause. When phi2 rose, the residue jumped from zero
to -0.127 V within 2 ns, and it still stood at -0.085 V when the DAC connected at phi2d, against +0.026 V
for the step case, while the time constant after phi2d was 13.0 ns in both cases. The fine samplers
sample on phi2e and then keep their charge through phi1, so they met the residue lines at phi2 holding the
previous residue, and 1.4 pF a side pulled the output toward it. With the lines shorted until phi2d, the
residue stands at about -7 mV when the DAC connects. On the schematic (estimated wire loads) the same
short took the swing from 0.195 to 0.171 % and the step from 0.210 to 0.190 % at ff_hot_low.

Each reset of the fine samplers in phi1 met the row, but each added events to every conversion: the
plates' return moves 62 plates and kicks the taps and the bias in the middle of phi1. The ramp's CPU is a
listed miss (ramp_run_time), so both were left out. The short uses the existing phi2 and phi2d edges and
adds four devices.

In the CI run of commit cecbc93, with the short, the whole tt ramp took 264,132 Newton iterations against
262,591 before it (section 2), the swing settled to 0.003 to 0.087 % at the four corners (worst ss_hot)
and to 0.098 % at the sign-off's crossing row. Against the CI run of commit 6cd207f, the loop's phase
margins (83.7 to 87.1 deg) and the worst tap errors (2.26 mV coarse, 2.30 mV fine, listed) were the same,
the power at tt was 1.702 mW against 1.701 mW, and the overlap bench's output headroom 26.1 mV or more
against 26.0 mV.

4. Mismatch ramp
================

The transistor ramp ran with three fixed mismatch seeds at tt (`make mismatch-ramp`) at the ramp's reltol
of 3e-4, each seed as two parts from their own power-up, on commit 6cd207f with the OTA and the capacitor
array simulated from their extracted layouts (eight cores, six parts at once beside two other
simulations). Extraction draws each finger's mismatch on its own, so the seeds' offsets differ from the
schematic's. The figures of each seed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - seed 1
     - seed 2
     - seed 3
   * - worst code error (LSB)
     - 1 (127 read 128)
     - 1 (155 read 156)
     - 1 (127 read 128)
   * - points corrected by the range overlap
     - 11
     - 9
     - 9
   * - residue offset, referred to the input (LSB)
     - 0.173
     - 0.284
     - 0.370
   * - residue gain error (%)
     - -0.330
     - -0.323
     - -0.368
   * - worst residue error, referred to the input (LSB)
     - 0.211
     - 0.317
     - 0.421
   * - transfer gain error against the nominal 0.5 V (%)
     - 0.320
     - 0.319
     - 0.327
   * - power (mW)
     - 1.714
     - 1.763
     - 1.716
   * - CPU seconds, both parts
     - 3217
     - 3261
     - 3219

Every seed converts within 1 LSB, and every point that the overlap corrected converted within 1 LSB, so no
miss is left to explain. The offsets are the OTA's, carried to the input.

Before the layout, the same three seeds ran on the schematic netlists of commit 911a519, also at reltol
3e-4 and as two parts (eight cores, six parts at once beside three to five other simulations). Their
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - seed 1
     - seed 2
     - seed 3
   * - worst code error (LSB)
     - 1 (107 read 108)
     - 1 (4 read 3)
     - 1 (4 read 5)
   * - points corrected by the range overlap
     - 11
     - 9
     - 9
   * - residue offset, referred to the input (LSB)
     - 0.310
     - -0.025
     - 0.970
   * - residue gain error (%)
     - -0.238
     - -0.104
     - -0.229
   * - worst residue error, referred to the input (LSB)
     - 0.343
     - 0.066
     - 1.016
   * - transfer gain error against the nominal 0.5 V (%)
     - 0.327
     - 0.300
     - 0.328
   * - transfer offset (LSB)
     - 0.312
     - -0.026
     - 0.972
   * - power (mW)
     - 1.632
     - 1.634
     - 1.712
   * - CPU seconds, both parts
     - 2060
     - 2097
     - 2049

Every seed converts within 1 LSB, and every point that the overlap corrected converted within 1 LSB. The
offsets are the OTA's, carried to the input at about 1.5 times its input offset. Seed 3 carries 0.97 LSB
(3.8 mV), so most of its codes at centres read one high or one low with the noise-free ramp's exact
centres. The transfer's gain error of 0.30 to 0.33 % is the reference's 0.32 % loss in the bench's 10 ohm
(datasheet, section 7).

The earlier run of these seeds on commit 0cee7f5, at ngspice's default reltol, read code 219 of seed 3 as
221: comparator 21 fired with its residue 17.3 mV below threshold, 5.4 times the fine comparators' offset
sigma. At reltol 3e-4 the same seed reads every code within 1 LSB, so that decision was the floating
sampler plates' drift at the default reltol (section 1.2), not the comparator.

5. Near-Nyquist sine
====================

The whole converter converted 16 samples of a -1 dBFS sine at 7/16 of the sample rate (2.1875 MHz) at
every corner (`make sine`, netlists of commit 0cee7f5, two runs at a time beside other runs). The worst
code error is read against the input at the phi1e crossing, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40 20

   * - corner
     - worst error
     - worst point
     - CPU seconds
   * - tt
     - 1 LSB
     - 421.87 mV, 235 read as 236
     - 1080
   * - ss_cold
     - 1 LSB
     - 197.84 mV, 178 read as 177
     - 1125
   * - ss_hot
     - 1 LSB
     - 197.61 mV, 178 read as 177
     - 1013
   * - ff_cold
     - 1 LSB
     - 421.61 mV, 235 read as 236
     - 1425

Every corner is within 1 LSB, against 2 LSB at ss_cold on the first cut.
