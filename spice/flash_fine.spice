* ============================================================================
* flash_fine.spice   5-bit fine flash of 31 sampled comparators
* ============================================================================

.subckt flash_fine resp resn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 bias phi2 phi2d phi2db phi2e phi1 clkf
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 vdda vssa vddd vssd

* ----------------------------------------------------------------------------
* Phase complements
* ----------------------------------------------------------------------------
* One inverter a phase drives the pfet gates of all 31 comparators. Each has
* 31 times the width of the per-comparator inverter that it replaces plus
* 5% for the wire, so the complement trails its phase as before.
xtrackn  trackb   phi2   vssd vssd sky130_fd_pr__nfet_01v8 w=21   l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xtrackp  trackb   phi2   vddd vddd sky130_fd_pr__pfet_01v8 w=42   l=0.15 ad=12.2 as=12.2 pd=84.58 ps=84.58
xsamplen sampleb  phi2e  vssd vssd sky130_fd_pr__nfet_01v8 w=13.7 l=0.15 ad=3.97 as=3.97 pd=27.98 ps=27.98
xsamplep sampleb  phi2e  vddd vddd sky130_fd_pr__pfet_01v8 w=27.4 l=0.15 ad=7.95 as=7.95 pd=55.38 ps=55.38
xcompn   compareb phi1   vssd vssd sky130_fd_pr__nfet_01v8 w=21   l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xcompp   compareb phi1   vddd vddd sky130_fd_pr__pfet_01v8 w=42   l=0.15 ad=12.2 as=12.2 pd=84.58 ps=84.58

