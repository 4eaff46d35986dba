startup: CMFB settling after a supply ramp with the clock running
* ============================================================================
* startup.sp   output common mode after a 1 us supply ramp
* ============================================================================
* Supplies, reference, bias and phase levels all rise from zero over 1 us.
* The amplify phase k (k = 1, 2, ...) ends at (k - 1) * 200 ns + 100 ns, just
* before the fine sampling instant. The input and code give a residue near zero.
* settled_phase is the first phase from which the error stays within 5 mV up
* to phase 16, since the error also crosses zero while the supply rises.

.include ../spice/mdac.spice

* ----------------------------------------------------------------------------
* Ramped supplies, reference and bias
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

* input 31.25 mV above mid-scale, 8 ones: residue 0
Bvinp  vinps 0 v=(0.8+0.015625)*v(ramp)
Bvinn  vinns 0 v=(0.8-0.015625)*v(ramp)
Rvinp  vinps vinp 50
Rvinn  vinns vinn 50

* ----------------------------------------------------------------------------
* Phases, 0.5 ns edges through 50 ohm, scaled by the ramping vddd
* ----------------------------------------------------------------------------
Vphi1e u1e 0 pulse(1 0 0.05n 0.5n 0.5n 100.7n 200n)
Vphi1  u1  0 pulse(1 0 0.55n 0.5n 0.5n 100.2n 200n)
Vphi2  u2  0 pulse(0 1 1.25n 0.5n 0.5n 99.05n 200n)
Vphi2d u2d 0 pulse(0 1 5.25n 0.5n 0.5n 95.05n 200n)
Vphi2e u2e 0 pulse(0 1 1.25n 0.5n 0.5n 98.55n 200n)
Vclkf  ucf 0 pulse(0 1 106.25n 0.5n 0.5n 94.05n 200n)
Bphi1e  s1e  0 v=v(vddd)*v(u1e)
Bphi1eb s1eb 0 v=v(vddd)*(1-v(u1e))
Bphi1   s1   0 v=v(vddd)*v(u1)
Bphi1b  s1b  0 v=v(vddd)*(1-v(u1))
Bphi2   s2   0 v=v(vddd)*v(u2)
Bphi2b  s2b  0 v=v(vddd)*(1-v(u2))
Bphi2d  s2d  0 v=v(vddd)*v(u2d)
Bphi2db s2db 0 v=v(vddd)*(1-v(u2d))
Bphi2e  s2e  0 v=v(vddd)*v(u2e)
Bclkf   scf  0 v=v(vddd)*v(ucf)
Rphi1e  s1e  phi1e  50
Rphi1eb s1eb phi1eb 50
Rphi1   s1   phi1   50
Rphi1b  s1b  phi1b  50
Rphi2   s2   phi2   50
Rphi2b  s2b  phi2b  50
Rphi2d  s2d  phi2d  50
Rphi2db s2db phi2db 50
Rphi2e  s2e  phi2e  50
Rclkf   scf  clkf   50

* code 8: t0..t7 high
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
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. make build writes it with
* scripts/body_alters.py from the extracted netlists of the drawn leaves.
* KLU is left off, because it needed more Newton iterations on the OTA and
* MDAC netlist and ran slower than the default solver.
.include ../build/rbody/startup.inc

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save v(outp) v(outn) v(vcm)
* phase 16, the last one read, ends at 3100 ns
tran 0.5n 3101n 0 1n
let cmerr = (v(outp) + v(outn)) / 2 - v(vcm)
linearize cmerr
let settled_phase = 0
let k = 1
while k <= 16
  let index = ((k - 1) * 200 + 100) * 2
  let error_mv = 1000 * cmerr[index]
  echo "cm_error_phase_$&k = $&error_mv"
  if abs(error_mv) > 5
    let settled_phase = 0
  else
    if settled_phase = 0
      let settled_phase = k
    end
  end
  let k = k + 1
end
let cm_error_mv = abs(error_mv)
echo "cm_error_mv = $&cm_error_mv"
if settled_phase > 0
  echo "settled_phase = $&settled_phase"
else
  echo "settled_phase: not within 5 mV by phase 16"
end
.endc

.end
