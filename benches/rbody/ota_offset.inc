* ============================================================================
* ota_offset.inc   rbodymod = 0 on every MOSFET of ota_offset.sp
* ============================================================================
* Written by scripts/body_alters.py from the deck and spice/, never by hand.
* Rerun the script after a netlist change, because tests/test_body_alters.py
* fails while the list is stale.

.control
alter @m.xdut.xarray.xntopp.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xptopp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xntopn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xptopn.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xncrp.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpcrp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xncrn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpcrn.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xncfp.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpcfp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xncfn.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpcfn.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnsh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpsh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni1p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi1p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni1n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi1n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni2p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi2p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni2n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi2n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni3p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi3p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni3n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi3n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni4p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi4p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni4n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi4n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni5p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi5p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni5n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi5n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni6p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi6p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni6n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi6n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni7p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi7p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni7n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi7n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni8p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi8p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni8n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi8n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni9p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi9p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni9n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi9n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni10p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi10p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni10n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi10n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni11p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi11p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni11n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi11n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni12p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi12p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni12n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi12n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni13p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi13p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni13n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi13n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni14p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi14p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni14n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi14n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni15p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi15p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni15n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi15n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni16p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi16p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xni16n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpi16n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni1p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi1p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni1n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi1n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni2p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi2p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni2n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi2n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni3p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi3p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni3n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi3n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni4p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi4p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni4n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi4n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni5p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi5p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni5n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi5n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni6p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi6p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni6n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi6n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni7p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi7p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni7n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi7n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni8p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi8p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni8n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi8n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni9p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi9p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni9n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi9n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni10p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi10p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni10n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi10n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni11p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi11p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni11n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi11n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni12p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi12p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni12n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi12n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni13p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi13p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni13n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi13n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni14p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi14p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni14n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi14n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni15p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi15p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni15n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi15n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni16p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi16p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdni16n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdpi16n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr1ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr1ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr1pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr1pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr1nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr1nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr1nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr1nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr2ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr2ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr2pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr2pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr2nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr2nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr2nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr2nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr3ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr3ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr3pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr3pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr3nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr3nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr3nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr3nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr4ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr4ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr4pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr4pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr4nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr4nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr4nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr4nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr5ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr5ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr5pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr5pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr5nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr5nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr5nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr5nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr6ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr6ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr6pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr6pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr6nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr6nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr6nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr6nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr7ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr7ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr7pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr7pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr7nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr7nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr7nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr7nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr8ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr8ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr8pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr8pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr8nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr8nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr8nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr8nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr9ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr9ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr9pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr9pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr9nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr9nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr9nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr9nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr10ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr10ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr10pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr10pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr10nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr10nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr10nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr10nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr11ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr11ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr11pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr11pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr11nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr11nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr11nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr11nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr12ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr12ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr12pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr12pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr12nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr12nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr12nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr12nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr13ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr13ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr13pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr13pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr13nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr13nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr13nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr13nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr14ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr14ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr14pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr14pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr14nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr14nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr14nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr14nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr15ph.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr15ph.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr15pl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr15pl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr15nl.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr15nl.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr15nh.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr15nh.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr16p.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr16p.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xnr16n.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xpr16n.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xarray.xdi1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda1n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda1n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda1p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda1p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb1n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb1n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb1p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb1p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd1n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd1p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda2n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda2n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda2p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda2p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb2n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb2n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb2p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb2p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd2n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd2p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda3n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda3n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda3p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda3p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb3n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb3n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb3p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb3p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd3n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd3p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda4n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda4n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda4p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda4p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb4n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb4n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb4p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb4p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd4n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd4p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi5n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi5p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda5n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda5n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda5p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda5p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb5n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb5n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb5p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb5p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc5n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc5p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd5n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd5p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi6n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi6p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda6n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda6n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda6p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda6p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb6n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb6n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb6p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb6p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc6n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc6p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd6n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd6p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi7n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi7p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda7n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda7n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda7p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda7p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb7n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb7n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb7p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb7p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc7n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc7p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd7n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd7p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi8n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi8p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda8n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda8n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda8p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda8p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb8n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb8n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb8p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb8p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc8n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc8p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd8n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd8p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi9n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi9p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda9n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda9n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda9p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda9p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb9n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb9n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb9p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb9p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc9n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc9p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd9n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd9p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi10n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi10p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda10n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda10n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda10p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda10p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb10n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb10n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb10p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb10p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc10n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc10p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd10n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd10p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda11n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda11n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda11p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda11p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb11n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb11n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb11p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb11p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd11n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd11p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda12n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda12n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda12p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda12p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb12n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb12n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb12p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb12p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd12n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd12p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda13n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda13n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda13p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda13p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb13n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb13n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb13p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb13p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd13n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd13p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda14n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda14n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda14p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda14p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb14n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb14n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb14p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb14p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd14n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd14p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi15n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdi15p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda15n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda15n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda15p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xda15p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb15n1.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb15n2.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb15p1.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdb15p2.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc15n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdc15p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd15n.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xarray.xdd15p.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmi.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmb.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmpb.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmc.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmpc.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmd.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmnd.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmrt.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmri.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmrc.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmrn.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmv.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmvc.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmva.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmvb.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmvr.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmvs.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmg.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xmgs.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xm7.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xm8.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xm9.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xm10.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xm11.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xm12.msky130_fd_pr__pfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmsup.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xmsun.msky130_fd_pr__nfet_01v8[rbodymod]=0
alter @m.xdut.xota.xs1a.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1b.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1c.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1d.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1e.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1f.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1g.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1h.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1i.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1j.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1k.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs1l.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2a.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2b.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2c.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2d.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2e.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2f.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2g.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2h.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2i.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2j.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2k.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0
alter @m.xdut.xota.xs2l.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0
.endc
