* ota, a few extracted capacitors
.subckt ota inp inn outp outn vssa
X0 d1 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Cw0 inn outp 4e-17
Cw1 inn outn 1e-17
Cw2 inp outn 3e-17
Cw3 inp vssa 2e-16
Cw4 inn vssa 1e-16
Cw5 outp vssa 5e-15
.ends ota
