.subckt pair VDD VSS GATE
X0 VDD GATE w=50 l=0.5
.ends pair
