<!-- ======================================================================== -->
<!-- README.md   two-step ADC IP                                              -->
<!-- ======================================================================== -->

# 8-bit 5 MS/s two-step subranging ADC in SKY130

This IP is an 8-bit, 5 MS/s two-step subranging ADC for the monitor channel of an optical-link receiver.
It digitizes the received-power and eye-monitor voltages that steer the equalizer, runs from 1.62 to
1.98 V over -40 to 85 C, and takes a 1 V peak-to-peak differential input. A 4-bit coarse flash drives a
switched-capacitor MDAC with a residue gain of 8, half the nominal 16, and a 5-bit fine flash converts the
residue. The logic joins the codes as d = 16*d1 + d2 - 8, clipped to 0 to 255, so a coarse error within
+-31 mV at the input is corrected (range overlap). Every analog block is hand-written SPICE on the SKY130
PDK, the MDAC core (the OTA and the capacitor array) is drawn by klayout.db scripts and simulated from its
extracted layout, and the correction logic is SystemVerilog that runs inside ngspice through d_cosim.

```
 vinp/vinn --+--> coarse flash: 15 x (sampler + StrongARM) ------------- t[14:0] --+
             |                                                                    v
             +--> MDAC: 16 units + Cf per side, folded-cascode OTA, SC CMFB -- residue --> fine flash:
                    ^ vrefp/vrefn/vcm                          31 x (sampler + StrongARM) -- f[30:0]
 ladder: 32 x res_high_po, decoupled taps                                                 |
 clk --> clock generator: phi1 phi1e phi2 phi2d phi2e, clkc, clkf     correction logic --> code[7:0]
```

## Results

The table gives the worst figure of each row over the four corners (tt; ss_cold and ss_hot at 1.62 V,
-40 C and 85 C; ff_cold at 1.98 V, -40 C) with its margin to the limit. The OTA and the capacitor array
are simulated from their extracted layouts (capacitance only) in every bench, and the comparators, the
ladder and the clock generator from their SPICE netlists with junction areas and estimated wire loads.
Every figure was printed by the whole CI run of `make test` on a fresh clone of commit cecbc93 (run `ci`,
with the corner of the worst figure), unless the run column names another. Only `SIGNOFF PASS` is signed
off; that run ended in `SIGNOFF OPEN` for the converter and `SIGNOFF PASS` for both drawn leaves.

| row | limit | worst figure | margin | status | run |
|---|---|---|---|---|---|
| ramp_typical: 64-point ramp, worst code error | at most 1 LSB | 0 LSB at the code centres | 1 LSB | met | ci, tt |
| ramp: the same at every corner | at most 1 LSB | 1 LSB | 0 | met (0 LSB at the code centres at tt, ss_cold and ss_hot) | ci, ff_cold (end code 1 read 0) |
| power while converting, bench reference excluded | at most 2 mW | 1.702 mW | 0.298 mW | met | ci, tt |
| model_agreement | at most 1 LSB | not built | | pending | the real-number model does not exist yet |
| mdac_gain: closed-loop residue gain, extracted MDAC | 7.92 to 8.08 | 7.963 | 0.043 | met | ci, ff_cold |
| mdac_settling: error 90 ns into the amplify phase, extracted MDAC, +0.24 V residue after -0.44 V | at most 0.25 % | 0.087 % | 0.163 % | met | ci, ss_hot |
| ota_phase_margin: differential loop, extracted OTA | at least 60 deg | 83.7 deg | 23.7 deg | met | ci, ff_cold |
| cm_phase_margin: common-mode loop, lower of both phases | at least 45 deg | 49.2 deg | 4.2 deg | met | ci, ss_cold |
| cmfb_startup: CM error at the 16th amplify phase | at most 20 mV | 2.49 mV | 17.5 mV | met | ci, ff_cold |
| fine_offset_sigma: 30 mismatch samples | at most 5 mV | 3.22 mV | 1.78 mV | met | ci, tt |
| noise: input-referred estimate, kT/C of the extracted capacitances | at most 300 uV rms | 164.3 uV rms | 135.7 uV | met | ci, tt at 85 C |
| sndr, sfdr (stretch): model | 46 dB, 60 dB | not built | | pending | the real-number model does not exist yet |
| logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | 0, 0, 0, 0 ns, 0 ns | not built | | pending | the model bench and the flow script do not exist yet |

The drawn leaves have a configuration each, whose rows are listed below.

