* ============================================================================
* tracking.inc   rbodymod = 0 on every MOSFET of tracking.sp
* ============================================================================
* Written by scripts/body_alters.py from the deck and spice/, never by hand.
* Rerun the script after a netlist change, because tests/test_body_alters.py
* fails while the list is stale.

.control
alter @m.xclock.xin1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xin1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xin2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xin2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xin3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xin3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xlate1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xlate1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xlate2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xlate2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xlate3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xlate3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb21n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb21p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb22n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb22p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb23n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb23p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xfb24n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xfb24p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xcore1na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xcore1nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xcore1pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xcore1pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xcore2na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xcore2nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xcore2pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xcore2pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xcore1in.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xcore1ip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xcore2in.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xcore2ip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xearly1na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xearly1nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xearly1pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xearly1pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xearly2na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xearly2nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xearly2pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xearly2pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdacna.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdacnb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdacpa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdacpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1b1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1b1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1b2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1b2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1e1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1e1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1e2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1e2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1eb1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1eb1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1eb2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1eb2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1eb3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi1eb3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi21n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi21p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi22n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi22p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi23n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi23p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2b1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2b1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2b2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2b2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2d1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2d1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2d2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2d2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2d3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2d3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2db1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2db1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2db2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2db2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2e1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2e1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2e2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2e2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2eb1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2eb1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2eb2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2eb2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2eb3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdphi2eb3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xrcc1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xrcc1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xrcc2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xrcc2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xclkcna.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xclkcnb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xclkcpa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xclkcpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdclkc1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdclkc1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdclkc2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdclkc2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdclkc3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdclkc3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xrcf1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xrcf1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xrcf2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xrcf2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xclkfna.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xclkfnb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xclkfpa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xclkfpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdclkf1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdclkf1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdclkf2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdclkf2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xdclkf3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xdclkf3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xwait1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xwait1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xwait2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xwait2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xwait3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xwait3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclock.xwait4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclock.xwait4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xladder.xmos1.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos2.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos3.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos4.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos5.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos6.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos7.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos8.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos9.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos10.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos11.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos12.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos13.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos14.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos15.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos16.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos17.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos18.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos19.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos20.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos21.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos22.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos23.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos24.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos25.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos26.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos27.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos28.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos29.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos30.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xladder.xmos31.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xtrackn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xtrackp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xsamplen.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xsamplep.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcompn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcompp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtrknn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtrknp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xrefpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xrefpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xrefnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xrefnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtoppn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtoppp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtopnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtopnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcomp.xtail.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xinp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xinn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xlatnp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xlatnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xlatpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xlatpn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xrstdp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xrstdn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xrstip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xrstin.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xbufpn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xbufpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xbufnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xbufnp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xsrn1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xsrn2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xsrn3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xsrn4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xsrp1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xsrp2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcomp.xsrp3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcomp.xsrp4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xntopp.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xptopp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xntopn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xptopn.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xncrp.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpcrp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xncrn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpcrn.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xncfp.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpcfp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xncfn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpcfn.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnsh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpsh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni1p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi1p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni1n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi1n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni2p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi2p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni2n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi2n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni3p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi3p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni3n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi3n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni4p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi4p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni4n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi4n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni5p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi5p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni5n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi5n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni6p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi6p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni6n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi6n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni7p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi7p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni7n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi7n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni8p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi8p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni8n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi8n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni9p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi9p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni9n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi9n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni10p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi10p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni10n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi10n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni11p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi11p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni11n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi11n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni12p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi12p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni12n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi12n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni13p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi13p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni13n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi13n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni14p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi14p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni14n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi14n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni15p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi15p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni15n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi15n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni16p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi16p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xni16n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpi16n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni1p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi1p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni1n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi1n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni2p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi2p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni2n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi2n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni3p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi3p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni3n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi3n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni4p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi4p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni4n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi4n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni5p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi5p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni5n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi5n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni6p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi6p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni6n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi6n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni7p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi7p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni7n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi7n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni8p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi8p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni8n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi8n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni9p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi9p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni9n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi9n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni10p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi10p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni10n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi10n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni11p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi11p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni11n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi11n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni12p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi12p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni12n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi12n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni13p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi13p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni13n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi13n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni14p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi14p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni14n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi14n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni15p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi15p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni15n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi15n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni16p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi16p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdni16n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdpi16n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr1ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr1ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr1pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr1pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr1nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr1nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr1nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr1nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr2ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr2ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr2pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr2pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr2nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr2nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr2nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr2nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr3ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr3ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr3pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr3pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr3nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr3nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr3nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr3nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr4ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr4ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr4pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr4pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr4nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr4nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr4nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr4nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr5ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr5ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr5pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr5pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr5nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr5nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr5nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr5nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr6ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr6ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr6pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr6pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr6nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr6nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr6nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr6nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr7ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr7ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr7pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr7pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr7nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr7nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr7nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr7nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr8ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr8ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr8pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr8pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr8nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr8nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr8nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr8nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr9ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr9ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr9pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr9pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr9nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr9nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr9nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr9nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr10ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr10ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr10pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr10pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr10nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr10nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr10nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr10nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr11ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr11ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr11pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr11pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr11nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr11nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr11nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr11nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr12ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr12ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr12pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr12pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr12nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr12nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr12nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr12nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr13ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr13ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr13pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr13pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr13nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr13nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr13nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr13nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr14ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr14ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr14pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr14pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr14nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr14nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr14nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr14nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr15ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr15ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr15pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr15pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr15nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr15nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr15nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr15nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr16p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr16p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xnr16n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xpr16n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xarray.xdi1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda1n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda1n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda1p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda1p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb1n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb1n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb1p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb1p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda2n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda2n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda2p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda2p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb2n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb2n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb2p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb2p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda3n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda3n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda3p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda3p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb3n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb3n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb3p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb3p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda4n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda4n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda4p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda4p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb4n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb4n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb4p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb4p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi5n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi5p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda5n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda5n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda5p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda5p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb5n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb5n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb5p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb5p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc5n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc5p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd5n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd5p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi6n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi6p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda6n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda6n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda6p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda6p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb6n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb6n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb6p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb6p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc6n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc6p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd6n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd6p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi7n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi7p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda7n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda7n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda7p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda7p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb7n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb7n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb7p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb7p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc7n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc7p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd7n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd7p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi8n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi8p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda8n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda8n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda8p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda8p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb8n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb8n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb8p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb8p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc8n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc8p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd8n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd8p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi9n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi9p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda9n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda9n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda9p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda9p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb9n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb9n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb9p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb9p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc9n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc9p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd9n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd9p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi10n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi10p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda10n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda10n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda10p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda10p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb10n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb10n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb10p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb10p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc10n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc10p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd10n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd10p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda11n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda11n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda11p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda11p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb11n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb11n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb11p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb11p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda12n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda12n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda12p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda12p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb12n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb12n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb12p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb12p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda13n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda13n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda13p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda13p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb13n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb13n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb13p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb13p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda14n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda14n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda14p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda14p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb14n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb14n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb14p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb14p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi15n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdi15p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda15n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda15n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda15p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xda15p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb15n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb15n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb15p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdb15p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc15n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdc15p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd15n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xarray.xdd15p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmi.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmc.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmpc.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmd.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmnd.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xmrt.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmri.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xmrc.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xmrn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmv.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmvc.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmvn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xmt.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xm6.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xm7.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xm9.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xm10.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xm11.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xm12.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmsup.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xmsun.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xmdac.xota.xs1a.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1b.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1c.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1d.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1e.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1f.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1g.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1h.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1i.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1j.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1k.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs1l.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2a.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2b.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2c.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2d.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2e.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2f.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2g.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2h.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2i.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2j.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2k.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xmdac.xota.xs2l.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
.endc