* ----------------------------------------------------------------------------
* Residue lines shorted until the DAC connects
* ----------------------------------------------------------------------------
* The samplers come out of phi1 still holding the previous residue and meet
* the residue lines again when phi2 rises. The lines stay shorted until phi2d,
* so that charge cancels between the two sides before the DAC connects, and
* each amplify phase settles from zero as the residue amplifier's own phi1
* short intends. Each side of the series pairs is that short's size.
xshortn1 resp     phi2     shortn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshortn2 shortn   phi2db   resn   vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshortp1 resp     trackb   shortp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshortp2 shortp   phi2d    resn   vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* comparator j fires above (j - 16) x 31.25 mV of residue on taps j and 32 - j
xcmp1   resp resn tap1   tap31  bias phi2 trackb phi2e sampleb phi1 compareb clkf f0   fb0   vdda vssa vddd vssd comparator
xcmp2   resp resn tap2   tap30  bias phi2 trackb phi2e sampleb phi1 compareb clkf f1   fb1   vdda vssa vddd vssd comparator
xcmp3   resp resn tap3   tap29  bias phi2 trackb phi2e sampleb phi1 compareb clkf f2   fb2   vdda vssa vddd vssd comparator
xcmp4   resp resn tap4   tap28  bias phi2 trackb phi2e sampleb phi1 compareb clkf f3   fb3   vdda vssa vddd vssd comparator
xcmp5   resp resn tap5   tap27  bias phi2 trackb phi2e sampleb phi1 compareb clkf f4   fb4   vdda vssa vddd vssd comparator
xcmp6   resp resn tap6   tap26  bias phi2 trackb phi2e sampleb phi1 compareb clkf f5   fb5   vdda vssa vddd vssd comparator
xcmp7   resp resn tap7   tap25  bias phi2 trackb phi2e sampleb phi1 compareb clkf f6   fb6   vdda vssa vddd vssd comparator
xcmp8   resp resn tap8   tap24  bias phi2 trackb phi2e sampleb phi1 compareb clkf f7   fb7   vdda vssa vddd vssd comparator
xcmp9   resp resn tap9   tap23  bias phi2 trackb phi2e sampleb phi1 compareb clkf f8   fb8   vdda vssa vddd vssd comparator
xcmp10  resp resn tap10  tap22  bias phi2 trackb phi2e sampleb phi1 compareb clkf f9   fb9   vdda vssa vddd vssd comparator
xcmp11  resp resn tap11  tap21  bias phi2 trackb phi2e sampleb phi1 compareb clkf f10  fb10  vdda vssa vddd vssd comparator
xcmp12  resp resn tap12  tap20  bias phi2 trackb phi2e sampleb phi1 compareb clkf f11  fb11  vdda vssa vddd vssd comparator
xcmp13  resp resn tap13  tap19  bias phi2 trackb phi2e sampleb phi1 compareb clkf f12  fb12  vdda vssa vddd vssd comparator
xcmp14  resp resn tap14  tap18  bias phi2 trackb phi2e sampleb phi1 compareb clkf f13  fb13  vdda vssa vddd vssd comparator
xcmp15  resp resn tap15  tap17  bias phi2 trackb phi2e sampleb phi1 compareb clkf f14  fb14  vdda vssa vddd vssd comparator
xcmp16  resp resn tap16  tap16  bias phi2 trackb phi2e sampleb phi1 compareb clkf f15  fb15  vdda vssa vddd vssd comparator
xcmp17  resp resn tap17  tap15  bias phi2 trackb phi2e sampleb phi1 compareb clkf f16  fb16  vdda vssa vddd vssd comparator
xcmp18  resp resn tap18  tap14  bias phi2 trackb phi2e sampleb phi1 compareb clkf f17  fb17  vdda vssa vddd vssd comparator
xcmp19  resp resn tap19  tap13  bias phi2 trackb phi2e sampleb phi1 compareb clkf f18  fb18  vdda vssa vddd vssd comparator
xcmp20  resp resn tap20  tap12  bias phi2 trackb phi2e sampleb phi1 compareb clkf f19  fb19  vdda vssa vddd vssd comparator
xcmp21  resp resn tap21  tap11  bias phi2 trackb phi2e sampleb phi1 compareb clkf f20  fb20  vdda vssa vddd vssd comparator
xcmp22  resp resn tap22  tap10  bias phi2 trackb phi2e sampleb phi1 compareb clkf f21  fb21  vdda vssa vddd vssd comparator
xcmp23  resp resn tap23  tap9   bias phi2 trackb phi2e sampleb phi1 compareb clkf f22  fb22  vdda vssa vddd vssd comparator
xcmp24  resp resn tap24  tap8   bias phi2 trackb phi2e sampleb phi1 compareb clkf f23  fb23  vdda vssa vddd vssd comparator
xcmp25  resp resn tap25  tap7   bias phi2 trackb phi2e sampleb phi1 compareb clkf f24  fb24  vdda vssa vddd vssd comparator
xcmp26  resp resn tap26  tap6   bias phi2 trackb phi2e sampleb phi1 compareb clkf f25  fb25  vdda vssa vddd vssd comparator
xcmp27  resp resn tap27  tap5   bias phi2 trackb phi2e sampleb phi1 compareb clkf f26  fb26  vdda vssa vddd vssd comparator
xcmp28  resp resn tap28  tap4   bias phi2 trackb phi2e sampleb phi1 compareb clkf f27  fb27  vdda vssa vddd vssd comparator
xcmp29  resp resn tap29  tap3   bias phi2 trackb phi2e sampleb phi1 compareb clkf f28  fb28  vdda vssa vddd vssd comparator
xcmp30  resp resn tap30  tap2   bias phi2 trackb phi2e sampleb phi1 compareb clkf f29  fb29  vdda vssa vddd vssd comparator
xcmp31  resp resn tap31  tap1   bias phi2 trackb phi2e sampleb phi1 compareb clkf f30  fb30  vdda vssa vddd vssd comparator

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* 5 fF for each comparator on a net
Cwtrackb trackb   vssd 155f
Cwsampb  sampleb  vssd 155f
Cwcompb  compareb vssd 155f
Cwresp   resp   vssa 155f
Cwresn   resn   vssa 155f
Cwbias   bias   vssa 155f
Cwphi2   phi2   vssd 155f
Cwphi2e  phi2e  vssd 155f
Cwphi1   phi1   vssd 155f
Cwclkf   clkf   vssd 155f
Cwtap1   tap1     vssa 10f
Cwtap2   tap2     vssa 10f
Cwtap3   tap3     vssa 10f
Cwtap4   tap4     vssa 10f
Cwtap5   tap5     vssa 10f
Cwtap6   tap6     vssa 10f
Cwtap7   tap7     vssa 10f
Cwtap8   tap8     vssa 10f
Cwtap9   tap9     vssa 10f
Cwtap10  tap10    vssa 10f
Cwtap11  tap11    vssa 10f
Cwtap12  tap12    vssa 10f
Cwtap13  tap13    vssa 10f
Cwtap14  tap14    vssa 10f
Cwtap15  tap15    vssa 10f
Cwtap16  tap16    vssa 10f
Cwtap17  tap17    vssa 10f
Cwtap18  tap18    vssa 10f
Cwtap19  tap19    vssa 10f
Cwtap20  tap20    vssa 10f
Cwtap21  tap21    vssa 10f
Cwtap22  tap22    vssa 10f
Cwtap23  tap23    vssa 10f
Cwtap24  tap24    vssa 10f
Cwtap25  tap25    vssa 10f
Cwtap26  tap26    vssa 10f
Cwtap27  tap27    vssa 10f
Cwtap28  tap28    vssa 10f
Cwtap29  tap29    vssa 10f
Cwtap30  tap30    vssa 10f
Cwtap31  tap31    vssa 10f
Cwf0     f0     vssd 5f
Cwf1     f1     vssd 5f
Cwf2     f2     vssd 5f
Cwf3     f3     vssd 5f
Cwf4     f4     vssd 5f
Cwf5     f5     vssd 5f
Cwf6     f6     vssd 5f
Cwf7     f7     vssd 5f
Cwf8     f8     vssd 5f
Cwf9     f9     vssd 5f
Cwf10    f10    vssd 5f
Cwf11    f11    vssd 5f
Cwf12    f12    vssd 5f
Cwf13    f13    vssd 5f
Cwf14    f14    vssd 5f
Cwf15    f15    vssd 5f
Cwf16    f16    vssd 5f
Cwf17    f17    vssd 5f
Cwf18    f18    vssd 5f
Cwf19    f19    vssd 5f
Cwf20    f20    vssd 5f
Cwf21    f21    vssd 5f
Cwf22    f22    vssd 5f
Cwf23    f23    vssd 5f
Cwf24    f24    vssd 5f
Cwf25    f25    vssd 5f
Cwf26    f26    vssd 5f
Cwf27    f27    vssd 5f
Cwf28    f28    vssd 5f
Cwf29    f29    vssd 5f
Cwf30    f30    vssd 5f

.ends flash_fine
