deck of the rbodymod test
.include core.spice
.include generated/deck.inc

Vdd vdd 0 1.8
Xbuf in out vdd 0 buffer
xbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Rload out 0 10k

.control
xgraph out.dat v(out)
tran 1n 10n
.endc
.end
