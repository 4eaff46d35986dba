mdac residue: gain, settling and reset across consecutive conversions
* ============================================================================
* mdac.sp   residue gain, settling and reset on consecutive conversions
* ============================================================================
* The MDAC powers up from a 1 us supply ramp with the clock running. Its
* conversions k = 0..6 start at the clk edges of 1600.25 ns and the six that
* follow, the amplify phases 9 to 15, after the start-up bench's settled phase.
*   k  vin (V)     ones  ideal residue  purpose
*   0  -0.49375     0     -0.2          leaves -0.2 V behind for k = 1
*   1  -0.38125     1     +0.2          reset of Cf, gain point
*   2  +0.43125    14     +0.2
*   3  -0.43125     1     -0.2          code falls 14 -> 1 before phi2d, gain point
*   4  -0.43125     1     -0.2          clk held high 200 ns, final value of k = 3
*   5  +0.03875     9     -0.44         coarse code one high, inside the overlap
*   6  +0.06133     8     +0.24         clk held high, settled after k = 5
* The phases come from the clock generator, so the DAC connects at its own
* phi2d, and the residues of k = 3 and k = 6 are read 90 ns after their phi2
* rises. k = 6 is the largest residue of a right coarse decision (0.3 LSB
* below threshold 9) after the largest one of the other sign that the overlap
* allows, the pair that settles farthest. The ideal residues use the
* reference as it arrives at the DAC, since the ladder draws 78 uA through the
* bench's 10 ohm.

.include ../spice/mdac.spice

* ----------------------------------------------------------------------------
* Supplies, reference and bias, ramped from zero over 1 us
* ----------------------------------------------------------------------------
Vramp  ramp 0 pwl(0 0 1u 1)
Bdda   vdda 0 v={vdd}*v(ramp)
Bddd   vddd 0 v={vddd}*v(ramp)
Vssa   vssa 0 0
Vssd   vssd 0 0
Brp    vrefps 0 v=1.05*v(ramp)
Brn    vrefns 0 v=0.55*v(ramp)
Bcm    vcms   0 v=0.80*v(ramp)
Rrp    vrefps vrefp 10
Rrn    vrefns vrefn 10
Rcm    vcms   vcm   10
Bbias  vdda ibias i=10u*v(ramp)

* ----------------------------------------------------------------------------
* Input, 1 ns edges through 50 ohm per side
* ----------------------------------------------------------------------------
Vin    vdiff 0 pwl(0 -0.49375 1602.25n -0.49375 1603.25n -0.38125 1802.25n -0.38125 1803.25n 0.43125
+               2002.25n 0.43125 2003.25n -0.43125 2402.25n -0.43125 2403.25n 0.03875
+               2702.25n 0.03875 2703.25n 0.06133)
Bvinp  vinps 0 v=(0.8+v(vdiff)/2)*v(ramp)
Bvinn  vinns 0 v=(0.8-v(vdiff)/2)*v(ramp)
Rvinp  vinps vinp 50
Rvinn  vinns vinn 50

* ----------------------------------------------------------------------------
* Clock, 0.5 ns edges through 50 ohm, and the phase generator
* ----------------------------------------------------------------------------
Vclk   uclk 0 pwl(0 0 0.5n 1 100n 1 100.5n 0 200n 0 200.5n 1 300n 1 300.5n 0 400n 0 400.5n 1 500n 1 500.5n 0
+               600n 0 600.5n 1 700n 1 700.5n 0 800n 0 800.5n 1 900n 1 900.5n 0 1000n 0 1000.5n 1 1100n 1
+               1100.5n 0 1200n 0 1200.5n 1 1300n 1 1300.5n 0 1400n 0 1400.5n 1 1500n 1 1500.5n 0 1600n 0
+               1600.5n 1 1700n 1 1700.5n 0 1800n 0 1800.5n 1 1900n 1 1900.5n 0 2000n 0 2000.5n 1 2100n 1
+               2100.5n 0 2200n 0 2200.5n 1 2300n 1 2300.5n 0 2400n 0 2400.5n 1 2600n 1 2600.5n 0
+               2700n 0 2700.5n 1 2800n 1 2800.5n 0 2900n 0 2900.5n 1)
Bclk   sclk 0 v=v(vddd)*v(uclk)
Rclk   sclk clk 50
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf vddd vssd clockgen

