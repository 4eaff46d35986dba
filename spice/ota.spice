* ============================================================================
* ota.spice   folded-cascode residue OTA with switched-capacitor CMFB
* ============================================================================

.subckt ota inp inn outp outn cmref vcmi ibias phi1 phi1b phi2 phi2b vdda vssa

* ----------------------------------------------------------------------------
* Bias from the 10 uA reference
* ----------------------------------------------------------------------------
* Every mirror is built from one nfet unit (3/3) or one pfet unit (3/1) with m,
* because the kit's width bins make a wide device and a narrow one disagree by
* up to 30 %.
XMI    ibias ibias vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB    vbp   ibias vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB   vbp   vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode gates
XMC    vbpc  ibias vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC   vbpc  vbpc  vdda  vdda  sky130_fd_pr__pfet_01v8     w=1   l=1.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ splits the pfet headroom at the high output: 34 mV spare for the sources at ss_cold, 26 mV for the cascodes at ss_hot
XMD    vbnc  vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
XMND   vbnc  vbnc  vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=3    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the fold nodes near 0.35 V, 0.1 V above the sink's Vdsat

* CMFB reference: one side of the OTA at 3/40 scale, so that vbn is the gate
* voltage at which the sinks carry exactly the pfet currents. XMRI runs at the
* input pair's current density, which puts the tail units at the Vsd of the
* real tail.
XMRT   rcs   vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3
XMRI   vbn   vcmi  rcs   rcs   sky130_fd_pr__pfet_01v8_lvt w=27  l=0.35 ad=3.9  as=3.9  pd=27   ps=27
XMRC   vbn   vbnc  rn1   vssa  sky130_fd_pr__nfet_01v8_lvt w=30  l=1    ad=4.35 as=4.35 pd=30   ps=30   $ same current density as the main cascodes
XMRN   rn1   vbn   vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3

* ----------------------------------------------------------------------------
* VCMI generator and the pair cascodes' gate
* ----------------------------------------------------------------------------
* va is a replica of the tail node cs: two stacked nlvt diodes, which sit
* higher where the pfets are slow and lower where they are fast. vcmi is va
* less the |Vgs| of a pfet at the pair's current density, so the real tail
* node settles at va at every corner: 1.01 V at ff, 85 C (enough for the pair
* and its cascode) and 1.29 V at ss, -40 C (0.33 V left for the tail at
* 1.62 V). vbpi is va less the |Vgs| of a pfet at about nine times the
* cascodes' density, so the pair cascodes' sources sit 0.31 to 0.32 V below
* the tail node, whatever their threshold. With their gates at ground they
* went into triode at ff, 85 C (threshold 0.27 V against a fold node at 0.39 V).
XMV    vm1   vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ 20 uA: 10 uA stack, 5 uA a follower
XMVC   va    vbpc  vm1   vdda  sky130_fd_pr__pfet_01v8     w=30  l=0.5  ad=4.35 as=4.35 pd=30   ps=30   $ the output cascodes' density, so XMV sits at the sources' Vds
XMVA   va    va    vn1   vssa  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ two diodes near 0.9 uA/um put va at 1.15 V at tt
XMVB   vn1   vn1   vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMVR   vcmi  vcmi  va    va    sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 ad=1.36 as=1.36 pd=9.48 ps=9.48 $ 5 uA at the pair's 1.08 uA/um
XMVS   vcmi  ibias vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=6    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the unit's current; sets only a density
XMG    vbpi  vbpi  va    va    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 5 uA on 0.5/1 is about 9 times the cascodes' density, so its |Vgs| is 0.3 V above theirs
XMGS   vbpi  ibias vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=6    ad=0.87 as=0.87 pd=6.58 ps=6.58
XCV    vcmi  vssa  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                              $ 0.8 pF absorbs the top-plate charge at the start of phi1

