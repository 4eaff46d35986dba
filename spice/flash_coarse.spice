* ============================================================================
* flash_coarse.spice   4-bit coarse flash of 15 sampled comparators
* ============================================================================

.subckt flash_coarse vinp vinn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 bias phi1 phi1e phi2 clkc
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa vddd vssd

* ----------------------------------------------------------------------------
* Phase complements
* ----------------------------------------------------------------------------
* One inverter a phase drives the pfet gates of all 15 comparators. Each has
* 15 times the width of the per-comparator inverter that it replaces plus
* 5% for the wire, so the complement trails its phase as before.
xtrackn  trackb   phi1   vssd vssd sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
xtrackp  trackb   phi1   vddd vddd sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58
xsamplen sampleb  phi1e  vssd vssd sky130_fd_pr__nfet_01v8 w=6.6  l=0.15 ad=1.91 as=1.91 pd=13.78 ps=13.78
xsamplep sampleb  phi1e  vddd vddd sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 ad=3.83 as=3.83 pd=27.0  ps=27.0
xcompn   compareb phi2   vssd vssd sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
xcompp   compareb phi2   vddd vddd sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* comparator i fires above (i - 8) x 62.5 mV on taps 2i and 32 - 2i
xcmp1   vinp vinn tap2   tap30  bias phi1 trackb phi1e sampleb phi2 compareb clkc t0   tb0   vdda vssa vddd vssd comparator
xcmp2   vinp vinn tap4   tap28  bias phi1 trackb phi1e sampleb phi2 compareb clkc t1   tb1   vdda vssa vddd vssd comparator
xcmp3   vinp vinn tap6   tap26  bias phi1 trackb phi1e sampleb phi2 compareb clkc t2   tb2   vdda vssa vddd vssd comparator
xcmp4   vinp vinn tap8   tap24  bias phi1 trackb phi1e sampleb phi2 compareb clkc t3   tb3   vdda vssa vddd vssd comparator
xcmp5   vinp vinn tap10  tap22  bias phi1 trackb phi1e sampleb phi2 compareb clkc t4   tb4   vdda vssa vddd vssd comparator
xcmp6   vinp vinn tap12  tap20  bias phi1 trackb phi1e sampleb phi2 compareb clkc t5   tb5   vdda vssa vddd vssd comparator
xcmp7   vinp vinn tap14  tap18  bias phi1 trackb phi1e sampleb phi2 compareb clkc t6   tb6   vdda vssa vddd vssd comparator
xcmp8   vinp vinn tap16  tap16  bias phi1 trackb phi1e sampleb phi2 compareb clkc t7   tb7   vdda vssa vddd vssd comparator
xcmp9   vinp vinn tap18  tap14  bias phi1 trackb phi1e sampleb phi2 compareb clkc t8   tb8   vdda vssa vddd vssd comparator
xcmp10  vinp vinn tap20  tap12  bias phi1 trackb phi1e sampleb phi2 compareb clkc t9   tb9   vdda vssa vddd vssd comparator
xcmp11  vinp vinn tap22  tap10  bias phi1 trackb phi1e sampleb phi2 compareb clkc t10  tb10  vdda vssa vddd vssd comparator
xcmp12  vinp vinn tap24  tap8   bias phi1 trackb phi1e sampleb phi2 compareb clkc t11  tb11  vdda vssa vddd vssd comparator
xcmp13  vinp vinn tap26  tap6   bias phi1 trackb phi1e sampleb phi2 compareb clkc t12  tb12  vdda vssa vddd vssd comparator
xcmp14  vinp vinn tap28  tap4   bias phi1 trackb phi1e sampleb phi2 compareb clkc t13  tb13  vdda vssa vddd vssd comparator
xcmp15  vinp vinn tap30  tap2   bias phi1 trackb phi1e sampleb phi2 compareb clkc t14  tb14  vdda vssa vddd vssd comparator

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* 5 fF for each comparator on a net
Cwtrackb trackb   vssd 75f
Cwsampb  sampleb  vssd 75f
Cwcompb  compareb vssd 75f
Cwvinp   vinp   vssa 75f
Cwvinn   vinn   vssa 75f
Cwbias   bias   vssa 75f
Cwphi1   phi1   vssd 75f
Cwphi1e  phi1e  vssd 75f
Cwphi2   phi2   vssd 75f
Cwclkc   clkc   vssd 75f
Cwtap2   tap2     vssa 10f
Cwtap4   tap4     vssa 10f
Cwtap6   tap6     vssa 10f
Cwtap8   tap8     vssa 10f
Cwtap10  tap10    vssa 10f
Cwtap12  tap12    vssa 10f
Cwtap14  tap14    vssa 10f
Cwtap16  tap16    vssa 10f
Cwtap18  tap18    vssa 10f
Cwtap20  tap20    vssa 10f
Cwtap22  tap22    vssa 10f
Cwtap24  tap24    vssa 10f
Cwtap26  tap26    vssa 10f
Cwtap28  tap28    vssa 10f
Cwtap30  tap30    vssa 10f
Cwt0     t0     vssd 5f
Cwt1     t1     vssd 5f
Cwt2     t2     vssd 5f
Cwt3     t3     vssd 5f
Cwt4     t4     vssd 5f
Cwt5     t5     vssd 5f
Cwt6     t6     vssd 5f
Cwt7     t7     vssd 5f
Cwt8     t8     vssd 5f
Cwt9     t9     vssd 5f
Cwt10    t10    vssd 5f
Cwt11    t11    vssd 5f
Cwt12    t12    vssd 5f
Cwt13    t13    vssd 5f
Cwt14    t14    vssd 5f

.ends flash_coarse