* ----------------------------------------------------------------------------
* Coarse code: t0 from k = 1 on, the rest in groups, changing 3.5 ns after clk
* ----------------------------------------------------------------------------
Vt0    u0  0 pwl(0 0 1803.75n 0 1804.25n 1)
Vt17   u17 0 pwl(0 0 2003.75n 0 2004.25n 1 2203.75n 1 2204.25n 0 2703.75n 0 2704.25n 1)
Vt8    u8  0 pwl(0 0 2003.75n 0 2004.25n 1 2203.75n 1 2204.25n 0 2703.75n 0 2704.25n 1 2903.75n 1 2904.25n 0)
Vt913  u9  0 pwl(0 0 2003.75n 0 2004.25n 1 2203.75n 1 2204.25n 0)
Bt0    st0  0 v=v(vddd)*v(u0)
Bt17   st17 0 v=v(vddd)*v(u17)
Bt8    st8  0 v=v(vddd)*v(u8)
Bt913  st9  0 v=v(vddd)*v(u9)
Rt0    st0  t0  50
Rt1    st17 t1  50
Rt2    st17 t2  50
Rt3    st17 t3  50
Rt4    st17 t4  50
Rt5    st17 t5  50
Rt6    st17 t6  50
Rt7    st17 t7  50
Rt8    st8  t8  50
Rt9    st9  t9  50
Rt10   st9  t10 50
Rt11   st9  t11 50
Rt12   st9  t12 50
Rt13   st9  t13 50
Rt14   vssd t14 50

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut vinp vinn vrefp vrefn vcm vcm ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db outp outn vdda vssa vddd vssd mdac

.include ../spice/flash_fine.spice

* the fine flash on its own ladder, with the residue wiring of adc_core
Xladder vrefp vrefn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vssa ladder
Xfine outp outn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vcm phi2 phi2d phi2db phi2e phi1 clkf
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdda vssa vddd vssd flash_fine
Cwresp outp vssa 20f
Cwresn outn vssa 20f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.csparam half = 'vddd/2'

* The default reltol of 1e-3 reads the swing's error up to 4 % low, and 1e-4
* costs the bench more than twice its CPU. Rows at the four corners keep the
* default, where the error stays far below the limit; the crossing row of
* sweeps/sweeps.toml sets accurate = 1 for 1e-4.
.param accurate = 0
.csparam tight = 'accurate'

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. make build writes it with
* scripts/body_alters.py from the extracted netlists of the drawn leaves.
* KLU is left off, because it needed more Newton iterations on the OTA and
* MDAC netlist and ran slower than the default solver.
.include ../build/rbody/mdac.inc

.control
if tight > 0
  option noinit reltol=1e-4
end
save v(outp) v(outn) v(vrefp) v(vrefn) v(phi2) v(vcm)
tran 0.2n 3100n 0 1n
let residue = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(vcm)

* step of the thermometer, 14 ones to 1
meas tran phi2_rise when v(phi2) = half rise = 1 td = 2195.25n
let read_at = phi2_rise + 90n
meas tran r0  find residue at = 1700.15n
meas tran r1  find residue at = 1900.15n
meas tran r2  find residue at = 2100.15n
meas tran r3  find residue at = 2300.15n
meas tran r3s find residue at = $&read_at
meas tran r4  find residue at = 2595n
meas tran cm0 find common at = 1700.15n
let vref = v(vrefp) - v(vrefn)
meas tran vr find vref at = 2300.15n

* swing from -0.44 V to +0.24 V
meas tran phi2_swing when v(phi2) = half rise = 1 td = 2895.25n
let swing_at = phi2_swing + 90n
meas tran r5  find residue at = 2800.15n
meas tran r6  find residue at = 3000.15n
meas tran r6s find residue at = $&swing_at
meas tran r6f find residue at = 3095n

let gain = (r1 - r3) / (-0.38125 + 0.43125)
let settling_step_pct = 100 * abs(r3s - r4) / abs(r4)
let settling_swing_pct = 100 * abs(r6s - r6f) / abs(r6f)
let settling_error_pct = max(settling_step_pct, settling_swing_pct)
let e0 = abs(r0 - (8 * -0.49375 + 7.5 * vr))
let e1 = abs(r1 - (8 * -0.38125 + 6.5 * vr))
let e2 = abs(r2 - (8 *  0.43125 - 6.5 * vr))
let e3 = abs(r3 - (8 * -0.43125 + 6.5 * vr))
let e5 = abs(r5 - (8 *  0.03875 - 1.5 * vr))
let e6 = abs(r6 - (8 *  0.06133 - 0.5 * vr))
let residue_error_lsb = max(max(max(e0, e1), max(e2, e3)), max(e5, e6)) / 0.03125
let cm_error_0_mv = 1000 * cm0

echo "residue_0_v = $&r0"
echo "residue_1_v = $&r1"
echo "residue_2_v = $&r2"
echo "residue_3_v = $&r3"
echo "final_3_v = $&r4"
echo "residue_5_v = $&r5"
echo "residue_6_v = $&r6"
echo "final_6_v = $&r6f"
echo "cm_error_0_mv = $&cm_error_0_mv"
echo "gain = $&gain"
echo "settling_step_pct = $&settling_step_pct"
echo "settling_swing_pct = $&settling_swing_pct"
echo "settling_error_pct = $&settling_error_pct"
echo "residue_error_lsb = $&residue_error_lsb"
.endc

.end
