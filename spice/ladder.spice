* ============================================================================
* ladder.spice   reference ladder with decoupled taps
* ============================================================================

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vssa

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
* 200 ohm a segment, 59 ohm of it in the head, 6.40 kohm in all
xres1   tap1   vrefn  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres2   tap2   tap1   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres3   tap3   tap2   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres4   tap4   tap3   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres5   tap5   tap4   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres6   tap6   tap5   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres7   tap7   tap6   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres8   tap8   tap7   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres9   tap9   tap8   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres10  tap10  tap9   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres11  tap11  tap10  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres12  tap12  tap11  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres13  tap13  tap12  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres14  tap14  tap13  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres15  tap15  tap14  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres16  tap16  tap15  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres17  tap17  tap16  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres18  tap18  tap17  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres19  tap19  tap18  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres20  tap20  tap19  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres21  tap21  tap20  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres22  tap22  tap21  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres23  tap23  tap22  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres24  tap24  tap23  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres25  tap25  tap24  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres26  tap26  tap25  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres27  tap27  tap26  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres28  tap28  tap27  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres29  tap29  tap28  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres30  tap30  tap29  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres31  tap31  tap30  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xres32  vrefp  tap31  vssa sky130_fd_pr__res_high_po w=5.73 l=2.24

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------
* Each tap carries 1 pF of MIM stacked over about 3 pF of lvt gate. The
* samplers move up to 15 fC through a tap at every connection, and 1 pF
* alone left 6 mV at the next strobe. Short 5 um gates keep the channel
* resistance near 100 ohm.
xmim1   tap1   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim2   tap2   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim3   tap3   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim4   tap4   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim5   tap5   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim6   tap6   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim7   tap7   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim8   tap8   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim9   tap9   vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim10  tap10  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim11  tap11  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim12  tap12  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim13  tap13  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim14  tap14  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim15  tap15  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim16  tap16  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim17  tap17  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim18  tap18  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim19  tap19  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim20  tap20  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim21  tap21  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim22  tap22  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim23  tap23  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim24  tap24  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim25  tap25  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim26  tap26  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim27  tap27  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim28  tap28  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim29  tap29  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim30  tap30  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmim31  tap31  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xmos1   vssa tap1   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos2   vssa tap2   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos3   vssa tap3   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos4   vssa tap4   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos5   vssa tap5   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos6   vssa tap6   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos7   vssa tap7   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos8   vssa tap8   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos9   vssa tap9   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos10  vssa tap10  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos11  vssa tap11  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos12  vssa tap12  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos13  vssa tap13  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos14  vssa tap14  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos15  vssa tap15  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos16  vssa tap16  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos17  vssa tap17  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos18  vssa tap18  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos19  vssa tap19  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos20  vssa tap20  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos21  vssa tap21  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos22  vssa tap22  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos23  vssa tap23  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos24  vssa tap24  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos25  vssa tap25  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos26  vssa tap26  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos27  vssa tap27  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos28  vssa tap28  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos29  vssa tap29  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos30  vssa tap30  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmos31  vssa tap31  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6

.ends ladder
