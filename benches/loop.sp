loop: differential and common-mode loop gain of the residue amplifier
* ============================================================================
* loop.sp   differential and CMFB loop margins of the MDAC
* ============================================================================
* Differential loop: a series voltage and a shunt current injection at the
* OTA inputs, combined as in the general feedback theorem (exact with loading).
* CMFB loop: T = Zdead / Zclosed - 1 at the output common mode, where the dead
* loop has the CMFB node held by 1 F. The sink gates load that node with about
* 4 pF against 0.2 pF of sense capacitance, so holding it barely changes the
* passive load.
*
* The operating point comes from a clocked transient. The summing nodes and the
* CMFB node hold only charge, so the .ac needs a DC path for them: each is tied
* through a 1 GH choke to a source set from the settled transient (summing
* nodes) or to the value that reproduces its settled output common mode (CMFB
* node). The chokes are open at every analysed frequency and carry under 2 fA
* in the transient.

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
* The reference is decoupled at the pins, as in the converter benches.
* Without it the extracted array's DAC edges stopped the transient at
* ss_cold with a time step too small at vrefp.
Crp    vrefp  0     1n
Crn    vrefn  0     1n
Ccm    vcm    0     1n
Bbias  vdda ibias i=10u*v(ramp)
Rvinp  vcm vinp 50
Rvinn  vcm vinn 50

* ----------------------------------------------------------------------------
* Phases, 0.5 ns edges through 50 ohm; static levels for the .ac
* ----------------------------------------------------------------------------
* The fine comparators are held in reset (clkf low), because their decisions
* play no part in the operating point.
Vphi1e u1e 0 pulse(1 0 0.05n 0.5n 0.5n 100.7n 200n)
Vphi1  u1  0 pulse(1 0 0.55n 0.5n 0.5n 100.2n 200n)
Vphi2  u2  0 pulse(0 1 1.25n 0.5n 0.5n 99.05n 200n)
Vphi2d u2d 0 pulse(0 1 5.25n 0.5n 0.5n 95.05n 200n)
Vphi2e u2e 0 pulse(0 1 1.25n 0.5n 0.5n 98.55n 200n)
Bphi1e  s1e  0 v=v(vddd)*v(u1e)
Bphi1eb s1eb 0 v=v(vddd)*(1-v(u1e))
Bphi1   s1   0 v=v(vddd)*v(u1)
Bphi1b  s1b  0 v=v(vddd)*(1-v(u1))
Bphi2   s2   0 v=v(vddd)*v(u2)
Bphi2b  s2b  0 v=v(vddd)*(1-v(u2))
Bphi2d  s2d  0 v=v(vddd)*v(u2d)
Bphi2db s2db 0 v=v(vddd)*(1-v(u2d))
Bphi2e  s2e  0 v=v(vddd)*v(u2e)
Rphi1e  s1e  phi1e  50
Rphi1eb s1eb phi1eb 50
Rphi1   s1   phi1   50
Rphi1b  s1b  phi1b  50
Rphi2   s2   phi2   50
Rphi2b  s2b  phi2b  50
Rphi2d  s2d  phi2d  50
Rphi2db s2db phi2db 50
Rphi2e  s2e  phi2e  50
Vclkf   clkf   0 0

* mid-scale code, 8 ones
Rt0  vddd t0 50
Rt1  vddd t1 50
Rt2  vddd t2 50
Rt3  vddd t3 50
Rt4  vddd t4 50
Rt5  vddd t5 50
Rt6  vddd t6 50
Rt7  vddd t7 50
Rt8  vssd t8 50
Rt9  vssd t9 50
Rt10 vssd t10 50
Rt11 vssd t11 50
Rt12 vssd t12 50
Rt13 vssd t13 50
Rt14 vssd t14 50

* ----------------------------------------------------------------------------
* MDAC with the loop opened between array and OTA
* ----------------------------------------------------------------------------
Xarray vinp vinn vrefp vrefn vcm vcmi
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db sump sumn outp outn vdda vssa vddd vssd mdac_array
Xota   gn gp outp outn vcm vcmi ibias phi1 phi1b phi2 phi2b vdda vssa ota

* wire loads as in the mdac parent
Cwsump  sump  vssa 15f
Cwsumn  sumn  vssa 15f
Cwoutp  outp  vssa 40f
Cwoutn  outn  vssa 40f
Cwvcmi  vcmi  vssa 30f

.include ../spice/flash_fine.spice

* the fine flash on its own ladder, with the residue wiring of adc_core; it
* tracks the residue in phi2 and holds its taps in phi1
Xladder vrefp vrefn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vssa ladder
Xfine outp outn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vcm phi2 phi2d phi2db phi2e phi1 clkf
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdda vssa vddd vssd flash_fine
Cwresp outp vssa 20f
Cwresn outn vssa 20f

* injection at the break
Vinjp  sump gp dc 0 ac 0
Vinjn  sumn gn dc 0 ac 0
Iinjp  0 gp dc 0 ac 0
Iinjn  0 gn dc 0 ac 0
Icmp   0 outp dc 0 ac 0
Icmn   0 outn dc 0 ac 0

