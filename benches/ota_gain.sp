ota gain: open-loop differential DC gain of the residue OTA
* ============================================================================
* ota_gain.sp   open-loop DC gain of the residue OTA
* ============================================================================
* The OTA runs open loop from a supply ramp, its inputs at its own vcmi. The
* CMFB phases run until 3.85 us and then stay in phi2, because in open loop
* the switched capacitors would load each output like a 2 Mohm resistor to
* cmref, which the converter's closed loop never sees. The differential input
* then steps from 0 to +25 uV and to -25 uV, each held for 5 us, over ten
* open-loop time constants. A railed output shows as a gain far below the row.

* ----------------------------------------------------------------------------
* Ramped supplies, reference and bias
* ----------------------------------------------------------------------------
Vramp  ramp 0 pwl(0 0 1u 1)
Bdda   vdda 0 v={vdd}*v(ramp)
Vssa   vssa 0 0
Bcm    vcms 0 v=0.80*v(ramp)
Rcm    vcms cmref 10
Bbias  vdda ibias i=10u*v(ramp)

* ----------------------------------------------------------------------------
* Differential input around vcmi, through 50 ohm
* ----------------------------------------------------------------------------
Vdiff  diff 0 pwl(0 0 5u 0 5.001u 25u 10u 25u 10.001u -25u 15u -25u)
Binp   inps 0 v=v(vcmi)+v(diff)/2
Binn   inns 0 v=v(vcmi)-v(diff)/2
Rinp   inps inp 50
Rinn   inns inn 50

* ----------------------------------------------------------------------------
* CMFB phases, 0.5 ns edges through 50 ohm, scaled by the ramping supply
* ----------------------------------------------------------------------------
Vphi1  u1 0 pulse(1 0 0.55n 0.5n 0.5n 100.2n 200n)
Vphi2  u2 0 pulse(0 1 1.25n 0.5n 0.5n 99.05n 200n)
Vrun   run 0 pwl(0 1 3.85u 1 3.8505u 0)
Bphi1  s1  0 v=v(vdda)*v(u1)*v(run)
Bphi1b s1b 0 v=v(vdda)*(1-v(u1)*v(run))
Bphi2  s2  0 v=v(vdda)*(v(u2)*v(run)+1-v(run))
Bphi2b s2b 0 v=v(vdda)*(1-v(u2)*v(run)-1+v(run))
Rphi1  s1  phi1  50
Rphi1b s1b phi1b 50
Rphi2  s2  phi2  50
Rphi2b s2b phi2b 50

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut inp inn outp outn cmref vcmi ibias phi1 phi1b phi2 phi2b vdda vssa ota

XCloadp outp vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCloadn outn vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save v(outp) v(outn) v(cmref) v(vcmi)
tran 2n 15u 0 5n
let difference = v(outp) - v(outn)
meas tran zero find difference at=4.99u
meas tran high find difference at=9.99u
meas tran low  find difference at=14.99u
meas tran common find v(outp) at=4.99u
meas tran common_n find v(outn) at=4.99u
meas tran reference find v(cmref) at=4.99u
meas tran input_cm find v(vcmi) at=4.99u
let dc_gain_db = 20*log10(abs(high - low)/50e-6)
let output_zero_mv = 1000*zero
let output_cm_mv = 1000*((common + common_n)/2 - reference)
let vcmi_v = input_cm
echo "dc_gain_db = $&dc_gain_db"
echo "output_zero_mv = $&output_zero_mv"
echo "output_cm_mv = $&output_cm_mv"
echo "vcmi_v = $&vcmi_v"
.endc

.end
