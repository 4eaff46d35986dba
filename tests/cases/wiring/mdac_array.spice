* mdac_array, a few extracted capacitors
.subckt mdac_array sump sumn outp outn cfp cfn vssa
X0 sump bp1 sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82
Cw0 sump cfp 1.6e-15
Cw1 sump outp 1.2e-16
Cw2 sump cfn 5e-17
Cw3 sump bp1 8e-16
Cw4 sump vssa 1e-14
Cw5 outp sump 2e-17
Cw6 sumn cfn 1.5e-15
Cw7 outn vssa 2e-15
.ends mdac_array