* DC paths of the charge-held nodes, set after the transient
Vhsum  holdsum  0 0
Lsump  sump holdsum 1e9
Lsumn  sumn holdsum 1e9
Vhcmfb holdbase 0 0
Vtrim  holdcmfb holdbase 0
Lcmfb  holdcmfb xota.vcmfb 1e9
Chold  xota.vcmfb 0 1e-18

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. make build writes it with
* scripts/body_alters.py from the extracted netlists of the drawn leaves.
* KLU is left off, because it needed more Newton iterations on the OTA and
* MDAC netlist and ran slower than the default solver.
.include ../build/rbody/loop.inc

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
.control
save v(outp) v(outn) v(sump) v(sumn) v(gp) v(gn) v(xota.vcmfb) i(vinjp) i(vinjn)
* Settled transient to the end of phase 9; the start-up bench is within 5 mV
* of its final common mode from phase 8 on at every corner.
tran 1n 1700n 0 2n
meas tran cm_amplify find v(outp) at=1699n
meas tran cm_amplifyn find v(outn) at=1699n
meas tran sum_amplify find v(sump) at=1699n
meas tran sum_amplifyn find v(sumn) at=1699n
meas tran cm_reset find v(outp) at=1599n
meas tran cm_resetn find v(outn) at=1599n
meas tran sum_reset find v(sump) at=1599n
meas tran sum_resetn find v(sumn) at=1599n
meas tran cmfb_amplify find v(xota.vcmfb) at=1699n
meas tran cmfb_reset find v(xota.vcmfb) at=1599n
let target = (cm_amplify + cm_amplifyn) / 2
let sum_level = (sum_amplify + sum_amplifyn) / 2
set target = "$&target"
set sum_level = "$&sum_level"
let target = (cm_reset + cm_resetn) / 2
let sum_level = (sum_reset + sum_resetn) / 2
set target_reset = "$&target"
set sum_level_reset = "$&sum_level"
set cmfb_amplify = "$&cmfb_amplify"
set cmfb_reset = "$&cmfb_reset"

* static amplify phase
alter vramp dc = 1
alter vphi1e dc = 0
alter vphi1 dc = 0
alter vphi2 dc = 1
alter vphi2d dc = 1
alter vphi2e dc = 1
alter vhsum dc = $sum_level

* CMFB hold: bisection for the settled output common mode
alter vhcmfb dc = $cmfb_amplify
set low = -0.05
set high = 0.05
repeat 26
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vtrim dc = $middle
  op
  let common = (v(outp) + v(outn)) / 2
  if common > $target
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let common_mv = 1000 * ((v(outp) + v(outn)) / 2 - $target)
echo "amplify_dc_cm_error_mv = $&common_mv"

* differential, voltage injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 20 1k 3g
set voltage_plot = $curplot
let vx = v(gp) - v(gn)
let vy = v(sump) - v(sumn)
let tv = -vy / vx
let gain = (v(outp) - v(outn)) / vx

* differential, current injection
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 20 1k 3g
let id = i(vinjp) - i(vinjn)
let ti = -id / (1 + id)
let tdiff = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let tdb = db(tdiff)
let tph = 180 / pi * cph(tdiff)
let gdb = db({$voltage_plot}.gain)
meas ac unity_hz when tdb = 0 fall = 1
meas ac phase_at find tph at = unity_hz
meas ac dc_gain_db find gdb at = 1k
meas ac loop_gain_db find tdb at = 1k
let phase_margin_deg = 180 + phase_at
let unity_mhz = unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "loop_gain_db = $&loop_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* common mode in phi2, closed and dead
alter iinjp ac = 0
alter iinjn ac = 0
alter icmp ac = 1
alter icmn ac = 1
ac dec 20 1k 3g
set closed_plot = $curplot
let zcl = (v(outp) + v(outn)) / 2
alter chold c = 1
ac dec 20 1k 3g
let zdead = (v(outp) + v(outn)) / 2
let tcm = zdead / {$closed_plot}.zcl - 1
let cdb = db(tcm)
let cph = 180 / pi * cph(tcm)
meas ac cm_unity_phi2_hz when cdb = 0 fall = 1
meas ac cm_phase_phi2 find cph at = cm_unity_phi2_hz
let cm_phase_margin_phi2_deg = 180 + cm_phase_phi2
let cm_unity_phi2_mhz = cm_unity_phi2_hz / 1e6
echo "cm_unity_phi2_mhz = $&cm_unity_phi2_mhz"
echo "cm_phase_margin_phi2_deg = $&cm_phase_margin_phi2_deg"
set cm_phase_margin_phi2_deg = "$&cm_phase_margin_phi2_deg"

* static reset phase: outputs shorted, fine samplers on their taps
alter chold c = 1e-18
alter vphi1e dc = 1
alter vphi1 dc = 1
alter vphi2 dc = 0
alter vphi2d dc = 0
alter vphi2e dc = 0
alter vhsum dc = $sum_level_reset
alter vhcmfb dc = $cmfb_reset
set low = -0.05
set high = 0.05
repeat 26
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vtrim dc = $middle
  op
  let common = (v(outp) + v(outn)) / 2
  if common > $target_reset
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let common_mv = 1000 * ((v(outp) + v(outn)) / 2 - $target_reset)
echo "reset_dc_cm_error_mv = $&common_mv"

* common mode in phi1, closed and dead
ac dec 20 1k 3g
set closed_plot = $curplot
let zcl = (v(outp) + v(outn)) / 2
alter chold c = 1
ac dec 20 1k 3g
let zdead = (v(outp) + v(outn)) / 2
let tcm = zdead / {$closed_plot}.zcl - 1
let cdb = db(tcm)
let cph = 180 / pi * cph(tcm)
meas ac cm_unity_phi1_hz when cdb = 0 fall = 1
meas ac cm_phase_phi1 find cph at = cm_unity_phi1_hz
let cm_phase_margin_phi1_deg = 180 + cm_phase_phi1
let cm_unity_phi1_mhz = cm_unity_phi1_hz / 1e6
let cm_phase_margin_deg = min(cm_phase_margin_phi1_deg, $cm_phase_margin_phi2_deg)
echo "cm_unity_phi1_mhz = $&cm_unity_phi1_mhz"
echo "cm_phase_margin_phi1_deg = $&cm_phase_margin_phi1_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc

.end
