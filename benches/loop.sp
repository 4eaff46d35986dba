loop: differential and common-mode loop gain of the residue amplifier
* ============================================================================
* loop.sp   differential and CMFB loop margins of the MDAC
* ============================================================================
* Differential loop: a series voltage and a shunt current injection at the
* OTA inputs, combined as in the general feedback theorem (exact with loading).
* CMFB loop: T = Zdead / Zclosed - 1 at the output common mode, where the dead
* loop has the CMFB node held by 1 F. The sink gates load that node with about
* 2.5 pF against 0.1 pF of sense capacitance, so holding it barely changes the
* passive load.

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
Vdda   vdda 0 {vdd}
Vddd   vddd 0 {vddd}
Vssa   vssa 0 0
Vssd   vssd 0 0
Vrp    vrefps 0 1.05
Vrn    vrefns 0 0.55
Vcm    vcms   0 0.80
Rrp    vrefps vrefp 10
Rrn    vrefns vrefn 10
Rcm    vcms   vcm   10
Ibias  vdda ibias 10u
Rvinp  vcm vinp 50
Rvinn  vcm vinn 50

* ----------------------------------------------------------------------------
* Static phases and a mid-scale code (8 ones)
* ----------------------------------------------------------------------------
* phase levels follow two control sources, which the runs alter
Vsel1   sel1 0 0
Vsel2   sel2 0 1
Bphi1   phi1   0 v={vddd}*v(sel1)
Bphi1b  phi1b  0 v={vddd}*(1-v(sel1))
Bphi1e  phi1e  0 v={vddd}*v(sel1)
Bphi1eb phi1eb 0 v={vddd}*(1-v(sel1))
Bphi2   phi2   0 v={vddd}*v(sel2)
Bphi2b  phi2b  0 v={vddd}*(1-v(sel2))
Bphi2d  phi2d  0 v={vddd}*v(sel2)
Bphi2db phi2db 0 v={vddd}*(1-v(sel2))
Bphi2e  phi2e  0 v={vddd}*v(sel2)
Vclkf   clkf   0 0
Vhigh   thigh  0 {vddd}
Rt0  thigh t0 50
Rt1  thigh t1 50
Rt2  thigh t2 50
Rt3  thigh t3 50
Rt4  thigh t4 50
Rt5  thigh t5 50
Rt6  thigh t6 50
Rt7  thigh t7 50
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
+ vcm phi2 phi2e phi1 clkf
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

* The summing nodes and the CMFB node hold only charge. The chokes set their
* operating point (summing nodes at vcmi, CMFB at its charge balance) and are
* open at every analysed frequency.
Lsump  sump vcmi 1e9
Lsumn  sumn vcmi 1e9
Ecmfb  cmfbdc 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(xota.vbn)'
Lcmfb  cmfbdc xota.vcmfb 1e9
Chold  xota.vcmfb 0 1e-18

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
.control
* The fine flash takes about a minute to expand, so every run alters the one
* netlist instead of reloading it.

* differential, voltage injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 20 1k 3g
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
let tdiff = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tdiff)
let tph = 180 / pi * cph(tdiff)
let gdb = db(ac1.gain)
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
let zcl = (v(outp) + v(outn)) / 2
alter chold c = 1
ac dec 20 1k 3g
let zdead = (v(outp) + v(outn)) / 2
let tcm = zdead / ac3.zcl - 1
let cdb = db(tcm)
let cph = 180 / pi * cph(tcm)
meas ac cm_unity_phi2_hz when cdb = 0 fall = 1
meas ac cm_phase_phi2 find cph at = cm_unity_phi2_hz
let cm_phase_margin_phi2_deg = 180 + cm_phase_phi2
let cm_unity_phi2_mhz = cm_unity_phi2_hz / 1e6
echo "cm_unity_phi2_mhz = $&cm_unity_phi2_mhz"
echo "cm_phase_margin_phi2_deg = $&cm_phase_margin_phi2_deg"

* common mode in phi1: outputs shorted, fine samplers on their taps
alter vsel1 dc = 1
alter vsel2 dc = 0
alter chold c = 1e-18
ac dec 20 1k 3g
let zcl = (v(outp) + v(outn)) / 2
alter chold c = 1
ac dec 20 1k 3g
let zdead = (v(outp) + v(outn)) / 2
let tcm = zdead / ac5.zcl - 1
let cdb = db(tcm)
let cph = 180 / pi * cph(tcm)
meas ac cm_unity_phi1_hz when cdb = 0 fall = 1
meas ac cm_phase_phi1 find cph at = cm_unity_phi1_hz
let cm_phase_margin_phi1_deg = 180 + cm_phase_phi1
let cm_unity_phi1_mhz = cm_unity_phi1_hz / 1e6
let cm_phase_margin_deg = min(cm_phase_margin_phi1_deg, ac4.cm_phase_margin_phi2_deg)
echo "cm_unity_phi1_mhz = $&cm_unity_phi1_mhz"
echo "cm_phase_margin_phi1_deg = $&cm_phase_margin_phi1_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc

.end
