* ============================================================================
* adc_core.spice   every analog block of the two-step ADC
* ============================================================================
* Parent netlist, included by benches. The leaf cells come from signoff.

.include flash_coarse.spice
.include flash_fine.spice
.include mdac.spice

.subckt adc_core vinp vinn vrefp vrefn vcm ibias clk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdda vssa vddd vssd

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf vddd vssd clockgen

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vssa ladder

* ----------------------------------------------------------------------------
* Coarse flash
* ----------------------------------------------------------------------------
xcoarse vinp vinn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vcm phi1 phi1e phi2 clkc
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vdda vssa vddd vssd flash_coarse

* ----------------------------------------------------------------------------
* Residue amplifier
* ----------------------------------------------------------------------------
xmdac vinp vinn vrefp vrefn vcm vcm ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db resp resn vdda vssa vddd vssd mdac

* ----------------------------------------------------------------------------
* Fine flash
* ----------------------------------------------------------------------------
xfine resp resn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vcm phi2 phi2d phi2db phi2e phi1 clkf
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdda vssa vddd vssd flash_fine

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
* Residue lines run from the MDAC across the fine flash, the phases across both flashes.
cwresp   resp   vssa 20f
cwresn   resn   vssa 20f
cwphi1   phi1   vssd 30f
cwphi1e  phi1e  vssd 30f
cwphi2   phi2   vssd 30f
cwphi2e  phi2e  vssd 20f
cwphi2d  phi2d  vssd 20f
cwphi2db phi2db vssd 20f
cwclkc   clkc   vssd 20f
cwclkf   clkf   vssd 30f

.ends adc_core
