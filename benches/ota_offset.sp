ota offset: input-referred offset of the residue OTA
* ============================================================================
* ota_offset.sp   input-referred offset of the residue OTA
* ============================================================================
* The OTA drives its own inputs through an ideal unity-gain loop, so its
* differential input settles at minus its offset. offset_mv is the source in
* series with inp that would produce the same output, positive when outp is
* pulled high.

* ----------------------------------------------------------------------------
* Supplies, bias and static phi2 levels
* ----------------------------------------------------------------------------
Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Vcm    vcm  0 0.80
Ibias  vdda ibias 10u
Vphi1  phi1  0 0
Vphi1b phi1b 0 {vddd}
Vphi2  phi2  0 {vddd}
Vphi2b phi2b 0 0

* ----------------------------------------------------------------------------
* OTA in unity feedback around its own common mode
* ----------------------------------------------------------------------------
Xota   inp inn outp outn vcm vcmi ibias phi1 phi1b phi2 phi2b vdda vssa ota
Einp   inp 0 vol='v(vcmi) - (v(outp) - v(outn)) / 2'
Einn   inn 0 vol='v(vcmi) + (v(outp) - v(outn)) / 2'
Cloadp outp vssa 1.6p
Cloadn outn vssa 1.6p

* The CMFB node holds only charge; the choke sets it to its charge balance.
Ecmfb  cmfbdc 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(xota.vbn)'
Lcmfb  cmfbdc xota.vcmfb 1e9

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
op
* rounded to 0.1 uV, below which the nominal value is numerical noise
let offset_mv = floor(-1e7 * (v(inp) - v(inn)) + 0.5) / 1e4
let output_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
* supply power with the 10 uA bias, which the bench draws from vdda too
let power_mw = -1000 * i(vdda) * v(vdda)
echo "offset_mv = $&offset_mv"
echo "output_cm_mv = $&output_cm_mv"
echo "power_mw = $&power_mw"
.endc

.end