* ----------------------------------------------------------------------------
* Input pair with its cascodes
* ----------------------------------------------------------------------------
XMT    cs    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=72 mult=72 $ 720 uA nominal
XM1    d1    inp   cs    cs    sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 ad=46.4 as=46.4 pd=320 ps=320  $ 112 um2; 320 um (from 240) took the settling at ff, 85 C with slow passives from 0.253 % to 0.220 %
XM2    d2    inn   cs    cs    sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 ad=46.4 as=46.4 pd=320 ps=320
XM3    fn    vbpi  d1    d1    sky130_fd_pr__pfet_01v8_lvt w=300 l=1    ad=43.5 as=43.5 pd=300  ps=300  $ lifts the fold-node resistance; its gate holds the pair near 0.3 V Vsd
XM4    fp    vbpi  d2    d2    sky130_fd_pr__pfet_01v8_lvt w=300 l=1    ad=43.5 as=43.5 pd=300  ps=300

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
XM5    fn    vcmfb vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=40 mult=40 $ whole sink under CMFB
XM6    fp    vcmfb vssa  vssa  sky130_fd_pr__nfet_01v8     w=3   l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=40 mult=40
XM7    outn  vbnc  fn    vssa  sky130_fd_pr__nfet_01v8_lvt w=40  l=1    ad=5.8  as=5.8  pd=40   ps=40
XM8    outp  vbnc  fp    vssa  sky130_fd_pr__nfet_01v8_lvt w=40  l=1    ad=5.8  as=5.8  pd=40   ps=40
XM9    sn    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ 40 uA folding current
XM10   sp    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8     w=3   l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
XM11   outn  vbpc  sn    vdda  sky130_fd_pr__pfet_01v8     w=60  l=0.5  ad=8.7  as=8.7  pd=60   ps=60   $ wide for a low Vdsat: at 20 um the output at 1.05 V put it 21 mV into triode at ss_hot
XM12   outp  vbpc  sp    vdda  sky130_fd_pr__pfet_01v8     w=60  l=0.5  ad=8.7  as=8.7  pd=60   ps=60

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* CA senses the outputs continuously. Two CB sets alternate, one charged to
* cmref - vbn while the other shares charge with CA, so that both phases see
* the same load. CB is four times CA, so that each phase removes about 80 %
* of the error that power-up leaves on CA.
XCAP   outp  vcmfb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCAN   outn  vcmfb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XC1P   t1p   x1    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1N   t1n   x1    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2P   t2p   x2    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2N   t2n   x2    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* start-up clamp: the ramp leaves vcmfb near ground with the outputs at vdda,
* and CB would take tens of phases to lift the 4 pF of sink gates. The
* followers pull vcmfb up whenever an output is a threshold above it, which
* never happens within the output swing.
XMSUP  vdda  outp  vcmfb vssa  sky130_fd_pr__nfet_01v8     w=16  l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSUN  vdda  outn  vcmfb vssa  sky130_fd_pr__nfet_01v8     w=16  l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58

* set 1, charged in phi1
XS1A   t1p   phi1  cmref vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal gate areas, so the n and p charges cancel
XS1B   t1p   phi1b cmref vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1C   t1n   phi1  cmref vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1D   t1n   phi1b cmref vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1E   x1    phi1  vbn   vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1F   x1    phi1b vbn   vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1G   t1p   phi2  outp  vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1H   t1p   phi2b outp  vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1I   t1n   phi2  outn  vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1J   t1n   phi2b outn  vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1K   x1    phi2  vcmfb vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1L   x1    phi2b vcmfb vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set 2, charged in phi2
XS2A   t2p   phi2  cmref vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2B   t2p   phi2b cmref vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2C   t2n   phi2  cmref vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2D   t2n   phi2b cmref vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2E   x2    phi2  vbn   vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2F   x2    phi2b vbn   vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2G   t2p   phi1  outp  vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2H   t2p   phi1b outp  vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2I   t2n   phi1  outn  vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2J   t2n   phi1b outn  vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2K   x2    phi1  vcmfb vssa  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2L   x2    phi1b vcmfb vdda  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