| row | limit | worst figure | margin | status | run |
|---|---|---|---|---|---|
| ota: DRC (KLayout deck and Magic's full rules), LVS | 0 errors, match | 0, match (65 devices, 13 ports) | | met | ci |
| ota_dc_gain: open-loop DC gain, CMFB clocked then held | at least 66 dB | 73.7 dB | 7.7 dB | met | ci, ss_hot |
| mdac_array: DRC, LVS | 0 errors, match | 0, match (512 devices, 37 ports) | | met | ci |
| cap_ratio: Cs/Cf seen from the summing node | 7.936 to 8.064 | 7.991 | 0.055 | met | ci, ff_cold |
| layout fault: one Cf unit's top plate off its summing node | caught | caught by LVS | | met | ci |

The project's own rows, from the reviews of the plan, of the first cut and of the drawn core, and the runs
kept outside CI are listed below in the same way.

| row | limit | worst figure | margin | status | run |
|---|---|---|---|---|---|
| residue_accuracy: residue error in fine steps | at most 0.5 | 0.061 | 0.439 | met | ci, ss_hot |
| overlap_absorbed: coarse decision one segment off | at most 1 LSB | 0 LSB | 1 LSB | met | ci, every corner |
| output_saturation: OTA output stage with residues of 0.47 to 0.49 V | at least 0 mV | 26.1 mV | 26.1 mV | met | ci, ss_cold |
| crossing_mdac_settling, crossing_mdac_gain: ff, 1.62 V, 85 C, +0.24 V residue after -0.44 V | at most 0.25 %; 7.92 to 8.08 | 0.098 %; 7.945 | 0.152 %; 0.025 | met | ci, ff_cold at 1.62 V and 85 C |
| ota_phase_margin_design | at least 70 deg at the slow corners | 85.7 deg | 15.7 deg | met | ci, ss_hot |
| ota_offset_sigma: OTA input, 30 samples, extracted | at most 2 mV | 1.12 mV | 0.88 mV | met | ci, tt |
| comparator offset sigma at j = 1 and j = 31 | at most 5 mV | 3.45 mV (j = 1) | 1.55 mV | met | ci, tt |
| coarse_tap_error at the coarse strobe | at most 3 mV | 2.26 mV | 0.74 mV | met | ci, ss_cold |
| fine_tap_error at the fine strobe | at most 1 mV | 2.30 mV | -1.30 mV | unmet, attempt 2 of 3 | ci, ss_hot |
| coarse and fine decisions with the real ladder | 0 wrong | 0 | 0 | met | ci, every corner |
| aperture_skew: MDAC against coarse sampler | at most 1 mV | 3.76 mV | -2.76 mV | unmet, attempt 1 of 3 | ci, ss_cold |
| tracking_hd3: MDAC held samples | at most -60 dBc | -55.9 dBc | -4.1 dB | unmet, attempt 1 of 3 | ci, ss_cold |
| clock rules: phi1e lead, non-overlap, clkc, clkf, tracking | 0.3, 0.5, 2.5, 5, 95 ns | 0.39, 0.73, 2.77, 24.2, 98.3 ns | 0.09 ns least | met | ci, ff_cold (ss_cold for tracking) |
| logic_in_ngspice: RTL in d_cosim, code errors | 0 | 0 | 0 | met | ci, every corner |
| circuit fault: phi1e's early NOR on the late clock | caught | caught by sampling_order, 0.033 to 0.080 ns | | met | ci, every corner |
| core net coupling: summing node to its own output side | at most 0.15 fF | 1.745 fF | -1.595 fF | unmet, listed (the ratio holds) | ci, make couplings |
| core wiring: summing nodes off the plates; outputs | at most 15 fF; 40 fF | 40.0 fF; 61.7 fF | -25.0 fF; -21.7 fF | unmet, listed | ci, make couplings |
| crossing_swing_settling, with the gain: ff, 1.62 V, 85 C, slow passives, +0.24 V residue after -0.44 V | at most 0.25 %; 7.92 to 8.08 | 0.217 %; 7.947 | 0.033 %; 0.027 | met | mdac bench of sweeps/sweeps.toml at ff_hot_low and reltol 1e-4, extracted, commit e95df76 |
| near-Nyquist sine, 16 samples | at most 1 LSB | 1 LSB | 0 | met at every corner | make sine on commit 0cee7f5 (schematic), default reltol |
| mismatch ramp, three fixed seeds at tt, extracted core | at most 1 LSB | 1 LSB | 0 | met in every seed | make mismatch-ramp on commit 6cd207f |
| simulation cost of the whole sign-off | at most 240 CPU minutes, ramp 30 a corner | 623 CPU minutes, ramp 103 at ff_cold | -383 | unmet after three attempts, listed | ci, design notes section 2 |

The ramp also prints the residue path's analog error referred to the input and the transfer's gain error
against the nominal 0.5 V reference. Over the four corners of the CI run the residue's gain error is within
-0.33 to +0.20 % and its worst point 0.035 LSB, and the transfer's gain error is +0.27 to +0.38 %, which is
the reference's loss in the bench's 10 ohm source (0.28 to 0.38 % at the pins). The overlap corrected 10,
14, 0 and 8 of the 64 points at tt, ss_cold, ss_hot and ff_cold. The ramp runs at reltol 3e-4, which gave
the codes of 1e-4 on the most marginal points at every corner (design notes, section 1.2). The drawn core
takes 0.0176 mm2 (OTA 7,718 um2, array 9,873 um2) against the plan's 0.02 mm2. Every item that failed
stands in `signoff/pending`, with its reason.

## Set-up and use

The project needs the machine's EDA tools on PATH: `signoff` (the sign-off command), ngspice 45 with
XSPICE and the Icarus d_cosim link, Icarus Verilog, Yosys with read_slang, KLayout and Magic with Netgen
(which signoff runs for DRC, LVS and extraction), and the SKY130 PDK under `$PDK_ROOT`. The layout scripts
import the klayout Python module, which `requirements.txt` names. The signoff command is a tool that the project needs, not part of it. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

On a fresh machine two commands do all the set-up. The first runs the main job, the converter's ramp at
the typical corner:

```
make ramp
```

It prints the ramp's figures (max_error_lsb, power_mw, overlap_uses, the residue path's offset, gain
error and worst point, and the transfer's gain error and offset against the nominal 0.5 V reference) and
one line a row. It runs as two parts side by side, each from its own power-up. Until the real-number model lands, the row model_agreement has
no figure, so `make ramp` reports it as not measured and exits with status 2 even when every other row of
the ramp is met.

The second runs the tests, the Python tests and the whole sign-off of every configuration in `signoff/`:

```
make test
```

Both build first: the Icarus image of the logic, the GDS of the two drawn leaves (`make layout`, which
writes build/layout only), their extracted netlists (`signoff extract`), and the rbodymod includes of the
decks that hold them, whose device names come from those netlists. `make couplings` prints the summing
nodes' couplings and wiring from the extracted netlists. `make sim BENCH=mdac CORNER=ss_cold` runs one bench at
one corner. The longer runs are kept out of CI for their run time, and their results are recorded in the
design notes, failures too:

| target | what it runs |
|---|---|
| `make sine CORNER=ss_hot` | 16 samples of a -1 dBFS near-Nyquist sine through the whole converter |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges (`sweeps/sweeps.toml`) |
| `make mismatch-ramp` | the transistor ramp with three fixed mismatch seeds at tt |
| `make ramp-points NAME=... POINTS=...` | short decks of chosen ramp points, to compare simulator settings |
| `make overlap-options NAME=... OVERLAP_OPTIONS=...` | the overlap bench with other solver options, to compare settings |

`make plots` redraws the datasheet's ramp plot from the last `make ramp` (it needs matplotlib). `.ci/run`
installs the Python packages of `requirements.txt` and runs `make test`. The CPU time of every bench and the wall time of the whole CI run are recorded in the
design notes, section 2.

## Layout of the repository

The files are arranged as in the following table.

| folder | content |
|---|---|
| `spice/` | one subcircuit a file: leaves (comparator, ladder, ota, mdac_array, clockgen) and parents (mdac, flash_coarse, flash_fine, adc_core) |
| `layout/` | klayout.db scripts of the drawn leaves (ota, mdac_array) and the picture script |
| `benches/` | ngspice decks of the block benches |
| `scripts/` | command benches of the whole converter and the noise estimate |
| `twostep/` | measurement code (ideal transfer, code error, residue and transfer figures, waveform reading, netlist walks, wiring of extracted leaves) |
| `rtl/` | correction logic |
| `signoff/` | sign-off configurations (the converter, and each drawn leaf of kind analog), the locked limits and the pending list |
| `tests/` | Python tests, the logic testbench and planted faults |
| `doc/` | datasheet, design review and design notes |
