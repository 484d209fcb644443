* pair, extracted by Magic
.subckt pair inp out bias vdd vss
X0 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.9 as=0.45 ps=2.45 w=2 l=0.5
X1 tail inp out vss sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=2.45 as=0.9 ps=4.9 w=2 l=0.5
X2 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=2.45 as=0.45 ps=2.45
+ w=2 l=0.5
X3 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=1
X4 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=0.5
X5 out bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=0.5
X6 out bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=0.5
X7 out inp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 out inp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 out vss 1.5e-15
C1 inp out 2.25e-16
.ends pair
