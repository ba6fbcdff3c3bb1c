* three fingers of one pfet (the middle one drawn the other way round), a
* shorted dummy, a finger with another gate, one of another width, a MIM and a
* wire capacitor; written for tests/merge_fingers.test.tcl
.subckt cell A B G VDD VSS
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5
X1 B G A VDD sky130_fd_pr__pfet_01v8 ad=3 pd=30 as=4 ps=40 w=4 l=0.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=9 pd=90 as=9 ps=90 w=1 l=1
X3 A G B VDD sky130_fd_pr__pfet_01v8 ad=5 pd=50 as=6 ps=60 w=4 l=0.5
X4 A VSS B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=1 ps=10 w=4 l=0.5
X5 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=1 ps=10 w=2 l=0.5
X6 A B sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
Cw0 A VSS 1.5e-15
.ends cell
