* ============================================================================
* mdac.spice   residue amplifier: OTA and capacitor array
* ============================================================================

.subckt mdac vinp vinn vrefp vrefn vcm cmref ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db outp outn vdda vssa vddd vssd

Xarray vinp vinn vrefp vrefn vcm vcmi
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db sump sumn outp outn vdda vssa vddd vssd mdac_array

* sump feeds the inverting input for outp
Xota   sumn sump outp outn cmref vcmi ibias phi1 phi1b phi2 phi2b vdda vssa ota

* Both leaves are drawn and abut, so their wiring comes from their extracted
* netlists and this parent adds no wire load of its own.

.ends mdac
