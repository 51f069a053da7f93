.subckt pair VDD VSS GATE
X0 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
