* leaf cells of the hierarchy test
.subckt inverter in out vdd vss
Xn  out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12
+ pd=1.42 ps=1.42 $ continuation carries the rest
Xp  out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* Xcommented out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
.ends inverter
