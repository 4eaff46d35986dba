* ============================================================================
* clockgen.spice   non-overlapping phases, DAC enable and strobes
* ============================================================================

.subckt clockgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf
+ vddd vssd

* ----------------------------------------------------------------------------
* Input buffer and late clock
* ----------------------------------------------------------------------------
Xin1n        clk_n         clk           vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ light load on the bench clock line
Xin1p        clk_n         clk           vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xin2n        clk_buf       clk_n         vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xin2p        clk_buf       clk_n         vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xin3n        clk_buf_n     clk_buf       vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xin3p        clk_buf_n     clk_buf       vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* The late clock trails clk_buf, so each early phase opens before its main phase.
Xlate1n      late_mid      clk_buf       vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel gives the 0.3 ns early lead at ff_cold
Xlate1p      late_mid      clk_buf       vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.7  ad=0.29  as=0.29  pd=2.58 ps=2.58
Xlate2n      clk_late      late_mid      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlate2p      clk_late      late_mid      vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.7  ad=0.29  as=0.29  pd=2.58 ps=2.58
Xlate3n      clk_late_n    clk_late      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlate3p      clk_late_n    clk_late      vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Non-overlap core
* ----------------------------------------------------------------------------
* Each NOR waits for the other phase at its loaded output, then for the
* feedback delay, so the gap holds with any phase load.
Xfb11n       fb1_1         phi1          vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 ns non-overlap at ff_cold with light loads
Xfb11p       fb1_1         phi1          vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb12n       fb1_2         fb1_1         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb12p       fb1_2         fb1_1         vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb13n       fb1_3         fb1_2         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb13p       fb1_3         fb1_2         vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb14n       fb1           fb1_3         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb14p       fb1           fb1_3         vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb21n       fb2_1         phi2          vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb21p       fb2_1         phi2          vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb22n       fb2_2         fb2_1         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb22p       fb2_2         fb2_1         vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb23n       fb2_3         fb2_2         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb23p       fb2_3         fb2_2         vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xfb24n       fb2           fb2_3         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfb24p       fb2           fb2_3         vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xcore1na     phase1        clk_late      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series pfets four times the nfets
Xcore1nb     phase1        fb2           vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xcore1pa     core1_s       clk_late      vddd          vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xcore1pb     phase1        fb2           core1_s       vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xcore2na     phase2        clk_late_n    vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xcore2nb     phase2        fb1           vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xcore2pa     core2_s       clk_late_n    vddd          vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xcore2pb     phase2        fb1           core2_s       vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xcore1in     phase1_n      phase1        vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives two driver chains and a gate
Xcore1ip     phase1_n      phase1        vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcore2in     phase2_n      phase2        vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xcore2ip     phase2_n      phase2        vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ----------------------------------------------------------------------------
* Early phases and DAC enable
* ----------------------------------------------------------------------------
Xearly1na    early1        phase1_n      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ core NOR size, so early and main phases rise together
Xearly1nb    early1        clk_buf       vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xearly1pa    early1_s      phase1_n      vddd          vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xearly1pb    early1        clk_buf       early1_s      vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xearly2na    early2        phase2_n      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xearly2nb    early2        clk_buf_n     vssd          vssd sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xearly2pa    early2_s      phase2_n      vddd          vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xearly2pb    early2        clk_buf_n     early2_s      vddd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xdacna       dac_n         phase2        dac_s         vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 1 um pair falls with phase2 like core2i
Xdacnb       dac_s         dac_ready     vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdacpa       dac_n         phase2        vddd          vddd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xdacpb       dac_n         dac_ready     vddd          vddd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* Three-stage and two-stage chains from one node give true and complement
* within 0.1 ns at tt. Each final stage drives about 1.5 pF of switch gates.
Xdphi11n     dphi1_1       phase1_n      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xdphi11p     dphi1_1       phase1_n      vddd          vddd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xdphi12n     dphi1_2       dphi1_1       vssd          vssd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
Xdphi12p     dphi1_2       dphi1_1       vddd          vddd sky130_fd_pr__pfet_01v8 w=9    l=0.15 ad=2.61  as=2.61  pd=18.6 ps=18.6
Xdphi13n     phi1          dphi1_2       vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6 $ 1.5 pF edge within 1 ns at ss_cold
Xdphi13p     phi1          dphi1_2       vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi1b1n    dphi1b_1      phase1_n      vssd          vssd sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slowed to match the three-stage path
Xdphi1b1p    dphi1b_1      phase1_n      vddd          vddd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.01  as=1.01  pd=7.58 ps=7.58
Xdphi1b2n    phi1b         dphi1b_1      vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi1b2p    phi1b         dphi1b_1      vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi1e1n    dphi1e_1      early1        vssd          vssd sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdphi1e1p    dphi1e_1      early1        vddd          vddd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.01  as=1.01  pd=7.58 ps=7.58
Xdphi1e2n    phi1e         dphi1e_1      vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi1e2p    phi1e         dphi1e_1      vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi1eb1n   dphi1eb_1     early1        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xdphi1eb1p   dphi1eb_1     early1        vddd          vddd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xdphi1eb2n   dphi1eb_2     dphi1eb_1     vssd          vssd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
Xdphi1eb2p   dphi1eb_2     dphi1eb_1     vddd          vddd sky130_fd_pr__pfet_01v8 w=9    l=0.15 ad=2.61  as=2.61  pd=18.6 ps=18.6
Xdphi1eb3n   phi1eb        dphi1eb_2     vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi1eb3p   phi1eb        dphi1eb_2     vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi21n     dphi2_1       phase2_n      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xdphi21p     dphi2_1       phase2_n      vddd          vddd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xdphi22n     dphi2_2       dphi2_1       vssd          vssd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
Xdphi22p     dphi2_2       dphi2_1       vddd          vddd sky130_fd_pr__pfet_01v8 w=9    l=0.15 ad=2.61  as=2.61  pd=18.6 ps=18.6
Xdphi23n     phi2          dphi2_2       vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi23p     phi2          dphi2_2       vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi2b1n    dphi2b_1      phase2_n      vssd          vssd sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdphi2b1p    dphi2b_1      phase2_n      vddd          vddd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.01  as=1.01  pd=7.58 ps=7.58
Xdphi2b2n    phi2b         dphi2b_1      vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi2b2p    phi2b         dphi2b_1      vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi2d1n    dphi2d_1      dac_n         vssd          vssd sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xdphi2d1p    dphi2d_1      dac_n         vddd          vddd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xdphi2d2n    dphi2d_2      dphi2d_1      vssd          vssd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
Xdphi2d2p    dphi2d_2      dphi2d_1      vddd          vddd sky130_fd_pr__pfet_01v8 w=9    l=0.15 ad=2.61  as=2.61  pd=18.6 ps=18.6
Xdphi2d3n    phi2d         dphi2d_2      vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi2d3p    phi2d         dphi2d_2      vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi2db1n   dphi2db_1     dac_n         vssd          vssd sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdphi2db1p   dphi2db_1     dac_n         vddd          vddd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.01  as=1.01  pd=7.58 ps=7.58
Xdphi2db2n   phi2db        dphi2db_1     vssd          vssd sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6
Xdphi2db2p   phi2db        dphi2db_1     vddd          vddd sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4  as=10.4  pd=72.6 ps=72.6
Xdphi2e1n    dphi2e_1      early2        vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdphi2e1p    dphi2e_1      early2        vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdphi2e2n    phi2e         dphi2e_1      vssd          vssd sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ 31 fine samplers only
Xdphi2e2p    phi2e         dphi2e_1      vddd          vddd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.6 ps=14.6
Xdphi2eb1n   dphi2eb_1     early2        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdphi2eb1p   dphi2eb_1     early2        vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdphi2eb2n   dphi2eb_2     dphi2eb_1     vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdphi2eb2p   dphi2eb_2     dphi2eb_1     vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdphi2eb3n   phi2eb        dphi2eb_2     vssd          vssd sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
Xdphi2eb3p   phi2eb        dphi2eb_2     vddd          vddd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.6 ps=14.6

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------
* An RC delay after each phase leaves time for the taps to settle before
* the strobe. Each strobe falls with clk, before its phase ends. The fine
* strobe waits about four times longer than the coarse one, because the
* fine samplers' connection charge takes the ladder's slower mode.
Xrcc1n       rcc_drive     phi2          vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xrcc1p       rcc_drive     phi2          vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xrccr        rcc_drive     rcc_ramp      vssd              sky130_fd_pr__res_high_po w=0.35 l=39 $ about 38 kohm with the heads
Xrccc        rcc_ramp      vssd                            sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, at least 2.5 ns at ff_cold
Xrcc2n       phi2_late     rcc_ramp      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrcc2p       phi2_late     rcc_ramp      vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xclkcna      clkc_n        clk_buf       clkc_s        vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ light load, 1 um pair
Xclkcnb      clkc_s        phi2_late     vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xclkcpa      clkc_n        clk_buf       vddd          vddd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xclkcpb      clkc_n        phi2_late     vddd          vddd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xdclkc1n     dclkc_1       clkc_n        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdclkc1p     dclkc_1       clkc_n        vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdclkc2n     dclkc_2       dclkc_1       vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdclkc2p     dclkc_2       dclkc_1       vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdclkc3n     clkc          dclkc_2       vssd          vssd sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ 15 comparator clocks
Xdclkc3p     clkc          dclkc_2       vddd          vddd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.6 ps=14.6
Xrcf1n       rcf_drive     phi1          vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xrcf1p       rcf_drive     phi1          vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xrcfr        rcf_drive     rcf_ramp      vssd              sky130_fd_pr__res_high_po w=0.35 l=212 $ about 200 kohm with the heads
Xrcfc        rcf_ramp      vssd                            sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, at least 15 ns at ff_cold
Xrcf2n       phi1_late     rcf_ramp      vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrcf2p       phi1_late     rcf_ramp      vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xclkfna      clkf_n        clk_buf_n     clkf_s        vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xclkfnb      clkf_s        phi1_late     vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xclkfpa      clkf_n        clk_buf_n     vddd          vddd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xclkfpb      clkf_n        phi1_late     vddd          vddd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xdclkf1n     dclkf_1       clkf_n        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdclkf1p     dclkf_1       clkf_n        vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdclkf2n     dclkf_2       dclkf_1       vssd          vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdclkf2p     dclkf_2       dclkf_1       vddd          vddd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdclkf3n     clkf          dclkf_2       vssd          vssd sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ 31 comparator clocks
Xdclkf3p     clkf          dclkf_2       vddd          vddd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.6 ps=14.6

* ----------------------------------------------------------------------------
* DAC enable delay
* ----------------------------------------------------------------------------
* A weak pull-up into a MIM sets the wait from clkc to phi2d. Its spread over
* the corners follows the StrongARM decision time (about 2x from tt to ss_cold).
Xwait1n      wait_a        clkc          vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwait1p      wait_a        clkc          vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xwait2n      wait_b        wait_a        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the ramp quickly
Xwait2p      wait_b        wait_a        vddd          vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up sets the delay
Xwaitc       wait_b        vssd                            sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 40 fF
Xwait3n      wait_c        wait_b        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwait3p      wait_c        wait_b        vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xwait4n      dac_ready     wait_c        vssd          vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwait4p      dac_ready     wait_c        vddd          vddd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends clockgen
