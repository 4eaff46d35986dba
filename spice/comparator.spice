* ============================================================================
* comparator.spice   sampled StrongARM comparator with SR latch
* ============================================================================

.subckt comparator inp inn refp refn bias track trackb sample sampleb compare compareb clk outp outn
+ vdda vssa vddd vssd

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------
* 4.6 um sides give 45 fF with the kit's 0.15 um edge growth
xcapp    topp botp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xcapn    topn botn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* input tracking
xtrkpn   botp track    inp  vssa sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xtrkpp   botp trackb   inp  vdda sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
xtrknn   botn track    inn  vssa sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xtrknp   botn trackb   inn  vdda sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58

* Reference switches: the pfet is six times the nfet, so both plates see
* about the same resistance at mirrored taps. The pair's kick at the strobe
* through unequal resistances moved the outer thresholds by up to 15 mV.
* Larger gates would take more channel charge from the taps.
xrefpn   botp compare  refp vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98  ps=2.98
xrefpp   botp compareb refp vdda sky130_fd_pr__pfet_01v8_lvt w=7   l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrefnn   botn compare  refn vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98  ps=2.98
xrefnp   botn compareb refn vdda sky130_fd_pr__pfet_01v8_lvt w=7   l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* top plates to bias, opened first
xtoppn   topp sample   bias vssa sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xtoppp   topp sampleb  bias vdda sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
xtopnn   topn sample   bias vssa sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xtopnp   topn sampleb  bias vdda sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Strobe boost: 4.2 fF from clk lifts each plate by about the charge that
* the pair's channels take at the strobe, which halves the decision time
* at ss_cold.
xboostp  topp clk sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xboostn  topn clk sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
* The plates see (threshold - Vin), so the pair gate on topn makes decp fall
* when the input is above the threshold. The 8 um2 pair gives about 2.6 mV
* of the input-referred offset sigma at tt.
xtail    tail  clk  vssa vssa sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xinp     intp  topn tail vssa sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn     intn  topp tail vssa sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatnp   decp  decn intp vssa sky130_fd_pr__nfet_01v8 w=2    l=0.4  ad=0.58 as=0.58 pd=4.58  ps=4.58
xlatnn   decn  decp intn vssa sky130_fd_pr__nfet_01v8 w=2    l=0.4  ad=0.58 as=0.58 pd=4.58  ps=4.58
xlatpp   decp  decn vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.2  ad=0.29 as=0.29 pd=2.58  ps=2.58
xlatpn   decn  decp vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.2  ad=0.29 as=0.29 pd=2.58  ps=2.58

* reset
xrstdp   decp  clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrstdn   decn  clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrstip   intp  clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrstin   intn  clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Inverters isolate the StrongARM from the latch. A latch gate on decp/decn
* loads them by its stored state, which shifted the threshold by 10 mV.
xbufpn   setin  decp  vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufpp   setin  decp  vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufnn   rstin  decn  vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufnp   rstin  decn  vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xsrn1    outn   setin vssd   vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xsrn2    outn   outp  vssd   vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xsrn3    stackn setin vddd   vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsrn4    outn   outp  stackn vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsrp1    outp   rstin vssd   vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xsrp2    outp   outn  vssd   vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xsrp3    stackp rstin vddd   vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsrp4    outp   outn  stackp vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
