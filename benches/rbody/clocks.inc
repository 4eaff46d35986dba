* ============================================================================
* clocks.inc   rbodymod = 0 on every MOSFET of clocks.sp
* ============================================================================
* Written by scripts/body_alters.py from the deck and spice/, never by hand.
* Rerun the script after a netlist change, because tests/test_body_alters.py
* fails while the list is stale.

.control
alter @m.xclockgen.xin1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xin1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xin2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xin2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xin3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xin3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xlate1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xlate1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xlate2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xlate2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xlate3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xlate3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb21n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb21p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb22n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb22p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb23n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb23p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb24n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xfb24p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore1na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore1nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore1pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore1pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore2na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore2nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore2pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore2pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore1in.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore1ip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore2in.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xcore2ip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly1na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly1nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly1pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly1pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly2na.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly2nb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly2pa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xearly2pb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdacna.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdacnb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdacpa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdacpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1b1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1b1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1b2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1b2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1e1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1e1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1e2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1e2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1eb1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1eb1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1eb2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1eb2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1eb3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi1eb3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi21n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi21p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi22n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi22p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi23n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi23p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2b1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2b1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2b2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2b2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2d1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2d1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2d2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2d2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2d3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2d3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2db1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2db1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2db2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2db2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2e1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2e1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2e2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2e2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2eb1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2eb1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2eb2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2eb2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2eb3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdphi2eb3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcc1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcc1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcc2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcc2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkcna.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkcnb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkcpa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkcpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkc1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkc1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkc2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkc2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkc3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkc3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcf1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcf1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcf2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xrcf2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkfna.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkfnb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkfpa.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xclkfpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkf1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkf1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkf2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkf2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkf3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xdclkf3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xclockgen.xwait4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
.endc
