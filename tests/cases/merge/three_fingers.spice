* three fingers on the same nets, one drawn reversed, and one wider finger
.subckt pair VDD VSS GATE
X0 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=0.5
X1 VSS GATE VDD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.58 as=7.25
+ ps=50.29 w=50 l=0.5
X2 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=0.5
X3 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=60 l=0.5
Cw0 GATE VDD 4.7e-13
.ends pair
