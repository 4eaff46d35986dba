* output stage in two forms, as drawn and as extracted
.subckt stage outp outn vbn vbp vdda vssa
xcasc outp vbn fold vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1
xswitch tap vbn outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xsink fold vbp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3 m=40
.ends stage
.subckt stage_flat outp outn vbn vbp vdda vssa
x0 a_12_40# vbn outp vssa sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=20 l=1
x1 outp vbn a_12_40# vssa sky130_fd_pr__nfet_01v8_lvt w=20e-6 l=1e-6
x2 a_12_40# vbp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3
c0 outp vssa 1.2f
.ends stage_flat
