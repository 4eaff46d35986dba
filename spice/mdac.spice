* ============================================================================
* mdac.spice   residue amplifier: OTA, capacitor array and wire loads
* ============================================================================

.subckt mdac vinp vinn vrefp vrefn vcm cmref ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db outp outn vdda vssa vddd vssd

Xarray vinp vinn vrefp vrefn vcm vcmi
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db sump sumn outp outn vdda vssa vddd vssd mdac_array

* sump feeds the inverting input for outp
Xota   sumn sump outp outn cmref vcmi ibias phi1 phi1b phi2 phi2b vdda vssa ota

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwsump  sump  vssa 15f
Cwsumn  sumn  vssa 15f
Cwoutp  outp  vssa 40f
Cwoutn  outn  vssa 40f
Cwvcmi  vcmi  vssa 30f

.ends mdac
