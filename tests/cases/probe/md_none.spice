* a driver without m_d: the follower alone, whose gate is on TRIG
.subckt nildar_3v3_driver VDD VSS TRIG GATE
X0 VDD TRIG GATE VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=20 l=0.5
X1 GATE TRIG TRIG VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=20 l=0.5
X3 GATE VSS VSS sky130_fd_pr__res_high_po_0p35 l=43
.ends nildar_3v3_driver
