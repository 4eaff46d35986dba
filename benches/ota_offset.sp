ota offset: input-referred offset of the residue OTA in its capacitive feedback
* ============================================================================
* ota_offset.sp   input-referred offset of the residue OTA
* ============================================================================
* The MDAC runs from a supply ramp with its phases clocked. At the end of an
* amplify phase the loop has settled, so the OTA's differential input is
* minus its offset plus the residue divided by the open-loop gain (under 0.5 %
* of the offset). offset_mv is the source in series with inp that would give
* the same output, positive when outp is pulled high; the OTA's inp is sumn.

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
Bphi1e  s1e  0 v=v(vddd)*v(u1e)
Bphi1eb s1eb 0 v=v(vddd)*(1-v(u1e))
Bphi1   s1   0 v=v(vddd)*v(u1)
Bphi1b  s1b  0 v=v(vddd)*(1-v(u1))
Bphi2   s2   0 v=v(vddd)*v(u2)
Bphi2b  s2b  0 v=v(vddd)*(1-v(u2))
Bphi2d  s2d  0 v=v(vddd)*v(u2d)
Bphi2db s2db 0 v=v(vddd)*(1-v(u2d))
Rphi1e  s1e  phi1e  50
Rphi1eb s1eb phi1eb 50
Rphi1   s1   phi1   50
Rphi1b  s1b  phi1b  50
Rphi2   s2   phi2   50
Rphi2b  s2b  phi2b  50
Rphi2d  s2d  phi2d  50
Rphi2db s2db phi2db 50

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
.include ../spice/mdac.spice

Xdut vinp vinn vrefp vrefn vcm vcm ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db outp outn vdda vssa vddd vssd mdac

* The fine flash is replaced by its input capacitance, 2.5 pF a side at tt,
* because the offset is a DC figure and 30 samples of the whole flash would
* cost about an hour.
XCloadp outp vssa sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCloadn outn vssa sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. make build writes it with
* scripts/body_alters.py from the extracted netlists of the drawn leaves.
* KLU is left off, because it needed more Newton iterations on the OTA and
* MDAC netlist and ran slower than the default solver.
.include ../build/rbody/ota_offset.inc

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save v(xdut.sump) v(xdut.sumn) v(outp) v(outn) v(vcm)
* end of phase 9, after the start-up bench's settled phase
tran 1n 1700n 0 2n
meas tran sump find v(xdut.sump) at=1699n
meas tran sumn find v(xdut.sumn) at=1699n
meas tran outp find v(outp) at=1699n
meas tran outn find v(outn) at=1699n
meas tran common find v(vcm) at=1699n
let offset_mv = 1000 * (sump - sumn)
let residue_mv = 1000 * (outp - outn)
let output_cm_mv = 1000 * ((outp + outn) / 2 - common)
echo "offset_mv = $&offset_mv"
echo "residue_mv = $&residue_mv"
echo "output_cm_mv = $&output_cm_mv"
.endc

.end
