* ============================================================================
* comparator.inc   rbodymod = 0 on every MOSFET of comparator.sp
* ============================================================================
* Written by scripts/body_alters.py from the deck and spice/, never by hand.
* Rerun the script after a netlist change, because tests/test_body_alters.py
* fails while the list is stale.

.control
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
alter @m.xcmp1.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtrknn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtrknp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xrefpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xrefpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xrefnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xrefnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtoppn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtoppp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtopnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtopnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp1.xtail.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xinp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xinn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xlatnp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xlatnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xlatpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xlatpn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xrstdp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xrstdn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xrstip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xrstin.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xbufpn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xbufpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xbufnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xbufnp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrn1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrn2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrn3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrn4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrp1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrp2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrp3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp1.xsrp4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtrknn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtrknp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xrefpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xrefpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xrefnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xrefnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtoppn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtoppp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtopnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtopnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp8.xtail.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xinp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xinn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xlatnp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xlatnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xlatpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xlatpn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xrstdp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xrstdn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xrstip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xrstin.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xbufpn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xbufpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xbufnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xbufnp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrn1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrn2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrn3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrn4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrp1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrp2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrp3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp8.xsrp4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtrknn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtrknp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xrefpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xrefpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xrefnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xrefnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtoppn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtoppp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtopnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtopnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp16.xtail.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xinp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xinn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xlatnp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xlatnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xlatpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xlatpn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xrstdp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xrstdn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xrstip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xrstin.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xbufpn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xbufpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xbufnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xbufnp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrn1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrn2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrn3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrn4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrp1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrp2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrp3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp16.xsrp4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtrknn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtrknp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xrefpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xrefpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xrefnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xrefnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtoppn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtoppp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtopnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtopnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp24.xtail.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xinp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xinn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xlatnp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xlatnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xlatpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xlatpn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xrstdp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xrstdn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xrstip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xrstin.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xbufpn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xbufpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xbufnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xbufnp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrn1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrn2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrn3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrn4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrp1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrp2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrp3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp24.xsrp4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtrknn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtrknp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xrefpn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xrefpp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xrefnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xrefnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtoppn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtoppp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtopnn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtopnp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xcmp31.xtail.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xinp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xinn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xlatnp.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xlatnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xlatpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xlatpn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xrstdp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xrstdn.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xrstip.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xrstin.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xbufpn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xbufpp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xbufnn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xbufnp.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrn1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrn2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrn3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrn4.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrp1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrp2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrp3.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xcmp31.xsrp4.msky130_fd_pr__pfet_01v8[rbodymod]=0
.endc
