.subckt cell A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20
+ w=4 l=0.5
.ends cell
