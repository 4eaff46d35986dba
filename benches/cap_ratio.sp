cap ratio: sampling to feedback capacitance of the MDAC array, as seen from its summing node
* ============================================================================
* cap_ratio.sp   capacitor ratio of the MDAC array
* ============================================================================
* The array sits in its amplify phase with every thermometer bit high, so the
* p-side units reach vrefp (units 1 to 15) and vcm (unit 16), and Cf reaches
* outp. An AC source on sump drives every capacitance on that node. The ratio
* of the current returned through the unit plates' sources to the current
* through outp is Cs/Cf, whatever wiring joins Cf in the loop. Coupling from
* sump to outp counts as feedback here, as it does in the converter.

* ----------------------------------------------------------------------------
* Supplies, reference and levels
* ----------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vddd   vddd  0 {vddd}
Vssa   vssa  0 0
Vssd   vssd  0 0
Vrefp  vrefp 0 1.05
Vrefn  vrefn 0 0.55
Vcm    vcm   0 0.80
Vcmi   vcmi  0 0.70
Vinp   vinp  0 0.80
Vinn   vinn  0 0.80
Vsump  sump  0 dc 0.70 ac 1
Vsumn  sumn  0 0.70
Voutp  outp  0 0.80
Voutn  outn  0 0.80

* ----------------------------------------------------------------------------
* Amplify phase held: DAC enabled, Cf on the outputs, inputs and tops open
* ----------------------------------------------------------------------------
Vphi1   phi1   0 0
Vphi1b  phi1b  0 {vdd}
Vphi1e  phi1e  0 0
Vphi1eb phi1eb 0 {vdd}
Vphi2   phi2   0 {vdd}
Vphi2b  phi2b  0 0
Vphi2d  phi2d  0 {vddd}
Vphi2db phi2db 0 0
Rt0  vddd t0  50
Rt1  vddd t1  50
Rt2  vddd t2  50
Rt3  vddd t3  50
Rt4  vddd t4  50
Rt5  vddd t5  50
Rt6  vddd t6  50
Rt7  vddd t7  50
Rt8  vddd t8  50
Rt9  vddd t9  50
Rt10 vddd t10 50
Rt11 vddd t11 50
Rt12 vddd t12 50
Rt13 vddd t13 50
Rt14 vddd t14 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut vinp vinn vrefp vrefn vcm vcmi
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db sump sumn outp outn vdda vssa vddd vssd mdac_array

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* At 1 MHz the switches' few kohm are far below the plates' reactance, so the
* currents are the capacitances' own.
.control
op
ac lin 1 1meg 1meg
let sampling = mag(i(vrefp) + i(vcm))
let feedback = mag(i(voutp))
let ratio = sampling/feedback
let cf_ff = 1e15*feedback/(2*pi*1e6)
let cs_ff = 1e15*sampling/(2*pi*1e6)
echo "ratio = $&ratio"
echo "cf_ff = $&cf_ff"
echo "cs_ff = $&cs_ff"
.endc

.end
